#!/usr/bin/env python3
"""Runs the checker's flag bench under one step setting and records the bits its flops capture."""
import argparse
import bisect
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flag_bench  # noqa: E402
from flag_bench import BenchError  # noqa: E402

from finedelay import wrdata  # noqa: E402
from finedelay.errors import FinedelayError  # noqa: E402

BITS = "captured_bits.txt"
# Q is read this long before each rising CLK edge, when the last capture has settled
SAMPLE_BEFORE_S = 50e-12
BIT_LEVEL = 0.5
COUNTS = {"newton_iterations": r"Transient iterations = (\d+)", "time_points": r"Accepted timepoints = (\d+)"}


# FLOPS

def flop_outputs():
    """Q net of every flop in the block's netlist, in netlist order."""
    timing = flag_bench.checker_timing()
    try:
        text = timing.NETLIST.read_text()
    except OSError as error:
        raise BenchError(f"{timing.NETLIST}: {error.strerror}") from None
    nets = [pins["Q"] for _, _, pins in timing.instances(text) if "CLK" in pins and "Q" in pins]
    if not nets:
        raise BenchError(f"{timing.NETLIST.name}: no flop with CLK and Q")
    return nets


# BITS

def captured(waveform, nets, vdd):
    """One string of bits per rising CLK edge after ARM rises, a character per net."""
    times = waveform["time"]
    arm_rises = flag_bench.crossings(times, waveform["v(arm)"], flag_bench.ARM_LEVEL * vdd, rising=True)
    if not arm_rises:
        raise BenchError("ARM never rises")
    edges = flag_bench.crossings(times, waveform["v(clk)"], flag_bench.CLOCK_LEVEL * vdd, rising=True)
    rows = []
    for edge in (edge for edge in edges if edge > arm_rises[0]):
        moment = edge - SAMPLE_BEFORE_S
        # Interpolate between the two points around the moment only
        first = max(bisect.bisect_left(times, moment) - 1, 0)
        around = slice(first, first + 2)
        bits = [flag_bench.value_at(times[around], waveform[f"v(xchecker.{net})"][around], moment)
                >= BIT_LEVEL * vdd for net in nets]
        rows.append("".join("1" if bit else "0" for bit in bits))
    return rows


def write_bits(path, nets, rows):
    lines = ["edge " + " ".join(nets)] + [f"{index} {row}" for index, row in enumerate(rows, start=1)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_bits(path):
    """(nets, rows) of a bits file; a garbled line fails with its number."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("edge "):
        raise BenchError(f"{path}: no 'edge' header")
    nets = lines[0].split()[1:]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        match = re.fullmatch(r"(\d+) ([01]+)", line.strip())
        if not match or int(match[1]) != len(rows) + 1 or len(match[2]) != len(nets):
            raise BenchError(f"{path} line {number}: not edge {len(rows) + 1} with {len(nets)} bits")
        rows.append(match[2])
    return nets, rows


def compare(first, second):
    """Lines that say where two bits files differ; none when they agree."""
    nets, rows = read_bits(first)
    other_nets, other_rows = read_bits(second)
    if nets != other_nets:
        return [f"the files record different nets: {len(nets)} and {len(other_nets)}"]
    found = []
    if len(rows) != len(other_rows):
        found.append(f"{len(rows)} edges against {len(other_rows)}")
    for index, (row, other) in enumerate(zip(rows, other_rows), start=1):
        for net, bit, other_bit in zip(nets, row, other):
            if bit != other_bit:
                found.append(f"edge {index}: {net} is {bit} against {other_bit}")
    return found


# RUN

def log_counts(text):
    counts = {}
    for name, pattern in COUNTS.items():
        match = re.search(pattern, text)
        if not match:
            raise BenchError(f"ngspice log lacks '{pattern.split(' =')[0]}'")
        counts[name] = int(match[1])
    return counts


def simulate(speed, checked_cycles, setting):
    """One ngspice run in $SIGNOFF_DIR; writes the bits file and returns the figure lines."""
    started = time.monotonic()
    folder = Path(flag_bench.environment_value("SIGNOFF_DIR"))
    corner = flag_bench.environment_value("SIGNOFF_CORNER")
    vdd = flag_bench.positive(flag_bench.environment_value("SIGNOFF_VDD"), "SIGNOFF_VDD")
    nets = flop_outputs()
    plan = flag_bench.schedule(speed, corner, checked_cycles)
    text = flag_bench.deck(plan, flag_bench.environment_value("SIGNOFF_HEADER"),
                           flag_bench.environment_value("SIGNOFF_NETLIST"), setting, nets)
    cpu = flag_bench.run_deck(folder, text, setting.klu)
    wall = (time.monotonic() - started) / 60

    columns = flag_bench.COLUMNS + tuple(f"v(xchecker.{net})" for net in nets)
    try:
        waveform = wrdata.read(folder / flag_bench.WAVEFORM, columns, plan.stop_ns * 1e-9)
    except FinedelayError as error:
        raise BenchError(str(error)) from None
    rows = captured(waveform, nets, vdd)
    write_bits(folder / BITS, nets, rows)
    counts = log_counts((folder / "checker_flag.log").read_text())
    figures = flag_bench.count(waveform, vdd)
    return [f"period_ns = {plan.period_ns:g}", *figures.lines(), f"captured_edges = {len(rows)}",
            *(f"{name} = {value}" for name, value in counts.items()),
            f"cpu_minutes = {cpu:.2f}", f"wall_minutes = {wall:.2f}"]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("simulate", help="run the block at a signoff corner under one setting")
    run.add_argument("speed", choices=("nominal", "fast"))
    run.add_argument("--setting", choices=sorted(flag_bench.SETTINGS), required=True)
    run.add_argument("--checked-cycles", type=int, required=True)
    comparing = commands.add_parser("compare", help="where two bits files differ")
    comparing.add_argument("first")
    comparing.add_argument("second")
    args = parser.parse_args(argv)
    try:
        if args.command == "simulate":
            if args.checked_cycles < 1:
                raise BenchError("--checked-cycles must be at least 1")
            print("\n".join(simulate(args.speed, args.checked_cycles, flag_bench.SETTINGS[args.setting])))
            return 0
        differences = compare(args.first, args.second)
    except BenchError as error:
        print(f"step trial: {error}", file=sys.stderr)
        return 1
    if differences:
        print("\n".join(differences))
        return 1
    print("the captured bits agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
