"""A row cell drawn from its schematic and recipe, devices in the recipe's order."""
from dataclasses import dataclass, field
from itertools import product

import klayout.db as db

from . import netlist, recipe as recipes, rules
from . import template as row_template
from .errors import FinedelayError
from .pcells.contact_row import draw_poly_contact, strip_span
from .pcells.mos_string import draw_mos_string, frame, joint_space, offsets_for
from .pcells.rail import draw_rail
from .pcells.shapes import Shapes

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
PAD_HALF = 0.13   # half width of a poly contact's Metal1 pad: Cnt.a / 2 + M1.c1
MAX_EXTRA_SITES = 2


def via_reach():
    """How far a pin's Metal1 reaches past its grid point, across and along (um).

    A Via1 centred on the grid point then lands on the pin: V1.a / 2 + V1.c across the
    shape, and V1.a / 2 + V1.c1 (the endcap) along it, which runs vertically.
    """
    half = rules.value("V1_a") / 2
    return half + rules.value("V1_c"), half + rules.value("V1_c1")


@dataclass
class Placed:
    """A terminal or gate group's Metal1 in x, um; index is the terminal's, for straps."""
    net: str
    x0: float
    x1: float
    index: int = -1


@dataclass
class Piece:
    """One rectangle of a net in the gap between the bands, um."""
    net: str
    x0: float
    y0: float
    x1: float
    y1: float


def _apart(a, b, space):
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return dx * dx + dy * dy >= space * space - 1e-9


# ---------------------------------------------------------------- ORDER AND JOINTS

def _sides(device, flip):
    return (device.source, device.drain) if flip == 0 else (device.drain, device.source)


def orient(nmos, pmos, contacted=lambda net: True, supplies=("VSS", "VDD")):
    """Flips of both rows with the fewest column boundaries where either row must break.

    Returns ({'n': sides, 'p': sides}, breaks): (left net, right net) per device, and per
    boundary whether it is a break. A break in one row breaks both, so that both rows keep
    one gate pitch; a boundary is counted once whichever row needs it. Among equal counts
    the flips whose contacted terminals carry one net in both rows (or the two supplies)
    win, then those that put sources on the left first, which keeps a chain stable.
    contacted(net) says whether a net that two neighbours share needs a contact.
    """
    states = list(product((0, 1), repeat=2))
    rows = (nmos, pmos)

    def alone(terminal, across=(None, None)):
        # Contacted nets at one terminal with no strap partner in the other row, no bridge
        # partner across a break in their own row, and no rail of their own.
        count = 0
        for k, net in enumerate(terminal):
            if net == supplies[k]:
                continue
            if net != terminal[1 - k] and net != across[k]:
                count += 1
        return count

    def cost(i, before, after):
        left = tuple(_sides(row[i - 1], before[k])[1] for k, row in enumerate(rows))
        right = tuple(_sides(row[i], after[k])[0] for k, row in enumerate(rows))
        if left != right:
            # Both rows break: a contacted terminal on each side.
            return 1000 + alone(left, right) + alone(right, left)
        return alone(left) if contacted(left[0]) or contacted(left[1]) else 0

    def ends(state, i, side):
        return alone(tuple(_sides(row[i], state[k])[side] for k, row in enumerate(rows)))

    best = {s: (ends(s, 0, 0), [s]) for s in states}
    for i in range(1, len(nmos)):
        best = {s: min((total + cost(i, path[-1], s), path + [s])
                       for total, path in best.values()) for s in states}
    _, path = min((total + ends(path[-1], len(nmos) - 1, 1), path)
                  for total, path in best.values())
    sides = {"n": [_sides(d, s[0]) for d, s in zip(nmos, path)],
             "p": [_sides(d, s[1]) for d, s in zip(pmos, path)]}
    breaks = [any(sides[r][i][1] != sides[r][i + 1][0] for r in "np")
              for i in range(len(nmos) - 1)]
    return sides, breaks


def needs_contact(net, subckt, ports):
    """A shared diffusion net needs a contact if anything but its two joint sides uses it."""
    if net in ports:
        return True
    uses = sum((d.drain == net) + (d.source == net) for d in subckt.devices)
    return uses > 2 or any(d.gate == net for d in subckt.devices)


def joints_for(rows, breaks, subckt, ports):
    """One joint letter per column boundary for each row, so that both rows keep one pitch."""
    joints = {"n": [], "p": []}
    for i in range(len(rows["n"]) - 1):
        if breaks[i]:
            for r in ("n", "p"):
                joints[r].append("b")
            continue
        need = {r: needs_contact(rows[r][i][1], subckt, ports) for r in ("n", "p")}
        for r in ("n", "p"):
            joints[r].append("c" if need[r] else ("w" if any(need.values()) else "u"))
    return joints


def terminal_nets(sides, joints):
    """Net of each diffusion terminal, left to right, and the terminal pairs at breaks."""
    nets = [sides[0][0]]
    pairs = []
    for i, joint in enumerate(joints):
        if joint == "b":
            pairs.append((len(nets), len(nets) + 1))
            nets += [sides[i][1], sides[i + 1][0]]
        else:
            nets.append(sides[i][1])
    nets.append(sides[-1][1])
    return nets, pairs


def columns_from(rec, subckt):
    by_name = {d.name: d for d in subckt.devices}
    listed = rec.nmos + rec.pmos
    missing = sorted(set(by_name) - set(listed))
    unknown = sorted(set(listed) - set(by_name))
    twice = sorted({n for n in listed if listed.count(n) > 1})
    if missing or unknown or twice:
        raise FinedelayError(f"{rec.cell}: order must list each device once "
                             f"(missing {missing}, unknown {unknown}, twice {twice})")
    nmos = [by_name[n] for n in rec.nmos]
    pmos = [by_name[n] for n in rec.pmos]
    for n, p in zip(nmos, pmos):
        if n.model != NMOS or p.model != PMOS:
            raise FinedelayError(f"{rec.cell}: column {n.name}/{p.name} is not an nmos over a pmos")
        if n.gate != p.gate or abs(n.l - p.l) > 1e-6:
            raise FinedelayError(f"{rec.cell}: column {n.name}/{p.name} must share gate net and L")
        if n.ng != 1 or p.ng != 1 or n.m != 1 or p.m != 1:
            raise FinedelayError(f"{rec.cell}: {n.name}/{p.name}: only ng = 1, m = 1 is drawn")
    return nmos, pmos


# ---------------------------------------------------------------- POSITIONS

class Assembly:
    """Positions of everything in x for a chosen left Activ edge x0; drawing comes after."""

    def __init__(self, rec, subckt, t):
        self.rec, self.subckt, self.t = rec, subckt, t
        self.nmos, self.pmos = columns_from(rec, subckt)
        self.ports = set(subckt.ports)
        self.vss, self.vdd = rec.supply("ground"), rec.supply("power")
        self.sides, self.breaks = orient(self.nmos, self.pmos,
                                         lambda net: needs_contact(net, subckt, self.ports),
                                         (self.vss, self.vdd))
        self.joints = joints_for(self.sides, self.breaks, subckt, self.ports)
        self.lengths = [d.l for d in self.nmos]
        self.widths = {"n": [d.w for d in self.nmos], "p": [d.w for d in self.pmos]}
        self.nmos_y0 = t.bands.nmos_y[0]
        self.pmos_y1 = t.bands.pmos_y[1]
        for kind, devices, limit in (("nmos", self.nmos, t.bands.nmos_y[1] - self.nmos_y0),
                                     ("pmos", self.pmos, self.pmos_y1 - t.bands.pmos_y[0])):
            for d in devices:
                if d.w > limit + 1e-9:
                    raise FinedelayError(f"{rec.cell}: {d.name}: {kind} W {d.w} um exceeds the "
                                         f"{kind.upper()} band ({limit:.3f} um)")
        try:
            self.frames = self.common_frames()
        except ValueError as error:
            # A primitive refused its parameters (L under Gat.a, W under Act.a, ...).
            raise FinedelayError(f"{rec.cell}: {error}") from None
        self.length = self.frames["n"].length
        self.nets, self.break_pairs = {}, []
        for r in ("n", "p"):
            self.nets[r], self.break_pairs = terminal_nets(self.sides[r], self.joints[r])
        self.nmos_top = self.nmos_y0 + max(h for _, _, h in self.frames["n"].activ)
        self.pmos_bottom = self.pmos_y1 - max(h for _, _, h in self.frames["p"].activ)
        self.levels()
        self.widen(0)
        self.fixed_verdicts = {}
        self.pad_positions = {}

    def common_frames(self):
        """Both rows' frames with one set of contact offsets and joint spaces."""
        own = {r: offsets_for(self.widths[r]) for r in ("n", "p")}
        self.offsets = [(max(a[0], b[0]), max(a[1], b[1])) for a, b in zip(own["n"], own["p"])]
        self.spaces = []
        for i in range(len(self.lengths) - 1):
            self.spaces.append(max(joint_space(self.joints[r][i], self.offsets[i][1],
                                               self.offsets[i + 1][0], self.widths[r][i],
                                               self.widths[r][i + 1]) for r in ("n", "p")))
        return {r: frame(self.lengths, self.joints[r], self.widths[r], self.offsets, self.spaces)
                for r in ("n", "p")}

    def widen(self, extra_sites):
        """The least whole-site width around the strings, plus extra_sites."""
        margin = rules.snap_up(rules.value("Act_b") / 2)
        site = self.t.row.site
        self.sites = int(-(-(self.length + 2 * margin - 1e-9) // site)) + extra_sites
        self.width = rules.snap(self.sites * site)
        self.x0_range = (margin, rules.snap(self.width - margin - self.length))

    def levels(self):
        """y of the two contact levels in the gap between the bands (um)."""
        size = rules.value("Cnt_a")
        # A contact strip's Metal1 ends this far past its Activ edge (negative: inside).
        strip_overhang = rules.value("M1_c1") - rules.value("Cnt_c")
        low = rules.snap_up(max(self.nmos_top + rules.value("Cnt_e"),
                                self.nmos_top + strip_overhang + rules.value("M1_b")))
        high = rules.snap(low + size + rules.value("M1_b"))
        top_needed = max(high + size + rules.value("Cnt_e"),
                         high + size + rules.value("M1_b") + strip_overhang)
        if top_needed > self.pmos_bottom + 1e-9:
            raise FinedelayError(f"{self.rec.cell}: W n + W p leaves no room for two contact "
                                 f"levels between the bands (needs {top_needed:.3f} um, "
                                 f"PMOS starts at {self.pmos_bottom:.3f} um)")
        self.low, self.high = low, high   # bottom y of the contact on each level
        self.level_y = {"low": low, "high": high}
        # Pins grow upwards from a level to a grid y; the planner keeps them M1.b from the
        # PMOS strips, and this keeps them M1.b under the VDD rail.
        rails = self.t.rails
        self.ceiling = rules.snap(rails.vdd_y - rails.width / 2 - rules.value("M1_b"))

    def strips(self, r, index, x):
        """The Metal1 strip over terminal index of row r, as (x0, y0, x1, y1)."""
        enc, half = rules.value("Cnt_c"), rules.value("Cnt_a") / 2
        height = self.frames[r].terminals[index][2]
        if r == "n":
            span = (self.nmos_y0 + enc, self.nmos_y0 + height - enc)
        else:
            span = (self.pmos_y1 - height + enc, self.pmos_y1 - enc)
        _, _, bottom, top = strip_span(*span)
        return (x - half, bottom, x + half, top)

    def geometry(self, x0):
        """Terminal x centres per row (None if uncontacted) and gate x ranges for x0."""
        terminals = {r: [rules.snap(x0 + x) if contacted else None
                         for x, contacted, _ in self.frames[r].terminals] for r in ("n", "p")}
        gates = [(rules.snap(x0 + a), rules.snap(x0 + b)) for a, b in self.frames["n"].gates]
        return terminals, gates


def _nm(x):
    return int(round(x * 1000))


def _on_grid(lo, hi, step, origin):
    """Points origin + k * step in [lo, hi], um.

    Works in whole nm, since every position here is on the 0.005 um grid and rules.snap
    is too slow for the placement's inner loops.
    """
    lo, hi, step, origin = _nm(lo), _nm(hi), _nm(step), _nm(origin)
    k = -(-(lo - origin) // step)
    out = []
    while origin + k * step <= hi:
        out.append((origin + k * step) / 1000)
        k += 1
    return out


def _grid_xs(lo, hi, t):
    return _on_grid(lo, hi, t.pins.grid_x, t.pins.grid_x0)


def _grid_ys(lo, hi, t):
    return _on_grid(lo, hi, t.pins.grid_y, t.pins.grid_y0)


def _pin_top(bottom, top, ceiling, t):
    """Top of a pin shape grown upwards to cover a grid y, staying under the ceiling."""
    along = via_reach()[1]
    ys = _grid_ys(bottom + along, ceiling - along, t)
    return max(top, ys[0] + along) if ys else top


# ---------------------------------------------------------------- DIFFUSION METAL

def diffusion_metal(a, terminals):
    """Rail straps, vertical straps and bridges across breaks, from the terminal nets.

    A net contacted in both rows at one terminal gets a strap through the gap; a net on both
    sides of a break in one row gets a bridge over the break in that row. Everything else
    would need tracks between columns, which the assembler does not draw.
    """
    cell = a.rec.cell
    rails, contacts = [], {}
    for r in ("n", "p"):
        for i, (x, net) in enumerate(zip(terminals[r], a.nets[r])):
            if x is None:
                continue
            if net in (a.vss, a.vdd):
                if (r == "n") != (net == a.vss):
                    raise FinedelayError(f"{cell}: {net} on the wrong row's terminal")
                rails.append((r, i, x))
            else:
                contacts.setdefault(net, {})[(r, i)] = x
    half = rules.value("Cnt_a") / 2
    straps, bridges = [], []
    for net, where in contacts.items():
        group = {key: key for key in where}

        def root(key):
            while group[key] != key:
                key = group[key]
            return key

        for (r, i), x in sorted(where.items()):
            if r == "n" and ("p", i) in where:
                straps.append(Placed(net, x - half, x + half, i))
                group[root(("p", i))] = root(("n", i))
        for left, right in a.break_pairs:
            for r in ("n", "p"):
                if (r, left) in where and (r, right) in where and \
                        root((r, left)) != root((r, right)):
                    bridges.append((r, left, right))
                    group[root((r, right))] = root((r, left))
        if len({root(key) for key in where}) > 1:
            raise FinedelayError(f"{cell}: net {net} needs Metal1 tracks between columns, "
                                 "which the fixed-order assembler does not draw")
    strap_nets = {s.net for s in straps}
    for net in {n for r in ("n", "p") for n in a.nets[r]} - {a.vss, a.vdd} - strap_nets:
        if net in a.ports or any(d.gate == net for d in a.subckt.devices):
            raise FinedelayError(f"{cell}: net {net} reaches only one row, and its gates or pin "
                                 "would need Metal1 tracks between columns")
    return rails, straps, bridges


# ---------------------------------------------------------------- GAP METAL

@dataclass
class Task:
    """A gate group's contact (with its track or pad) or a pin stub to place on a level."""
    kind: str              # 'input', 'driven' or 'stub'
    net: str
    group: tuple = ()      # (gate net, first column, last column)
    strap: Placed = None


@dataclass
class Choice:
    task: Task
    level: str
    x: float
    endcaps: str = "x"
    metal: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    miss: bool = False


class GapPlanner:
    """Places poly contacts, tracks, input pads and pin stubs on the two contact levels.

    Pins come first, over every choice of their levels; the driven groups' contacts and
    tracks follow, over every choice of theirs, preferred levels first. For one choice of
    levels each task takes the first x along its own preference that keeps M1.b to other
    nets' Metal1 and Gat.b to other nets' GatPoly. A gate group's poly may reach past its
    own gates to a contact beside them where no other gate is in the way, which lets a net
    pass under another net's strap.
    """

    def __init__(self, a, x0, terminals, gates, straps, rails, bridges):
        self.a, self.t, self.x0 = a, a.t, x0
        self.gates = gates
        self.straps = straps
        self.size = rules.value("Cnt_a")
        self.half = self.size / 2
        self.poly_half = self.half + rules.value("Cnt_d")
        self.endcap = rules.value("M1_c1")
        self.fixed_metal = []
        strip = {}
        for r in ("n", "p"):
            for i, x in enumerate(terminals[r]):
                if x is not None:
                    strip[r, i] = a.strips(r, i, x)
                    self.fixed_metal.append(Piece(a.nets[r][i], *strip[r, i]))
        for s in straps:
            self.fixed_metal.append(Piece(s.net, s.x0, strip["n", s.index][1], s.x1,
                                          strip["p", s.index][3]))
        t = a.t
        for r, i, x in rails:
            left, bottom, right, top = strip[r, i]
            if r == "n":
                bottom = t.rails.vss_y
            else:
                top = t.rails.vdd_y
            self.fixed_metal.append(Piece(a.nets[r][i], left, bottom, right, top))
        for r, left, right in bridges:
            one, two = strip[r, left], strip[r, right]
            self.fixed_metal.append(Piece(a.nets[r][left], one[0], max(one[1], two[1]), two[2],
                                          min(one[3], two[3])))
        self.fixed_poly = []
        for i, (gx0, gx1) in enumerate(gates):
            top = a.nmos_y0 + a.widths["n"][i]
            bottom = a.pmos_y1 - a.widths["p"][i]
            self.fixed_poly.append(Piece(a.nmos[i].gate, gx0, top, gx1, bottom))
        self.span = (x0, rules.snap(x0 + a.length))
        self.fixed_near, self.pad_orders, self.candidates = {}, {}, {}
        self.pin_failure = None

    # Candidates

    def groups(self):
        """Runs of neighbouring columns on one gate net: (net, first, last) column indices."""
        out, i = [], 0
        while i < len(self.gates):
            j = i
            while j + 1 < len(self.gates) and self.a.nmos[j + 1].gate == self.a.nmos[i].gate:
                j += 1
            out.append((self.a.nmos[i].gate, i, j))
            i = j + 1
        return out

    def contact_xs(self, first, last):
        """Contact x candidates of a group: over its own gates, then out to its neighbours."""
        if (first, last) not in self.candidates:
            self.candidates[first, last] = self.find_contact_xs(first, last)
        return self.candidates[first, last]

    def find_contact_xs(self, first, last):
        centres = [rules.snap((self.gates[i][0] + self.gates[i][1]) / 2) for i in (first, last)]
        lo = self.gates[first - 1][1] if first > 0 else self.span[0]
        hi = self.gates[last + 1][0] if last + 1 < len(self.gates) else self.span[1]
        lo, hi = _nm(rules.snap_up(lo + self.poly_half)), _nm(rules.snap(hi - self.poly_half))
        step = _nm(rules.GRID)
        xs = [n / 1000 for n in range(lo, hi + 1, step)]
        inside = [x for x in xs if centres[0] - 1e-9 <= x <= centres[1] + 1e-9]
        return inside, [x for x in xs if not centres[0] - 1e-9 <= x <= centres[1] + 1e-9]

    # Shapes of one choice

    def bar(self, net, first, last, x, y):
        gx0, gx1 = self.gates[first][0], self.gates[last][1]
        yc = y + self.half
        return Piece(net, min(gx0, x - self.poly_half), yc - self.poly_half,
                     max(gx1, x + self.poly_half), yc + self.poly_half)

    def contact_metal(self, net, x, y, endcaps):
        if endcaps == "x":
            return Piece(net, x - PAD_HALF, y, x + PAD_HALF, y + self.size)
        return Piece(net, x - self.half, y - self.endcap,
                     x + self.half, y + self.size + self.endcap)

    def conflicts(self, piece, others, space):
        return any(o.net != piece.net and not _apart(piece, o, space) for o in others)

    def nearby(self, placed, x0, x1):
        """(fixed metal, fixed poly, placed metal, placed poly) near x0 .. x1."""
        reach = max(rules.value("M1_b"), rules.value("Gat_b")) + PAD_HALF + self.poly_half

        def close(pieces):
            return [p for p in pieces if p.x1 >= x0 - reach and p.x0 <= x1 + reach]

        fixed = self.fixed_near.get((x0, x1))
        if fixed is None:
            fixed = self.fixed_near[x0, x1] = (close(self.fixed_metal), close(self.fixed_poly))
        return fixed + (close([m for c in placed for m in c.metal]),
                        close([p for c in placed for p in c.poly]))

    def clear(self, choice, near):
        fixed_metal, fixed_poly, placed_metal, placed_poly = near
        space, poly_space = rules.value("M1_b"), rules.value("Gat_b")
        edge = rules.value("M1_b") / 2
        for piece in choice.metal:
            if piece.x0 < edge - 1e-9 or piece.x1 > self.a.width - edge + 1e-9:
                return False
            if piece.y1 > self.a.ceiling + 1e-9:
                return False
        if not self.fixed_clear(choice, near):
            return False
        return not any(self.conflicts(p, placed_metal, space) for p in choice.metal) and \
            not any(self.conflicts(p, placed_poly, poly_space) for p in choice.poly)

    def fixed_clear(self, choice, near):
        fixed_metal, fixed_poly, _, _ = near
        space, poly_space = rules.value("M1_b"), rules.value("Gat_b")
        # Everything fixed moves with x0, so its verdict is kept for the next x0.
        shift = _nm(self.x0)
        key = tuple((p.net, _nm(p.x0) - shift, _nm(p.y0), _nm(p.x1) - shift, _nm(p.y1))
                    for p in choice.metal + [None] + choice.poly if p is not None)
        key = (len(choice.metal),) + key
        verdict = self.a.fixed_verdicts.get(key)
        if verdict is None:
            verdict = not any(self.conflicts(p, fixed_metal, space) for p in choice.metal) and \
                not any(self.conflicts(p, fixed_poly, poly_space) for p in choice.poly)
            self.a.fixed_verdicts[key] = verdict
        return verdict

    def options(self, task, level, placed):
        """Choices for one task on one level that are clear of everything placed, best first."""
        y = self.a.level_y[level]
        across, _ = via_reach()
        if task.kind == "stub":
            if (task.net, level) not in self.pad_orders:
                s = task.strap
                edge = rules.value("M1_b") / 2
                found = []
                for g in _grid_xs(edge + across, self.a.width - edge - across, self.t):
                    lo, hi = min(g - across, s.x0), max(g + across, s.x1)
                    found.append((hi - lo, lo, hi))
                top = _pin_top(y, y + self.size, self.a.ceiling, self.t)
                self.pad_orders[task.net, level] = [
                    Choice(task, level, lo, metal=[Piece(task.net, lo, y, hi, top)],
                           miss=top <= y + self.size + 1e-9) for _, lo, hi in sorted(found)]
            near = self.nearby(placed, 0, self.a.width)
            for choice in self.pad_orders[task.net, level]:
                if self.clear(choice, near):
                    yield choice
            return
        net, first, last = task.group
        inside, outside = self.contact_xs(first, last)
        xs = inside + outside
        if task.kind == "input" and (net, level) in self.pad_orders:
            near = self.nearby(placed, min(xs), max(xs))
            for choice in self.pad_orders[net, level]:
                if self.clear(choice, near):
                    yield choice
            return
        if task.kind == "input":
            middle = sum(rules.snap((self.gates[i][0] + self.gates[i][1]) / 2)
                         for i in (first, last)) / 2
            top = _pin_top(y, y + self.size, self.a.ceiling, self.t)

            # Pad centres that put a grid x under the pad with room for a Via1
            slack = _nm(PAD_HALF - across)
            grid = [_nm(g) for g in _grid_xs(min(inside + outside) - 1, max(inside + outside) + 1,
                                             self.t)]
            centres = {n for g in grid for n in range(g - slack, g + slack + 1)}

            def on_grid(x):
                return _nm(x) in centres

            def key(x):
                return (not on_grid(x), abs(x - middle))

            near = self.nearby(placed, min(xs), max(xs))

            def pad(x):
                return Choice(task, level, x,
                              metal=[Piece(net, x - PAD_HALF, y, x + PAD_HALF, top)],
                              poly=[self.bar(net, first, last, x, y)],
                              miss=not on_grid(x) or top <= y + self.size + 1e-9)

            # Positions clear of the fixed shapes, kept relative to x0 for the next x0
            shift = _nm(self.x0)
            known = self.a.pad_positions.get((net, first, last, level))
            if known is None:
                known = [_nm(x) - shift for x in xs if self.fixed_clear(pad(x), near)]
                self.a.pad_positions[net, first, last, level] = known
            usable = {(n + shift) / 1000 for n in known}
            inside = [x for x in inside if x in usable]
            outside = [x for x in outside if x in usable]
            order = [pad(x) for x in sorted(inside, key=key) + sorted(outside, key=key)]
            self.pad_orders[net, level] = order
            for choice in order:
                if self.clear(choice, near):
                    yield choice
            return
        sx = (task.strap.x0 + task.strap.x1) / 2
        near = self.nearby(placed, min(xs + [sx]), max(xs + [sx]))
        metal = near[0] + near[2]
        blocked = {True: float("inf"), False: float("inf")}
        for x in sorted(inside, key=lambda x: abs(x - sx)) + \
                sorted(outside, key=lambda x: abs(x - sx)):
            side = x >= sx
            if abs(x - sx) >= blocked[side] - 1e-9:
                continue
            for endcaps in ("x", "y"):
                reach = PAD_HALF if endcaps == "x" else self.half
                lo, hi = (sx - PAD_HALF, x + reach) if side else (x - reach, sx + PAD_HALF)
                track = Piece(net, lo, y, hi, y + self.size)
                # A track only grows further out: once it meets another net, so do all beyond.
                if endcaps == "y" and self.conflicts(track, metal, rules.value("M1_b")):
                    blocked[side] = abs(x - sx)
                    break
                choice = Choice(task, level, x, endcaps,
                                metal=[track, self.contact_metal(net, x, y, endcaps)],
                                poly=[self.bar(net, first, last, x, y)])
                if self.clear(choice, near):
                    yield choice
                    break

    def tasks(self):
        a = self.a
        strap_of = {}
        for s in self.straps:
            strap_of.setdefault(s.net, []).append(s)
        out = []
        for net, first, last in self.groups():
            group = (net, first, last)
            if net in strap_of:
                centre = (self.gates[first][0] + self.gates[last][1]) / 2
                strap = min(strap_of[net], key=lambda s: abs((s.x0 + s.x1) / 2 - centre))
                out.append(Task("driven", net, group, strap))
            elif net in a.ports:
                if a.rec.pins.get(net) != "input":
                    raise FinedelayError(f"{a.rec.cell}: gate net {net} is a port but not an input")
                if any(t.net == net for t in out):
                    raise FinedelayError(f"{a.rec.cell}: input {net} drives two gate groups, "
                                         "which would need a track between their pads")
                out.append(Task("input", net, group))
            else:
                raise FinedelayError(f"{a.rec.cell}: gate net {net} is neither an input nor "
                                     "driven inside the cell")
        across = via_reach()[0]
        for net in sorted({s.net for s in self.straps} & a.ports):
            mine = [s for s in self.straps if s.net == net]
            if not any(_grid_xs(s.x0 + across, s.x1 - across, self.t) for s in mine):
                out.append(Task("stub", net, strap=mine[0]))
        return out

    def pins(self):
        """Pin placements for every choice of the pins' levels: (misses, placed), fewest first.

        Pins go first, before any track, so that their grid points are not taken.
        """
        tasks = [t for t in self.tasks() if t.kind != "driven"]
        found = []
        for picks in product((0, 1), repeat=len(tasks)):
            placed, misses = [], []
            for task, pick in zip(tasks, picks):
                level = PREFERRED[task.kind][pick]
                choice = next(self.options(task, level, placed), None)
                if choice is None:
                    if task.kind == "input":
                        self.pin_failure = self.pin_failure or task
                        break
                    misses.append(task.net)
                    continue
                placed.append(choice)
                if choice.miss:
                    misses.append(task.net)
            else:
                found.append((misses, placed))
        return sorted(found, key=lambda item: len(item[0]))

    def complete(self, pins):
        """Adds the driven groups to a pin placement: every level choice, preferred first."""
        tasks = [t for t in self.tasks() if t.kind == "driven"]
        stuck = None
        for picks in product((0, 1), repeat=len(tasks)):
            placed = list(pins)
            for task, pick in zip(tasks, picks):
                choice = next(self.options(task, PREFERRED[task.kind][pick], placed), None)
                if choice is None:
                    stuck = stuck or task
                    break
                placed.append(choice)
            else:
                return placed, None
        return None, stuck


PREFERRED = {"input": ("high", "low"), "driven": ("low", "high"), "stub": ("high", "low")}


def plan(a, x0, pins=None):
    """Metal1 plan for one x0: straps, gate contacts, tracks, pins. Returns (plan, misses)."""
    terminals, gates = a.geometry(x0)
    rails, straps, bridges = diffusion_metal(a, terminals)
    planner = GapPlanner(a, x0, terminals, gates, straps, rails, bridges)
    stuck = None
    for misses, placed_pins in (pins if pins is not None else planner.pins()):
        placed, failed = planner.complete(placed_pins)
        if placed is not None:
            return {"straps": straps, "rails": rails, "bridges": bridges, "placed": placed,
                    "terminals": terminals, "gates": gates}, misses
        stuck = stuck or failed
    if stuck is None:
        raise FinedelayError(f"{a.rec.cell}: no room for the pad of input "
                             f"{planner.pin_failure.net} on either contact level")
    raise FinedelayError(f"{a.rec.cell}: no room for the Metal1 of {stuck.kind} net "
                         f"{stuck.net} on either contact level")


def choose_x0(a):
    """The left Activ edge that puts the most pins on grid x points, nearest the centre.

    Pins alone rank every x0; the tracks are then added at the best x0 only, and at the
    next ones only if they do not fit there.
    """
    lo, hi = a.x0_range
    centre = (lo + hi) / 2
    steps = int(round((hi - lo) / rules.GRID))
    x0s = sorted((rules.snap(lo + k * rules.GRID) for k in range(steps + 1)),
                 key=lambda x0: abs(x0 - centre))
    ranked = []
    for rank, x0 in enumerate(x0s):
        terminals, gates = a.geometry(x0)
        rails, straps, bridges = diffusion_metal(a, terminals)
        pins = GapPlanner(a, x0, terminals, gates, straps, rails, bridges).pins()
        if pins:
            ranked.append((len(pins[0][0]), rank, x0, pins))
    if not ranked:
        plan(a, x0s[0])   # raises with the reason
    first_error = None
    for _, _, x0, pins in sorted(ranked, key=lambda item: item[:2])[:3]:
        try:
            result, misses = plan(a, x0, pins)
            return x0, result, misses
        except FinedelayError as error:
            first_error = first_error or error
    raise first_error


# ---------------------------------------------------------------- BUILD

def prepare(rec, subckt):
    """Places a parsed cell without drawing: (Assembly, x0, plan)."""
    t = row_template.load()
    a = Assembly(rec, subckt, t)
    # A pin that reaches no grid point with room for a Via1 costs a site, at most two.
    for extra in range(MAX_EXTRA_SITES + 1):
        a.widen(extra)
        x0, p, misses = choose_x0(a)
        if not misses:
            return a, x0, p
    raise FinedelayError(f"{rec.cell}: pins {sorted(set(misses))} cover no template grid point")


def read(cell_name, schematic, recipe_path):
    subckt = netlist.read(schematic)
    if subckt.name != cell_name:
        raise FinedelayError(f"{schematic}: subckt is '{subckt.name}', not '{cell_name}'")
    rec = recipes.read(recipe_path)
    if set(rec.pins) != set(subckt.ports):
        raise FinedelayError(f"{cell_name}: recipe pins {sorted(rec.pins)} differ from the "
                             f"schematic's ports {sorted(subckt.ports)}")
    return rec, subckt


def width_sites_of(rec, subckt):
    """Cell width in sites that build_layout would draw, from a parsed recipe and subckt."""
    a, _, _ = prepare(rec, subckt)
    return a.sites


def width_sites(schematic, recipe_path):
    """Cell width in sites for cells/NAME.spice and cells/NAME.toml, without drawing."""
    rec = recipes.read(recipe_path)
    return width_sites_of(*read(rec.cell, schematic, recipe_path))


def build_layout(cell_name, schematic, recipe_path):
    """The drawn cell as a klayout.db.Layout with one top cell named cell_name."""
    rec, subckt = read(cell_name, schematic, recipe_path)
    try:
        a, x0, p = prepare(rec, subckt)
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        draw(a, x0, p, Shapes(layout, cell))
    except ValueError as error:
        # A primitive refused its parameters (W under Act.a, L under Gat.a, ...).
        raise FinedelayError(f"{cell_name}: {error}") from None
    return layout, {"width": a.width, "sites": a.sites, "x0": x0, "recipe": rec}


# ---------------------------------------------------------------- DRAWING

def draw(a, x0, p, shapes):
    t = a.t
    w = a.width
    half = rules.value("Cnt_a") / 2

    # Row
    shapes.box("prBoundary", 0, 0, w, t.row.height)
    shapes.box("NWell", -t.nwell.x_ext, t.nwell.y[0], w + t.nwell.x_ext, t.nwell.y[1])
    shapes.box("pSD", -t.psd.x_ext, t.psd.pmos_y[0], w + t.psd.x_ext, t.psd.pmos_y[1])
    rails = {"VSS": draw_rail(shapes, t, w, "VSS"), "VDD": draw_rail(shapes, t, w, "VDD")}

    # Strings and the column poly across the gap
    common = {"offsets": a.offsets, "spaces": a.spaces}
    n = draw_mos_string(shapes, x0, a.nmos_y0, a.widths["n"], a.lengths, a.joints["n"],
                        grow="up", **common)
    pm = draw_mos_string(shapes, x0, a.pmos_y1, a.widths["p"], a.lengths, a.joints["p"],
                         grow="down", **common)
    for i, (gx0, gx1) in enumerate(p["gates"]):
        shapes.box("GatPoly", gx0, a.nmos_y0 + a.widths["n"][i], gx1, a.pmos_y1 - a.widths["p"][i])
    strings = {"n": n, "p": pm}

    # Supply straps to the rails
    for row, idx, x in p["rails"]:
        strip = strings[row].metal[idx]
        if row == "n":
            shapes.box("Metal1", x - half, rails["VSS"].top, x + half, strip.top)
        else:
            shapes.box("Metal1", x - half, strip.bottom, x + half, rails["VDD"].bottom)
    pin_shapes = {"VSS": [rails["VSS"]], "VDD": [rails["VDD"]]}

    # Bridges over breaks
    for row, left, right in p["bridges"]:
        one, two = strings[row].metal[left], strings[row].metal[right]
        shapes.box("Metal1", one.left, max(one.bottom, two.bottom), two.right,
                   min(one.top, two.top))

    # Vertical straps through the gap
    for s in p["straps"]:
        box = shapes.box("Metal1", s.x0, n.metal[s.index].bottom, s.x1, pm.metal[s.index].top)
        pin_shapes.setdefault(s.net, []).append(box)

    # Gate groups: poly bar, poly contact, pad or track
    for choice in p["placed"]:
        if choice.task.kind == "stub":
            continue
        (bar,) = choice.poly
        yc = a.level_y[choice.level] + half
        shapes.box("GatPoly", bar.x0, bar.y0, bar.x1, bar.y1)
        draw_poly_contact(shapes, choice.x, yc, choice.endcaps)
        if choice.task.kind == "input":
            (pad,) = choice.metal
            box = shapes.box("Metal1", pad.x0, pad.y0, pad.x1, pad.y1)
            pin_shapes.setdefault(choice.task.net, []).append(box)

    # Pin stubs, then tracks
    for choice in p["placed"]:
        if choice.task.kind == "stub":
            (stub,) = choice.metal
            box = shapes.box("Metal1", stub.x0, stub.y0, stub.x1, stub.y1)
            pin_shapes[choice.task.net].append(box)
    for choice in p["placed"]:
        if choice.task.kind == "driven":
            track = choice.metal[0]
            shapes.box("Metal1", track.x0, track.y0, track.x1, track.y1)

    # Pins: Metal1.pin over each port's Metal1 and a label on a grid point of it
    for net, kind in a.rec.pins.items():
        boxes = pin_shapes.get(net)
        if not boxes:
            raise FinedelayError(f"{a.rec.cell}: port {net} has no Metal1 to carry its pin")
        for box in boxes:
            shapes.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
        if kind in ("power", "ground"):
            box = boxes[0]
            shapes.label("Metal1.text", net, w / 2, (box.bottom + box.top) / 2)
            continue
        point = None
        for box in boxes:
            points = row_template.pin_grid_points((box.left, box.bottom, box.right, box.top), t)
            if points:
                point = points[len(points) // 2]
                break
        if point is None:
            raise FinedelayError(f"{a.rec.cell}: pin {net} covers no template grid point")
        shapes.label("Metal1.text", net, point[0], point[1])
