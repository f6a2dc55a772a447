"""Recipe + schematic -> a drawn row cell (finedelay architecture §7, §16 step 1).

The cell is one string of sg13_lv_nmos on the NMOS band and one of sg13_lv_pmos on the PMOS
band; column i of both strings is one vertical GatPoly line. Metal1 is placed by fixed rules:
supply terminals strap to their rail, a net contacted in both rows at one column gets a
vertical strap, and each group of adjacent gates on one net gets a poly contact in the gap
between the bands, on one of two levels: 'low' for a gate driven from inside the cell (a
track to its driver's strap), 'high' for an input pin's pad. What these rules cannot place
fails with the net's name; the z3 placer of the next step takes over there.
"""
from dataclasses import dataclass

import klayout.db as db

from . import netlist, recipe as recipes, rules
from . import template as row_template
from .errors import FinedelayError
from .pcells.contact_row import draw_poly_contact
from .pcells.mos_string import draw_mos_string, string_length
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


def orient(devices, cell):
    """(left net, right net) of each device so that neighbours share diffusion."""
    for first in ((devices[0].source, devices[0].drain), (devices[0].drain, devices[0].source)):
        sides = [first]
        for device in devices[1:]:
            left = sides[-1][1]
            if device.source == left:
                sides.append((device.source, device.drain))
            elif device.drain == left:
                sides.append((device.drain, device.source))
            else:
                break
        if len(sides) == len(devices):
            return sides
    names = " ".join(d.name for d in devices)
    raise FinedelayError(f"{cell}: order {names} needs a diffusion break, which the fixed-order "
                         "assembler does not draw")


def needs_contact(net, subckt, ports):
    """A shared diffusion net needs a contact if anything but its two joint sides uses it."""
    if net in ports:
        return True
    uses = sum((d.drain == net) + (d.source == net) for d in subckt.devices)
    return uses > 2 or any(d.gate == net for d in subckt.devices)


def joints_for(rows, subckt, ports):
    """One joint letter per column boundary for each row, so that both rows keep one pitch."""
    joints = {"n": [], "p": []}
    for i in range(len(rows["n"]) - 1):
        need = {r: needs_contact(rows[r][i][1], subckt, ports) for r in ("n", "p")}
        for r in ("n", "p"):
            joints[r].append("c" if need[r] else ("w" if any(need.values()) else "u"))
    return joints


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
    for row in (nmos, pmos):
        if len({d.w for d in row}) != 1:
            raise FinedelayError(f"{rec.cell}: every device of a string must have one W")
    return nmos, pmos


class Assembly:
    """Positions of everything in x for a chosen left Activ edge x0; drawing comes after."""

    def __init__(self, rec, subckt, t):
        self.rec, self.subckt, self.t = rec, subckt, t
        self.nmos, self.pmos = columns_from(rec, subckt)
        self.ports = set(subckt.ports)
        self.vss, self.vdd = rec.supply("ground"), rec.supply("power")
        self.sides = {"n": orient(self.nmos, rec.cell), "p": orient(self.pmos, rec.cell)}
        self.joints = joints_for(self.sides, subckt, self.ports)
        self.lengths = [d.l for d in self.nmos]
        self.length = string_length(self.lengths, self.joints["n"])
        self.wn, self.wp = self.nmos[0].w, self.pmos[0].w
        self.nmos_y0 = t.bands.nmos_y[0]
        self.pmos_y1 = t.bands.pmos_y[1]
        if self.nmos_y0 + self.wn > t.bands.nmos_y[1] + 1e-9:
            raise FinedelayError(f"{rec.cell}: nmos W {self.wn} um exceeds the NMOS band")
        if self.pmos_y1 - self.wp < t.bands.pmos_y[0] - 1e-9:
            raise FinedelayError(f"{rec.cell}: pmos W {self.wp} um exceeds the PMOS band")
        self.levels()
        self.widen(0)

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
        nmos_top = self.nmos_y0 + self.wn
        pmos_bottom = self.pmos_y1 - self.wp
        low = rules.snap_up(max(nmos_top + rules.value("Cnt_e"),
                                nmos_top + strip_overhang + rules.value("M1_b")))
        high = rules.snap(low + size + rules.value("M1_b"))
        top_needed = max(high + size + rules.value("Cnt_e"),
                         high + size + rules.value("M1_b") + strip_overhang)
        if top_needed > pmos_bottom + 1e-9:
            raise FinedelayError(f"{self.rec.cell}: W n + W p leaves no room for two contact "
                                 f"levels between the bands (needs {top_needed:.3f} um, "
                                 f"PMOS starts at {pmos_bottom:.3f} um)")
        self.low, self.high = low, high   # bottom y of the contact on each level

    def geometry(self, x0):
        """Terminal x centres and gate x ranges for a left Activ edge at x0."""
        shapes = _Dry()
        g = draw_mos_string(shapes, x0, 0, 1, self.lengths, self.joints["n"])
        return g.terminals, g.gates


class _Dry:
    """A stand-in for Shapes that draws nothing, so positions can be tried cheaply."""

    def box(self, *args):
        return db.DBox(args[1], args[2], args[3], args[4])


def _on_grid(lo, hi, step, origin):
    """Points origin + k * step in [lo, hi], um."""
    k = -(-(lo - origin - 1e-9) // step)
    out = []
    while origin + k * step <= hi + 1e-9:
        out.append(rules.snap(origin + k * step))
        k += 1
    return out


def _grid_xs(lo, hi, t):
    return _on_grid(lo, hi, t.pins.grid_x, t.pins.grid_x0)


def _grid_ys(lo, hi, t):
    return _on_grid(lo, hi, t.pins.grid_y, t.pins.grid_y0)


def plan(a, x0):
    """Metal1 plan for one x0: straps, gate groups, pins. Returns (plan, misses)."""
    t = a.t
    half = rules.value("Cnt_a") / 2
    space = rules.value("M1_b")
    terminals, gates = a.geometry(x0)
    straps, rails = [], []
    for i, x in enumerate(terminals):
        if x is None:
            continue
        n_net = a.sides["n"][i - 1][1] if i else a.sides["n"][0][0]
        p_net = a.sides["p"][i - 1][1] if i else a.sides["p"][0][0]
        for row, net in (("n", n_net), ("p", p_net)):
            if net in (a.vss, a.vdd):
                if (row == "n") != (net == a.vss):
                    raise FinedelayError(f"{a.rec.cell}: {net} on the wrong row's terminal")
                rails.append((row, i, x))
        inner = {n_net, p_net} - {a.vss, a.vdd}
        if inner:
            if n_net != p_net:
                raise FinedelayError(f"{a.rec.cell}: nets {sorted(inner)} need Metal1 tracks "
                                     "between columns; the z3 placer is not built yet")
            straps.append(Placed(n_net, x - half, x + half, i))
    strap_nets = {s.net for s in straps}
    for net in {a.sides[r][i][k] for r in "np" for i in range(len(a.nmos)) for k in (0, 1)}:
        if net in (a.vss, a.vdd):
            continue
        count = sum(s.net == net for s in straps)
        used_elsewhere = net in a.ports or any(d.gate == net for d in a.subckt.devices)
        if count > 1 or (count == 0 and used_elsewhere):
            raise FinedelayError(f"{a.rec.cell}: net {net} needs Metal1 tracks; "
                                 "the z3 placer is not built yet")

    groups = []
    i = 0
    while i < len(gates):
        j = i
        while j + 1 < len(gates) and a.nmos[j + 1].gate == a.nmos[i].gate:
            j += 1
        groups.append((a.nmos[i].gate, gates[i][0], gates[j][1], (gates[i], gates[j])))
        i = j + 1

    pads, tracks, misses = [], [], []

    def clear_of_straps(lo, hi, net):
        return all(s.net == net or s.x1 + space <= lo + 1e-9 or hi + space <= s.x0 + 1e-9
                   for s in straps)

    for net, gx0, gx1, (first, last) in groups:
        c_lo = rules.snap((first[0] + first[1]) / 2)
        c_hi = rules.snap((last[0] + last[1]) / 2)
        candidates = [rules.snap(c_lo + k * rules.GRID)
                      for k in range(int(round((c_hi - c_lo) / rules.GRID)) + 1)]
        if net in a.ports and net not in strap_nets:
            if a.rec.pins.get(net) != "input":
                raise FinedelayError(f"{a.rec.cell}: gate net {net} is a port but not an input")
            best = None
            for cx in candidates:
                lo, hi = cx - PAD_HALF, cx + PAD_HALF
                if not clear_of_straps(lo, hi, net):
                    continue
                on_grid = _grid_xs(lo + via_reach()[0], hi - via_reach()[0], t)
                score = (bool(on_grid), -abs(cx - (c_lo + c_hi) / 2))
                if best is None or score > best[0]:
                    best = (score, cx)
            if best is None:
                raise FinedelayError(f"{a.rec.cell}: no room for the pad of input {net}")
            if not best[0][0]:
                misses.append(net)
            pads.append(("high", net, best[1]))
        elif net in strap_nets:
            strap = next(s for s in straps if s.net == net)
            sx = (strap.x0 + strap.x1) / 2
            cx = min(candidates, key=lambda c: abs(c - sx))
            lo, hi = sorted((sx, cx))
            lo, hi = lo - PAD_HALF, hi + PAD_HALF
            if not clear_of_straps(lo, hi, net):
                raise FinedelayError(f"{a.rec.cell}: the track of {net} crosses another net's "
                                     "strap; the z3 placer is not built yet")
            for other in tracks:
                if not (other.x1 + space <= lo or hi + space <= other.x0):
                    raise FinedelayError(f"{a.rec.cell}: tracks of {net} and {other.net} overlap")
            tracks.append(Placed(net, lo, hi))
            pads.append(("low", net, cx))
        else:
            raise FinedelayError(f"{a.rec.cell}: gate net {net} is neither an input nor "
                                 "driven inside the cell")
    # A pin strap that covers no grid x gets a stub on the high level to the nearest one
    # that is clear of other nets' straps and pads and of the cell's sides.
    stubs = []
    edge = space / 2
    high_pads = [(net, cx - PAD_HALF, cx + PAD_HALF) for level, net, cx in pads if level == "high"]
    for s in straps:
        if s.net not in a.ports or _grid_xs(s.x0, s.x1, t):
            continue
        options = []
        across = via_reach()[0]
        for g in _grid_xs(edge + across, a.width - edge - across, t):
            lo, hi = min(g - across, s.x0), max(g + across, s.x1)
            clear = clear_of_straps(lo, hi, s.net) and all(
                net == s.net or x1 + space <= lo + 1e-9 or hi + space <= x0 + 1e-9
                for net, x0, x1 in high_pads)
            if clear:
                options.append((hi - lo, lo, hi))
        if options:
            _, lo, hi = min(options)
            stubs.append(Placed(s.net, lo, hi))
        else:
            misses.append(s.net)
    return {"straps": straps, "rails": rails, "pads": pads, "tracks": tracks, "stubs": stubs,
            "groups": groups, "terminals": terminals, "gates": gates}, misses


def choose_x0(a):
    """The left Activ edge that puts the most pins on grid x points, nearest the centre."""
    lo, hi = a.x0_range
    centre = (lo + hi) / 2
    best = None
    steps = int(round((hi - lo) / rules.GRID))
    for k in range(steps + 1):
        x0 = rules.snap(lo + k * rules.GRID)
        try:
            result, misses = plan(a, x0)
        except (FinedelayError, ValueError):
            if k == steps and best is None:
                raise
            continue
        score = (-len(misses), -abs(x0 - centre))
        if best is None or score > best[0]:
            best = (score, x0, result, misses)
    if best is None:
        plan(a, lo)   # raises with the reason
    return best[1], best[2], best[3]


def build_layout(cell_name, schematic, recipe_path):
    """The drawn cell as a klayout.db.Layout with one top cell named cell_name."""
    subckt = netlist.read(schematic)
    if subckt.name != cell_name:
        raise FinedelayError(f"{schematic}: subckt is '{subckt.name}', not '{cell_name}'")
    rec = recipes.read(recipe_path)
    if set(rec.pins) != set(subckt.ports):
        raise FinedelayError(f"{cell_name}: recipe pins {sorted(rec.pins)} differ from the "
                             f"schematic's ports {sorted(subckt.ports)}")
    t = row_template.load()
    try:
        a = Assembly(rec, subckt, t)
        # A pin that reaches no grid point with room for a Via1 costs a site, at most two.
        for extra in range(MAX_EXTRA_SITES + 1):
            a.widen(extra)
            x0, p, misses = choose_x0(a)
            if not misses:
                break
        if misses:
            raise FinedelayError(f"{cell_name}: pins {sorted(set(misses))} cover no template "
                                 "grid point")
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        draw(a, x0, p, Shapes(layout, cell))
    except ValueError as error:
        # A primitive refused its parameters (W under a contact, L under Gat.a, ...).
        raise FinedelayError(f"{cell_name}: {error}") from None
    return layout, {"width": a.width, "sites": a.sites, "x0": x0, "recipe": rec}


def _pin_top(bottom, top, ceiling, t):
    """Top of a pin shape grown upwards to cover a grid y, staying under the ceiling."""
    along = via_reach()[1]
    ys = _grid_ys(bottom + along, ceiling - along, t)
    return max(top, ys[0] + along) if ys else top


def draw(a, x0, p, shapes):
    t = a.t
    w = a.width
    size = rules.value("Cnt_a")
    half = size / 2
    endcap = rules.value("M1_c1")
    space = rules.value("M1_b")
    # Row: boundary, wells, implants, rails with their ties.
    shapes.box("prBoundary", 0, 0, w, t.row.height)
    shapes.box("NWell", -t.nwell.x_ext, t.nwell.y[0], w + t.nwell.x_ext, t.nwell.y[1])
    shapes.box("pSD", -t.psd.x_ext, t.psd.pmos_y[0], w + t.psd.x_ext, t.psd.pmos_y[1])
    rails = {"VSS": draw_rail(shapes, t, w, "VSS"), "VDD": draw_rail(shapes, t, w, "VDD")}
    # Strings; gates of one column joined across the gap.
    n = draw_mos_string(shapes, x0, a.nmos_y0, a.wn, a.lengths, a.joints["n"])
    pm = draw_mos_string(shapes, x0, a.pmos_y1 - a.wp, a.wp, a.lengths, a.joints["p"])
    for gx0, gx1 in p["gates"]:
        shapes.box("GatPoly", gx0, a.nmos_y0 + a.wn, gx1, a.pmos_y1 - a.wp)
    # Supply straps to the rails.
    for row, idx, x in p["rails"]:
        strip = (n if row == "n" else pm).metal[idx]
        if row == "n":
            shapes.box("Metal1", x - half, rails["VSS"].top, x + half, strip.top)
        else:
            shapes.box("Metal1", x - half, strip.bottom, x + half, rails["VDD"].bottom)
    pin_shapes = {"VSS": [rails["VSS"]], "VDD": [rails["VDD"]]}
    # Vertical straps through the gap.
    for s in p["straps"]:
        box = shapes.box("Metal1", s.x0, n.metal[s.index].bottom, s.x1, pm.metal[s.index].top)
        pin_shapes.setdefault(s.net, []).append(box)
    # Gate groups: poly bar at the contact level, poly contact, Metal1 pad or track.
    level_y = {"low": a.low, "high": a.high}
    enc = rules.value("Cnt_d")
    for (level, net, cx), (gnet, gx0, gx1, _) in zip(p["pads"], p["groups"]):
        yc = level_y[level] + half
        shapes.box("GatPoly", min(gx0, cx - half - enc), yc - half - enc,
                   max(gx1, cx + half + enc), yc + half + enc)
        _, pad = draw_poly_contact(shapes, cx, yc)
        if level == "high":
            # Grow the input pad up to cover a pin grid point, clear of the PMOS strips.
            ceiling = a.pmos_y1 - a.wp - (endcap - rules.value("Cnt_c")) - space
            box = shapes.box("Metal1", pad.left, pad.bottom, pad.right,
                             _pin_top(pad.bottom, pad.top, ceiling, t))
            pin_shapes.setdefault(net, []).append(box)
    ceiling = a.pmos_y1 - a.wp - (endcap - rules.value("Cnt_c")) - space
    for stub in p["stubs"]:
        box = shapes.box("Metal1", stub.x0, a.high, stub.x1,
                         _pin_top(a.high, a.high + size, ceiling, t))
        pin_shapes[stub.net].append(box)
    for tr in p["tracks"]:
        y0 = a.low
        shapes.box("Metal1", tr.x0, y0, tr.x1, y0 + size)
    # Pins: Metal1.pin over each port's Metal1 and a label on a grid point of it.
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
