"""Timing, energy, pin capacitance and leakage of combinational cells from ngspice runs."""
import itertools
import re
from dataclasses import dataclass

from ..errors import FinedelayError
from . import liberty, spice

# Input transitions (20-80 %, ns): the kit's own index values.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Loads (pF): one to eight flip-flop D pins and their wire. The kit's 0.3 pF grid would
# put every point a hold-fix cell meets between its first two entries.
LOADS_PF = (0.001, 0.0025, 0.005, 0.009, 0.015, 0.024)

# Pin capacitance and the report's figures are taken at this grid point.
REPORT_SLEW_NS = 0.0966
REPORT_LOAD_PF = 0.005

# OpenROAD resizes away a buffer whose max_capacitance is under a fanout net of
# eight D pins and 60 um of wire.
BUFFER_MAX_CAPACITANCE_FLOOR_PF = 0.022

# Settling times tried, each twice the last, from spice.SETTLE_NS on.
SETTLE_ATTEMPTS = 5

# signoff's arcs tolerance: the larger of 5 % and 2 ps.
ARCS_SHARE, ARCS_FLOOR_NS = 0.05, 0.002

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ---------------------------------------------------------------- FUNCTIONS

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def parse_function(text):
    """A Liberty function as a nested tuple: ('pin', name), ('const', v), ('not', x), ...

    Operators, loosest first: + or | (or), ^ (xor), * or & (and), ! and a trailing ' (not).
    """
    tokens = []
    for match in FUNCTION_TOKEN.finditer(text.strip()):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            tokens.append(("symbol", symbol))
    position = 0

    def fail(message):
        raise FinedelayError(f"function '{text}': {message}")

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def binary(operators, kind, lower):
        left = lower()
        while peek() in [("symbol", op) for op in operators]:
            take()
            left = (kind, left, lower())
        return left

    def unary():
        token = take()
        if token == ("symbol", "!"):
            node = ("not", unary())
        elif token == ("symbol", "("):
            node = expression()
            if take() != ("symbol", ")"):
                fail("')' missing")
        elif token[0] in ("pin", "const"):
            node = token
        else:
            fail(f"unexpected '{token[1]}'" if token[1] is not None else "ends early")
        while peek() == ("symbol", "'"):
            take()
            node = ("not", node)
        return node

    def conjunction():
        return binary("*&", "and", unary)

    def exclusive():
        return binary("^", "xor", conjunction)

    def expression():
        return binary("+|", "or", exclusive)

    if not tokens:
        fail("empty")
    tree = expression()
    if position != len(tokens):
        fail(f"unexpected '{peek()[1]}'")
    return tree


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FinedelayError(f"function uses {tree[1]}, which is not an input of the cell")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def when_text(levels):
    """A Liberty condition for input levels: {'A': 0, 'B': 1} -> '!A&B'."""
    return "&".join(("" if level else "!") + pin for pin, level in levels.items())


def sdf_text(levels):
    """An SDF condition for input levels: {'A': 0, 'B': 1} -> "A == 1'b0 && B == 1'b1"."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in levels.items())


@dataclass(frozen=True)
class Arc:
    """Input pin to output pin with the other inputs held at one sensitising state."""
    pin: str
    output: str
    positive: bool
    side: tuple        # ((pin, level), ...) of the other inputs
    two_starts: bool = False    # an X = A cell's arc, measured from DC and after a toggle

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def when(self):
        return when_text(dict(self.side))

    @property
    def sdf_cond(self):
        return sdf_text(dict(self.side))


def arcs(function, inputs, output):
    """Every sensitising side state of every input, grouped by input pin.

    A pin whose output follows it one way in one state and the other way in another
    (an XOR input) is not characterised yet and fails.
    """
    tree = parse_function(function)
    buffer = is_buffer(function, inputs)
    found = {}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        found[pin] = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low != high:
                found[pin].append(Arc(pin, output, high == 1, tuple(side.items()), buffer))
        senses = {arc.positive for arc in found[pin]}
        if len(senses) > 1:
            raise FinedelayError(f"{output} = {function} is not unate in {pin}; "
                                 f"non-unate arcs are not characterised yet")
        if not found[pin]:
            del found[pin]
    return found


def is_buffer(function, inputs):
    """X = A: one input, which the output follows."""
    return len(inputs) == 1 and parse_function(function) == ("pin", inputs[0])


# ---------------------------------------------------------------- GRID

def check_grid(cell, slews, loads, buffer):
    """The grid must rise, hold the report's point, and give a buffer room for a fanout net."""
    for name, axis in (("input transition", slews), ("load", loads)):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise FinedelayError(f"{cell}: {name} grid must hold at least two rising values")
    if REPORT_SLEW_NS not in slews or REPORT_LOAD_PF not in loads:
        raise FinedelayError(f"{cell}: grid lacks the point ({REPORT_SLEW_NS} ns, "
                             f"{REPORT_LOAD_PF} pF) that pin capacitance is taken at")
    if buffer and loads[-1] < BUFFER_MAX_CAPACITANCE_FLOOR_PF:
        raise FinedelayError(f"{cell}: load grid ends at {loads[-1] * 1e3:g} fF, under the "
                             f"{BUFFER_MAX_CAPACITANCE_FLOOR_PF * 1e3:g} fF that a buffer's "
                             f"max_capacitance needs")


def slowest(tables):
    """Entry by entry, the greatest of several tables of one grid."""
    return tuple(tuple(max(column) for column in zip(*rows)) for rows in zip(*tables))


# ---------------------------------------------------------------- RUNS

def _levels_name(levels):
    return "".join(f"{pin}{level}" for pin, level in sorted(levels.items()))


@dataclass(frozen=True)
class Leakage:
    """Static power of one input state in pW: from every source, and from the power pin alone."""
    total: float
    supply: float


def leakage(bench, inputs, pool):
    """{state: Leakage} for every input state, a state being sorted (pin, level) pairs.

    The input drivers count: a gate leaks from the pin that holds it high.
    """
    decks = {}
    states = {}
    vdd = bench.corner.vdd
    for values in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        name = spice.deck_name(bench.cell, "leak", _levels_name(levels))
        names = ["supply"] + [f"input_{pin.lower()}" for pin in sorted(levels)]
        decks[name] = (spice.leakage_deck(bench, levels), names)
        states[name] = levels
    found = {}
    for name, result in pool.measure(decks).items():
        levels = states[name]
        supply = -result["supply"] * vdd * 1e12
        drivers = sum(-result[f"input_{pin.lower()}"] * vdd * level * 1e12
                      for pin, level in levels.items())
        found[tuple(sorted(levels.items()))] = Leakage(supply + drivers, supply)
    return found


def _output_rises(arc, rising):
    return rising == arc.positive


# Starts of a measured edge: from the operating point, and a short time after a toggle.
DC, TOGGLED = "dc", "toggled"


@dataclass(frozen=True)
class Run:
    """One measured edge: its measures without suffix and its window."""
    measures: dict
    edge: spice.Edge


def _deck_name(bench, arc, slew, load, rising, kind=""):
    return spice.deck_name(bench.cell, arc.pin, "rise" if rising else "fall", arc.output,
                           _levels_name(dict(arc.side)), kind, f"s{slew:g}", f"l{load:g}")


def _deck(bench, arc, slew, load, rising, settle, probe=False):
    name = _deck_name(bench, arc, slew, load, rising, "probe" if probe else "")
    edge = spice.Edge(slew / spice.RAMP_SHARE, settle)
    text = spice.transient_deck(bench, arc.pin, arc.output, dict(arc.side), slew, load, edge,
                                rising, _output_rises(arc, rising), probe)
    return name, text, [edge]


def _toggle_deck(bench, arc, slew, load, rising, settle):
    """The edge from the operating point, then the edge back; the first toggles the second."""
    name = _deck_name(bench, arc, slew, load, rising, "toggle")
    ramp = slew / spice.RAMP_SHARE
    lead = max(spice.TOGGLE_LEAD_NS, ramp + settle)
    first = spice.Edge(ramp, lead - ramp)
    second = spice.Edge(ramp, settle, first.stop)
    text = spice.toggle_deck(bench, arc.pin, arc.output, dict(arc.side), slew, load, first,
                             second, rising, _output_rises(arc, rising))
    return name, text, [first, second]


def _settled(bench, arc, rising, result):
    target = bench.corner.vdd if _output_rises(arc, rising) else 0.0
    return abs(result["settled"] - target) <= spice.SETTLED_SHARE * bench.corner.vdd


def _unsettled(bench, arc, settle, slew, load, rising, result, start=DC):
    target = bench.corner.vdd if _output_rises(arc, rising) else 0.0
    moves = ("rises" if rising else "falls") + (" back" if start == TOGGLED else "")
    return FinedelayError(f"{bench.cell}: {arc.output} is at {result['settled']:.3g} V, not "
                          f"{target:g} V, {settle:g} ns after {arc.pin} {moves} "
                          f"(slew {slew:g} ns, load {load:g} pF)")


def settling_time(bench, arc, slews, load, pool):
    """The settling time, doubled from SETTLE_NS as often as needed, after which the output
    has settled on both edges at the given load and at each given slew."""
    # Probe the fastest slew too: a run ends a fixed time after the ramp, so a fast ramp
    # leaves a slow output less time from the input's midpoint than a slow ramp does.
    settle = spice.SETTLE_NS
    for _ in range(SETTLE_ATTEMPTS):
        decks, edges = {}, {}
        for slew in slews:
            for rising in (True, False):
                name, text, _ = _deck(bench, arc, slew, load, rising, settle, probe=True)
                decks[name] = (text, ["settled"])
                edges[name] = (slew, rising)
        late = [(edges[name], result) for name, result in pool.measure(decks).items()
                if not _settled(bench, arc, edges[name][1], result)]
        if not late:
            return settle
        settle *= 2
    (slew, rising), result = late[0]
    raise _unsettled(bench, arc, settle / 2, slew, load, rising, result)


def sweep(bench, arc, points, pool, settle):
    """Both input edges of arc at each (slew, load), as {(slew, load, rising): {start: Run}}.

    Every edge starts from the operating point. On an arc with two starts each run goes on
    with the edge back, so that each edge also has the start after a toggle.
    """
    decks, runs = {}, {}
    for slew, load in points:
        for rising in (True, False):
            if arc.two_starts:
                name, text, edges = _toggle_deck(bench, arc, slew, load, rising, settle)
                decks[name] = (text, spice.TOGGLE_MEASURES)
            else:
                name, text, edges = _deck(bench, arc, slew, load, rising, settle)
                decks[name] = (text, spice.TRANSIENT_MEASURES)
            runs[name] = (slew, load, rising, edges)
    results = {}
    for name, result in pool.measure(decks).items():
        slew, load, rising, edges = runs[name]
        for edge, (start, suffix, edge_rising) in zip(
                edges, ((DC, "", rising), (TOGGLED, spice.TOGGLED_SUFFIX, not rising))):
            measures = {key: result[key + suffix] for key in spice.TRANSIENT_MEASURES}
            if not _settled(bench, arc, edge_rising, measures):
                raise _unsettled(bench, arc, edge.settle, slew, load, edge_rising, measures,
                                 start)
            results.setdefault((slew, load, edge_rising), {})[start] = Run(measures, edge)
    return results


def quickest(runs):
    """The run of least delay among an edge's starts; a tie goes to the start from DC."""
    return min(runs.items(), key=lambda item: (item[1].measures["delay"], item[0] != DC))[1]


def start_spread(arc, results):
    """For each output edge, the delay from DC less that after a toggle in ns, where it is
    greatest in size over the grid, as {'rise' or 'fall': (difference, slew, load)}."""
    found = {}
    for (slew, load, rising), runs in sorted(results.items()):
        out = "rise" if _output_rises(arc, rising) else "fall"
        difference = runs[DC].measures["delay"] - runs[TOGGLED].measures["delay"]
        if out not in found or abs(difference) > abs(found[out][0]):
            found[out] = (difference, slew, load)
    return found


def energy_pj(vdd, supply_charge, window_ns, leakage_pw, load_pf, output_rises):
    """Energy from the power pin over one edge's run, less leakage and a rising load's C V^2."""
    energy = -supply_charge * vdd * 1e12 - leakage_pw * window_ns * 1e-9
    if output_rises:
        energy -= load_pf * vdd * vdd
    return energy


@dataclass
class ArcTables:
    tables: dict        # Liberty table name -> rows of values
    energy: dict        # rise_power / fall_power -> rows
    capacitance: dict   # rise / fall of the input -> pF at the report's point
    spread: dict = None  # start_spread of an arc with two starts


def arc_tables(bench, arc, slews, loads, results, leakages):
    """Tables of an arc from its sweep: at each point, the delay, transition, energy and
    input charge of the start with the least delay."""
    vdd = bench.corner.vdd
    side = dict(arc.side)

    # tables, a row per input transition
    names = list(TABLE_NAMES) + ["rise_power", "fall_power"]
    rows = {name: [] for name in names}
    for slew in slews:
        row = {name: [] for name in names}
        for load in loads:
            for rising in (True, False):
                run = quickest(results[(slew, load, rising)])
                out = "rise" if _output_rises(arc, rising) else "fall"
                after = tuple(sorted({**side, arc.pin: int(rising)}.items()))
                row[f"cell_{out}"].append(run.measures["delay"] * 1e9)
                row[f"{out}_transition"].append(run.measures["slew"] * 1e9)
                row[f"{out}_power"].append(energy_pj(
                    vdd, run.measures["supply"], run.edge.window_ns, leakages[after].supply,
                    load, out == "rise"))
        for name in names:
            rows[name].append(tuple(row[name]))

    # charge into the pin over the swing
    rise = quickest(results[(REPORT_SLEW_NS, REPORT_LOAD_PF, True)]).measures
    fall = quickest(results[(REPORT_SLEW_NS, REPORT_LOAD_PF, False)]).measures
    capacitance = {"rise": -rise["input"] / vdd * 1e12, "fall": fall["input"] / vdd * 1e12}
    for name, value in capacitance.items():
        if value <= 0:
            raise FinedelayError(f"{bench.cell}: {arc.pin} {name} capacitance measures "
                                 f"{value:g} pF, not a positive charge over the swing")
    return ArcTables({name: tuple(rows[name]) for name in TABLE_NAMES},
                     {name: tuple(rows[name]) for name in ("rise_power", "fall_power")},
                     capacitance, start_spread(arc, results) if arc.two_starts else None)


def characterise_arc(bench, arc, slews, loads, leakages, pool):
    settle = settling_time(bench, arc, (slews[0], slews[-1]), loads[-1], pool)
    points = [(slew, load) for slew in slews for load in loads]
    results = sweep(bench, arc, points, pool, settle)
    return arc_tables(bench, arc, slews, loads, results, leakages)


# ---------------------------------------------------------------- START SPREAD

@dataclass(frozen=True)
class Spread:
    """Delay from DC less delay after a toggle, greatest in size over the grid, in ps."""
    rise_ps: float
    fall_ps: float


# Opens the sentence of a Liberty comment that carries each X = A cell's spread.
SPREAD_TEXT = ("Start spreads in ps (the delay from DC less that after a toggle, where they "
               "differ most on the grid, rise then fall) are")
SPREAD_ENTRY = re.compile(r"([A-Za-z_]\w*) (-?\d+\.\d) (-?\d+\.\d)")


def spread_comment(spreads):
    """The sentence carrying {cell: Spread} in a Liberty comment; empty without a spread."""
    if not spreads:
        return ""
    entries = ", ".join(f"{cell} {spread.rise_ps:.1f} {spread.fall_ps:.1f}"
                        for cell, spread in sorted(spreads.items()))
    return f" {SPREAD_TEXT} {entries}."


def read_spreads(comment, origin):
    """{cell: Spread} from a Liberty comment holding a spread_comment sentence."""
    position = comment.find(SPREAD_TEXT)
    if position < 0:
        raise FinedelayError(f"{origin}: the library comment holds no start spread")
    text = comment[position + len(SPREAD_TEXT):].strip()
    if not text.endswith("."):
        raise FinedelayError(f"{origin}: start spread does not end the library comment")
    spreads = {}
    for entry in text[:-1].split(", "):
        match = SPREAD_ENTRY.fullmatch(entry)
        if match is None:
            raise FinedelayError(f"{origin}: garbled start spread '{entry}'")
        cell, rise, fall = match.groups()
        if cell in spreads:
            raise FinedelayError(f"{origin}: start spread of {cell} given twice")
        spreads[cell] = Spread(float(rise), float(fall))
    return spreads


def _mean(values):
    values = list(values)
    return sum(values) / len(values)


def characterise_cell(bench, function, inputs, output, slews, loads, pool, area, footprint,
                      spreads=None):
    """A liberty.Cell for a cell with one output given by function, on a checked grid.

    An X = A cell's start spread goes into spreads, where given, under the cell's name.
    """
    found = arcs(function, inputs, output)
    slews, loads = tuple(slews), tuple(loads)

    # leakage in every input state
    leakages = leakage(bench, inputs, pool)
    cell = liberty.Cell(bench.cell, area=area, footprint=footprint)
    for state, value in leakages.items():
        cell.leakages.append((when_text(dict(state)), value.total))
    cell.cell_leakage_power = _mean(value.total for value in leakages.values())

    # arcs of each input
    pins = {pin: liberty.Pin(pin, "input", max_transition=slews[-1]) for pin in inputs}
    out = liberty.Pin(output, "output", function=function, max_capacitance=loads[-1])
    for pin in inputs:
        if pin not in found:
            raise FinedelayError(f"{bench.cell}: {output} = {function} does not depend on {pin}")
        measured = [characterise_arc(bench, arc, slews, loads, leakages, pool)
                    for arc in found[pin]]

        # pin capacitance
        rise = max(m.capacitance["rise"] for m in measured)
        fall = max(m.capacitance["fall"] for m in measured)
        pins[pin].rise_capacitance, pins[pin].fall_capacitance = rise, fall
        pins[pin].capacitance = (rise + fall) / 2

        # timing, slowest side state first
        sense = found[pin][0].sense

        def tables(source, names):
            return {name: liberty.Table(slews, loads, source(name)) for name in names}

        out.timings.append(liberty.Timing(
            pin, sense, tables=tables(lambda n: slowest([m.tables[n] for m in measured]),
                                      TABLE_NAMES)))
        if len(measured) > 1:
            for arc, m in zip(found[pin], measured):
                out.timings.append(liberty.Timing(
                    pin, sense, when=arc.when, sdf_cond=arc.sdf_cond,
                    tables=tables(lambda n: m.tables[n], TABLE_NAMES)))

        # energy, mean over side states
        energy = {name: tuple(tuple(_mean(column) for column in zip(*rows))
                              for rows in zip(*[m.energy[name] for m in measured]))
                  for name in ("rise_power", "fall_power")}
        out.powers.append(liberty.InternalPower(
            pin, tables={name: liberty.Table(slews, loads, energy[name]) for name in energy}))

        # spread between the starts
        if spreads is not None and measured[0].spread is not None:
            spreads[bench.cell] = Spread(*(measured[0].spread[edge][0] * 1e12
                                           for edge in ("rise", "fall")))
    cell.pins = {**pins, output: out}
    return cell


# ---------------------------------------------------------------- BENDS

@dataclass(frozen=True)
class Miss:
    """A simulated point off the grid against the table's interpolation, in ns."""
    table: str
    slew: float
    load: float
    where: str
    interpolated: float
    simulated: float

    @property
    def share(self):
        """The miss as a share of the arcs tolerance."""
        tolerance = max(ARCS_SHARE * self.simulated, ARCS_FLOOR_NS)
        return abs(self.interpolated - self.simulated) / tolerance


def midpoint_misses(bench, arc, slews, loads, grid_tables, pool):
    """Midpoints between grid neighbours and centres of grid squares, simulated against
    the tables' interpolation; worst first."""
    points = []
    for slew in slews:
        points += [(slew, (a + b) / 2, f"between loads {a:g} and {b:g} at slew {slew:g}")
                   for a, b in zip(loads, loads[1:])]
    for load in loads:
        points += [((a + b) / 2, load, f"between slews {a:g} and {b:g} at load {load:g}")
                   for a, b in zip(slews, slews[1:])]
    for (a, b), (c, d) in itertools.product(zip(slews, slews[1:]), zip(loads, loads[1:])):
        points.append(((a + b) / 2, (c + d) / 2,
                       f"centre of slews {a:g} to {b:g} and loads {c:g} to {d:g}"))
    settle = settling_time(bench, arc, (slews[0], slews[-1]), loads[-1], pool)
    results = sweep(bench, arc, [(slew, load) for slew, load, _ in points], pool, settle)
    misses = []
    for slew, load, where in points:
        for rising in (True, False):
            measures = quickest(results[(slew, load, rising)]).measures
            out = "rise" if _output_rises(arc, rising) else "fall"
            for name, measure in ((f"cell_{out}", "delay"), (f"{out}_transition", "slew")):
                misses.append(Miss(name, slew, load, where, grid_tables[name].value(slew, load),
                                   measures[measure] * 1e9))
    return sorted(misses, key=lambda miss: -miss.share)
