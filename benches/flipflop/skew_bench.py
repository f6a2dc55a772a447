#!/usr/bin/env python3
"""Counts the wrong captures of four fd_dfftgk_1 in series at the skewed corners."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# study/flipflop/size.py takes the chain's constants, Schedule and run_point from this bench
from chain import (  # noqa: E402,F401
    CELL, LOAD_FF, MAX_STEP_PS, RAMP_SHARE, ROOT, SLEW_PS, BenchError, Schedule, bench_header, count,
    environment_value, finish, netlist_ports, point_line, prepare_folder, read_waveform, readable, run_chain,
    zero_slack_period)
from finedelay.char.corners import CORNERS  # noqa: E402

# The period is the slow corner's at zero slack, whichever corner signoff calls at
SLOW = CORNERS["slow_1p08V_125C"]
SLOW_LIBERTY = ROOT / "lib" / f"finedelay_{SLOW.name}.lib"

# POINTS
VDD = SLOW.vdd
POINTS = (("mos_sf", -40.0), ("mos_sf", 125.0), ("mos_fs", -40.0), ("mos_fs", 125.0))


def point_name(section, temperature):
    return f"chain_{section}_{'m' if temperature < 0 else ''}{abs(temperature):g}C"


def run_point(folder, plan, header, netlist, ports, section, temperature, vdd=VDD):
    """The chain with the header's core devices at section, at this temperature and vdd."""
    lines = bench_header(header, temperature, vdd, section)
    title = f"{section}, {vdd:g} V, {temperature:g} C"
    return run_chain(folder, point_name(section, temperature), plan, lines, netlist, ports, title, vdd)


def summary(results):
    margins = [result.worst_margin_s for result in results if result.worst_margin_s is not None]
    lines = [f"writes_checked = {sum(result.checked for result in results)}",
             f"failed_writes = {sum(result.failed for result in results)}"]
    if margins:
        lines.append(f"worst_margin_ps = {min(margins) * 1e12:.1f}")
    if any(result.not_captured for result in results):
        lines.append(f"not_captured = {sum(result.not_captured for result in results)}")
    return lines


def simulate(liberty_path=SLOW_LIBERTY):
    """The four skewed points in $SIGNOFF_DIR, whichever corner signoff calls at."""
    corner = environment_value("SIGNOFF_CORNER")
    header = readable(environment_value("SIGNOFF_HEADER"), "header")
    netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
    ports = netlist_ports(netlist)
    bench_header(header, POINTS[0][1], VDD, POINTS[0][0])
    period = zero_slack_period(liberty_path, SLOW.vdd, SLOW.temperature)
    folder = prepare_folder(environment_value("SIGNOFF_DIR"))
    plan = Schedule(period.ps * 1e-12)

    lines = [f"called at {corner}; the same {len(POINTS)} skewed points at any corner, at the period of "
             f"{SLOW.name}"] + period.lines()
    results = []
    for section, temperature in POINTS:
        result = run_point(folder, plan, header, netlist, ports, section, temperature)
        if not result.checked:
            raise BenchError(f"no write was checked at {section}, {temperature:g} C")
        lines.append(point_line(f"{section} {VDD:g} V {temperature:g} C", result))
        results.append(result)
    return lines + summary(results)


def count_waveform(path, period_ps, vdd):
    plan = Schedule(period_ps * 1e-12)
    result = count(read_waveform(path, plan.stop_s), plan, vdd)
    return [point_line(path, result)] + summary([result])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    simulating = commands.add_parser("simulate", help="run the four skewed points and print the count")
    simulating.add_argument("--liberty", type=Path, default=SLOW_LIBERTY,
                            help="slow-corner Liberty that gives the period (default: the project's)")
    counting = commands.add_parser("count", help="judge a waveform that wrdata wrote")
    counting.add_argument("waveform")
    counting.add_argument("--period-ps", type=float, required=True)
    counting.add_argument("--vdd", type=float, default=VDD)
    args = parser.parse_args(argv)
    if args.command == "simulate":
        return finish("dfftgk_skew", lambda: simulate(args.liberty))
    return finish("dfftgk_skew", lambda: count_waveform(args.waveform, args.period_ps, args.vdd))


if __name__ == "__main__":
    sys.exit(main())
