"""Poly contacts, Metal1 tracks and pin shapes in a cell's gap, placed by z3."""
import math
from dataclasses import dataclass, field

import z3

from . import rules
from .errors import FinedelayError

SEED = 1
# z3's resource count for one solve, a count of its internal steps, not a time. Pin access
# past the Metal2 joins took fd_dfftgk_1 with a four times wider slave keeper past 1e9.
RESOURCE_LIMIT = 3_000_000_000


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
    """A gate group's contact with its pad or track, or a pin stub on an output's strap (um).

    A 'metal2' task joins a gate group to its driver's strap over another net's strap: a
    Metal1 stub from the contact to a Via1, a Metal2 segment, and a Via1 on the strap.
    """
    kind: str               # 'input', 'driven', 'stub', 'metal2' or 'join' (strap to strap)
    net: str
    gates: tuple = None     # (x0, x1) of the group's gates
    reach: tuple = None     # (lo, hi) of the contact centre
    strap: tuple = None     # (x0, x1) of the strap that a track or stub joins
    level: str = None       # a fixed level, as for a TG's halves; else low or high
    grow_down: bool = False # an input pad that may reach below its level
    strap_y: tuple = None   # (y0, y1) of the strap that a Metal2 segment lands on
    other: tuple = None     # (x0, x1) of a second strap of the net, for a 'join'
    other_y: tuple = None
    column: int = None      # a TG's column, whose two halves' contacts sit side by side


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
    floor: float = None     # lowest bottom of placed Metal1
    height: float = None    # the row's height, which bounds Metal2
    # Second try for a crowded cell: input pads may be as narrow as a Via1 landing, reach
    # down, and sit along a track from their contact, and gate groups may take the top level.
    loose: bool = False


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
    metal2: list = field(default_factory=list)
    vias: list = field(default_factory=list)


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


def overlap(p, q):
    """p and q share an area, not only an edge."""
    return z3.And(p.x0 < q.x1, q.x0 < p.x1, p.y0 < q.y1, q.y0 < p.y1)


def separate(p, q):
    """p and q of different nets share no point: a gap of one grid step."""
    return z3.Or(q.x0 - p.x1 >= 1, p.x0 - q.x1 >= 1, q.y0 - p.y1 >= 1, p.y0 - q.y1 >= 1)


class Model:
    def __init__(self, gap):
        self.gap = gap
        # A context of its own, so that what z3 chose before in this process cannot sway the
        # choice among equal optima
        self.ctx = z3.Context()
        self.optimize = z3.Optimize(ctx=self.ctx)
        self.optimize.set("random_seed", SEED)
        self.optimize.set("rlimit", RESOURCE_LIMIT)
        self.shift = z3.Int("shift", self.ctx)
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
        self.placed, self.spans, self.choices, self.vias = [], [], [], []
        self.access = []            # (Metal2 landing at a pin's grid point, escapes up)
        self.narrow = []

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
        """(level term, contact bottom): a name when fixed, else high, or (high, top)."""
        levels = self.gap.levels
        if fixed:
            return fixed, steps(levels[fixed])
        high = z3.Bool(f"high_{name}", self.ctx)
        bottom = z3.If(high, steps(levels["high"]), steps(levels["low"]))
        if self.gap.loose and "top" in levels:
            top = z3.Bool(f"top_{name}", self.ctx)
            return (high, top), z3.If(top, steps(levels["top"]), bottom)
        return high, bottom

    @staticmethod
    def level_name(model, term):
        def true(value):
            return z3.is_true(model.eval(value, model_completion=True))
        if isinstance(term, str):
            return term
        if isinstance(term, tuple):
            high, top = term
            return "top" if true(top) else "high" if true(high) else "low"
        return "high" if true(term) else "low"

    def pin_point(self, name, box):
        """box covers a grid point with room for a Via1 on it.

        The router's Metal2 landing on that Via1 keeps a vertical Metal2 channel, up or down
        to the row's edge, one Metal2 space from the Metal2 joins of other nets, which the LEF
        gives it as obstructions. Metal2 runs vertically on this kit.
        """
        pitch_x, origin_x, pitch_y, origin_y = (steps(v) for v in self.gap.grid)
        column, row = z3.Int(f"column_{name}", self.ctx), z3.Int(f"row_{name}", self.ctx)
        x, y = origin_x + pitch_x * column, origin_y + pitch_y * row
        self.add(box.x0 <= x - self.across, x + self.across <= box.x1,
                 box.y0 <= y - self.along, y + self.along <= box.y1)
        end = steps(rules.value("V1_a")) // 2 + steps(rules.value("Mn_c1"))
        up = z3.Bool(f"escape_up_{name}", self.ctx)
        self.access.append((Box("Metal2", box.net, x - end, y - end, x + end, y + end), up))

    def contact(self, task, name):
        high, bottom = self.level(name, task.level)
        x = z3.Int(f"contact_{name}", self.ctx)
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
        top = z3.Int(f"top_{name}", self.ctx)
        # A narrow pad is as wide as a Via1 landing, with the contact's endcaps up and down
        loose = self.gap.loose
        narrow = z3.Bool(f"narrow_{name}", self.ctx) if loose else z3.BoolVal(False, self.ctx)
        below = z3.If(narrow, self.endcap, 0)
        if task.grow_down or loose:
            foot = z3.Int(f"foot_{name}", self.ctx)
            self.add(foot <= bottom - below, foot >= steps(self.gap.floor))
        else:
            foot = bottom - below
        self.add(top >= bottom + self.size + below)
        half = z3.If(narrow, self.across, self.pad_half)
        pad_x = z3.Int(f"pad_{name}", self.ctx) if loose else x
        pad = Box("Metal1", task.net, pad_x - half, foot, pad_x + half, top)
        # A pad away from its contact joins it along the contact's level
        apart_from_contact = pad_x != x
        track = Box("Metal1", task.net,
                    z3.If(apart_from_contact, _low(x - self.pad_half, pad_x - half), pad_x - half),
                    bottom,
                    z3.If(apart_from_contact, _high(x + self.pad_half, pad_x + half), pad_x + half),
                    bottom + self.size)
        # An isolated pad must reach the Metal1 minimum area (M1.d)
        wide_area = rules.value("M1_d") / to_um(2 * self.pad_half)
        narrow_area = rules.value("M1_d") / to_um(2 * self.across)
        self.add(top - foot >= z3.If(narrow, steps(rules.snap_up(narrow_area)),
                                     steps(rules.snap_up(wide_area))))
        self.pin_point(name, pad)
        if loose:
            self.placed += [pad, track, bar]
            self.spans += [top - foot, track.x1 - track.x0]
            self.narrow.append(z3.If(narrow, 1, 0))
            return (high, x, z3.Not(z3.And(narrow, z3.Not(apart_from_contact))), [pad, track],
                    [bar])
        self.placed += [pad, bar]
        self.spans.append(top - foot)
        return (high, x, None, [pad], [bar])

    def place_driven(self, task, name):
        high, bottom, x, bar = self.contact(task, name)
        sideways = z3.Bool(f"sideways_{name}", self.ctx)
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
        top = z3.Int(f"top_{name}", self.ctx)
        left, right = z3.Int(f"left_{name}", self.ctx), z3.Int(f"right_{name}", self.ctx)
        s0, s1 = task.strap
        stub = Box("Metal1", task.net, left, bottom, right, top)
        self.add(left <= self.moving(s0), right >= self.moving(s1), top >= bottom + self.size)
        self.pin_point(name, stub)
        self.placed.append(stub)
        self.spans += [right - left, top - bottom]
        return (high, None, None, [stub], [])

    def place_metal2(self, task, name):
        high, bottom, x, bar = self.contact(task, name)
        y = z3.Int(f"metal2_{name}", self.ctx)
        via_half = steps(rules.value("V1_a")) // 2

        # Vertical stub from the contact to its Via1
        low = z3.Int(f"stub_low_{name}", self.ctx)
        high_end = z3.Int(f"stub_high_{name}", self.ctx)
        stub = Box("Metal1", task.net, x - self.across, low, x + self.across, high_end)
        area = rules.snap_up(rules.value("M1_d") / to_um(2 * self.across))
        self.add(low >= steps(self.gap.floor), low <= bottom - self.endcap,
                 low <= y - self.along, high_end >= bottom + self.size + self.endcap,
                 high_end >= y + self.along, high_end - low >= steps(area))
        self.spans.append(high_end - low)
        via = Box("Via1", task.net, x - via_half, y - via_half, x + via_half, y + via_half)

        # Via1 on the strap, and Metal2 between
        strap_x, pad, landing = self.landing(name, task.net, task.strap, task.strap_y, y)
        spacing = steps(rules.value("V1_a") + rules.value("V1_b"))
        self.add(z3.Or(x - strap_x >= spacing, strap_x - x >= spacing))
        segment = self.segment(name, task.net, (x, strap_x), y)
        self.placed += [stub, pad, segment, bar]
        self.vias += [via, landing]
        return (high, x, None, [stub, pad], [bar], [segment], [via, landing])

    def landing(self, name, net, strap, strap_y, y):
        """A Via1 on a strap at y, with its Metal1 pad; returns (x, pad, via)."""
        x = self.moving((strap[0] + strap[1]) / 2)
        y0, y1 = (steps(v) for v in strap_y)
        via_half = steps(rules.value("V1_a")) // 2
        pad = Box("Metal1", net, x - self.across, y - self.along, x + self.across, y + self.along)
        self.add(y - self.along >= y0, y + self.along <= y1)
        via = Box("Via1", net, x - via_half, y - via_half, x + via_half, y + via_half)
        return x, pad, via

    def segment(self, name, net, xs, y):
        """A Metal2 segment at y over Via1 at each x of xs, at least Mn.d in area."""
        via_half = steps(rules.value("V1_a")) // 2
        half = max(steps(rules.value("Mn_a")) // 2, via_half + steps(rules.value("Mn_c")))
        end = via_half + steps(rules.value("Mn_c1"))
        left = z3.Int(f"metal2_left_{name}", self.ctx)
        right = z3.Int(f"metal2_right_{name}", self.ctx)
        length = rules.snap_up(rules.value("Mn_d") / to_um(2 * half))
        for x in xs:
            self.add(left <= x - end, right >= x + end)
        self.add(right - left >= steps(length))
        self.spans.append(right - left)
        return Box("Metal2", net, left, y - half, right, y + half)

    def place_join(self, task, name):
        y = z3.Int(f"metal2_{name}", self.ctx)
        x_one, pad_one, via_one = self.landing(name, task.net, task.strap, task.strap_y, y)
        x_two, pad_two, via_two = self.landing(name, task.net, task.other, task.other_y, y)
        segment = self.segment(name, task.net, (x_one, x_two), y)
        self.placed += [pad_one, pad_two, segment]
        self.vias += [via_one, via_two]
        return (z3.BoolVal(False, self.ctx), None, None, [pad_one, pad_two], [], [segment],
                [via_one, via_two])

    # Rules between shapes

    def spacing(self):
        edge = steps(rules.value("M1_b") / 2)
        poly_edge = steps(rules.value("Gat_b") / 2)
        width, ceiling = steps(self.gap.width), steps(self.gap.ceiling)
        metal2_edge = steps(rules.value("Mn_b") / 2)
        margins = {"Metal1": edge, "GatPoly": poly_edge, "Metal2": metal2_edge}
        for box in self.placed:
            margin = margins[box.layer]
            self.add(box.x0 >= margin, box.x1 <= width - margin)
            if box.layer == "Metal1":
                self.add(box.y1 <= ceiling)
            if box.layer == "Metal2":
                # Rows above and below may carry Metal2 of their own
                self.add(box.y0 >= metal2_edge, box.y1 <= steps(self.gap.height) - metal2_edge)
        metal_space = steps(rules.value("M1_b"))
        poly_space = steps(rules.value("Gat_b"))
        metal2_space = steps(rules.value("Mn_b"))
        same_net = {"Metal1": metal_space, "Metal2": metal2_space, "GatPoly": poly_space}
        joined = any(task.kind in ("metal2", "join") for task in self.gap.tasks)
        for i, p in enumerate(self.placed):
            for q in self.fixed + self.placed[:i]:
                if p.layer != q.layer:
                    continue
                if p.net == q.net:
                    # Metal2 landings and stubs may come near other metal of their net:
                    # such shapes overlap or keep the space, so that they leave no notch.
                    if joined:
                        self.add(z3.Or(overlap(p, q), apart(p, q, same_net[p.layer])))
                    continue
                self.add(separate(p, q))
                if p.layer == "Metal1":
                    self.add(apart(p, q, metal_space))
                if p.layer == "GatPoly":
                    self.add(apart(p, q, poly_space))
                if p.layer == "Metal2":
                    self.add(apart(p, q, metal2_space))
        # Pin access past the joins
        for landing, up in self.access:
            for q in self.fixed + self.placed:
                if q.layer == "Metal2" and q.net != landing.net:
                    self.add(z3.Or(q.x1 + metal2_space <= landing.x0,
                                   landing.x1 + metal2_space <= q.x0,
                                   z3.And(up, q.y1 + metal2_space <= landing.y0),
                                   z3.And(z3.Not(up), landing.y1 + metal2_space <= q.y0)))
        # Two Via1 of one net may coincide; otherwise V1.b holds whatever their nets
        via_space = steps(rules.value("V1_b"))
        for i, p in enumerate(self.vias):
            for q in self.vias[:i]:
                spaced = apart(p, q, via_space)
                if p.net == q.net:
                    spaced = z3.Or(spaced, z3.And(p.x0 == q.x0, p.y0 == q.y0))
                self.add(spaced)

    def build(self):
        for index, task in enumerate(self.gap.tasks):
            name = f"{task.kind}_{task.net}_{index}"
            place = {"input": self.place_input, "driven": self.place_driven,
                     "stub": self.place_stub, "metal2": self.place_metal2,
                     "join": self.place_join}[task.kind]
            self.choices.append((task, name, place(task, name)))

        # A TG's two contacts side by side in its bay, so that each may lead up or down
        beside = steps(2 * via_reach()[0] + rules.value("M1_b"))
        halves = {}
        for task, _, choice in self.choices:
            if task.column is not None:
                halves.setdefault(task.column, []).append((task.kind, choice[1]))
        for pair in halves.values():
            # Two pins' pads stay one above the other, on one grid x
            if len(pair) == 2 and any(kind == "metal2" for kind, _ in pair):
                (_, one), (_, two) = pair
                self.add(z3.Or(one - two >= beside, two - one >= beside))
        self.spacing()
        return self

    def solve(self):
        self.optimize.minimize(sum(self.spans))
        off_centre = z3.Int("off_centre", self.ctx)
        centre = steps(self.gap.centre)
        self.add(off_centre >= self.shift - centre, off_centre >= centre - self.shift)
        self.optimize.minimize(off_centre)
        if self.narrow:
            self.optimize.minimize(sum(self.narrow))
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
        for task, _, (high, x, sideways, metal, poly, *upper) in self.choices:
            metal2, vias = upper if upper else ([], [])
            if task.kind == "metal2":
                endcaps = "y"   # the contact's Metal1 sits inside the vertical stub
            elif sideways is None or z3.is_true(model.eval(sideways, model_completion=True)):
                endcaps = "x"
            else:
                endcaps = "y"
            placements.append(Placement(
                task, self.level_name(model, high),
                None if x is None else to_um(value(x)), endcaps,
                [shape(b) for b in metal], [shape(b) for b in poly],
                [shape(b) for b in metal2], [shape(b) for b in vias]))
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
