"""Setup, hold, clock-to-Q, pulse width, power and leakage of a rising-edge flip-flop."""
import math
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import kit
from ..errors import FinedelayError
from . import combinational, liberty
from .corners import MODEL_FILE
from .session import Session

# ---------------------------------------------------------------- GRIDS

# Constraint tables: D transition by CLK transition (ns). They reach the CLK table's last
# transition, since a delay cell's slow edge may drive D.
CONSTRAINT_SLEWS_NS = (0.0186, 0.0966, 0.6408)
# Clock-to-Q tables: CLK transition (ns) by load (pF)
CLOCK_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
LOADS_PF = (0.001, 0.0025, 0.005, 0.01, 0.02)
# Searches, pin capacitance and pulse widths are taken at this point
REPORT_SLEW_NS = combinational.REPORT_SLEW_NS
REPORT_LOAD_PF = combinational.REPORT_LOAD_PF

# ---------------------------------------------------------------- TIMELINE

# The first rising edge writes the old bit, CLK falls, the second rising edge is measured (ns).
# The edges sit far enough apart for the slowest ramps of 1.07 ns on CLK and D.
FIRST_EDGE_NS = 1.0
FIRST_FALL_NS = 2.5
EDGE_NS = 5.0
STOP_NS = 7.0
# A data change or a CLK fall this far after the edge never comes inside the run
NEVER_NS = 100.0
# Early data changes while CLK is low, 1.5 ns before the edge; its ramp and the window of its
# energy stay clear of the edge after it at every grid slew
EARLY_DATA_NS = 1.5
# In a low-pulse run D turns while CLK is still high after the first edge
HIGH_PHASE_DATA_NS = 3.5
MAX_STEP_PS = 10.0
RAMP_SHARE = 0.6
# Q within this share of the swing of the new bit's rail at the end: captured
SETTLED_SHARE = 0.1
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# ---------------------------------------------------------------- SEARCHES

SETUP_WINDOW_NS = (-0.3, 0.8)
GOLDEN_STEPS = 12
HOLD_WINDOW_NS = (-0.4, 0.6)
PULSE_WINDOW_NS = (0.01, 1.0)
BISECTION_STEPS = 8

GOLDEN_RATIO = (math.sqrt(5) - 1) / 2


def golden_minimum(evaluate, low, high, steps=GOLDEN_STEPS):
    """The least value of evaluate over [low, high] by golden-section search.

    Returns (x, value, points) with points {x: value} of every evaluation. Infinity is a
    valid value (a non-capture); ties, infinite ones included, move the bracket to higher x,
    where a flip-flop captures. The least of all points evaluated is returned.
    """
    if not low < high:
        raise FinedelayError(f"search window {low:g} to {high:g} is empty")
    points = {}

    def value(x):
        if x not in points:
            points[x] = evaluate(x)
        return points[x]

    left, right = high - GOLDEN_RATIO * (high - low), low + GOLDEN_RATIO * (high - low)
    for _ in range(steps):
        if value(left) < value(right):
            high, right = right, left
            left = high - GOLDEN_RATIO * (high - low)
        else:
            low, left = left, right
            right = low + GOLDEN_RATIO * (high - low)
    best = least_point(points)
    if not math.isfinite(points[best]):
        raise FinedelayError(f"no finite value inside the window {low:g} to {high:g}")
    return best, points[best], points


def least_point(points):
    """The x of the least value of {x: value}; of equal values, the lowest x."""
    return min(sorted(points), key=lambda x: points[x])


def bisect_level(evaluate, low, high, level, steps=BISECTION_STEPS):
    """The least x in [low, high] with evaluate(x) under level, by bisection.

    evaluate must be at or over level at low and under it at high; otherwise the window does
    not hold the crossing, which fails. Returns (x, points).
    """
    points = {low: evaluate(low), high: evaluate(high)}
    if points[low] < level:
        raise FinedelayError(f"the curve stays under {level:.6g} over the window {low:g} to "
                             f"{high:g} (at {low:g}: {points[low]:.6g})")
    if points[high] >= level:
        raise FinedelayError(f"the curve never comes under {level:.6g} inside the window "
                             f"{low:g} to {high:g} (at {high:g}: {points[high]:.6g})")
    for _ in range(steps):
        middle = (low + high) / 2
        points[middle] = evaluate(middle)
        if points[middle] >= level:
            low = middle
        else:
            high = middle
    return high, points


def slope_minimum(evaluate, low, high, half_step, steps=BISECTION_STEPS):
    """The x of least evaluate by bisection on the sign of its central difference.

    An independent check of golden_minimum: left of the minimum T_DQ falls as T_DC grows,
    right of it T_DQ rises. Returns (x, points).
    """
    points = {}

    def value(x):
        if x not in points:
            points[x] = evaluate(x)
        return points[x]

    def rising(x):
        return value(x + half_step) >= value(x - half_step)

    if rising(low) or not rising(high):
        raise FinedelayError(f"the slope does not change sign inside {low:g} to {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if rising(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2, points


# ---------------------------------------------------------------- BENCH

# Bench node of each flip-flop port; a kit cell's active-low reset is held off
NODES = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "vss", "RESET_B": "vdd"}


@dataclass(frozen=True)
class Bench:
    """A flip-flop subckt in a netlist file, at one corner."""
    cell: str
    netlist: Path
    ports: tuple
    corner: object

    def __post_init__(self):
        upper = [port.upper() for port in self.ports]
        unknown = [port for port in upper if port not in NODES]
        missing = [port for port in ("CLK", "D", "Q", "VDD", "VSS") if port not in upper]
        if unknown or missing:
            raise FinedelayError(f"{self.netlist}: {self.cell} ports '{' '.join(self.ports)}' "
                                 "are not CLK, D, Q, VDD, VSS and an optional RESET_B")

    @property
    def vdd(self):
        return self.corner.vdd


# Parameters of the deck and their defaults: ramps in ns, load in pF, levels 0 or 1
DEFAULTS = {"dramp": REPORT_SLEW_NS / RAMP_SHARE, "cramp": REPORT_SLEW_NS / RAMP_SHARE,
            "cload": REPORT_LOAD_PF, "old": 0, "new": 1, "tdc": EARLY_DATA_NS, "th": NEVER_NS,
            "fall1": FIRST_FALL_NS, "whigh": NEVER_NS}


def _ns(expression):
    return "{(" + expression + ")*1e-9}"


def deck(bench, title):
    """The flip-flop bench with every stimulus time a parameter, for alterparam."""
    corner = bench.corner
    defaults = " ".join(f"{name}={value:.9g}" for name, value in DEFAULTS.items())
    clock = " ".join([
        "PWL(0 0", _ns(f"{FIRST_EDGE_NS:g}-cramp/2"), "0", _ns(f"{FIRST_EDGE_NS:g}+cramp/2"),
        "{vdd}", _ns("fall1-cramp/2"), "{vdd}", _ns("fall1+cramp/2"), "0",
        _ns(f"{EDGE_NS:g}-cramp/2"), "0", _ns(f"{EDGE_NS:g}+cramp/2"), "{vdd}",
        _ns(f"{EDGE_NS:g}+whigh-cramp/2"), "{vdd}", _ns(f"{EDGE_NS:g}+whigh+cramp/2"), "0)"])
    data = " ".join([
        "PWL(0 {old*vdd}", _ns(f"{EDGE_NS:g}-tdc-dramp/2"), "{old*vdd}",
        _ns(f"{EDGE_NS:g}-tdc+dramp/2"), "{new*vdd}", _ns(f"{EDGE_NS:g}+th-dramp/2"),
        "{new*vdd}", _ns(f"{EDGE_NS:g}+th+dramp/2"), "{old*vdd})"])
    nodes = " ".join(NODES[port.upper()] for port in bench.ports)
    lines = [
        f"* {title}",
        f".lib {kit.path(MODEL_FILE)} {corner.section}",
        f'.include "{Path(bench.netlist).resolve()}"',
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g} {defaults}",
        "",
        "* SUPPLIES AND STIMULUS",
        "VPOWER vdd 0 {vdd}",
        "VGROUND vss 0 0",
        f"VCLK clk 0 {clock}",
        f"VD d 0 {data}",
        f"XFLOP {nodes} {bench.cell}",
        "CLOAD q 0 {cload*1e-12}",
        "",
        f".tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Measures that find nothing where Q does not move
CROSSINGS = ("tq", "qlow", "qhigh")


# Leakage runs are longer and take mean currents: at a 10 ps step the trapezoidal method
# rings around a static current by a hundred times its value.
LEAKAGE_FROM_NS = 10.0
LEAKAGE_STOP_NS = 20.0

# Energy windows open this long before their ramp and close this long after it (ns)
WINDOW_LEAD_NS = 0.01
WINDOW_TAIL_NS = 0.3
END_MARGIN_NS = 0.001


def windows(parameters):
    """(from, to) in ns of the CLK edge, the CLK fall and the data change of a run.

    The fall's window ends before the edge's ramp; a data window that overlaps a clock ramp
    is left out, and so are its measures.
    """
    p = {**DEFAULTS, **parameters}
    end = STOP_NS - END_MARGIN_NS
    edge_from = EDGE_NS - p["cramp"] / 2 - WINDOW_LEAD_NS
    found = {"edge": (edge_from, end)}
    fall = (p["fall1"] - p["cramp"] / 2 - WINDOW_LEAD_NS,
            min(p["fall1"] + p["cramp"] / 2 + WINDOW_TAIL_NS, edge_from))
    if fall[1] > fall[0]:
        found["fall"] = fall
    data = (EDGE_NS - p["tdc"] - p["dramp"] / 2 - WINDOW_LEAD_NS,
            EDGE_NS - p["tdc"] + p["dramp"] / 2 + WINDOW_TAIL_NS)
    if p["fall1"] + p["cramp"] / 2 < data[0] and data[1] < edge_from:
        found["data"] = data
    return found


def measure_lines(bench, parameters):
    """The control-mode measures of one run."""
    vdd = bench.vdd
    spans = windows(parameters)
    end = STOP_NS - END_MARGIN_NS
    lines = [
        f"meas tran te when v(clk)={vdd / 2:g} rise=2",
        f"meas tran tq when v(q)={vdd / 2:g} cross=last",
        f"meas tran qlow when v(q)={vdd * SLEW_LOW:g} cross=last",
        f"meas tran qhigh when v(q)={vdd * SLEW_HIGH:g} cross=last",
        f"meas tran qedge find v(q) when v(clk)={vdd / 2:g} rise=2",
        f"meas tran qend find v(q) at={end:.6g}n",
    ]
    for window, source, name in (("edge", "vpower", "edge_supply"), ("edge", "vclk", "edge_clock"),
                                 ("fall", "vpower", "fall_supply"), ("fall", "vclk", "fall_clock"),
                                 ("data", "vpower", "data_supply"), ("data", "vd", "data_input")):
        if window in spans:
            start, stop = spans[window]
            lines.append(f"meas tran {name} integ i({source}) from={start:.6g}n to={stop:.6g}n")
    return lines


def leakage_lines(bench):
    """Measures of a leakage run: Q's state and each source's mean current."""
    lines = [f"meas tran qend find v(q) at={LEAKAGE_STOP_NS - END_MARGIN_NS:.6g}n"]
    for name, source in (("supply_static", "vpower"), ("clock_static", "vclk"),
                         ("data_static", "vd")):
        lines.append(f"meas tran {name} avg i({source}) from={LEAKAGE_FROM_NS:g}n "
                     f"to={LEAKAGE_STOP_NS - END_MARGIN_NS:.6g}n")
    return lines


def span(run, window):
    """Length in ns of a run's energy window."""
    start, stop = windows(run.parameters)[window]
    return stop - start


@dataclass
class Run:
    """One run's figures: times in ns, charges in C, currents in A, levels in V."""
    parameters: dict
    values: dict

    def value(self, name):
        found = self.values.get(name)
        if found is None:
            raise FinedelayError(f"run {self.parameters}: no {name}")
        return found


class Runner:
    """A session on the bench that checks each run and turns it into figures."""

    def __init__(self, session, bench):
        self.session = session
        self.bench = bench

    def run(self, leakage=False, **parameters):
        # Send every parameter: an altered one keeps its value through later resets
        unknown = sorted(set(parameters) - set(DEFAULTS))
        if unknown:
            raise FinedelayError(f"unknown bench parameter {unknown[0]}")
        parameters = {**DEFAULTS, **parameters}
        if leakage:
            lines = leakage_lines(self.bench)
            analysis = f"tran 1p {LEAKAGE_STOP_NS:g}n 0 {MAX_STEP_PS:g}p"
        else:
            lines, analysis = measure_lines(self.bench, parameters), "run"
        names = [line.split()[2] for line in lines]
        values = self.session.point(parameters, lines, names, may_fail=set(CROSSINGS),
                                    analysis=analysis)
        return Run(parameters, values)

    def clock_to_q(self, **parameters):
        """T_CQ in ns after the second edge, infinity where Q does not end at the new bit."""
        run = self.run(**parameters)
        return self.delay(run), run

    def delay(self, run):
        vdd = self.bench.vdd
        old, new = run.parameters["old"] * vdd, run.parameters["new"] * vdd
        edge = run.value("te")
        if abs(run.value("qedge") - old) > SETTLED_SHARE * vdd:
            raise FinedelayError(f"deck {self.session.name}: Q is at {run.value('qedge'):.3g} V "
                                 f"at the measured edge, not at the old bit ({old:g} V); "
                                 f"{run.parameters}")
        if abs(run.value("qend") - new) > SETTLED_SHARE * vdd:
            return math.inf
        crossed = run.values.get("tq")
        if crossed is None or crossed <= edge:
            raise FinedelayError(f"deck {self.session.name}: Q ends at the new bit without "
                                 f"crossing after the edge; {run.parameters}")
        return (crossed - edge) * 1e9


# ---------------------------------------------------------------- SEARCHES ON THE BENCH

def _ramp(slew_ns):
    return slew_ns / RAMP_SHARE


def _levels(rising):
    return (0, 1) if rising else (1, 0)


@dataclass
class Setup:
    """Setup figures of one data edge at one (D slew, CLK slew), in ns."""
    rising: bool
    t_ccq: float
    t_s: float
    t_dcq: float
    points: dict = field(default_factory=dict)     # T_DC -> T_CQ

    @property
    def push_out(self):
        return self.t_dcq - self.t_ccq

    @property
    def liberty_setup(self):
        """The Liberty's setup: STA adds t_cCQ, so the push-out goes on the setup."""
        return self.t_s + self.push_out


def phase_parameters(phase, clock_slew):
    """CLK falls phase before the measured edge and again phase after it (ns). A phase shorter
    than the CLK ramp takes the ramp, so that CLK still reaches both rails."""
    if phase is None:
        return {}
    width = max(phase, _ramp(clock_slew))
    return dict(fall1=EDGE_NS - width, whigh=width)


def setup_search(runner, rising, data_slew, clock_slew, load=REPORT_LOAD_PF, phase=None):
    """t_cCQ from early data with CLK long low before the edge and long high after it; t_s and
    t_dCQ with CLK low and high for phase around the edge where one is given."""
    old, new = _levels(rising)
    common = dict(dramp=_ramp(data_slew), cramp=_ramp(clock_slew), cload=load, old=old, new=new)
    early, early_run = runner.clock_to_q(tdc=EARLY_DATA_NS, **common)
    if not math.isfinite(early):
        raise FinedelayError(f"{runner.bench.cell}: early data is not captured (D "
                             f"{'rise' if rising else 'fall'}, slews {data_slew:g} and "
                             f"{clock_slew:g} ns)")
    phased = dict(common, **phase_parameters(phase, clock_slew))

    def t_dq(t_dc):
        return t_dc + runner.clock_to_q(tdc=t_dc, **phased)[0]

    best, _, points = golden_minimum(t_dq, *SETUP_WINDOW_NS)
    t_cq = {t_dc: value - t_dc for t_dc, value in points.items()}
    return Setup(rising, early, best, t_cq[best], t_cq), early_run


def hold_search(runner, rising, data_slew, clock_slew, t_dcq, load=REPORT_LOAD_PF):
    """Hold of a data edge: the bit before it is captured, and the edge comes th after CLK."""
    captured, _ = _levels(rising)
    common = dict(dramp=_ramp(data_slew), cramp=_ramp(clock_slew), cload=load,
                  old=1 - captured, new=captured, tdc=EARLY_DATA_NS)

    def disturbed(th):
        return runner.clock_to_q(th=th, **common)[0]

    # A later change disturbs less, so T_CQ falls as th grows
    return bisect_level(disturbed, *HOLD_WINDOW_NS, t_dcq)


def pulse_search(runner, high, rising):
    """The least CLK high (or low) time, at the report slews, that still captures."""
    old, new = _levels(rising)
    common = dict(old=old, new=new)

    def fails(width):
        if high:
            value, _ = runner.clock_to_q(whigh=width, **common)
        else:
            value, _ = runner.clock_to_q(fall1=EDGE_NS - width, tdc=HIGH_PHASE_DATA_NS, **common)
        return 0.0 if math.isfinite(value) else 1.0

    width, _ = bisect_level(fails, *PULSE_WINDOW_NS, 0.5)
    return width


# ---------------------------------------------------------------- TASKS

def run_tasks(pool, name, tasks):
    """Run {key: function(runner)} with a session each in the pool's run folders."""
    def one(key, task, bench):
        folder = pool.folders.get()
        try:
            deck_name = f"{name}_{key}"
            with Session(folder, deck_name, deck(bench, f"{bench.cell} {key} at "
                                                        f"{bench.corner.name}")) as session:
                return task(Runner(session, bench)), session.points
        finally:
            pool.folders.put(folder)

    with ThreadPoolExecutor(max_workers=pool.jobs) as executor:
        futures = {executor.submit(one, key, task, bench): key
                   for key, (task, bench) in tasks.items()}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in futures:
            if future in done and future.exception() is not None:
                raise future.exception()
    pool.runs += sum(future.result()[1] for future in futures)
    return {key: future.result()[0] for future, key in futures.items()}


def _slew_key(value):
    return f"{value * 1e4:.0f}"


@dataclass
class Constraint:
    """Setup and hold of both data edges at one (D slew, CLK slew)."""
    setups: dict            # rising -> Setup
    holds: dict             # rising -> hold in ns
    early: dict             # rising -> the early-data Run


def constraint_task(data_slew, clock_slew):
    def task(runner):
        setups, early = {}, {}
        for rising in (True, False):
            setups[rising], early[rising] = setup_search(runner, rising, data_slew, clock_slew)
        # A D rise after the edge disturbs a captured 0, whose clock-to-Q is Q falling
        holds = {rising: hold_search(runner, rising, data_slew, clock_slew,
                                     setups[not rising].t_dcq)[0] for rising in (True, False)}
        return Constraint(setups, holds, early)
    return task


def phased_setup_task(data_slew, clock_slew, phase):
    def task(runner):
        return {rising: setup_search(runner, rising, data_slew, clock_slew, phase=phase)[0]
                for rising in (True, False)}
    return task


def clock_task(clock_slew, loads):
    """Clock-to-Q runs over the loads for both Q edges, and a run with Q held for each level."""
    def task(runner):
        runs = {}
        for load in loads:
            for rising in (True, False):
                old, new = _levels(rising)
                runs[(load, rising)] = runner.run(cramp=_ramp(clock_slew), cload=load,
                                                  old=old, new=new)
        for level in (0, 1):
            runs[("held", level)] = runner.run(cramp=_ramp(clock_slew), old=level, new=level)
        return runs
    return task


def pulse_task(runner):
    return {(high, rising): pulse_search(runner, high, rising)
            for high in (True, False) for rising in (True, False)}


def leakage_task(runner):
    """Static currents in every state of CLK, D and Q, after the state was written."""
    runs = {}
    for q in (0, 1):
        for d_changes in (False, True):
            for clock_falls in (False, True):
                parameters = dict(old=1 - q, new=q)
                if d_changes:
                    parameters["th"] = 0.6
                if clock_falls:
                    parameters["whigh"] = 0.5
                state = (0 if clock_falls else 1, 1 - q if d_changes else q, q)
                run = runner.run(leakage=True, **parameters)
                vdd = runner.bench.vdd
                if abs(run.value("qend") - q * vdd) > SETTLED_SHARE * vdd:
                    raise FinedelayError(f"deck {runner.session.name}: Q is at "
                                         f"{run.value('qend'):.3g} V, not {q * vdd:g} V, in "
                                         f"the leakage state {when_text(*state)}")
                runs[state] = run
    return runs


# ---------------------------------------------------------------- FIGURES

def energy_pj(vdd, charge, window_ns, leakage_pw, load_pf=0.0, output_rises=False):
    return combinational.energy_pj(vdd, charge, window_ns, leakage_pw, load_pf, output_rises)


@dataclass
class Measured:
    """Everything the Liberty cell is made of, for one flip-flop at one corner."""
    constraints: dict       # (data slew, clock slew) -> Constraint
    clock: dict             # clock slew -> {(load, rising) | ('held', level): Run}
    pulses: dict            # (high, rising) -> ns
    leakage: dict           # (clk, d, q) -> Run
    phase: float = None     # CLK low and high around the edge of the setup searches, ns


def measure(bench, pool, name="seq"):
    tasks = {}
    for data_slew in CONSTRAINT_SLEWS_NS:
        for clock_slew in CONSTRAINT_SLEWS_NS:
            key = f"constraint_d{_slew_key(data_slew)}_c{_slew_key(clock_slew)}"
            tasks[key] = (constraint_task(data_slew, clock_slew), bench)
    for clock_slew in CLOCK_SLEWS_NS:
        tasks[f"clock_c{_slew_key(clock_slew)}"] = (clock_task(clock_slew, LOADS_PF), bench)
    tasks["pulse"] = (pulse_task, bench)
    tasks["leakage"] = (leakage_task, bench)
    results = run_tasks(pool, name, tasks)
    constraints = {(d, c): results[f"constraint_d{_slew_key(d)}_c{_slew_key(c)}"]
                   for d in CONSTRAINT_SLEWS_NS for c in CONSTRAINT_SLEWS_NS}
    clock = {c: results[f"clock_c{_slew_key(c)}"] for c in CLOCK_SLEWS_NS}
    return Measured(constraints, clock, results["pulse"], results["leakage"])


def measure_in_phase(bench, pool, measured, phase, name="seq"):
    """The setup searches again with CLK low and high for phase around the edge; hold,
    clock-to-Q, pulse widths, energy and leakage stay as measured."""
    def key(data_slew, clock_slew):
        return f"phased_d{_slew_key(data_slew)}_c{_slew_key(clock_slew)}"

    tasks = {key(d, c): (phased_setup_task(d, c, phase), bench)
             for d in CONSTRAINT_SLEWS_NS for c in CONSTRAINT_SLEWS_NS}
    results = run_tasks(pool, name, tasks)
    constraints = {point: replace(found, setups=results[key(*point)])
                   for point, found in measured.constraints.items()}
    return replace(measured, constraints=constraints, phase=phase)


def leakage_pw(bench, run):
    """Static power in pW from the supply and from the input drivers that hold a pin high."""
    vdd = bench.vdd
    supply = -run.value("supply_static") * vdd * 1e12
    drivers = 0.0
    clock_high = run.parameters["whigh"] >= NEVER_NS
    data_level = run.parameters["new"] if run.parameters["th"] >= NEVER_NS else run.parameters["old"]
    if clock_high:
        drivers += -run.value("clock_static") * vdd * 1e12
    if data_level:
        drivers += -run.value("data_static") * vdd * 1e12
    return supply, supply + drivers


def when_text(clk, d, q):
    return "&".join(("" if level else "!") + pin for pin, level in (("CLK", clk), ("D", d), ("Q", q)))


def build_cell(bench, measured, area, footprint, dont_use, clocked_on, next_state):
    """The Liberty cell of a flip-flop from its measured figures."""
    vdd = bench.vdd
    cell = liberty.Cell(bench.cell, area=area, footprint=footprint, dont_use=dont_use,
                        ff=liberty.FlipFlop("IQ", "IQN", clocked_on, next_state))

    # leakage in every state
    supplies = {}
    for (clk, d, q), run in sorted(measured.leakage.items()):
        supplies[(clk, d, q)], total = leakage_pw(bench, run)
        cell.leakages.append((when_text(clk, d, q), total))
    cell.cell_leakage_power = sum(value for _, value in cell.leakages) / len(cell.leakages)
    mean_supply = sum(supplies.values()) / len(supplies)

    # clock-to-Q, its energy, and CLK's own energy
    q_pin = liberty.Pin("Q", "output", function="IQ", max_capacitance=LOADS_PF[-1])
    tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition",
                                    "fall_transition", "rise_power", "fall_power")}
    clock_power = {"rise_power": [], "fall_power": []}
    for clock_slew in CLOCK_SLEWS_NS:
        runs = measured.clock[clock_slew]
        row = {name: [] for name in tables}
        for load in LOADS_PF:
            for rising in (True, False):
                run = runs[(load, rising)]
                edge = "rise" if rising else "fall"
                row[f"cell_{edge}"].append(_clock_to_q(bench, run))
                row[f"{edge}_transition"].append(
                    abs(run.value("qhigh") - run.value("qlow")) * 1e9)
                row[f"{edge}_power"].append(energy_pj(vdd, run.value("edge_supply"),
                                                      span(run, "edge"), mean_supply, load,
                                                      rising))
        for name in tables:
            tables[name].append(tuple(row[name]))
        held = [runs[("held", level)] for level in (0, 1)]
        for name, window, supply in (("rise_power", "edge", "edge_supply"),
                                     ("fall_power", "fall", "fall_supply")):
            clock_power[name].append(sum(
                energy_pj(vdd, run.value(supply), span(run, window), mean_supply)
                for run in held) / 2)

    def grid(name):
        return liberty.Table(CLOCK_SLEWS_NS, LOADS_PF, tuple(tables[name]))

    q_pin.timings.append(liberty.Timing(
        clocked_on, "non_unate", "rising_edge",
        tables={name: grid(name) for name in ("cell_rise", "rise_transition", "cell_fall",
                                              "fall_transition")}))
    q_pin.powers.append(liberty.InternalPower(
        clocked_on, tables={name: grid(name) for name in ("rise_power", "fall_power")}))

    # CLK: capacitance, pulse widths, own energy
    report = measured.clock[REPORT_SLEW_NS]
    held = [report[("held", level)] for level in (0, 1)]
    rise_c = max(-run.value("edge_clock") / vdd * 1e12 for run in held)
    fall_c = max(run.value("fall_clock") / vdd * 1e12 for run in held)
    clock_pin = liberty.Pin(clocked_on, "input", clock=True, max_transition=CLOCK_SLEWS_NS[-1],
                            rise_capacitance=rise_c, fall_capacitance=fall_c,
                            capacitance=(rise_c + fall_c) / 2)
    clock_pin.min_pulse_width_high = max(measured.pulses[(True, r)] for r in (True, False))
    clock_pin.min_pulse_width_low = max(measured.pulses[(False, r)] for r in (True, False))
    if measured.phase is not None:
        # Setup holds for CLK phases of at least the phase of its search, so STA must see no less
        shortest = max(clock_pin.min_pulse_width_high, clock_pin.min_pulse_width_low)
        if measured.phase <= shortest:
            raise FinedelayError(f"{bench.cell}: the setup searches' CLK phase of "
                                 f"{measured.phase * 1000:.1f} ps is not longer than both "
                                 f"measured pulse widths, the greater {shortest * 1000:.1f} ps")
        clock_pin.min_pulse_width_high = clock_pin.min_pulse_width_low = measured.phase
    clock_pin.powers.append(liberty.InternalPower("", tables={
        name: liberty.Table(CLOCK_SLEWS_NS, (), (tuple(values),))
        for name, values in clock_power.items()}))

    # D: setup and hold, capacitance, own energy
    data_pin = liberty.Pin(next_state, "input", max_transition=CONSTRAINT_SLEWS_NS[-1])
    setup = {True: [], False: []}
    hold = {True: [], False: []}
    for data_slew in CONSTRAINT_SLEWS_NS:
        rows = {key: [] for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
        for clock_slew in CONSTRAINT_SLEWS_NS:
            found = measured.constraints[(data_slew, clock_slew)]
            for rising in (True, False):
                edge = "rise" if rising else "fall"
                rows[f"setup_{edge}"].append(found.setups[rising].liberty_setup)
                rows[f"hold_{edge}"].append(found.holds[rising])
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            setup[rising].append(tuple(rows[f"setup_{edge}"]))
            hold[rising].append(tuple(rows[f"hold_{edge}"]))

    def constraint(values):
        return liberty.Table(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS, tuple(values))

    for kind, values in (("setup_rising", setup), ("hold_rising", hold)):
        data_pin.timings.append(liberty.Timing(clocked_on, "", kind, tables={
            "rise_constraint": constraint(values[True]),
            "fall_constraint": constraint(values[False])}))

    data_power = {"rise_power": [], "fall_power": []}
    for data_slew in CONSTRAINT_SLEWS_NS:
        early = measured.constraints[(data_slew, REPORT_SLEW_NS)].early
        for rising in (True, False):
            run = early[rising]
            data_power["rise_power" if rising else "fall_power"].append(
                energy_pj(vdd, run.value("data_supply"), span(run, "data"), mean_supply))
    data_pin.powers.append(liberty.InternalPower("", tables={
        name: liberty.Table(CONSTRAINT_SLEWS_NS, (), (tuple(values),))
        for name, values in data_power.items()}))
    early = measured.constraints[(REPORT_SLEW_NS, REPORT_SLEW_NS)].early
    rise_c = -early[True].value("data_input") / vdd * 1e12
    fall_c = early[False].value("data_input") / vdd * 1e12
    data_pin.rise_capacitance, data_pin.fall_capacitance = rise_c, fall_c
    data_pin.capacitance = (rise_c + fall_c) / 2
    for name, value in (("CLK", clock_pin.capacitance), ("D", data_pin.capacitance)):
        if value <= 0:
            raise FinedelayError(f"{bench.cell}: {name} capacitance measures {value:g} pF, not "
                                 "a positive charge over the swing")

    cell.pins = {clocked_on: clock_pin, next_state: data_pin, "Q": q_pin}
    return cell


def _clock_to_q(bench, run):
    vdd = bench.vdd
    if abs(run.value("qend") - run.parameters["new"] * vdd) > SETTLED_SHARE * vdd:
        raise FinedelayError(f"{bench.cell}: Q does not take early data; {run.parameters}")
    return (run.value("tq") - run.value("te")) * 1e9
