#!/usr/bin/env python3
"""Runs the checker block in ngspice and counts its error flag from the waveform."""
import argparse
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from finedelay import wrdata  # noqa: E402
from finedelay.errors import FinedelayError  # noqa: E402

CHECKER_TIMING = ROOT / "block" / "checker" / "run.py"

# Levels as fractions of VDD
FALL_LEVEL = 0.5
ARMED_LEVEL = 0.9
ARM_LEVEL = 0.5
CLOCK_LEVEL = 0.5

# FLAG is sampled this long after ARM crosses its level, as in the Icarus monitor
ARMED_SAMPLE_S = 100e-12

EDGE_S = 20e-12


@dataclass(frozen=True)
class Setting:
    name: str
    options: str        # the .options line, empty for none
    step_s: float
    max_step_s: float
    klu: bool


# ngspice picks its own steps up to 1 ns. With its default trtol of 7 the fast bench's first
# fall came one clock cycle late, and trtol=1 puts it back within 8 ps of a 2 ps step.
OWN_STEPS = Setting("own", "klu trtol=1", 100e-12, 1e-9, klu=True)
# Sparse 1.3 at a fixed 10 ps step, the deck that the own steps were first checked against
FIXED_STEP = Setting("fixed", "", 10e-12, 10e-12, klu=False)
SETTINGS = {setting.name: setting for setting in (OWN_STEPS, FIXED_STEP)}

WAVEFORM = "flag_waveform.txt"
COLUMNS = ("time", "v(clk)", "v(arm)", "v(flag)")
# ngspice ignores an option it does not know, so a build without KLU would run Sparse 1.3 unnoticed
SOLVER_LINE = "Using KLU as Direct Linear Solver"
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                           r"unknown subckt|could not find|unable to open", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Figures:
    armed: int
    checked_cycles: int
    flag_falls: int

    def lines(self):
        return [f"armed = {self.armed}", f"checked_cycles = {self.checked_cycles}", f"flag_falls = {self.flag_falls}"]


@dataclass
class Schedule:
    period_ns: float
    arm_cycles: int
    checked_cycles: int

    @property
    def arm_ns(self):
        return self.arm_cycles * self.period_ns

    @property
    def stop_ns(self):
        return (self.arm_cycles + self.checked_cycles) * self.period_ns


# WAVEFORM

def read_waveform(path, stop_s):
    """Columns of the bench's wrdata file as lists, by name; the file must reach stop_s."""
    try:
        return wrdata.read(path, COLUMNS, stop_s)
    except FinedelayError as error:
        raise BenchError(str(error)) from None


def crossings(times, values, level, rising):
    """Interpolated times at which values cross level upward, or downward to below it."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before >= level > after:
            found.append(times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before))
    return found


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def count(waveform, vdd):
    """armed, checked cycles and flag falls, all counted from the first rise of ARM."""
    times = waveform["time"]
    arm_rises = crossings(times, waveform["v(arm)"], ARM_LEVEL * vdd, rising=True)
    if not arm_rises:
        return Figures(armed=0, checked_cycles=0, flag_falls=0)
    armed_at = arm_rises[0]

    sample = armed_at + ARMED_SAMPLE_S
    armed = sample <= times[-1] and value_at(times, waveform["v(flag)"], sample) >= ARMED_LEVEL * vdd
    falls = crossings(times, waveform["v(flag)"], FALL_LEVEL * vdd, rising=False)
    edges = crossings(times, waveform["v(clk)"], CLOCK_LEVEL * vdd, rising=True)
    return Figures(armed=int(armed),
                   checked_cycles=sum(edge > armed_at for edge in edges),
                   flag_falls=sum(fall > armed_at for fall in falls))


# SCHEDULE

def checker_timing():
    """The block's own period table and arming rule."""
    spec = importlib.util.spec_from_file_location("checker_timing", CHECKER_TIMING)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise BenchError(f"{CHECKER_TIMING}: {error.strerror}") from None
    return module


def schedule(speed, corner, checked_cycles):
    timing = checker_timing()
    if corner not in timing.FAST_PERIOD:
        raise BenchError(f"corner {corner!r} has no fast period")
    # ARM stays low for the cycles that the block's slowest cell spans, as in the Icarus
    # bench, so that the late short path carries the seed before arming.
    try:
        nominal = timing.nominal_period(timing.SDC.read_text())
    except (OSError, timing.CheckerError) as error:
        raise BenchError(f"{timing.SDC}: {getattr(error, 'strerror', None) or error}") from None
    try:
        longest = max(timing.run_sta(corner, timing.NETLIST).delays.values())
    except timing.CheckerError as error:
        raise BenchError(f"OpenSTA on {timing.NETLIST.name}: {error}") from None
    period = nominal if speed == "nominal" else timing.FAST_PERIOD[corner]
    return Schedule(period, timing.arm_cycles(period, longest), checked_cycles)


# DECK

def deck(plan, header, netlist, setting=OWN_STEPS, probes=()):
    """CLK rises half a period in and once a period after; ARM rises on the falling edge after the arming cycles."""
    period, half, edge = plan.period_ns, plan.period_ns / 2, EDGE_S * 1e9
    vectors = " ".join(["v(clk) v(arm) v(flag)"] + [f"v(xchecker.{net})" for net in probes])
    options = [f".options {setting.options}"] if setting.options else []
    return "\n".join([
        f"* checker_block error flag at a {period:g} ns period",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vclk CLK 0 PULSE(0 {{vdd}} {half:g}n {edge:g}n {edge:g}n {half - edge:g}n {period:g}n)",
        f"Varm ARM 0 PWL(0 0 {plan.arm_ns:g}n 0 {plan.arm_ns + edge:g}n {{vdd}})",
        "Xchecker CLK ARM FLAG VDD VSS checker_block",
        "",
        f".save {vectors}",
        *options,
        # Power up from zero instead of an operating point: the extraction's floating metal
        # pieces stall ngspice's gmin and source stepping for more than 15 minutes.
        f".tran {setting.step_s * 1e12:g}p {plan.stop_ns:g}n 0 {setting.max_step_s * 1e9:g}n uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage traniter tranpoints accept rejected",
        f"wrdata {WAVEFORM} {vectors}",
        ".endc",
        ".end",
        "",
    ])


# RUN

def environment_value(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def check_log(text, log, klu=True):
    """Fails on any ngspice error line, and on a KLU run that did not use KLU."""
    for line in text.split("\n"):
        if NGSPICE_ERROR.search(line):
            raise BenchError(f"ngspice reported '{line.strip()}'; see {log}")
    if klu and SOLVER_LINE not in text:
        raise BenchError(f"ngspice did not say '{SOLVER_LINE}'; see {log}")


def run_deck(folder, text, klu=True):
    """One single-thread ngspice run of text in folder; returns its CPU minutes."""
    deck_path = folder / "checker_flag.sp"
    deck_path.write_text(text)
    (folder / WAVEFORM).unlink(missing_ok=True)

    # One thread, whatever the start-up file says
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "checker_flag.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    check_log(done.stdout + done.stderr, log, klu)
    return (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60


def simulate(speed, checked_cycles):
    """One ngspice run in $SIGNOFF_DIR at $SIGNOFF_CORNER; returns the figure lines."""
    started = time.monotonic()
    folder = Path(environment_value("SIGNOFF_DIR"))
    corner = environment_value("SIGNOFF_CORNER")
    vdd = positive(environment_value("SIGNOFF_VDD"), "SIGNOFF_VDD")
    plan = schedule(speed, corner, checked_cycles)
    cpu = run_deck(folder, deck(plan, environment_value("SIGNOFF_HEADER"), environment_value("SIGNOFF_NETLIST")))
    wall = (time.monotonic() - started) / 60

    figures = count(read_waveform(folder / WAVEFORM, plan.stop_ns * 1e-9), vdd)
    return [f"period_ns = {plan.period_ns:g}", f"arm_cycles = {plan.arm_cycles}", *figures.lines(),
            f"cpu_minutes = {cpu:.2f}", f"wall_minutes = {wall:.2f}"]


def positive(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value > 0:
        raise BenchError(f"{what} is {text!r}, not a positive number")
    return value


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("simulate", help="run the block at a signoff corner and print its figures")
    run.add_argument("speed", choices=("nominal", "fast"))
    run.add_argument("--checked-cycles", type=int, required=True)
    counting = commands.add_parser("count", help="print the figures of a waveform that wrdata wrote")
    counting.add_argument("waveform")
    counting.add_argument("--vdd", required=True)
    counting.add_argument("--stop-ns", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "simulate":
            if args.checked_cycles < 1:
                raise BenchError("--checked-cycles must be at least 1")
            lines = simulate(args.speed, args.checked_cycles)
        else:
            stop = positive(args.stop_ns, "--stop-ns") * 1e-9
            lines = count(read_waveform(args.waveform, stop), positive(args.vdd, "--vdd")).lines()
    except BenchError as error:
        print(f"checker bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
