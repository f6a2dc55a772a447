"""Sizing of fd_dfftgk_1 against the skewed-corner chain, and its figures beside sg13g2_dfrbpq_1."""
import argparse
import importlib.util
import itertools
import json
import math
import queue
import re
import shlex
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from finedelay import kit, netlist, spice_run
from finedelay.atomic import write_text_atomic
from finedelay.char.corners import CORNERS, MODEL_FILE
from finedelay.char.sequential import golden_minimum
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[2]
CELL = "fd_dfftgk_1"
KIT_CELL = "sg13g2_dfrbpq_1"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SKEW_BENCH = ROOT / "benches" / "flipflop" / "skew_bench.py"

spec = importlib.util.spec_from_file_location("skew_bench", SKEW_BENCH)
skew_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_bench)

SLOW = CORNERS["slow_1p08V_125C"]
TYPICAL = CORNERS["typ_1p20V_25C"]

# BENCH
SLEW_PS = skew_bench.SLEW_PS
LOAD_FF = skew_bench.LOAD_FF
MAX_STEP_PS = skew_bench.MAX_STEP_PS
RAMP_SHARE = skew_bench.RAMP_SHARE
SETTLED = 0.1                        # Q within 10 % of the new bit's rail at the end: captured

# SETUP SEARCH, ns
FIRST_EDGE, FIRST_FALL, EDGE, SETUP_STOP = 0.5, 1.5, 3.0, 5.0
EARLY_DATA = 1.2                     # T_DC of early data, for t_cCQ
SEARCH = (-0.2, 0.5)                 # T_DC bracket of the golden-section search
GOLDEN_STEPS = 12
SWEEP = np.arange(-0.06, 0.3001, 0.02)

# CLOCK ENERGY AND LEAKAGE, ns
CLOCK_PERIOD, CLOCK_STOP = 2.0, 6.5
CYCLE = (2.0, 4.0)                   # one rise at 2.5 and one fall at 3.5
LEAKAGE_STOP, LEAKAGE_FROM = 10.0, 8.0

# CHOICE
# The chain must clear every skewed write by this share of its period on the schematic, so
# that the extraction's wiring and diffusion can slow the writes without a failure.
MARGIN_SHARE = 0.25

# DEVICES
# W stays well inside the row's bands (0.74 um n, 1.12 um p) to leave room between them
MAX_N_UM, MAX_P_UM = 0.5, 0.75
MIN_W_UM, MIN_L_UM = 0.15, 0.13

# Bench node of each flop port; the kit cell's reset is held off
NODES = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "vss", "RESET_B": "vdd"}


# SIZES

@dataclass(frozen=True)
class Size:
    """W n, W p (um) of each role at L = 0.13 um; the keepers have their own L."""
    clock: tuple                     # CLK -> CN and CN -> CP
    path: tuple                      # D inverter, both TGs, master and slave inverters
    out: tuple                       # Q inverter
    keeper: tuple                    # W n, L n, W p, L p of both keepers

    @property
    def code(self):
        def um(value):
            return f"{value * 1000:.0f}"
        n, ln, p, lp = self.keeper
        return (f"c{um(self.clock[0])}-{um(self.clock[1])}_d{um(self.path[0])}-{um(self.path[1])}"
                f"_o{um(self.out[0])}-{um(self.out[1])}_k{um(n)}x{um(ln)}-{um(p)}x{um(lp)}")

    @classmethod
    def from_code(cls, code):
        match = SIZE_CODE.fullmatch(code)
        if not match:
            raise FinedelayError(f"size code '{code}' is not c<n>-<p>_d<n>-<p>_o<n>-<p>"
                                 "_k<n>x<l>-<p>x<l>, in nm")
        um = [int(group) / 1000 for group in match.groups()]
        return cls(tuple(um[0:2]), tuple(um[2:4]), tuple(um[4:6]), tuple(um[6:10]))

    def check(self):
        n, ln, p, lp = self.keeper
        for role, widths in (("clock", self.clock), ("path", self.path), ("out", self.out),
                             ("keeper", (n, p))):
            for side, width, band in (("nmos", widths[0], MAX_N_UM), ("pmos", widths[1], MAX_P_UM)):
                if not MIN_W_UM - 1e-9 <= width <= band + 1e-9:
                    raise FinedelayError(f"{self.code}: {role} {side} W {width:g} um is outside "
                                         f"{MIN_W_UM:g} to {band:g} um")
        if min(ln, lp) < MIN_L_UM - 1e-9:
            raise FinedelayError(f"{self.code}: keeper L is below {MIN_L_UM:g} um")

    def gate_area_um2(self):
        return sum(device[6] * device[7] for _, stage in stages(self) for device in stage)


SIZE_CODE = re.compile(r"c(\d+)-(\d+)_d(\d+)-(\d+)_o(\d+)-(\d+)_k(\d+)x(\d+)-(\d+)x(\d+)")


def inverter(number, out, gate, widths, lengths=(MIN_L_UM, MIN_L_UM)):
    return [(f"XP{number}", out, gate, "VDD", "VDD", "sg13_lv_pmos", widths[1], lengths[1]),
            (f"XN{number}", out, gate, "VSS", "VSS", "sg13_lv_nmos", widths[0], lengths[0])]


def transmission_gate(number, one, other, n_gate, p_gate, widths):
    return [(f"XP{number}", one, p_gate, other, "VDD", "sg13_lv_pmos", widths[1], MIN_L_UM),
            (f"XN{number}", one, n_gate, other, "VSS", "sg13_lv_nmos", widths[0], MIN_L_UM)]


def stages(size):
    n, ln, p, lp = size.keeper
    keeper, lengths = (n, p), (ln, lp)
    return [
        ("D -> DN", inverter(1, "DN", "D", size.path)),
        ("CLK -> CN", inverter(2, "CN", "CLK", size.clock)),
        ("CN -> CP", inverter(3, "CP", "CN", size.clock)),
        ("master TG DN - M, on while CLK is low", transmission_gate(4, "DN", "M", "CN", "CP", size.path)),
        ("M -> MB", inverter(5, "MB", "M", size.path)),
        ("weak keeper MB -> M", inverter(6, "M", "MB", keeper, lengths)),
        ("slave TG MB - S, on while CLK is high", transmission_gate(7, "MB", "S", "CP", "CN", size.path)),
        ("S -> SB", inverter(8, "SB", "S", size.path)),
        ("weak keeper SB -> S", inverter(9, "S", "SB", keeper, lengths)),
        ("SB -> Q", inverter(10, "Q", "SB", size.out)),
    ]


def cell_text(size, first_line, name=CELL):
    size.check()
    lines = [first_line, f".subckt {name} CLK D Q VDD VSS"]
    for number, (what, devices) in enumerate(stages(size), start=1):
        lines.append(f"* stage {number}: {what}")
        lines += [f"{device} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 m=1"
                  for device, drain, gate, source, bulk, model, width, length in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# DECKS

@dataclass(frozen=True)
class Flop:
    """A flop's netlist file and subckt, with its ports in the file's order."""
    path: Path
    subckt: str
    ports: tuple

    @classmethod
    def read(cls, path, subckt):
        path = Path(path).resolve()
        ports = tuple(netlist.subckt_ports(netlist.source_text(path, "flop netlist"), subckt, str(path)))
        unknown = [port for port in ports if port.upper() not in NODES]
        missing = [port for port in ("CLK", "D", "Q", "VDD", "VSS") if port not in map(str.upper, ports)]
        if unknown or missing:
            raise FinedelayError(f"{path}: {subckt} ports '{' '.join(ports)}' are not CLK, D, Q, VDD, "
                                 "VSS and an optional RESET_B")
        return cls(path, subckt, ports)

    def instance(self):
        return f"XFLOP {' '.join(NODES[port.upper()] for port in self.ports)} {self.subckt}"


def header(flop, corner, title):
    return [f"* {title}",
            f".lib {kit.path(MODEL_FILE)} {corner.section}",
            f'.include "{flop.path}"',
            f".temp {corner.temperature:g}",
            "",
            "* SUPPLIES",
            f"VDD vdd 0 {corner.vdd:g}",
            "VSS vss 0 0"]


def ramp_ns():
    return SLEW_PS / RAMP_SHARE / 1000


def clock_pulse(vdd, first_edge, period, high=None):
    """A PULSE whose rising half-swing points fall at first_edge + k period, high for half of it."""
    ramp = ramp_ns()
    high = period / 2 if high is None else high
    return (f"PULSE(0 {vdd:g} {first_edge - ramp / 2:.6g}n {ramp:.6g}n {ramp:.6g}n "
            f"{high - ramp:.6g}n {period:.6g}n)")


def transient(stop):
    return [f".tran 1p {stop:g}n 0 {MAX_STEP_PS:g}p", ".end", ""]


def setup_deck(flop, corner, rising, t_dc):
    """The flop holds the old bit from the first edge; D turns T_DC before the second."""
    vdd, ramp = corner.vdd, ramp_ns()
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    middle = EDGE - t_dc
    lines = header(flop, corner, f"{flop.subckt} D {'rise' if rising else 'fall'} at T_DC "
                                 f"{t_dc * 1000:.2f} ps, {corner.name}")
    lines += ["", "* STIMULUS",
              f"VCLK clk 0 {clock_pulse(vdd, FIRST_EDGE, EDGE - FIRST_EDGE, FIRST_FALL - FIRST_EDGE)}",
              f"VD d 0 PWL(0 {old:g} {middle - ramp / 2:.6g}n {old:g} {middle + ramp / 2:.6g}n {new:g})",
              flop.instance(),
              f"CLOAD q 0 {LOAD_FF:g}f", ""]
    return "\n".join(lines + transient(SETUP_STOP))


def clock_deck(flop, corner, d_level, clock_stays=None):
    """D held; CLK runs at 2 ns, or after its first edge stays low or high for leakage."""
    vdd = corner.vdd
    if clock_stays is None:
        clock, stop, what = clock_pulse(vdd, FIRST_EDGE, CLOCK_PERIOD), CLOCK_STOP, "clock energy"
    else:
        ramp = ramp_ns()
        fall = [] if clock_stays else [f"{FIRST_FALL - ramp / 2:.6g}n {vdd:g}", f"{FIRST_FALL + ramp / 2:.6g}n 0"]
        clock = " ".join(["PWL(0 0", f"{FIRST_EDGE - ramp / 2:.6g}n 0", f"{FIRST_EDGE + ramp / 2:.6g}n {vdd:g}",
                          *fall]) + ")"
        stop, what = LEAKAGE_STOP, f"leakage, CLK {'high' if clock_stays else 'low'}"
    lines = header(flop, corner, f"{flop.subckt} {what}, D = {d_level}, {corner.name}")
    lines += ["", "* STIMULUS",
              f"VCLK clk 0 {clock}",
              f"VD d 0 {d_level * vdd:g}",
              flop.instance(),
              f"CLOAD q 0 {LOAD_FF:g}f", ""]
    return "\n".join(lines + transient(stop))


# WAVEFORMS

def last_crossing(time, wave, level, after):
    """Time of the last crossing of level after a time, or None."""
    above = wave >= level
    steps = np.nonzero(above[:-1] != above[1:])[0]
    steps = steps[time[steps + 1] > after]
    if steps.size == 0:
        return None
    i = steps[-1]
    return float(time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i]))


def clock_to_q(wave, corner, rising, deck):
    """T_CQ in ns after the second edge, or infinity where Q does not take the new bit."""
    vdd = corner.vdd
    t, q = wave["time"], wave["v(q)"]
    edge = spice_run.crossing(t, wave["v(clk)"], vdd / 2, "rise", (EDGE - ramp_ns()) * 1e-9)
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    if abs(np.interp(edge, t, q) - old) > SETTLED * vdd:
        raise FinedelayError(f"deck {deck}: Q does not hold the old bit at the second edge")
    if abs(q[-1] - new) > SETTLED * vdd:
        return math.inf
    crossed = last_crossing(t, q, vdd / 2, edge)
    if crossed is None:
        raise FinedelayError(f"deck {deck}: Q ends at the new bit without crossing after the edge")
    return (crossed - edge) * 1e9


# WORKERS

class Workers:
    """Run folders, one per worker; every ngspice run is single-threaded."""

    def __init__(self, out, jobs):
        if jobs < 1:
            raise FinedelayError("--jobs must be 1 or more")
        self.jobs = jobs
        self.free = queue.Queue()
        for number in range(jobs):
            self.free.put(spice_run.prepare_folder(Path(out) / f"worker{number:02d}"))
        self.runs = 0
        self.lock = threading.Lock()

    def count(self):
        with self.lock:
            self.runs += 1

    @contextmanager
    def folder(self):
        folder = self.free.get()
        try:
            yield folder
        finally:
            self.free.put(folder)

    def waveforms(self, folder, name, text, vectors):
        deck = folder / f"{name}.sp"
        write_text_atomic(deck, text)
        self.count()
        return spice_run.waveforms(deck, vectors)

    def map(self, function, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            return list(executor.map(function, items))


# SEARCHES

def deck_name(flop, corner, *parts):
    return "_".join([flop.subckt, corner.name, *map(str, parts)]).replace(".", "p").replace("-", "m")


def timing(workers, flop, corner, rising):
    """t_cCQ, and the golden-section minimum of T_DQ = T_DC + T_CQ over T_DC (ns)."""
    direction = "rise" if rising else "fall"
    points = {}
    with workers.folder() as folder:
        def t_cq(t_dc):
            if t_dc not in points:
                name = deck_name(flop, corner, direction, f"{t_dc * 1000:.3f}")
                wave = workers.waveforms(folder, name, setup_deck(flop, corner, rising, t_dc),
                                         ["v(clk)", "v(q)"])
                points[t_dc] = clock_to_q(wave, corner, rising, name)
            return points[t_dc]

        def t_dq(t_dc):
            return t_dc + t_cq(t_dc)

        early = t_cq(EARLY_DATA)
        if not math.isfinite(early):
            raise FinedelayError(f"{flop.subckt} at {corner.name}: no capture of early data ({direction})")
        try:
            best, _, _ = golden_minimum(t_dq, *SEARCH, GOLDEN_STEPS)
        except FinedelayError as error:
            raise FinedelayError(f"{flop.subckt} at {corner.name}: {error} ({direction})") from None
        # A search that closed in on an end of its bracket may have missed a minimum beyond it
        closest = (SEARCH[1] - SEARCH[0]) * ((math.sqrt(5) - 1) / 2) ** GOLDEN_STEPS
        if best - SEARCH[0] <= closest or SEARCH[1] - best <= closest:
            raise FinedelayError(f"{flop.subckt} at {corner.name}: the T_DQ minimum lies at an end of "
                                 f"the bracket {SEARCH[0]:g} to {SEARCH[1]:g} ns ({direction})")
    t_dcq = points[best]
    return dict(direction=direction, t_ccq_ps=early * 1000, setup_ps=best * 1000, t_dcq_ps=t_dcq * 1000,
                push_out_ps=(t_dcq - early) * 1000, min_tdq_ps=(best + t_dcq) * 1000, runs=len(points))


def tdq_sweep(workers, flop, corner, rising):
    """T_CQ and T_DQ (ps) over the plain T_DC sweep."""
    direction = "rise" if rising else "fall"

    def one(t_dc):
        with workers.folder() as folder:
            name = deck_name(flop, corner, "sweep", direction, f"{t_dc * 1000:.0f}")
            wave = workers.waveforms(folder, name, setup_deck(flop, corner, rising, t_dc), ["v(clk)", "v(q)"])
            t_cq = clock_to_q(wave, corner, rising, name)
        return dict(t_dc_ps=t_dc * 1000, t_cq_ps=t_cq * 1000, t_dq_ps=(t_dc + t_cq) * 1000)
    return workers.map(one, [round(float(t_dc), 6) for t_dc in SWEEP])


def period(timings):
    """Zero-slack period of a chain: the worse of D rising and falling of t_cCQ + setup + push-out."""
    return max(row["t_ccq_ps"] + row["setup_ps"] + row["push_out_ps"] for row in timings)


def clock_figures(workers, flop, corner, d_level):
    """CLK pin capacitance (fF) and clock energy per cycle (fJ) with D held."""
    with workers.folder() as folder:
        name = deck_name(flop, corner, "clock", f"d{d_level}")
        wave = workers.waveforms(folder, name, clock_deck(flop, corner, d_level), ["i(vdd)", "i(vclk)"])
    vdd = corner.vdd
    start, stop = (moment * 1e-9 for moment in CYCLE)
    middle = (start + stop) / 2
    t = wave["time"]
    rise = -spice_run.integral(t, wave["i(vclk)"], start, middle)
    fall = spice_run.integral(t, wave["i(vclk)"], middle, stop)
    supply = -spice_run.integral(t, wave["i(vdd)"], start, stop)
    # The clock's driver pays for CLK's charge on the rise, as the area report's energy does
    return dict(d=d_level, c_clk_ff=(rise + fall) / 2 / vdd * 1e15, energy_fj=(supply + rise) * vdd * 1e15)


def leakage(workers, flop, corner, d_level, clock_high):
    """Mean power from VDD (nW) with D and CLK held, after the flop has taken D."""
    with workers.folder() as folder:
        name = deck_name(flop, corner, "leakage", f"d{d_level}", f"clk{int(clock_high)}")
        wave = workers.waveforms(folder, name, clock_deck(flop, corner, d_level, clock_high),
                                 ["v(q)", "i(vdd)"])
    vdd, t = corner.vdd, wave["time"]
    if abs(wave["v(q)"][-1] - d_level * vdd) > SETTLED * vdd:
        raise FinedelayError(f"deck {name}: Q did not take D = {d_level}")
    start, stop = LEAKAGE_FROM * 1e-9, LEAKAGE_STOP * 1e-9
    current = -spice_run.integral(t, wave["i(vdd)"], start, stop) / (stop - start)
    return dict(d=d_level, clk=int(clock_high), leakage_nw=current * vdd * 1e9)


# SKEWED CHAIN

def chain(workers, flop, period_ps):
    """The skew bench's four points on this netlist at this period; its figures per point."""
    plan = skew_bench.Schedule(period_ps * 1e-12)
    models = kit.path(MODEL_FILE)

    def one(point):
        section, temperature = point
        with workers.folder() as folder:
            workers.count()
            result = skew_bench.run_point(folder, plan, f".lib {models} {SLOW.section}\n", flop.path,
                                          flop.ports, section, temperature)
        return dict(section=section, temperature=temperature, checked=result.checked,
                    failed=result.failed, late=result.late, not_captured=result.not_captured,
                    worst_margin_ps=None if result.worst_margin_s is None else result.worst_margin_s * 1e12)
    try:
        return workers.map(one, skew_bench.POINTS)
    except skew_bench.BenchError as error:
        raise FinedelayError(f"skew chain of {flop.path}: {error}") from None


# SWEEP OF SIZES

# The clock inverters take the widest size of the band. CN and CP run beside MB in the layout,
# and narrower inverters leave them still switching at the next edge at the chain's period.
CLOCK_SIZES = ((0.5, 0.75),)
PATH_SIZES = ((0.3, 0.45), (0.4, 0.6), (0.5, 0.75))
OUT_SIZES = ((0.5, 0.75),)
# The keeper nmos fights a pmos writer behind a TG, the hardest write at fs, and the keeper
# pmos an nmos writer at sf. A keeper's nmos and pmos share one column and so one L.
KEEPER_LENGTHS = (0.5, 1.0, 1.5, 2.0)
KEEPER_WIDTH = 0.15
# Every write must still be on time with both keepers this much wider. A fight is won or lost
# outright, so the margin in time alone does not show how near a keeper is to winning. Twice
# as wide is run and printed too; no size of the grid meets it, since a wider keeper also
# loads MB and SB with its gate.
KEEPER_HEADROOM = 1.5
HEADROOM_FACTORS = (KEEPER_HEADROOM, 2.0)


def grid():
    keepers = [(KEEPER_WIDTH, length, KEEPER_WIDTH, length) for length in KEEPER_LENGTHS]
    return [Size(clock, path, out, keeper) for clock, path, out, keeper
            in itertools.product(CLOCK_SIZES, PATH_SIZES, OUT_SIZES, keepers)]


def wider_keepers(size, factor):
    n, n_length, p, p_length = size.keeper
    return replace(size, keeper=(round(n * factor, 4), n_length, round(p * factor, 4), p_length))


def chain_figures(points):
    margins = [point["worst_margin_ps"] for point in points if point["worst_margin_ps"] is not None]
    return dict(points=points, failed=sum(point["failed"] for point in points),
                worst_margin_ps=min(margins) if margins else None)


def judge_size(workers, size, out):
    """Slow-corner period and the skewed chain at it, as drawn and with wider keepers."""
    flops = {}
    for factor in (1, *HEADROOM_FACTORS):
        variant = wider_keepers(size, factor)
        path = out / "sizes" / f"{variant.code}.spice"
        write_text_atomic(path, cell_text(variant, f"* {variant.code}"))
        flops[factor] = Flop.read(path, CELL)
    timings = [timing(workers, flops[1], SLOW, rising) for rising in (True, False)]
    chain_period = math.ceil(period(timings))
    chains = {factor: chain_figures(chain(workers, flop, chain_period)) for factor, flop in flops.items()}
    drawn, wide = chains[1], chains[KEEPER_HEADROOM]
    passes = (drawn["failed"] == 0 and drawn["worst_margin_ps"] is not None
              and drawn["worst_margin_ps"] >= MARGIN_SHARE * chain_period and wide["failed"] == 0)
    return dict(code=size.code, gate_area_um2=size.gate_area_um2(), period_ps=chain_period,
                timings=timings, chains={str(factor): figures for factor, figures in chains.items()},
                passes=passes)


def main_sweep(out, jobs):
    workers = Workers(out / "runs", jobs)
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        futures = [executor.submit(judge_size, workers, size, out) for size in grid()]
        for future in as_completed(futures):
            rows.append(future.result())
            print(size_line(rows[-1]), flush=True)
    rows.sort(key=table_order)
    write_text_atomic(out / "sweep.json", json.dumps(rows, indent=1))
    write_text_atomic(out / "sweep.md", "\n".join(sweep_table(rows)) + "\n")
    lines = [f"{len(rows)} sizes, {workers.runs} ngspice runs; tables in {out / 'sweep.md'}"]
    passing = [row for row in rows if row["passes"]]
    if not passing:
        raise FinedelayError(f"no size clears the skewed chain with {MARGIN_SHARE:.0%} of its period "
                             f"and keepers {KEEPER_HEADROOM:g} times wider ({lines[0]})")
    chosen = min(passing, key=choice_key)
    return lines + [f"chosen: {chosen['code']} (gate area {chosen['gate_area_um2']:.3f} um^2, "
                    f"period {chosen['period_ps']} ps)"]


def table_order(row):
    size = Size.from_code(row["code"])
    return (size.clock, size.path, size.out, size.keeper[1], size.keeper[3])


def choice_key(row):
    """Shortest keepers first, since their L widens the cell and W does not; then gate area."""
    size = Size.from_code(row["code"])
    return (size.keeper[1] + size.keeper[3], row["gate_area_um2"], row["period_ps"])


def margin_text(value):
    return "none" if value is None else f"{value:.1f}"


def size_line(row):
    chains = "; ".join(f"keepers x{factor}: failed {' '.join(str(p['failed']) for p in figures['points'])}, "
                       f"worst margin {margin_text(figures['worst_margin_ps'])} ps"
                       for factor, figures in row["chains"].items())
    return (f"{row['code']}: gate area {row['gate_area_um2']:.3f} um^2, period {row['period_ps']} ps; "
            f"{chains}; {'passes' if row['passes'] else 'fails'}")


def sweep_table(rows):
    """Failures are listed at sf -40 C, sf 125 C, fs -40 C and fs 125 C."""
    factors = list(rows[0]["chains"])
    head = ["size", "gate area um^2", "period ps"]
    for factor in factors:
        head += [f"failed, keepers x{float(factor):g}", f"worst margin ps, x{float(factor):g}"]
    lines = ["| " + " | ".join(head + ["passes"]) + " |", "|" + "---|" * (len(head) + 1)]
    for row in rows:
        cells = [row["code"], f"{row['gate_area_um2']:.3f}", str(row["period_ps"])]
        for factor in factors:
            figures = row["chains"][factor]
            cells += [" ".join(str(point["failed"]) for point in figures["points"]),
                      margin_text(figures["worst_margin_ps"])]
        lines.append("| " + " | ".join(cells + ["yes" if row["passes"] else "no"]) + " |")
    return lines


# FIGURES OF TWO NETLISTS

def main_measure(flop_path, kit_path, out, jobs, period_ps):
    workers = Workers(out / "runs", jobs)
    ours = Flop.read(flop_path, CELL)
    theirs = Flop.read(kit_path, KIT_CELL)
    results = {}
    for flop in (ours, theirs):
        timings = workers.map(lambda rising: timing(workers, flop, SLOW, rising), (True, False))
        sweeps = workers.map(lambda rising: tdq_sweep(workers, flop, SLOW, rising), (True, False))
        clocks = workers.map(lambda level: clock_figures(workers, flop, TYPICAL, level), (0, 1))
        leaks = workers.map(lambda state: leakage(workers, flop, TYPICAL, *state),
                            list(itertools.product((0, 1), (False, True))))
        results[flop.subckt] = dict(netlist=str(flop.path), timings=timings, sweeps=sweeps,
                                    period_ps=period(timings), clock=clocks, leakage=leaks)
    chosen_period = period_ps or math.ceil(results[CELL]["period_ps"])
    results[CELL]["chain_period_ps"] = chosen_period
    results[CELL]["chain"] = chain(workers, ours, chosen_period)
    results["runs"] = workers.runs
    write_text_atomic(out / "measure.json", json.dumps(results, indent=1))
    lines = report_lines(results)
    write_text_atomic(out / "measure.md", "\n".join(lines) + "\n")
    return lines


def report_lines(results):
    lines = []
    for cell in (CELL, KIT_CELL):
        figures = results[cell]
        lines += [f"## {cell} ({figures['netlist']})", "",
                  "| D | t_cCQ ps | setup t_s ps | t_dCQ ps | push-out ps | min T_DQ ps | runs |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {row['direction']} | {row['t_ccq_ps']:.1f} | {row['setup_ps']:.1f} | {row['t_dcq_ps']:.1f} "
                  f"| {row['push_out_ps']:.1f} | {row['min_tdq_ps']:.1f} | {row['runs']} |"
                  for row in figures["timings"]]
        lines += ["", f"zero-slack period {figures['period_ps']:.1f} ps", "",
                  "| T_DC ps | T_CQ rise ps | T_DQ rise ps | T_CQ fall ps | T_DQ fall ps |",
                  "|---|---|---|---|---|"]
        for rise, fall in zip(*figures["sweeps"]):
            lines.append(f"| {rise['t_dc_ps']:.0f} | {rise['t_cq_ps']:.1f} | {rise['t_dq_ps']:.1f} "
                         f"| {fall['t_cq_ps']:.1f} | {fall['t_dq_ps']:.1f} |")
        lines += ["", "| D | C_CLK fF | clock energy fJ per cycle |", "|---|---|---|"]
        lines += [f"| {row['d']} | {row['c_clk_ff']:.3f} | {row['energy_fj']:.2f} |" for row in figures["clock"]]
        lines += ["", "| D | CLK | leakage nW |", "|---|---|---|"]
        lines += [f"| {row['d']} | {row['clk']} | {row['leakage_nw']:.3f} |" for row in figures["leakage"]]
        lines.append("")
    figures = results[CELL]
    lines += [f"## skewed chain at {figures['chain_period_ps']} ps", "",
              "| process | temp C | writes | failed | late | not captured | worst margin ps |",
              "|---|---|---|---|---|---|---|"]
    for point in figures["chain"]:
        margin = "none" if point["worst_margin_ps"] is None else f"{point['worst_margin_ps']:.1f}"
        lines.append(f"| {point['section']} | {point['temperature']:g} | {point['checked']} | {point['failed']} "
                     f"| {point['late']} | {point['not_captured']} | {margin} |")
    return lines + ["", f"{results['runs']} ngspice runs"]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/flipflop"),
                        help="folder for run folders and results (default build/flipflop)")
    parser.add_argument("--jobs", type=int, default=4, help="workers, one ngspice thread each (default 4)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep", help="judge every size of the grid and choose one")
    measure = commands.add_parser("measure", help="slow-corner timing, clock load, energy and leakage "
                                                  "of two netlists, and the skewed chain on the first")
    measure.add_argument("--flop", type=Path, default=Path(f"cells/{CELL}.spice"),
                         help=f"netlist holding {CELL} (default the schematic)")
    measure.add_argument("--kit", type=Path, help=f"netlist holding {KIT_CELL} (default the kit's)")
    measure.add_argument("--period-ps", type=float,
                         help="period of the skewed chain (default: this netlist's zero-slack period)")
    write = commands.add_parser("write-cell", help=f"write cells/{CELL}.spice for a size code")
    write.add_argument("code")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            lines = main_sweep(args.out, args.jobs)
        elif args.command == "measure":
            kit_path = args.kit or kit.path(KIT_NETLIST)
            lines = main_measure(args.flop, kit_path, args.out, args.jobs, args.period_ps)
        else:
            size = Size.from_code(args.code)
            command = " ".join([".venv/bin/python", "study/flipflop/size.py", "write-cell", shlex.quote(args.code)])
            path = ROOT / "cells" / f"{CELL}.spice"
            write_text_atomic(path, cell_text(size, f"* Generated by {command}"))
            lines = [f"wrote {path.relative_to(ROOT)}"]
    except FinedelayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
