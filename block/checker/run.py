"""OpenSTA timing and Icarus runs of the checker block."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "checker"
NETLIST = HERE / "checker.v"
SDC = HERE / "checker.sdc"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLOW = "slow_1p08V_125C"
HOLD_CELLS = ("fd_dly2_1", "fd_dly4_1", "fd_hold_1")
STAND_IN = "sg13g2_buf_1"
STAGES = 4
MARGIN = 0.15
FAST_PERIOD = {"typ_1p20V_25C": 0.60, "slow_1p08V_125C": 0.95}
CHECK_CYCLES = 80
MIN_CHECKED_CYCLES = 64
FIGURES = ("armed", "checked_cycles", "flag_falls", "flag_unknown")


class CheckerError(Exception):
    pass


@dataclass
class Timing:
    hold: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    delays: dict = field(default_factory=dict)
    masters: dict = field(default_factory=dict)
    arrivals: dict = field(default_factory=dict)
    pulse_violations: bool = False


# NETLIST
def instances(text):
    """(master, name, {pin: net}) for every cell instance of a structural netlist."""
    found = []
    pattern = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) == "module":
            continue
        pins = dict(re.findall(r"\.(\w+)\((\w+)\)", match.group(3)))
        found.append((match.group(1), match.group(2), pins))
    return found


def master_counts(text):
    counts = {}
    for master, _, _ in instances(text):
        counts[master] = counts.get(master, 0) + 1
    return counts


def hold_stages(text):
    """(hold instance, its master, the flop whose D it drives) for each hold cell."""
    cells = instances(text)
    flop_by_data = {pins["D"]: name for master, name, pins in cells if "D" in pins}
    stages = []
    for master, name, pins in cells:
        if master in HOLD_CELLS:
            flop = flop_by_data.get(pins["X"])
            if flop is None:
                raise CheckerError(f"hold cell {name} drives no flop")
            stages.append((name, master, flop))
    return stages


def launch_flop(text, flop):
    """The flop whose Q starts the chain of one-input cells that ends at flop's D."""
    cells = instances(text)
    pins_by_name = {name: pins for _, name, pins in cells}
    driver = {}
    for _, name, pins in cells:
        for output in ("Y", "X", "Q"):
            if output in pins:
                driver[pins[output]] = name
    net = pins_by_name[flop]["D"]
    for _ in cells:
        if net not in driver:
            raise CheckerError(f"net {net} on the path into {flop} has no driver")
        name = driver[net]
        pins = pins_by_name[name]
        if "CLK" in pins:
            return name
        if set(pins) - {"Y", "X"} != {"A"}:
            raise CheckerError(f"{name} on the path into {flop} is not a one-input cell")
        net = pins["A"]
    raise CheckerError(f"the path into {flop} runs in a loop")


def without_hold_cells(text):
    """The netlist with each hold cell swapped for a kit buffer of the same pins."""
    pattern = re.compile(r"^(\s*)(" + "|".join(HOLD_CELLS) + r")(\s)", re.MULTILINE)
    swapped, count = pattern.subn(lambda m: m.group(1) + STAND_IN + m.group(3), text)
    if count == 0:
        raise CheckerError("no hold cell in the netlist")
    return swapped


def nominal_period(sdc_text):
    match = re.search(r"^set clock_period ([0-9.]+)\s*$", sdc_text, re.MULTILINE)
    if not match:
        raise CheckerError("no 'set clock_period' line in the SDC")
    return float(match.group(1))


def devices_per_cell(spice_text):
    """Device lines per subcircuit: kit CDL M lines, or X lines that call sg13_lv_* devices."""
    counts, current = {}, None
    for line in spice_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            counts[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and (keyword.startswith("m") or (keyword.startswith("x") and "sg13_lv_" in line)):
            counts[current] += 1
    return counts


def size(args):
    counts = master_counts(NETLIST.read_text())
    devices = devices_per_cell((KIT_VERILOG.parent / "cdl/sg13g2_stdcell.cdl").read_text())
    for path in sorted((ROOT / "cells").glob("fd_*.spice")):
        devices.update(devices_per_cell(path.read_text()))
    total_cells = total_devices = 0
    print("master | instances | transistors each | transistors")
    for master in sorted(counts):
        if master not in devices:
            raise CheckerError(f"no schematic for {master}")
        each = devices[master]
        print(f"{master} | {counts[master]} | {each} | {counts[master] * each}")
        total_cells += counts[master]
        total_devices += counts[master] * each
    print(f"total | {total_cells} | | {total_devices}")
    return 0


# OPENSTA
def parse_sta(text):
    timing = Timing()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["slack"] and len(words) == 4:
            target = timing.hold if words[1] == "min" else timing.setup
            target[words[2].removesuffix("/D")] = float(words[3])
        elif words[:1] == ["arrival"] and len(words) == 3:
            timing.arrivals[words[1].removesuffix("/CLK")] = float(words[2])
        elif words[:1] == ["delay"] and len(words) == 4:
            timing.masters[words[1]] = words[2]
            timing.delays[words[1]] = float(words[3])
        elif line.startswith("Error"):
            raise CheckerError(f"OpenSTA: {line.strip()}")
    if "VIOLATED" in text:
        timing.pulse_violations = True
    if not timing.hold or not timing.setup or not timing.delays:
        raise CheckerError("OpenSTA printed no slacks or delays")
    return timing


def run_sta(corner, netlist, sdf=None, spef=None):
    env = dict(os.environ, CHECKER_CORNER=corner, CHECKER_NETLIST=str(netlist), CHECKER_SDC=str(SDC))
    if sdf is not None:
        env["CHECKER_SDF"] = str(sdf)
    if spef is not None:
        env["CHECKER_SPEF"] = str(spef)
    try:
        result = subprocess.run(
            ["sta", "-no_init", "-exit", str(HERE / "timing.tcl")],
            cwd=ROOT,
            env=env,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise CheckerError("missing tool: sta") from None
    if result.returncode != 0:
        raise CheckerError(f"sta exited with {result.returncode} at {corner}")
    return parse_sta(result.stdout + result.stderr)


def timing_figures(period, timings, stripped):
    """Rows for the report and the rules the periods must meet; returns (lines, misses)."""
    lines, misses = [], []
    text = NETLIST.read_text()
    stages = hold_stages(text)

    lines.append("hold stage | corner | hold slack with (ns) | without (ns) | capture clock lag (ns)")
    for name, master, flop in stages:
        launch = launch_flop(text, flop)
        for corner in CORNERS:
            with_cell = timings[corner].hold[flop]
            without = stripped[corner].hold[flop]
            arrivals = timings[corner].arrivals
            if flop not in arrivals or launch not in arrivals:
                raise CheckerError(f"OpenSTA printed no clock arrival at {flop} or {launch}")
            lag = arrivals[flop] - arrivals[launch]
            lines.append(f"{name} {master} | {corner} | {with_cell:.3f} | {without:.3f} | {lag:.3f}")
            if with_cell < 0:
                misses.append(f"{flop} fails hold at {corner} with its hold cell")
            if without >= 0:
                misses.append(f"{flop} meets hold at {corner} without its hold cell")

    for corner in CORNERS:
        worst = min(timings[corner].hold.values())
        lines.append(f"worst hold slack | {corner} | {worst:.3f}")
        if worst < 0:
            misses.append(f"hold fails at {corner}")

    slow = timings[SLOW]
    block_period = period - min(slow.setup.values())
    needed = block_period * (1 + MARGIN)
    lines.append(f"block minimum period at {SLOW} | {block_period:.3f} ns")
    lines.append(f"nominal period | {period:.3f} ns, needs at least {needed:.3f} ns")
    if period < needed:
        misses.append(f"nominal period {period} ns is under {needed:.3f} ns")

    for corner in CORNERS:
        timing = timings[corner]
        hold_delay = max(timing.delays[name] for name, _, _ in stages)
        # A data pulse shorter than a cell's delay vanishes in the Verilog models.
        if period <= hold_delay:
            misses.append(f"nominal period is not above the hold cell delay {hold_delay:.3f} ns at {corner}")
        deep = {pin: period - slack for pin, slack in timing.setup.items() if "_deep_" in pin}
        longest_deep = max(deep.values())
        clock_cell = max(delay for name, delay in timing.delays.items() if name.startswith("clock_"))
        fast = FAST_PERIOD[corner]
        lines.append(
            f"{corner} | longest deep stage {longest_deep:.3f} ns | fast period {fast:.2f} ns"
            f" | slowest clock cell {clock_cell:.3f} ns | hold cell {hold_delay:.3f} ns"
        )
        if fast >= longest_deep:
            misses.append(f"fast period {fast} ns is not below the deep stage at {corner}")
        if fast / 2 <= clock_cell:
            misses.append(f"half the fast period is not above the slowest clock cell at {corner}")
        if timing.pulse_violations:
            misses.append(f"minimum pulse width fails at {corner}")
    return lines, misses


def timing(args):
    BUILD.mkdir(parents=True, exist_ok=True)
    stripped_netlist = BUILD / "checker_without_hold_cells.v"
    stripped_netlist.write_text(without_hold_cells(NETLIST.read_text()))
    period = nominal_period(SDC.read_text())
    timings = {corner: run_sta(corner, NETLIST) for corner in CORNERS}
    stripped = {corner: run_sta(corner, stripped_netlist) for corner in CORNERS}
    lines, misses = timing_figures(period, timings, stripped)
    for line in lines:
        print(line)
    for miss in misses:
        print(f"MISS {miss}")
    print("timing: " + ("FAIL" if misses else "PASS"))
    return 1 if misses else 0


# ICARUS
def plain_paths(specify):
    """A specify block with every module path made a plain, unconditioned path."""
    path = re.compile(r"(?:if\s*\([^;]*?\)\s*|ifnone\s*)?\(\s*(?:posedge|negedge)?\s*(\w+)\s*=>\s*\(?\s*(\w+)[^;]*;")
    pairs = []
    for match in path.finditer(specify):
        if match.groups() not in pairs:
            pairs.append(match.groups())
    kept = path.sub("", specify)
    lines = [line for line in kept.splitlines() if line.strip()]
    plain = [f"\t\t({source} => {sink}) = (0.0, 0.0);" for source, sink in pairs]
    return "\n".join(lines[:1] + plain + lines[1:])


def icarus_kit_models(path):
    """Copy the kit's models with plain module paths.

    Icarus annotates an SDF IOPATH only onto a plain path: the kit's edge and
    conditional paths would keep zero delay, and it refuses ifnone on an edge path.
    """
    source = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    block = re.compile(r"specify.*?endspecify", re.DOTALL)
    path.write_text(block.sub(lambda m: plain_paths(m.group(0)), source))


def icarus_sdf(corner, path, netlist=NETLIST, spef=None):
    run_sta(corner, netlist, sdf=path, spef=spef)
    # Icarus rejects min::max triples with no typical value in the header fields.
    text = path.read_text()
    text = re.sub(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^\n]*\n", "", text, flags=re.MULTILINE)
    path.write_text(text)


def compile_bench(executable, netlist=NETLIST):
    kit_models = BUILD / "sg13g2_stdcell_icarus.v"
    icarus_kit_models(kit_models)
    sources = [HERE / "checker_tb.v", HERE / "flag_monitor.v", netlist]
    sources += sorted((ROOT / "verilog").glob("*.v"))
    sources += [kit_models, KIT_VERILOG / "sg13g2_udp.v"]
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(executable)]
    try:
        result = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckerError("missing tool: iverilog") from None
    if result.returncode != 0:
        first = (result.stderr.strip().splitlines() or ["no message"])[0]
        raise CheckerError(f"iverilog failed: {first}")


def parse_figures(text):
    """The monitor's four figures; anything missing, doubled or garbled fails."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "error":
            raise CheckerError(f"bench error: {value}")
        if name not in FIGURES:
            continue
        if name in figures:
            raise CheckerError(f"figure {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise CheckerError(f"figure {name} is not a count: {value!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CheckerError(f"simulation output lacks {', '.join(missing)}")
    return figures


def judge(figures, expect):
    """Misses of one run against its expectation, 'holds' or 'falls'."""
    misses = []
    if figures["armed"] != 1:
        misses.append("not armed")
    if figures["flag_unknown"] > 0:
        misses.append("FLAG went X or Z after arming")
    if expect == "holds":
        if figures["checked_cycles"] < MIN_CHECKED_CYCLES:
            misses.append(f"fewer than {MIN_CHECKED_CYCLES} checked cycles")
        if figures["flag_falls"] > 0:
            misses.append("FLAG fell")
    elif expect == "falls":
        if figures["flag_falls"] < 1:
            misses.append("FLAG never fell")
    else:
        raise CheckerError(f"unknown expectation {expect!r}")
    return misses


def arm_cycles(period, longest_cell):
    """Cycles with ARM low: the stages, two more, and the longest cell's delay."""
    return STAGES + 2 + math.ceil(longest_cell / period)


def simulate(executable, period, sdf, cycles):
    command = ["vvp", "-n", str(executable), f"+period={period}", f"+sdf={sdf}"]
    command += [f"+arm_cycles={cycles}", f"+check_cycles={CHECK_CYCLES}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckerError("missing tool: vvp") from None
    return parse_figures(result.stdout)


def icarus(args):
    BUILD.mkdir(parents=True, exist_ok=True)
    for path in [args.netlist] + ([args.spef] if args.spef else []):
        if not path.is_file():
            raise CheckerError(f"missing {path}")
    tag = "checker" if args.netlist == NETLIST else "checker_routed"
    executable = BUILD / f"{tag}_tb.vvp"
    compile_bench(executable, args.netlist)
    nominal = nominal_period(SDC.read_text())
    failed = False
    for corner in args.corner:
        sdf = BUILD / f"{tag}_{corner}.sdf"
        icarus_sdf(corner, sdf, args.netlist, args.spef)
        longest = max(run_sta(corner, args.netlist, spef=args.spef).delays.values())
        for expect, period in (("holds", nominal), ("falls", FAST_PERIOD[corner])):
            began = time.monotonic()
            figures = simulate(executable, period, sdf, arm_cycles(period, longest))
            misses = judge(figures, expect)
            seconds = time.monotonic() - began
            summary = " ".join(f"{name} = {figures[name]}" for name in FIGURES)
            verdict = "PASS" if not misses else "FAIL (" + "; ".join(misses) + ")"
            print(f"{corner} period {period:.2f} ns, flag {expect}: {summary}, {seconds:.1f} s, {verdict}")
            failed = failed or bool(misses)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("timing", help="hold slacks and period rules at both corners")
    run = commands.add_parser("icarus", help="nominal and fast runs with SDF delays")
    run.add_argument("--corner", action="append", choices=CORNERS)
    run.add_argument("--netlist", type=Path, default=NETLIST, help="netlist to simulate")
    run.add_argument("--spef", type=Path, help="wire parasitics of a routed netlist")
    commands.add_parser("size", help="instances and transistors per master")
    args = parser.parse_args(argv)
    if args.command == "icarus" and not args.corner:
        args.corner = list(CORNERS)
    try:
        return {"timing": timing, "icarus": icarus, "size": size}[args.command](args)
    except CheckerError as error:
        print(f"checker: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
