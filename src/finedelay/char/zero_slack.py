"""The period at which STA times a chain of flip-flops, Q straight into D, at zero slack."""
import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import FinedelayError
from . import liberty

TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")
CLOCK_PIN = "CLK"


@dataclass(frozen=True)
class Direction:
    """One direction of D (and so of Q): the Liberty's clock-to-Q into the next D pin, the Q
    transition there, and setup at that transition, ns."""
    name: str
    clock_to_q_ns: float
    transition_ns: float
    setup_ns: float

    @property
    def sum_ps(self):
        return (self.clock_to_q_ns + self.setup_ns) * 1000


@dataclass(frozen=True)
class Period:
    liberty: str
    directions: tuple
    d_capacitance_pf: float
    clock_slew_ns: float = None

    @property
    def worse(self):
        return max(self.directions, key=lambda direction: direction.sum_ps)

    @property
    def ps(self):
        # Round off the sum's float noise first, so that 640 ps read as 640.0000000001 stays 640
        return math.ceil(round(self.worse.sum_ps, 6))

    def lines(self):
        lines = [f"Liberty {self.liberty} at CLK slew {self.clock_slew_ns:g} ns and Q load "
                 f"{self.d_capacitance_pf * 1000:.3f} fF, the D pin's capacitance"]
        for direction in self.directions:
            lines.append(f"D {direction.name}: clock-to-Q cell_{direction.name} "
                         f"{direction.clock_to_q_ns * 1000:.1f} ps plus setup {direction.name}_constraint "
                         f"{direction.setup_ns * 1000:.1f} ps at D slew {direction.name}_transition "
                         f"{direction.transition_ns * 1000:.1f} ps, {direction.sum_ps:.1f} ps")
        return lines + [f"period_ps = {self.ps}",
                        f"the period is D {self.worse.name}'s sum, the worse, rounded up to the picosecond"]


def liberty_arc(cell, pin, timing_type, origin):
    found = [timing for timing in pin.timings if timing.related_pin == CLOCK_PIN and timing.timing_type == timing_type]
    if len(found) != 1:
        raise FinedelayError(f"{origin}: {cell} pin {pin.name} has {len(found)} {timing_type} arcs from "
                             f"{CLOCK_PIN}, not one")
    return found[0]


def table_value(library, cell, timing, name, point, origin):
    """The table's value at point, a value for each template variable, in the template's order."""
    what = f"{origin}: {cell} {timing.timing_type} {name}"
    table = timing.tables.get(name)
    if table is None:
        raise FinedelayError(f"{what} is missing")
    template = library.templates.get(table.template)
    if template is None:
        raise FinedelayError(f"{what} names no template of the library ('{table.template}')")
    unknown = [variable for variable in template.variables if variable not in point]
    if len(template.variables) != 2 or unknown:
        raise FinedelayError(f"{what} is indexed by {', '.join(template.variables) or 'nothing'}, not two of "
                             f"{', '.join(point)}")
    try:
        return table.value(*(point[variable] for variable in template.variables))
    except FinedelayError as error:
        raise FinedelayError(f"{what}: {error}") from None


def direction(library, cell, arcs, name, clock_slew_ns, d_capacitance_pf, origin):
    """Flop k's Q into flop k + 1's D as STA times it: clock-to-Q and transition at the CLK slew
    and the D pin's load, then setup at that transition and the CLK slew."""
    clock_to_q, setup = arcs
    driving = {"input_net_transition": clock_slew_ns, "total_output_net_capacitance": d_capacitance_pf}
    delay = table_value(library, cell, clock_to_q, f"cell_{name}", driving, origin)
    transition = table_value(library, cell, clock_to_q, f"{name}_transition", driving, origin)
    constraint = {"constrained_pin_transition": transition, "related_pin_transition": clock_slew_ns}
    return Direction(name, delay, transition,
                     table_value(library, cell, setup, f"{name}_constraint", constraint, origin))


def period_of(library, cell, clock_slew_ns, origin):
    """The worse of D rising (Q rising) and D falling for cell of a library read or built."""
    try:
        found = library.cell(cell)
        d_pin, q_pin = found.pin("D"), found.pin("Q")
    except FinedelayError as error:
        raise FinedelayError(f"{origin}: {error}") from None
    if d_pin.capacitance is None or d_pin.capacitance <= 0:
        raise FinedelayError(f"{origin}: {cell} pin D has no positive capacitance")
    arcs = (liberty_arc(cell, q_pin, "rising_edge", origin), liberty_arc(cell, d_pin, "setup_rising", origin))
    directions = tuple(direction(library, cell, arcs, name, clock_slew_ns, d_pin.capacitance, origin)
                       for name in ("rise", "fall"))
    return Period(origin, directions, d_pin.capacitance, clock_slew_ns)


def zero_slack_period(path, cell, clock_slew_ns, vdd, temperature, root=None):
    """The period of cell in a Liberty file characterised at vdd and temperature; path is named
    relative to root where it lies under it."""
    path = Path(path)
    origin = str(path.relative_to(root)) if root and path.is_relative_to(root) else str(path)
    library = liberty.read(path)
    for name, wanted in (("time_unit", TIME_UNIT), ("capacitive_load_unit", LOAD_UNIT)):
        if library.attributes.get(name) != wanted:
            raise FinedelayError(f"{origin}: {name} is {library.attributes.get(name)}, not {wanted}")
    for name, wanted, unit in (("nom_voltage", vdd, "V"), ("nom_temperature", temperature, "C")):
        value = library.attributes.get(name)
        if value is None:
            raise FinedelayError(f"{origin}: {name} is missing")
        if not isinstance(value, float) or not math.isclose(value, wanted, abs_tol=1e-9):
            raise FinedelayError(f"{origin}: {name} is {value}, not the bench's {wanted:g} {unit}")
    return period_of(library, cell, clock_slew_ns, origin)
