"""Setup, push-out, hold, race margin and the zero-slack chain of fd_dfftgk_1, with cross-checks."""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import holdbench, report, spice_run
from .atomic import write_text_atomic
from .char import library_name, liberty, sequential, spice, zero_slack
from .char.corners import CORNERS, TYPICAL, corner as find_corner
from .errors import FinedelayError
from .lef import macro_size

CELL = "fd_dfftgk_1"
KIT_CELL = "sg13g2_dfrbpq_1"
COMMAND = "finedelay flop-report"

# D rising, then D falling
EDGES = (True, False)
SLEW_NS = sequential.REPORT_SLEW_NS
LOAD_PF = sequential.REPORT_LOAD_PF

# ---------------------------------------------------------------- CHECKS AND SWEEP

# Liberty setup against t_s + push-out of a fresh search
SETUP_SHARE = 0.01
# Slope bisection against the golden-section t_s
SLOPE_SHARE = 0.05
SLOPE_HALF_STEP_NS = 0.002
SLOPE_STEPS = 12
# Data-to-clock times of the sweep, in ns
SWEEP_FROM_NS = -0.1
SWEEP_STEP_NS = 0.01
SWEEP_POINTS = 61

# ---------------------------------------------------------------- INPUTS

HAND_DECK = Path("tests/cases/flop_report/clock_to_q_typ.sp")
# The hand deck's instance line takes the netlist's ports in this order
HAND_PORTS = ("CLK", "D", "Q", "VDD", "VSS")
HAND_MEASURE = "tcq"
CHAIN_BENCH = Path("benches/flipflop/chain_bench.py")
PLOT_SUFFIX = "_tdq.png"


def edge_name(rising):
    return "rise" if rising else "fall"


# ---------------------------------------------------------------- FIGURES

def race_margin(clock_to_q, hold):
    """The worse t_cCQ - t_h of the two data edges, in the unit given; (margin, rising)."""
    missing = [edge_name(rising) for rising in EDGES if rising not in clock_to_q or rising not in hold]
    if missing:
        raise FinedelayError(f"race margin needs t_cCQ and t_h of D {' and '.join(missing)}")
    margins = {rising: clock_to_q[rising] - hold[rising] for rising in EDGES}
    worse = min(EDGES, key=lambda rising: margins[rising])
    return margins[worse], worse


def area_per_race_ps(area_um2, margin_ps):
    """um^2 of cell for each ps of race margin; less is better."""
    if area_um2 <= 0 or margin_ps <= 0:
        raise FinedelayError(f"area {area_um2:g} um^2 and race margin {margin_ps:g} ps must be "
                             "positive")
    return area_um2 / margin_ps


def t_s_alone(period, push_out):
    """The zero-slack period with each edge's setup less its push-out (ns, True for D rising)."""
    directions = tuple(replace(direction, setup_ns=direction.setup_ns - push_out[direction.name == "rise"])
                       for direction in period.directions)
    return replace(period, directions=directions)


@dataclass
class RaceRow:
    """One flip-flop's R8 figures at typ; times in ns by data edge (True for D rising)."""
    cell: str
    area_um2: float
    reset: str
    t_ccq: dict
    t_h: dict
    t_s: dict
    push_out: dict

    @property
    def race(self):
        return race_margin(self.t_ccq, self.t_h)

    @property
    def race_ps(self):
        return self.race[0] * 1000

    @property
    def area_per_ps(self):
        return area_per_race_ps(self.area_um2, self.race_ps)


@dataclass
class LibertyEdge:
    """The Liberty's figures of one data edge at the report point, in ns."""
    setup: float
    hold: float
    clock_to_q: float


def liberty_figures(path, corner):
    """{rising: LibertyEdge} of our flop from one corner's Liberty."""
    library = liberty.read(path)
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temperature)):
        value = library.attributes.get(name)
        if not isinstance(value, float) or not math.isclose(value, wanted, abs_tol=1e-9):
            raise FinedelayError(f"{path}: {name} is {value}, not {wanted:g} of {corner.name}")
    try:
        cell = library.cell(CELL)
        setup = cell.pin("D").timing("CLK", timing_type="setup_rising")
        hold = cell.pin("D").timing("CLK", timing_type="hold_rising")
        clock = cell.pin("Q").timing("CLK", timing_type="rising_edge")
        return {rising: LibertyEdge(
            setup.table(f"{edge_name(rising)}_constraint").entry(SLEW_NS, SLEW_NS),
            hold.table(f"{edge_name(rising)}_constraint").entry(SLEW_NS, SLEW_NS),
            clock.table(f"cell_{edge_name(rising)}").entry(SLEW_NS, LOAD_PF))
            for rising in EDGES}
    except FinedelayError as error:
        raise FinedelayError(f"{path}: {error}") from None


def liberty_phase(path):
    """The CLK phase of the characteriser's setup searches, which it writes as both pulse widths."""
    clock = liberty.read(path).cell(CELL).pin("CLK")
    high, low = clock.min_pulse_width_high, clock.min_pulse_width_low
    if high is None or high != low:
        raise FinedelayError(f"{path}: {CELL} CLK min_pulse_width_high {high} and _low {low} are "
                             "not one phase")
    return high


# ---------------------------------------------------------------- SEARCHES

def bench_parameters(rising, phase=None):
    """Deck parameters of a data edge at the report point, CLK low and high for phase around
    the edge where one is given."""
    ramp = SLEW_NS / sequential.RAMP_SHARE
    old, new = (0, 1) if rising else (1, 0)
    return dict(dramp=ramp, cramp=ramp, cload=LOAD_PF, old=old, new=new,
                **sequential.phase_parameters(phase, SLEW_NS))


def sweep_times():
    return [round(SWEEP_FROM_NS + number * SWEEP_STEP_NS, 6) for number in range(SWEEP_POINTS)]


def setup_task(rising, phase):
    def task(runner):
        return sequential.setup_search(runner, rising, SLEW_NS, SLEW_NS, phase=phase)[0]
    return task


def sweep_task(rising, phase):
    """{T_DC: T_CQ} in ns over the sweep, infinity for a non-capture."""
    def task(runner):
        common = bench_parameters(rising, phase)
        return {t_dc: runner.clock_to_q(tdc=t_dc, **common)[0] for t_dc in sweep_times()}
    return task


def slope_task(rising, phase):
    """t_s by bisection on the slope of T_DQ, from the earliest capture on.

    The earliest capture is found by its own bisection, so that nothing of the golden-section
    search enters; left of it both neighbours of a point may fail to capture, and the slope
    has no sign there.
    """
    def task(runner):
        common = bench_parameters(rising, phase)

        def t_cq(t_dc):
            return runner.clock_to_q(tdc=t_dc, **common)[0]

        captured, _ = sequential.bisect_level(
            lambda t_dc: 0.0 if math.isfinite(t_cq(t_dc)) else 1.0,
            *sequential.SETUP_WINDOW_NS, 0.5)
        t_s, _ = sequential.slope_minimum(lambda t_dc: t_dc + t_cq(t_dc), captured,
                                          sequential.SETUP_WINDOW_NS[1], SLOPE_HALF_STEP_NS,
                                          SLOPE_STEPS)
        return t_s, captured
    return task


# ---------------------------------------------------------------- SINGLE RUNS

def hand_clock_to_q(root, netlist, folder):
    """T_CQ in ns of the hand-written deck, run once beside a copy of our netlist."""
    deck = Path(root) / HAND_DECK
    try:
        text = deck.read_text()
    except OSError as error:
        raise FinedelayError(f"cannot read {deck}: {error.strerror}") from None
    folder = spice_run.prepare_folder(folder)
    write_text_atomic(folder / deck.name, text)
    write_text_atomic(folder / f"{CELL}.spice", Path(netlist).read_text())
    return spice_run.measure(folder / deck.name, [HAND_MEASURE])[HAND_MEASURE] * 1e9


@dataclass
class ChainCount:
    """One chain run's writes, as the chain bench prints them."""
    corner: str
    setup: str
    period_ps: int
    checked: int
    wrong: int
    late: int
    not_captured: int
    worst_margin_ps: float = None
    command: tuple = ()


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
POINT_LINE = re.compile(r"^point .*: (\d+) writes checked, (\d+) failed \((\d+) late, "
                        r"(\d+) not captured\)")


def parse_chain(text, origin, corner, setup, period_ps, command=()):
    """The chain bench's counts from its printed lines; anything missing or garbled fails."""
    figures, point = {}, None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
        point = POINT_LINE.match(line.strip()) or point
    if point is None:
        raise FinedelayError(f"{origin}: no 'point' line with the late and not-captured counts")

    def number(name, kind):
        if name not in figures:
            raise FinedelayError(f"{origin}: no {name} line")
        try:
            return kind(figures[name])
        except ValueError:
            raise FinedelayError(f"{origin}: {name} is '{figures[name]}', not a number") from None

    checked, wrong = number("writes_checked", int), number("wrong_captures", int)
    margin = number("worst_margin_ps", float) if "worst_margin_ps" in figures else None
    if (checked, wrong) != (int(point.group(1)), int(point.group(2))):
        raise FinedelayError(f"{origin}: {checked} writes checked and {wrong} wrong disagree "
                             f"with its point line '{point.group(0)}'")
    if not checked:
        raise FinedelayError(f"{origin}: no write was checked")
    return ChainCount(corner, setup, period_ps, checked, wrong, int(point.group(3)),
                      int(point.group(4)), margin, tuple(command))


def chain_command(root, corner_name, period_ps, netlist, folder):
    # Absolute paths: the bench runs in the project folder, which need not be ours
    return [sys.executable, str(Path(root).resolve() / CHAIN_BENCH), "simulate", "--corner",
            corner_name, "--period-ps", str(period_ps), "--netlist", str(Path(netlist).resolve()),
            "--out", str(Path(folder).resolve())]


def run_chain(root, corner_name, setup, period_ps, netlist, folder):
    command = chain_command(root, corner_name, period_ps, netlist, folder)
    origin = f"chain bench at {corner_name}, {period_ps} ps"
    done = subprocess.run(command, cwd=root, env=spice_run.environment(), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, errors="replace")
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
        raise FinedelayError(f"{origin}: {last}")
    return parse_chain(done.stdout, origin, corner_name, setup, period_ps, command)


# ---------------------------------------------------------------- PLOT

def write_plot(path, sweeps, setups, title):
    """T_CQ and T_DQ against T_DC for each data edge, t_s and the least T_DQ marked.

    sweeps: {rising: {T_DC: T_CQ}} in ns, infinity for a non-capture; setups: {rising: Setup}.
    """
    # Imported here: matplotlib takes a noticeable time to load, and no other command needs it
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 4.5))
    axes = figure.subplots(1, len(sweeps), sharey=True, squeeze=False)[0]
    top = 0.0
    for rising, points in sweeps.items():
        found = setups[rising]
        finite = [t_dc + t_cq for t_dc, t_cq in points.items()
                  if math.isfinite(t_cq) and t_dc >= found.t_s]
        if not finite:
            raise FinedelayError(f"sweep of D {edge_name(rising)}: no capture at or after t_s "
                                 f"{found.t_s * 1000:.1f} ps to plot")
        top = max(top, 1.1 * max(finite) * 1000)
    for axis, (rising, points) in zip(axes, sweeps.items()):
        found = setups[rising]
        times = sorted(points)
        captured = [t_dc for t_dc in times if math.isfinite(points[t_dc])]
        lost = [t_dc for t_dc in times if not math.isfinite(points[t_dc])]

        # curves
        axis.plot([t * 1000 for t in captured], [points[t] * 1000 for t in captured], "o-",
                  markersize=3, label="T_CQ")
        axis.plot([t * 1000 for t in captured], [(t + points[t]) * 1000 for t in captured],
                  "s--", markersize=3, label="T_DQ = T_DC + T_CQ")
        if lost:
            axis.plot([t * 1000 for t in lost], [0.97 * top] * len(lost), "x", color="black",
                      label="no capture")

        # marks
        axis.axhline(found.t_ccq * 1000, color="grey", linewidth=0.8,
                     label=f"t_cCQ {found.t_ccq * 1000:.1f} ps")
        axis.axvline(found.t_s * 1000, color="red", linestyle=":",
                     label=f"t_s {found.t_s * 1000:.1f} ps")
        axis.plot([found.t_s * 1000], [(found.t_s + found.t_dcq) * 1000], "*", color="red",
                  markersize=12, label=f"least T_DQ {(found.t_s + found.t_dcq) * 1000:.1f} ps")
        axis.set_title(f"D {'rising' if rising else 'falling'}")
        axis.set_xlabel("T_DC, data change before the CLK edge (ps)")
        axis.set_ylim(0, top)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right", ncol=2)
    axes[0].set_ylabel("delay (ps)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        figure.savefig(temporary, format="png", dpi=100, metadata={"Software": None})
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise FinedelayError(f"cannot write {path}: {error.strerror}") from None


# ---------------------------------------------------------------- RUN

@dataclass
class Inputs:
    """Everything the runs need, read and checked before any run starts."""
    root: Path
    liberties: dict         # corner name -> path
    figures: dict           # corner name -> {rising: LibertyEdge}
    phases: dict            # corner name -> CLK phase of the setup searches, ns
    benches: dict           # corner name -> our sequential.Bench
    kit_bench: object
    area_um2: float
    kit_area_um2: float
    netlist: Path


def extraction(extracted, cell):
    path = Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise FinedelayError(f"missing extraction {path}: run signoff extract "
                             f"signoff/finedelay.toml {cell}")
    return path


def read_inputs(root, extracted=None):
    root = Path(root)
    extracted = Path(extracted) if extracted else root / "build" / "extracted"
    liberties, figures, phases, benches = {}, {}, {}, {}
    for name, corner in CORNERS.items():
        liberties[name] = root / "lib" / f"{library_name(name)}.lib"
        figures[name] = liberty_figures(liberties[name], corner)
        phases[name] = liberty_phase(liberties[name])

    # netlists and areas
    netlist = extraction(extracted, CELL)
    ports = spice.subckt_ports(netlist, CELL)
    if tuple(port.upper() for port in ports) != HAND_PORTS:
        raise FinedelayError(f"{netlist}: {CELL} ports '{' '.join(ports)}' are not "
                             f"'{' '.join(HAND_PORTS)}', the order of {HAND_DECK}")
    for name, corner in CORNERS.items():
        benches[name] = sequential.Bench(CELL, netlist, ports, corner)
    kit_netlist = extraction(extracted, KIT_CELL)
    kit_bench = sequential.Bench(KIT_CELL, kit_netlist, spice.subckt_ports(kit_netlist, KIT_CELL),
                                 find_corner(TYPICAL))
    width, height = macro_size(root / "lef" / f"{CELL}.lef", CELL)
    kit_width, kit_height = holdbench.kit_cell_size(KIT_CELL)

    # hand deck and chain bench
    for needed in (root / HAND_DECK, root / CHAIN_BENCH):
        if not needed.is_file():
            raise FinedelayError(f"missing {needed}")
    return Inputs(root, liberties, figures, phases, benches, kit_bench, width * height,
                  kit_width * kit_height, netlist)


def worker_count(jobs):
    """Workers asked for, every core where none is asked; checked before any input is read."""
    if jobs is None:
        return os.cpu_count() or 1
    if jobs < 1:
        raise FinedelayError(f"--jobs must be at least 1, not {jobs}")
    return jobs


def race_tasks(inputs):
    """The runs that the R8 rows need: our setups at typ and the kit flop's constraints."""
    tasks = {f"setup_{TYPICAL}_{edge_name(rising)}": (setup_task(rising, inputs.phases[TYPICAL]),
                                                      inputs.benches[TYPICAL])
             for rising in EDGES}
    tasks["kit_constraint"] = (sequential.constraint_task(SLEW_NS, SLEW_NS), inputs.kit_bench)
    return tasks


def race_rows_from(inputs, results):
    """Our row from the typical Liberty and fresh setups, the kit's from its own searches."""
    typical = inputs.figures[TYPICAL]
    setups = {rising: results[f"setup_{TYPICAL}_{edge_name(rising)}"] for rising in EDGES}
    ours = RaceRow(CELL, inputs.area_um2, "none",
                   {rising: typical[rising].clock_to_q for rising in EDGES},
                   {rising: typical[rising].hold for rising in EDGES},
                   {rising: setups[rising].t_s for rising in EDGES},
                   {rising: setups[rising].push_out for rising in EDGES})
    found = results["kit_constraint"]
    kit = RaceRow(KIT_CELL, inputs.kit_area_um2, "RESET_B, tied to VDD",
                  {rising: found.setups[rising].t_ccq for rising in EDGES},
                  {rising: found.holds[rising] for rising in EDGES},
                  {rising: found.setups[rising].t_s for rising in EDGES},
                  {rising: found.setups[rising].push_out for rising in EDGES})
    return ours, kit


def race_rows(root=".", jobs=None, work=None, extracted=None):
    """(ours, kit) R8 rows, for the area report; runs the searches they need."""
    jobs = worker_count(jobs)
    inputs = read_inputs(root, extracted)
    work = Path(work) if work else Path(root) / "build" / "flop_report"
    pool = spice.Pool(work / "race", jobs)
    return race_rows_from(inputs, sequential.run_tasks(pool, "race", race_tasks(inputs)))


@dataclass
class Check:
    what: str
    measured: str
    expected: str
    limit: str
    passed: bool


def checks_of(inputs, setups, slope, hand_ns, chains):
    found = []
    for name in CORNERS:
        for rising in EDGES:
            fresh = setups[(name, rising)].liberty_setup * 1000
            table = inputs.figures[name][rising].setup * 1000
            found.append(Check(f"Liberty setup, D {edge_name(rising)}, {name}",
                               f"{fresh:.2f} ps (t_s + push-out)", f"{table:.2f} ps",
                               f"{SETUP_SHARE * 100:g} %",
                               abs(fresh - table) <= SETUP_SHARE * abs(table)))
    golden = setups[(TYPICAL, True)].t_s * 1000
    found.append(Check(f"t_s, D rise, {TYPICAL}", f"{slope[0] * 1000:.2f} ps (slope bisection)",
                       f"{golden:.2f} ps (golden section)", f"{SLOPE_SHARE * 100:g} %",
                       abs(slope[0] * 1000 - golden) <= SLOPE_SHARE * abs(golden)))
    table = inputs.figures[TYPICAL][True].clock_to_q * 1000
    found.append(Check(f"clock-to-Q, Q rise, {TYPICAL}", f"{hand_ns * 1000:.2f} ps (hand deck)",
                       f"{table:.2f} ps (cell_rise)",
                       f"{report.TOLERANCE_PCT:g} % or {report.TOLERANCE_PS:g} ps",
                       report.within_tolerance(hand_ns * 1000, table, unit_ps=True)))
    for count in chains:
        if count.setup == "Liberty":
            found.append(Check(f"chain at the Liberty setup, {count.corner}",
                               f"{count.wrong} wrong of {count.checked}", "0 wrong", "0",
                               count.wrong == 0))
    return found


def run(root=".", out=None, jobs=None, work=None, extracted=None, say=print):
    """Measure, check and write the report and its plot; returns the R8 rows."""
    started = time.monotonic()
    root = Path(root)
    out = Path(out) if out else root / "reports" / "sequential.md"
    plot = out.with_name(out.stem + PLOT_SUFFIX)
    work = Path(work) if work else root / "build" / "flop_report"
    jobs = worker_count(jobs)
    inputs = read_inputs(root, extracted)

    # searches and the sweep, one ngspice session each
    typical = inputs.phases[TYPICAL]
    tasks = {f"sweep_{edge_name(rising)}": (sweep_task(rising, typical), inputs.benches[TYPICAL])
             for rising in EDGES}
    tasks["slope_rise"] = (slope_task(True, typical), inputs.benches[TYPICAL])
    tasks.update(race_tasks(inputs))
    tasks.update({f"setup_{name}_{edge_name(rising)}": (setup_task(rising, inputs.phases[name]),
                                                        inputs.benches[name])
                  for name in CORNERS if name != TYPICAL for rising in EDGES})
    pool = spice.Pool(work / "spice", jobs)
    results = sequential.run_tasks(pool, "flop", tasks)
    setups = {(name, rising): results[f"setup_{name}_{edge_name(rising)}"]
              for name in CORNERS for rising in EDGES}
    sweeps = {rising: results[f"sweep_{edge_name(rising)}"] for rising in EDGES}
    rows = race_rows_from(inputs, results)
    say(f"searches and sweep: {pool.runs} ngspice points in {time.monotonic() - started:.0f} s")

    # hand deck
    hand_ns = hand_clock_to_q(root, inputs.netlist, work / "hand")

    # zero-slack chain, with the Liberty setup and with t_s alone
    runs = []
    for name, corner in CORNERS.items():
        period = zero_slack.zero_slack_period(inputs.liberties[name], CELL, SLEW_NS, corner.vdd,
                                              corner.temperature, root)
        alone = t_s_alone(period, {rising: setups[(name, rising)].push_out for rising in EDGES})
        for label, values in (("Liberty", period), ("t_s alone", alone)):
            folder = work / "chain" / f"{name}_{'liberty' if label == 'Liberty' else 'ts'}"
            runs.append((name, label, values.ps, folder))
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        chains = list(executor.map(
            lambda chain: run_chain(root, *chain[:3], inputs.netlist, chain[3]), runs))

    checks = checks_of(inputs, setups, results["slope_rise"], hand_ns, chains)
    failed = [check for check in checks if not check.passed]
    if failed:
        check = failed[0]
        raise FinedelayError(f"cross-check failed: {check.what}, {check.measured} against "
                             f"{check.expected}, limit {check.limit}")
    text = render(inputs, setups, sweeps, results["slope_rise"], chains, checks, rows, jobs,
                  pool.runs, root, plot)
    write_plot(plot, sweeps, {rising: setups[(TYPICAL, rising)] for rising in EDGES},
               f"{CELL} at {TYPICAL}: D and CLK slew {SLEW_NS * 1000:g} ps, Q load "
               f"{LOAD_PF * 1000:g} fF ({COMMAND})")
    write_text_atomic(out, text)
    say(f"{out}, {plot}: {pool.runs} ngspice points, 1 hand run, {len(chains)} chain runs in "
        f"{time.monotonic() - started:.0f} s")
    return rows


# ---------------------------------------------------------------- WRITER

def _ps(value_ns):
    return f"{value_ns * 1000:.1f}"


def _relative(path, root):
    # absolute() keeps symbolic links, so that the venv's python stays inside the project
    path, root = Path(path).absolute(), Path(root).absolute()
    return path.relative_to(root) if path.is_relative_to(root) else path


def render(inputs, setups, sweeps, slope, chains, checks, rows, jobs, points, root, plot):
    root = Path(root)
    ours, kit = rows
    typical = find_corner(TYPICAL)
    extracted_text = _relative(inputs.netlist.parent, root)

    # setup table
    setup_lines = ["| corner | D | t_cCQ ps | t_s ps | t_dCQ ps | push-out ps | Liberty setup ps "
                   "| t_h ps |", "|---|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        for rising in EDGES:
            table, found = inputs.figures[name][rising], setups[(name, rising)]
            setup_lines.append(
                f"| {name} | {edge_name(rising)} | {_ps(table.clock_to_q)} | {_ps(found.t_s)} "
                f"| {_ps(found.t_dcq)} | {_ps(found.push_out)} | {_ps(table.setup)} "
                f"| {_ps(table.hold)} |")

    # sweep table
    def cells(points, t_dc):
        t_cq = points[t_dc]
        if not math.isfinite(t_cq):
            return "no capture | no capture"
        return f"{_ps(t_cq)} | {_ps(t_dc + t_cq)}"

    sweep_lines = ["| T_DC ps | T_CQ ps, D rise | T_DQ ps, D rise | T_CQ ps, D fall "
                   "| T_DQ ps, D fall |", "|---|---|---|---|---|"]
    for t_dc in sweep_times():
        sweep_lines.append(f"| {_ps(t_dc)} | {cells(sweeps[True], t_dc)} "
                           f"| {cells(sweeps[False], t_dc)} |")
    agreement = []
    for rising in EDGES:
        finite = {t_dc: t_dc + t_cq for t_dc, t_cq in sweeps[rising].items()
                  if math.isfinite(t_cq)}
        at = sequential.least_point(finite)
        found = setups[(TYPICAL, rising)]
        agreement.append(f"For D {edge_name(rising)} the sweep's least T_DQ is {_ps(finite[at])} "
                         f"ps at T_DC = {_ps(at)} ps, and the search's {_ps(found.t_s + found.t_dcq)} "
                         f"ps at t_s = {_ps(found.t_s)} ps.")

    # race table
    race_lines = ["| cell | reset | area um^2 | D | t_cCQ ps | t_h ps | t_cCQ - t_h ps | t_s ps "
                  "| push-out ps |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for rising in EDGES:
            race_lines.append(
                f"| {row.cell} | {row.reset} | {row.area_um2:.2f} | {edge_name(rising)} "
                f"| {_ps(row.t_ccq[rising])} | {_ps(row.t_h[rising])} "
                f"| {_ps(row.t_ccq[rising] - row.t_h[rising])} | {_ps(row.t_s[rising])} "
                f"| {_ps(row.push_out[rising])} |")
    figure_lines = ["| cell | race margin ps (worse edge) | area per ps of race margin um^2/ps |",
                    "|---|---|---|"]
    figure_lines += [f"| {row.cell} | {row.race_ps:.1f} (D {edge_name(row.race[1])}) "
                     f"| {row.area_per_ps:.4f} |" for row in rows]

    # chain table
    chain_lines = ["| corner | setup taken as | period ps | writes checked | wrong captures "
                   "| late | not captured | worst capture margin ps |",
                   "|---|---|---|---|---|---|---|---|"]
    for count in chains:
        margin = f"{count.worst_margin_ps:.1f}" if count.worst_margin_ps is not None else "none"
        chain_lines.append(f"| {count.corner} | {count.setup} | {count.period_ps} | "
                           f"{count.checked} | {count.wrong} | {count.late} | "
                           f"{count.not_captured} | {margin} |")
    alone = [count for count in chains if count.setup != "Liberty"]
    if any(count.wrong for count in alone):
        alone_text = ("With setup taken as t_s alone the chain captures wrong data at "
                      + ", ".join(f"{count.corner} ({count.wrong} of {count.checked})"
                                  for count in alone if count.wrong)
                      + "; the push-out adds up along the chain.")
    else:
        alone_text = ("With setup taken as t_s alone the chain made no wrong capture at either "
                      "corner. Its period is shorter by the push-out of the worse edge, and "
                      "this bench does not show that this period is unsafe.")

    check_lines = ["| check | measured | against | limit | within |", "|---|---|---|---|---|"]
    check_lines += [f"| {check.what} | {check.measured} | {check.expected} | {check.limit} "
                    f"| {'yes' if check.passed else 'no'} |" for check in checks]

    chain_commands = [f"- `{' '.join(_command_text(count.command, root))}`" for count in chains]
    lines = [
        f"<!-- Generated by: {COMMAND}; do not edit. -->",
        f"# {CELL}: setup, push-out, hold and race margin",
        "",
        "## Bench",
        "",
        f"Made by `{COMMAND}` (`make flop-report`) with {jobs} ngspice workers, {points} ngspice "
        f"points in all. Every search runs on the bench of `finedelay char`, on the netlists "
        f"that `signoff extract signoff/finedelay.toml {CELL} {KIT_CELL}` writes to "
        f"`{extracted_text}`. The kit's flop has RESET_B tied to VDD. D and CLK are straight "
        f"ramps of {SLEW_NS:g} ns from 20 to 80 %, Q drives {LOAD_PF:g} pF, the time step is at "
        f"most {sequential.MAX_STEP_PS:g} ps and crossings are at half swing.",
        "",
        f"- The first rising edge at {sequential.FIRST_EDGE_NS:g} ns writes the old bit, CLK "
        f"falls at {sequential.FIRST_FALL_NS:g} ns, and the edge at {sequential.EDGE_NS:g} ns "
        "is measured. D turns to the new bit T_DC before that edge.",
        "- The setup searches and the sweep hold CLK low for one phase before the measured edge "
        "and high for one phase after it. The phase is the Liberty's minimum pulse width, half "
        "the period at which STA times the flop's Q straight into its own D after a first "
        "characterisation with long phases: "
        + " and ".join(f"{phase * 1000:.1f} ps at {name}" for name, phase in inputs.phases.items())
        + ". t_cCQ comes from the long phases.",
        "- T_CQ runs from the edge to Q's last crossing. When Q does not end within "
        f"{sequential.SETTLED_SHARE * 100:g} % of the swing from the new bit's rail, the point is a "
        "non-capture and T_CQ is infinite.",
        "- T_DQ = T_DC + T_CQ. Setup t_s is the T_DC of the least T_DQ, from a golden-section "
        f"search of {sequential.GOLDEN_STEPS} steps over T_DC from "
        f"{sequential.SETUP_WINDOW_NS[0]:g} to {sequential.SETUP_WINDOW_NS[1]:g} ns, and t_dCQ "
        f"is the T_CQ there. t_cCQ is the T_CQ of data that turns {sequential.EARLY_DATA_NS:g} "
        "ns before the edge, and the push-out is t_dCQ - t_cCQ.",
        "- Hold t_h is the time after the edge at which a data change pushes the captured bit's "
        "T_CQ out to the t_dCQ of a setup search with long phases, from a bisection of "
        f"{sequential.BISECTION_STEPS} steps.",
        "- STA adds the Liberty's clock-to-Q, which is t_cCQ, to the setup, so the Liberty's "
        "setup is t_s plus the push-out.",
        "",
        "## Setup, push-out and hold",
        "",
        "t_cCQ, the Liberty setup and t_h are read from the committed Liberty files "
        + " and ".join(f"`{_relative(path, root)}`" for path in inputs.liberties.values())
        + f" at D and CLK slew {SLEW_NS:g} ns and load {LOAD_PF:g} pF. t_s, t_dCQ and the "
        "push-out come from a fresh search at the same point, and the cross-checks below hold "
        "the Liberty setup to the fresh t_s plus push-out.",
        "",
        *setup_lines,
        "",
        f"## T_DQ sweep at {TYPICAL}",
        "",
        f"T_DC from {SWEEP_FROM_NS * 1000:g} ps in steps of {SWEEP_STEP_NS * 1000:g} ps, "
        f"{SWEEP_POINTS} points for each data edge, in the thesis's Fig. 2.14 form "
        "(\"Low-Power Multi-GHz Circuit Techniques for On-chip Clocking\", §2.4.5, eq. 2.6 "
        f"and 2.7). The plot `{plot.name}` shows both curves with t_s and the search's least "
        "T_DQ marked. " + " ".join(agreement),
        "",
        f"![T_CQ and T_DQ against T_DC]({plot.name})",
        "",
        *sweep_lines,
        "",
        f"## Race margin beside {KIT_CELL} (R8)",
        "",
        f"The race margin is t_cCQ - t_h (thesis eq. 2.8) of each data edge at {TYPICAL}, "
        f"{typical.vdd:g} V and {typical.temperature:g} C. The figure takes the worse edge, "
        f"and the area is the LEF size: `lef/{CELL}.lef` for ours and the kit's "
        f"`sg13g2_stdcell.lef` for {KIT_CELL}. Our t_cCQ and t_h are the typical Liberty's, "
        f"made by the same bench on which we measure {KIT_CELL} here. Our t_s and push-out "
        f"come from the search with one phase around the edge, and {KIT_CELL}'s from a search "
        "with long phases.",
        "",
        *race_lines,
        "",
        *figure_lines,
        "",
        "## Zero-slack chain",
        "",
        f"`{CHAIN_BENCH}` runs four {CELL} in series, Q straight into D, over a PRBS at the "
        "period given. The period is the one that STA gives the chain at zero slack: the worse "
        f"edge's Liberty clock-to-Q at CLK slew {SLEW_NS:g} ns into the D pin's capacitance, plus "
        "a setup at the Q transition there, rounded up to the picosecond. We take the setup once "
        "from the Liberty and once as t_s alone, the Liberty setup less the push-out of the "
        "fresh search.",
        "",
        *chain_lines,
        "",
        alone_text,
        "",
        "## Cross-checks",
        "",
        "- The Liberty setup against t_s plus push-out from the fresh search.",
        f"- t_s of D rising at {TYPICAL} against a second search: a bisection of "
        f"{SLOPE_STEPS} steps on the sign of T_DQ's central difference (half step "
        f"{SLOPE_HALF_STEP_NS * 1000:g} ps), from the earliest capture at T_DC = "
        f"{_ps(slope[1])} ps, itself found by bisection.",
        f"- The typical Liberty's cell_rise at CLK slew {SLEW_NS:g} ns and {LOAD_PF:g} pF "
        f"against one run of the hand-written deck `{HAND_DECK}`, whose source times and load "
        "are written in as numbers.",
        "- The chain at the Liberty setup makes no wrong capture at either corner.",
        "",
        *check_lines,
        "",
        "## Commands",
        "",
        f"- `{COMMAND}` made every figure here and the plot, with the runs below.",
        f"- The searches and the sweep run in `ngspice -p` sessions under "
        f"`build/flop_report/spice/`, one per search, stepping the deck's parameters with "
        "`alterparam` and `reset`.",
        f"- The hand deck runs once as `ngspice -b {Path(HAND_DECK).name}` in "
        "`build/flop_report/hand/`, beside a copy of our extraction.",
        "- The chain runs are:",
        *[f"  {line}" for line in chain_commands],
        "",
        "## Not run",
        "",
        f"- The sweep runs at {TYPICAL} only, and on the setup side: no hold branch (data "
        "changing after the edge with the bit before it captured) is swept.",
        f"- {KIT_CELL} is measured at {TYPICAL} only, and only at the report point.",
        "- No fast corner: hold over every corner waits for R13.",
        "",
    ]
    return "\n".join(lines)


def _command_text(command, root):
    """A command with its paths as seen from the project folder."""
    return [str(_relative(word, root)) if word.startswith("/") else word for word in command]
