"""A row cell drawn from its schematic and recipe, devices in the order CP-SAT chooses."""
from dataclasses import dataclass

import klayout.db as db

from . import netlist, order, recipe as recipes, rules, tracks
from . import template as row_template
from .errors import FinedelayError
from .pcells.contact_row import draw_poly_contact, strip_span
from .pcells.mos_string import draw_mos_string, frame, joint_space
from .pcells.rail import draw_rail
from .pcells.shapes import Shapes

MAX_EXTRA_SITES = 2


@dataclass
class Placed:
    """A terminal or gate group's Metal1 in x, um; index is the terminal's, for straps."""
    net: str
    x0: float
    x1: float
    index: int = -1


# ---------------------------------------------------------------- WIDTH

def end_margin(t):
    """Space between a string's end and the cell edge (um).

    Half the Activ space to a neighbour, and the pSD enclosure of PMOS Activ (pSD.c) within
    the pSD that the cell draws past its edge.
    """
    return max(rules.snap_up(rules.value("Act_b") / 2),
               rules.snap(rules.value("pSD_c") - t.psd.x_ext))


def least_sites(length, t):
    """Whole sites around strings of this Activ length (um), an end margin at each end."""
    return int(-(-(length + 2 * end_margin(t) - 1e-9) // t.row.site))


# ---------------------------------------------------------------- JOINTS

def joints_for(ordering):
    """One joint letter per column boundary for each row, so that both rows keep one pitch."""
    problem = ordering.problem
    joints = {"n": [], "p": []}
    columns, flips = ordering.columns, ordering.flips
    for i in range(len(columns) - 1):
        kind = problem.kind(columns[i], flips[i], columns[i + 1], flips[i + 1])
        nets = (order.sides(columns[i].nmos, flips[i][0])[1],
                order.sides(columns[i].pmos, flips[i][1])[1])
        for r, letter in zip("np", problem.letters(columns[i], columns[i + 1], kind, nets)):
            joints[r].append(letter)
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


# ---------------------------------------------------------------- POSITIONS

class Assembly:
    """Positions of everything in x for a chosen left Activ edge x0; drawing comes after."""

    def __init__(self, rec, subckt, t):
        self.rec, self.subckt, self.t = rec, subckt, t
        self.ports = set(subckt.ports)
        self.vss, self.vdd = rec.supply("ground"), rec.supply("power")
        self.ordering = order.solve(subckt, (self.vss, self.vdd), self.ports)
        self.nmos = [c.nmos for c in self.ordering.columns]
        self.pmos = [c.pmos for c in self.ordering.columns]
        self.tg = [c.tg for c in self.ordering.columns]
        self.sides = {"n": [order.sides(d, f[0]) for d, f in zip(self.nmos, self.ordering.flips)],
                      "p": [order.sides(d, f[1]) for d, f in zip(self.pmos, self.ordering.flips)]}
        self.joints = joints_for(self.ordering)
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
        problem = self.ordering.problem
        self.offsets = [problem.offsets(c, f) for c, f in zip(self.ordering.columns,
                                                              self.ordering.flips)]
        self.spaces = []
        for i in range(len(self.lengths) - 1):
            self.spaces.append(max(joint_space(self.joints[r][i], self.offsets[i][1],
                                               self.offsets[i + 1][0], self.widths[r][i],
                                               self.widths[r][i + 1]) for r in ("n", "p")))
        return {r: frame(self.lengths, self.joints[r], self.widths[r], self.offsets, self.spaces)
                for r in ("n", "p")}

    def widen(self, extra_sites):
        """The least whole-site width around the strings, plus extra_sites."""
        margin = end_margin(self.t)
        self.sites = least_sites(self.length, self.t) + extra_sites
        self.width = rules.snap(self.sites * self.t.row.site)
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
        if any(self.tg):
            # A TG's pmos half takes its contact here, its bar Gat.b above the nmos half's
            poly_pad = size + 2 * rules.value("Cnt_d")
            top = rules.snap_up(low + poly_pad + rules.value("Gat_b"))
            top_needed = max(top + size + rules.value("Cnt_e"),
                             top + size + rules.value("M1_b") + strip_overhang)
            if top_needed > self.pmos_bottom + 1e-9:
                raise FinedelayError(f"{self.rec.cell}: W n + W p leaves no room for a TG's "
                                     f"two gate contacts between the bands (needs "
                                     f"{top_needed:.3f} um, PMOS starts at "
                                     f"{self.pmos_bottom:.3f} um)")
            self.level_y["top"] = top
        # Pins grow upwards from a level to a grid y; the planner keeps them M1.b from the
        # PMOS strips, and this keeps them M1.b under the VDD rail.
        rails = self.t.rails
        self.ceiling = rules.snap(rails.vdd_y - rails.width / 2 - rules.value("M1_b"))
        self.floor = rules.snap_up(rails.vss_y + rails.width / 2 + rules.value("M1_b"))

    def column_poly(self, i, gates):
        """GatPoly of column i across the gap, as (net, box); a TG's is cut between its halves."""
        gx0, gx1 = gates[i]
        bottom, top = self.nmos_y0 + self.widths["n"][i], self.pmos_y1 - self.widths["p"][i]
        if not self.tg[i]:
            return [(self.nmos[i].gate, (gx0, bottom, gx1, top))]
        middle = rules.value("Cnt_a") / 2
        poly_half = middle + rules.value("Cnt_d")
        return [(self.nmos[i].gate, (gx0, bottom, gx1, self.level_y["low"] + middle + poly_half)),
                (self.pmos[i].gate, (gx0, self.level_y["top"] + middle - poly_half, gx1, top))]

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


# ---------------------------------------------------------------- DIFFUSION METAL

def diffusion_metal(a, terminals):
    """Rail straps, vertical straps and bridges across breaks, from the terminal nets.

    A net contacted in both rows at one terminal gets a strap through the gap; a net on both
    sides of a break in one row gets a bridge over the break in that row. Straps of one net
    that these leave apart are joined in Metal2, each to the next; anything else would need
    tracks between columns, which the assembler does not draw.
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
    straps, bridges, joins = [], [], []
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
        parts = {}
        for key in where:
            parts.setdefault(root(key), []).append(key)
        if len(parts) > 1:
            ends = []
            for keys in parts.values():
                strapped = [s for s in straps if s.net == net and ("n", s.index) in keys]
                if not strapped:
                    raise FinedelayError(f"{cell}: net {net} needs Metal1 tracks between "
                                         "columns, which the assembler does not draw")
                ends.append(strapped[0])
            ends.sort(key=lambda s: s.x0)
            joins += [(net, one, two) for one, two in zip(ends, ends[1:])]
    strap_nets = {s.net for s in straps}
    for net in {n for r in ("n", "p") for n in a.nets[r]} - {a.vss, a.vdd} - strap_nets:
        if net in a.ports or any(d.gate == net for d in a.subckt.devices):
            raise FinedelayError(f"{cell}: net {net} reaches only one row, and its gates or pin "
                                 "would need Metal1 tracks between columns")
    return rails, straps, bridges, joins


# ---------------------------------------------------------------- GAP METAL

def gap_for(a):
    """The shapes that z3 must keep clear of and the contacts, tracks and stubs it places.

    x is relative to the strings' left edge, which z3 chooses within the cell.
    """
    cell = a.rec.cell
    terminals, gates = a.geometry(0)
    rails, straps, bridges, joins = diffusion_metal(a, terminals)
    shapes = []
    strip = {}
    for r in ("n", "p"):
        for i, x in enumerate(terminals[r]):
            if x is not None:
                strip[r, i] = a.strips(r, i, x)
                shapes.append(tracks.Shape("Metal1", a.nets[r][i], strip[r, i]))
    for s in straps:
        shapes.append(tracks.Shape("Metal1", s.net, (s.x0, strip["n", s.index][1], s.x1,
                                                     strip["p", s.index][3])))
    for r, i, x in rails:
        left, bottom, right, top = strip[r, i]
        if r == "n":
            bottom = a.t.rails.vss_y
        else:
            top = a.t.rails.vdd_y
        shapes.append(tracks.Shape("Metal1", a.nets[r][i], (left, bottom, right, top)))
    for r, left, right in bridges:
        one, two = strip[r, left], strip[r, right]
        shapes.append(tracks.Shape("Metal1", a.nets[r][left],
                                   (one[0], max(one[1], two[1]), two[2], min(one[3], two[3]))))
    for i in range(len(gates)):
        for net, box in a.column_poly(i, gates):
            shapes.append(tracks.Shape("GatPoly", net, box))

    # Gate groups: runs of neighbouring columns on one gate net, and each half of a TG
    groups, i = [], 0
    while i < len(gates):
        if a.tg[i]:
            groups += [(a.nmos[i].gate, i, i, "low"), (a.pmos[i].gate, i, i, "top")]
            i += 1
            continue
        j = i
        while j + 1 < len(gates) and not a.tg[j + 1] and a.nmos[j + 1].gate == a.nmos[i].gate:
            j += 1
        groups.append((a.nmos[i].gate, i, j, None))
        i = j + 1
    strap_of = {}
    for s in straps:
        strap_of.setdefault(s.net, []).append(s)
    reach = (0.0, a.length)
    jobs = []
    for net, first, last, level in groups:
        span = (gates[first][0], gates[last][1])
        column = first if level is not None else None
        if net in strap_of:
            centre = (span[0] + span[1]) / 2
            strap = nearest_strap(strap_of[net], centre)
            # A TG's half has its contact in the bay between its own straps
            if level is not None or blocked(straps, gates, (first, last), net, span, strap):
                strap_y = (strip["n", strap.index][1], strip["p", strap.index][3])
                jobs.append(tracks.Task("metal2", net, span, reach, (strap.x0, strap.x1), level,
                                        strap_y=strap_y, column=column))
            else:
                jobs.append(tracks.Task("driven", net, span, reach, (strap.x0, strap.x1), level,
                                        column=column))
        elif net in a.ports:
            if a.rec.pins.get(net) != "input":
                raise FinedelayError(f"{cell}: gate net {net} is a port but not an input")
            if any(job.net == net for job in jobs):
                raise FinedelayError(f"{cell}: input {net} drives two gate groups, "
                                     "which would need a track between their pads")
            # A TG half's pad may reach down over the nmos row, as the other half's sits above
            jobs.append(tracks.Task("input", net, span, reach, level=level,
                                    grow_down=level is not None, column=column))
        else:
            raise FinedelayError(f"{cell}: gate net {net} is neither an input nor "
                                 "driven inside the cell")

    # Straps of one net left apart by the columns
    for net, one, two in joins:
        jobs.append(tracks.Task("join", net, strap=(one.x0, one.x1),
                                strap_y=(strip["n", one.index][1], strip["p", one.index][3]),
                                other=(two.x0, two.x1),
                                other_y=(strip["n", two.index][1], strip["p", two.index][3])))

    # A strap is narrower than a Via1 with its enclosure, so every output pin gets a stub
    for net in sorted(set(strap_of) & a.ports):
        strap = strap_of[net][0]
        jobs.append(tracks.Task("stub", net, strap=(strap.x0, strap.x1)))
    pins = a.t.pins
    lo, hi = a.x0_range
    return tracks.Gap(cell, a.width, dict(a.level_y), a.ceiling, (lo, hi),
                      rules.snap((lo + hi) / 2),
                      (pins.grid_x, pins.grid_x0, pins.grid_y, pins.grid_y0), shapes, jobs,
                      a.floor, a.t.row.height)


def blocked(straps, gates, group, net, span, strap):
    """Metal1 cannot join a gate group to its driver's strap.

    The group's poly may run under other straps up to the next column's gate; a track from
    the driver's strap may not cross another net's strap before it meets that poly.
    """
    others = [g for k, g in enumerate(gates) if not group[0] <= k <= group[1]]
    if strap.x0 >= span[1]:
        reach = min([g[0] for g in others if span[1] <= g[0] <= strap.x0], default=strap.x0)
        lo, hi = reach, strap.x0
    else:
        reach = max([g[1] for g in others if strap.x1 <= g[1] <= span[0]], default=strap.x1)
        lo, hi = strap.x1, reach
    return any(s.net != net and lo <= s.x0 and s.x1 <= hi for s in straps)


def nearest_strap(straps, centre):
    """The strap whose middle is nearest x = centre; of two as near, the left one."""
    return min(straps, key=lambda s: (abs((s.x0 + s.x1) / 2 - centre), s.x0))


def plan(a, loose=False):
    """Metal1 plan for the current width: z3's left edge and placements, with the straps."""
    gap = gap_for(a)
    gap.loose = loose
    x0, placed = tracks.solve(gap)
    terminals, gates = a.geometry(x0)
    rails, straps, bridges, _ = diffusion_metal(a, terminals)
    return x0, {"straps": straps, "rails": rails, "bridges": bridges, "placed": placed,
                "terminals": terminals, "gates": gates}


# ---------------------------------------------------------------- BUILD

def prepare(rec, subckt):
    """Places a parsed cell without drawing: (Assembly, x0, plan)."""
    t = row_template.load()
    a = Assembly(rec, subckt, t)
    # Tracks that do not fit get a loose second try, then cost a site, at most MAX_EXTRA_SITES.
    tried = []
    for extra in range(MAX_EXTRA_SITES + 1):
        a.widen(extra)
        tried.append(a.sites)
        for loose in (False, True):
            try:
                x0, p = plan(a, loose)
                return a, x0, p
            except tracks.Unfit as error:
                unfit = error
    raise FinedelayError(f"{unfit} in {tried[0]} to {tried[-1]} sites")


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
    for i in range(len(p["gates"])):
        for _, box in a.column_poly(i, p["gates"]):
            shapes.box("GatPoly", *box)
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
        if choice.task.kind in ("stub", "join"):
            continue
        (bar,) = choice.poly
        yc = a.level_y[choice.level] + half
        shapes.box("GatPoly", bar.x0, bar.y0, bar.x1, bar.y1)
        draw_poly_contact(shapes, choice.x, yc, choice.endcaps)
        if choice.task.kind == "input":
            for piece in choice.metal:
                box = shapes.box("Metal1", piece.x0, piece.y0, piece.x1, piece.y1)
                pin_shapes.setdefault(choice.task.net, []).append(box)

    # Metal2 joins over other nets' straps
    for choice in p["placed"]:
        if choice.task.kind in ("metal2", "join"):
            for piece in choice.metal:
                shapes.box("Metal1", piece.x0, piece.y0, piece.x1, piece.y1)
            for piece in choice.metal2:
                shapes.box("Metal2", piece.x0, piece.y0, piece.x1, piece.y1)
            for piece in choice.vias:
                shapes.box("Via1", piece.x0, piece.y0, piece.x1, piece.y1)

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
