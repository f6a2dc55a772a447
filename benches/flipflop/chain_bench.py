#!/usr/bin/env python3
"""Counts the wrong captures of four fd_dfftgk_1 in series at the corner's zero-slack period."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from chain import (  # noqa: E402
    CELL, LOAD_FF, ROOT, STAGES, BenchError, Schedule, bench_header, environment_value, finish, netlist_ports,
    point_line, prepare_folder, readable, run_chain, zero_slack_period)
from finedelay import kit  # noqa: E402
from finedelay.char.corners import MODEL_FILE, corner as known_corner  # noqa: E402
from finedelay.errors import FinedelayError  # noqa: E402

HAND_NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
HAND_FOLDER = ROOT / "build" / "dfftgk_chain"


def corner_liberty(corner):
    return ROOT / "lib" / f"finedelay_{corner}.lib"


@dataclass(frozen=True)
class Setting:
    corner: str
    header: str
    netlist: Path
    folder: Path
    vdd: float
    temperature: float
    models: str


def number_variable(name):
    text = environment_value(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"${name} is '{text}', not a number") from None


def signoff_setting():
    """The corner, header, netlist and folder that signoff gives a command bench."""
    return Setting(corner=environment_value("SIGNOFF_CORNER"),
                   header=readable(environment_value("SIGNOFF_HEADER"), "header"),
                   netlist=Path(environment_value("SIGNOFF_NETLIST")).resolve(),
                   folder=Path(environment_value("SIGNOFF_DIR")),
                   vdd=number_variable("SIGNOFF_VDD"), temperature=number_variable("SIGNOFF_TEMP"),
                   models="the models of $SIGNOFF_HEADER")


def hand_setting(name, netlist, folder):
    """A corner run by hand, with the kit's core devices at the corner's section."""
    try:
        corner = known_corner(name)
        models = kit.path(MODEL_FILE)
    except FinedelayError as error:
        raise BenchError(str(error)) from None
    return Setting(corner=corner.name, header=f".lib {models} {corner.section}\n", netlist=netlist.resolve(),
                   folder=folder or HAND_FOLDER / corner.name, vdd=corner.vdd, temperature=corner.temperature,
                   models=f"the kit's {corner.section}")


def load_line(d_capacitance_pf):
    pin = "the next flop's D pin" + (f" ({d_capacitance_pf * 1000:.2f} fF in the Liberty)" if d_capacitance_pf else "")
    return f"Q1 to Q{STAGES - 1} each drive {pin} and no wire; Q{STAGES} drives {LOAD_FF:g} fF"


def figures(result):
    lines = [f"wrong_captures = {result.failed}",
             f"cycles_checked = {result.checked // STAGES}",
             f"writes_checked = {result.checked}"]
    if result.worst_margin_s is not None:
        lines.append(f"worst_margin_ps = {result.worst_margin_s * 1e12:.1f}")
    return lines


def simulate(setting, liberty_path=None, period_ps=None):
    """The chain once at the setting's corner; the period is the Liberty's unless one is given."""
    ports = netlist_ports(setting.netlist)
    header = bench_header(setting.header, setting.temperature, setting.vdd)
    lines = [f"corner {setting.corner}, {setting.vdd:g} V, {setting.temperature:g} C, {setting.models}"]
    if period_ps is None:
        period = zero_slack_period(liberty_path or corner_liberty(setting.corner), setting.vdd, setting.temperature)
        lines += period.lines() + [load_line(period.d_capacitance_pf)]
        period_ps = period.ps
    else:
        lines += [f"period_ps = {period_ps:g}", "the period is given with --period-ps, not taken from the Liberty",
                  load_line(None)]
    folder = prepare_folder(setting.folder)
    plan = Schedule(period_ps * 1e-12)

    title = f"{setting.corner}, {setting.vdd:g} V, {setting.temperature:g} C"
    result = run_chain(folder, f"chain_{setting.corner}", plan, header, setting.netlist, ports, title, setting.vdd)
    if not result.checked:
        raise BenchError(f"no write was checked at {setting.corner}")
    return lines + [point_line(title, result)] + figures(result)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    simulating = commands.add_parser("simulate", help="run the chain and print the count; through signoff "
                                                      "unless --corner is given")
    simulating.add_argument("--corner", help="run by hand at this corner, on the kit's models")
    simulating.add_argument("--netlist", type=Path, help=f"with --corner: netlist holding {CELL} "
                                                         f"(default {HAND_NETLIST.relative_to(ROOT)})")
    simulating.add_argument("--out", type=Path, help="with --corner: run folder "
                                                     f"(default {HAND_FOLDER.relative_to(ROOT)}/CORNER)")
    simulating.add_argument("--liberty", type=Path, help="Liberty that gives the period "
                                                         "(default lib/finedelay_CORNER.lib)")
    simulating.add_argument("--period-ps", type=float, help="run at this period instead of the Liberty's")
    args = parser.parse_args(argv)
    if args.corner is None and (args.netlist or args.out):
        parser.error("--netlist and --out go with --corner")

    def produce():
        if args.corner is None:
            setting = signoff_setting()
        else:
            setting = hand_setting(args.corner, args.netlist or HAND_NETLIST, args.out)
        return simulate(setting, args.liberty, args.period_ps)
    return finish("dfftgk_chain", produce)


if __name__ == "__main__":
    sys.exit(main())
