"""Poly contacts, Metal1 tracks and pin shapes in a cell's gap, placed by z3."""
import math
from dataclasses import dataclass, field

import z3

from . import rules
from .errors import FinedelayError

SEED = 1
# z3's resource count for one solve, a count of its internal steps, not a time
RESOURCE_LIMIT = 40_000_000


def via_reach():
    """How far a pin's Metal1 reaches past its grid point, across and along (um).

    A Via1 centred on the grid point then lands on the pin: V1.a / 2 + V1.c across the
    shape, and V1.a / 2 + V1.c1 (the endcap) along it, which runs vertically.
    """
    half = rules.value("V1_a") / 2
    return half + rules.value("V1_c"), half + rules.value("V1_c1")


def steps(um):
    return int(round(um / rules.GRID))


def to_um(count):
    return round(count * rules.GRID, 3)


@dataclass
class Shape:
    """A fixed shape of one net; x moves with the strings' left edge when moves is set (um)."""
    layer: str      # 'Metal1' or 'GatPoly'
    net: str
    box: tuple      # (x0, y0, x1, y1)
    moves: bool = True


@dataclass
class Task:
    """A gate group's contact with its pad or track, or a pin stub on an output's strap (um)."""
    kind: str               # 'input', 'driven' or 'stub'
    net: str
    gates: tuple = None     # (x0, x1) of the group's gates
    reach: tuple = None     # (lo, hi) of the contact centre
    strap: tuple = None     # (x0, x1) of the strap that a track or stub joins
    level: str = None       # a fixed level, as for a TG's halves; else low or high
    grow_down: bool = False # an input pad that may reach below its level


@dataclass
class Gap:
    """What z3 places, in um; x of moving shapes is relative to the strings' left edge."""
    cell: str
    width: float
    levels: dict            # 'low' and 'high' -> bottom y of a contact on that level
    ceiling: float          # highest top of any placed Metal1
    shift: tuple            # (lo, hi) of the strings' left edge in the cell
    centre: float           # the left edge that centres the strings
    grid: tuple             # (x pitch, x origin, y pitch, y origin) of the pin points
    shapes: list = field(default_factory=list)
    tasks: list = field(default_factory=list)
    floor: float = None     # lowest bottom of a pad that grows down


@dataclass
class Piece:
    """One placed rectangle of a net, um."""
    net: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Placement:
    """One task as placed: level, contact x, endcap side and its shapes (um)."""
    task: Task
    level: str
    x: float
    endcaps: str = "x"
    metal: list = field(default_factory=list)   # Piece
    poly: list = field(default_factory=list)


@dataclass
class Box:
    """A rectangle of z3 terms, in grid steps."""
    layer: str
    net: str
    x0: object
    y0: object
    x1: object
    y1: object


def _low(a, b):
    return z3.If(a <= b, a, b)


def _high(a, b):
    return z3.If(a >= b, a, b)


def apart(p, q, space):
    """p and q at least space apart: along x, along y, or past a corner."""
    dx = (q.x0 - p.x1, p.x0 - q.x1)
    dy = (q.y0 - p.y1, p.y0 - q.y1)
    # A corner keeps the space if dx + dy reaches space * sqrt 2, a safe side of the circle.
    corner = math.ceil(space * math.sqrt(2))
    options = [d >= space for d in dx + dy]
    options += [z3.And(x >= 0, y >= 0, x + y >= corner) for x in dx for y in dy]
    return z3.Or(options)


def separate(p, q):
    """p and q of different nets share no point: a gap of one grid step."""
    return z3.Or(q.x0 - p.x1 >= 1, p.x0 - q.x1 >= 1, q.y0 - p.y1 >= 1, p.y0 - q.y1 >= 1)


class Model:
    def __init__(self, gap):
        self.gap = gap
        self.optimize = z3.Optimize()
        self.optimize.set("random_seed", SEED)
        self.optimize.set("rlimit", RESOURCE_LIMIT)
        self.shift = z3.Int("shift")
        lo, hi = (steps(v) for v in gap.shift)
        self.add(self.shift >= lo, self.shift <= hi)
        self.size = steps(rules.value("Cnt_a"))
        self.half = self.size // 2
        self.endcap = steps(rules.value("M1_c1"))
        # Poly contact pad with the M1.c1 endcap left and right
        self.pad_half = self.half + self.endcap
        self.poly_half = self.half + steps(rules.value("Cnt_d"))
        self.across, self.along = (steps(v) for v in via_reach())
        self.fixed = [self.fixed_box(s) for s in gap.shapes]
        self.placed, self.spans, self.choices = [], [], []

    def add(self, *constraints):
        self.optimize.add(*constraints)

    def fixed_box(self, shape):
        x0, y0, x1, y1 = (steps(v) for v in shape.box)
        shift = self.shift if shape.moves else 0
        return Box(shape.layer, shape.net, x0 + shift, y0, x1 + shift, y1)

    def moving(self, um):
        return steps(um) + self.shift

    # Tasks

    def level(self, name, fixed=None):
        if fixed:
            return z3.BoolVal(fixed != "low"), steps(self.gap.levels[fixed])
        high = z3.Bool(f"high_{name}")
        bottom = z3.If(high, steps(self.gap.levels["high"]), steps(self.gap.levels["low"]))
        return high, bottom

    def pin_point(self, name, box):
        """box covers a grid point with room for a Via1 on it."""
        pitch_x, origin_x, pitch_y, origin_y = (steps(v) for v in self.gap.grid)
        column, row = z3.Int(f"column_{name}"), z3.Int(f"row_{name}")
        x, y = origin_x + pitch_x * column, origin_y + pitch_y * row
        self.add(box.x0 <= x - self.across, x + self.across <= box.x1,
                 box.y0 <= y - self.along, y + self.along <= box.y1)

    def contact(self, task, name):
        high, bottom = self.level(name, task.level)
        x = z3.Int(f"contact_{name}")
        lo, hi = task.reach
        self.add(x >= self.moving(lo), x <= self.moving(hi))
        middle = bottom + self.half
        g0, g1 = task.gates
        bar = Box("GatPoly", task.net, _low(self.moving(g0), x - self.poly_half),
                  middle - self.poly_half, _high(self.moving(g1), x + self.poly_half),
                  middle + self.poly_half)
        return high, bottom, x, bar

    def place_input(self, task, name):
        high, bottom, x, bar = self.contact(task, name)
        top = z3.Int(f"top_{name}")
        foot = bottom
        if task.grow_down:
            foot = z3.Int(f"foot_{name}")
            self.add(foot <= bottom, foot >= steps(self.gap.floor))
        pad = Box("Metal1", task.net, x - self.pad_half, foot, x + self.pad_half, top)
        # An isolated pad must reach the Metal1 minimum area (M1.d)
        area = rules.value("M1_d") / to_um(2 * self.pad_half)
        self.add(top - foot >= steps(rules.snap_up(area)), top >= bottom + self.size)
        self.pin_point(name, pad)
        self.placed += [pad, bar]
        self.spans.append(top - foot)
        return (high, x, None, [pad], [bar])

    def place_driven(self, task, name):
        high, bottom, x, bar = self.contact(task, name)
        sideways = z3.Bool(f"sideways_{name}")
        reach = z3.If(sideways, self.pad_half, self.half)
        s0, s1 = task.strap
        track = Box("Metal1", task.net, _low(self.moving(s0), x - reach), bottom,
                    _high(self.moving(s1), x + reach), bottom + self.size)
        # Endcaps left and right, or up and down where a neighbour is close along the track
        pad = Box("Metal1", task.net, x - reach, bottom - z3.If(sideways, 0, self.endcap),
                  x + reach, bottom + self.size + z3.If(sideways, 0, self.endcap))
        self.placed += [track, pad, bar]
        self.spans.append(track.x1 - track.x0)
        return (high, x, sideways, [track, pad], [bar])

    def place_stub(self, task, name):
        high, bottom = self.level(name)
        top = z3.Int(f"top_{name}")
        left, right = z3.Int(f"left_{name}"), z3.Int(f"right_{name}")
        s0, s1 = task.strap
        stub = Box("Metal1", task.net, left, bottom, right, top)
        self.add(left <= self.moving(s0), right >= self.moving(s1), top >= bottom + self.size)
        self.pin_point(name, stub)
        self.placed.append(stub)
        self.spans += [right - left, top - bottom]
        return (high, None, None, [stub], [])

    # Rules between shapes

    def spacing(self):
        edge = steps(rules.value("M1_b") / 2)
        poly_edge = steps(rules.value("Gat_b") / 2)
        width, ceiling = steps(self.gap.width), steps(self.gap.ceiling)
        for box in self.placed:
            margin = edge if box.layer == "Metal1" else poly_edge
            self.add(box.x0 >= margin, box.x1 <= width - margin)
            if box.layer == "Metal1":
                self.add(box.y1 <= ceiling)
        metal_space = steps(rules.value("M1_b"))
        poly_space = steps(rules.value("Gat_b"))
        for i, p in enumerate(self.placed):
            for q in self.fixed + self.placed[:i]:
                if p.net == q.net or p.layer != q.layer:
                    continue
                self.add(separate(p, q))
                if p.layer == "Metal1":
                    self.add(apart(p, q, metal_space))
                if p.layer == "GatPoly":
                    self.add(apart(p, q, poly_space))

    def build(self):
        for index, task in enumerate(self.gap.tasks):
            name = f"{task.kind}_{task.net}_{index}"
            place = {"input": self.place_input, "driven": self.place_driven,
                     "stub": self.place_stub}[task.kind]
            self.choices.append((task, name, place(task, name)))
        self.spacing()
        return self

    def solve(self):
        self.optimize.minimize(sum(self.spans))
        off_centre = z3.Int("off_centre")
        centre = steps(self.gap.centre)
        self.add(off_centre >= self.shift - centre, off_centre >= centre - self.shift)
        self.optimize.minimize(off_centre)
        verdict = self.optimize.check()
        if verdict == z3.unsat:
            raise Unfit(f"{self.gap.cell}: no track assignment fits the Metal1 of "
                        f"{blame(self.gap)}")
        if verdict != z3.sat:
            raise FinedelayError(f"{self.gap.cell}: z3 stopped without a track assignment "
                                 f"({self.optimize.reason_unknown()})")
        return self.read(self.optimize.model())

    def read(self, model):
        def value(term):
            # A fixed level leaves plain integers in some boxes
            if isinstance(term, int):
                return term
            return model.eval(term, model_completion=True).as_long()

        def shape(box):
            return Piece(box.net, *(to_um(value(v)) for v in (box.x0, box.y0, box.x1, box.y1)))

        placements = []
        for task, _, (high, x, sideways, metal, poly) in self.choices:
            placements.append(Placement(
                task, task.level or ("high" if z3.is_true(model.eval(high, model_completion=True))
                                     else "low"),
                None if x is None else to_um(value(x)),
                "x" if sideways is None or z3.is_true(model.eval(sideways,
                                                                model_completion=True)) else "y",
                [shape(b) for b in metal], [shape(b) for b in poly]))
        return to_um(value(self.shift)), placements


class Unfit(FinedelayError):
    """No assignment exists: the caller may widen the cell and try again."""


def blame(gap):
    """The nets whose task, left out, lets the rest fit; every net if none does."""
    nets = []
    for index, task in enumerate(gap.tasks):
        rest = Gap(**{**gap.__dict__, "tasks": gap.tasks[:index] + gap.tasks[index + 1:]})
        verdict = Model(rest).build().optimize.check()
        if verdict == z3.sat:
            nets.append(task.net)
    nets = nets or [task.net for task in gap.tasks]
    return "net " + ", ".join(sorted(set(nets)))


def solve(gap):
    """(strings' left edge, placements) with the least track span; FinedelayError otherwise."""
    return Model(gap).build().solve()
