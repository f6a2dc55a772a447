"""LEF abstract of one row cell, taken from its drawn layout."""
import re
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import kit, layers
from .atomic import write_text_atomic
from .errors import FinedelayError

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT")
USES = ("SIGNAL", "CLOCK", "ANALOG", "POWER", "GROUND")
RAIL_USES = ("POWER", "GROUND")
SITE = "CoreSite"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")

# LEF layer name (as the kit's tech LEF spells it) -> kit layer for the shapes.
PIN_LAYER = ("Metal1", "Metal1")
LABEL_LAYER = "Metal1.text"
OBS_LAYERS = (("Via1", "Via1"), ("Metal2", "Metal2"))
# Drawn layers above Metal2 that a row cell must not use: the abstract covers only up to
# Metal2, so a shape here would be metal the router does not know of.
UNCOVERED_LAYERS = ("Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing",
                    "Via4.drawing", "Metal5.drawing", "TopVia1.drawing", "TopMetal1.drawing",
                    "TopVia2.drawing", "TopMetal2.drawing")


def read_core_site(text, origin):
    """(width, height) in um of SITE CoreSite in a LEF text."""
    match = re.search(rf"^SITE\s+{SITE}\b(.*?)^END\s+{SITE}\b", text, re.S | re.M)
    size = match and re.search(r"SIZE\s+(\d+\.?\d*)\s+BY\s+(\d+\.?\d*)\s*;", match.group(1))
    if not size:
        raise FinedelayError(f"{origin}: no SIZE for SITE {SITE}")
    width, height = Decimal(size.group(1)), Decimal(size.group(2))
    if not (width > 0 and height > 0):
        raise FinedelayError(f"{origin}: SITE {SITE} has size {width} by {height}")
    return width, height


@lru_cache(maxsize=1)
def core_site_um():
    """(width, height) of CoreSite in um, read from the kit's standard-cell LEF."""
    path = kit.path(kit.STDCELL_LEF)
    return read_core_site(path.read_text(), str(path))


def macro_size(lef_path, cell):
    """Width and height (um) of a MACRO in a LEF file."""
    path = Path(lef_path)
    if not path.is_file():
        raise FinedelayError(f"missing LEF {path}")
    inside = False
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]), float(words[3])
            except ValueError:
                raise FinedelayError(f"{path}: garbled SIZE of MACRO {cell}: "
                                     f"'{line.strip()}'") from None
        elif inside and words[:2] == ["END", cell]:
            break
    raise FinedelayError(f"{path}: no SIZE for MACRO {cell}")


def _load(layout):
    if isinstance(layout, db.Layout):
        return layout
    path = Path(layout)
    if not path.is_file():
        raise FinedelayError(f"missing layout file {path}")
    loaded = db.Layout()
    try:
        loaded.read(str(path))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unreadable"
        raise FinedelayError(f"cannot read layout {path}: {first}") from None
    return loaded


class _Units:
    """Database units -> um text with 3 decimals, refusing a coordinate off that grid."""

    def __init__(self, layout, cell_name):
        self.dbu = Decimal(repr(layout.dbu))
        self.cell_name = cell_name

    def um(self, value):
        return Decimal(value) * self.dbu

    def text(self, value):
        um = self.um(value)
        if um != um.quantize(Decimal("0.001")):
            raise FinedelayError(
                f"cell {self.cell_name}: coordinate {um} um is off the 0.001 um grid")
        return f"{um:.3f}"

    def point(self, point):
        return f"({self.text(point.x)}, {self.text(point.y)})"


def _region(layout, cell, name):
    """All shapes of a kit layer in the cell and below it, flattened and merged."""
    index = layout.find_layer(*layers.gds(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell):
    """Every text in the cell and below it, as (layer/datatype, string, point)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append(((info.layer, info.datatype), text.string, text.trans.disp.to_p()))
            shapes.next()
    return found


def _rectangles(polygon, what):
    """Boxes that cover the polygon exactly and do not overlap."""
    pieces = polygon.decompose_convex(db.Polygon.PO_any)
    if not all(piece.is_box() for piece in pieces):
        raise FinedelayError(f"{what} is not Manhattan: LEF RECTs cannot cover it")
    boxes = [piece.bbox() for piece in pieces]
    # A wrong decomposition would put wrong metal in the abstract; check it covers the
    # polygon exactly (no gap, no overlap) before it is written.
    if (sum(box.area() for box in boxes) != polygon.area()
            or not (db.Region(boxes) ^ db.Region(polygon)).is_empty()):
        raise FinedelayError(f"{what}: rectangles do not cover the polygon exactly")
    return boxes


def _all_rectangles(polygons, what):
    """The rectangles of several polygons, bottom to top, then left to right."""
    boxes = [box for polygon in polygons for box in _rectangles(polygon, what)]
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _check_pins(pins, cell_name):
    if not pins:
        raise FinedelayError(f"cell {cell_name}: no pins given")
    for name, kind in pins.items():
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise FinedelayError(f"cell {cell_name}: pin name {name!r} is not a LEF name")
        if not (isinstance(kind, tuple) and len(kind) == 2):
            raise FinedelayError(f"pin {name}: want (direction, use), got {kind!r}")
        direction, use = kind
        if direction not in DIRECTIONS:
            raise FinedelayError(f"pin {name}: direction {direction!r} is not one of "
                                 f"{', '.join(DIRECTIONS)}")
        if use not in USES:
            raise FinedelayError(f"pin {name}: use {use!r} is not one of {', '.join(USES)}")


def _boundary(layout, cell, units, cell_name):
    """(width, height) in dbu of the prBoundary box, which must sit at 0,0 on whole sites."""
    region = _region(layout, cell, "prBoundary")
    if region.is_empty():
        raise FinedelayError(f"cell {cell_name}: no prBoundary")
    if region.count() != 1 or not region.is_box():
        raise FinedelayError(f"cell {cell_name}: prBoundary is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise FinedelayError(f"cell {cell_name}: prBoundary starts at "
                             f"{units.point(box.p1)}, not at (0, 0)")
    site_width, site_height = core_site_um()
    width, height = units.um(box.width()), units.um(box.height())
    if height != site_height:
        raise FinedelayError(f"cell {cell_name}: prBoundary height {height} um is not the "
                             f"{SITE} height {site_height} um")
    if width % site_width != 0:
        raise FinedelayError(f"cell {cell_name}: prBoundary width {width} um is not a whole "
                             f"number of {site_width} um sites")
    return box.width(), box.height()


def _pin_shapes(layout, cell, pins, units, cell_name):
    """pin name -> merged Metal1 polygons, and the Metal1 polygons that hold no label."""
    label_layer = layers.gds(LABEL_LAYER)
    labels = []
    for layer, string, point in _labels(layout, cell):
        if layer != label_layer:
            raise FinedelayError(
                f"cell {cell_name}: label '{string}' at {units.point(point)} is on layer "
                f"{layer[0]}/{layer[1]}, not on {LABEL_LAYER} {label_layer[0]}/{label_layer[1]}")
        if string not in pins:
            raise FinedelayError(f"cell {cell_name}: label '{string}' names no pin "
                                 f"(pins: {', '.join(pins)})")
        labels.append((string, point))
    metal = list(_region(layout, cell, PIN_LAYER[1]).each())
    owners = [set() for _ in metal]
    for string, point in labels:
        under = [i for i, polygon in enumerate(metal) if polygon.inside(point)]
        if not under:
            raise FinedelayError(f"cell {cell_name}: label '{string}' at "
                                 f"{units.point(point)} is not on Metal1")
        for i in under:
            owners[i].add(string)
    shapes = {name: [] for name in pins}
    unlabelled = []
    for polygon, names in zip(metal, owners):
        if len(names) > 1:
            raise FinedelayError(
                f"cell {cell_name}: one Metal1 shape holds labels {' and '.join(sorted(names))} "
                f"(a short), at {units.point(polygon.bbox().p1)}")
        if names:
            shapes[names.pop()].append(polygon)
        else:
            unlabelled.append(polygon)
    missing = [name for name, polygons in shapes.items() if not polygons]
    if missing:
        raise FinedelayError(f"cell {cell_name}: pin {missing[0]} has no Metal1.text label "
                             f"on Metal1")
    return shapes, unlabelled


def _check_sides(pins, shapes, inner, width, units, cell_name):
    """Rails reach both sides; nothing else ends on a side, where it would touch the
    neighbouring cell's metal."""
    for name, (_, use) in pins.items():
        if use in RAIL_USES and not any(
                polygon.bbox().left <= 0 and polygon.bbox().right >= width
                for polygon in shapes[name]):
            raise FinedelayError(f"cell {cell_name}: rail {name} does not reach both sides "
                                 f"(x = 0 and x = {units.text(width)})")
    for what, polygon in inner:
        box = polygon.bbox()
        if box.left <= 0 or box.right >= width:
            side = "left" if box.left <= 0 else "right"
            raise FinedelayError(f"cell {cell_name}: {what} at {units.point(box.p1)} ends on "
                                 f"the cell's {side} side; only rails may")


def _rect_lines(boxes, units, indent):
    return [f"{indent}RECT {units.text(b.left)} {units.text(b.bottom)} "
            f"{units.text(b.right)} {units.text(b.top)} ;" for b in boxes]


def antenna_areas(layout, cell, pin_polygons):
    """(gate area, diffusion area) in um^2 reached from a pin's Metal1 through its Cont.

    Gate area is the GatPoly-over-Activ of the poly that the pin's contacts land on (as the
    kit's LEF counts it: sg13g2_inv_1's A gives 0.13 um x (0.74 + 1.12) um = 0.2418 um^2);
    diffusion area is the Activ, outside the gates, of the islands its contacts land on.
    """
    dbu2 = layout.dbu ** 2
    metal = db.Region()
    for polygon in pin_polygons:
        metal.insert(polygon)
    conts = _region(layout, cell, "Cont").interacting(metal)
    activ = _region(layout, cell, "Activ")
    poly = _region(layout, cell, "GatPoly")
    gates = (poly.interacting(conts.not_interacting(activ)) & activ).merged()
    islands = (activ - poly).merged().interacting(conts)
    return gates.area() * dbu2, islands.area() * dbu2


def _area_text(area):
    return f"{area:.4f}".rstrip("0").rstrip(".")


def render(layout, cell_name, pins, command):
    """The LEF text of cell_name; see the module's doc for what fails."""
    if not command or "\n" in command:
        raise FinedelayError("LEF writer: the generating command must be one non-empty line")
    layout = _load(layout)
    cell = layout.cell(cell_name)
    if cell is None:
        raise FinedelayError(f"cell {cell_name} is not in the layout")
    if not NAME.fullmatch(cell_name):
        raise FinedelayError(f"cell name {cell_name!r} is not a LEF name")
    _check_pins(pins, cell_name)
    units = _Units(layout, cell_name)
    for name in UNCOVERED_LAYERS:
        if not _region(layout, cell, name).is_empty():
            raise FinedelayError(f"cell {cell_name}: shapes on {name}; the abstract covers "
                                 f"Metal1, Via1 and Metal2 only")
    width, height = _boundary(layout, cell, units, cell_name)
    shapes, unlabelled = _pin_shapes(layout, cell, pins, units, cell_name)

    obs = {"Metal1": unlabelled}
    for lef_name, kit_name in OBS_LAYERS:
        obs[lef_name] = list(_region(layout, cell, kit_name).each())
    inner = [(f"Metal1 of pin {name}", polygon) for name, polygons in shapes.items()
             if pins[name][1] not in RAIL_USES for polygon in polygons]
    inner += [(f"unlabelled {lef_name}", polygon) for lef_name, polygons in obs.items()
              for polygon in polygons]
    _check_sides(pins, shapes, inner, width, units, cell_name)

    lines = [f"# Generated by: {command}; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {units.text(width)} BY {units.text(height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in RAIL_USES:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate, diff = antenna_areas(layout, cell, shapes[name])
            if diff > 0:
                lines.append(f"    ANTENNADIFFAREA {_area_text(diff)} LAYER {PIN_LAYER[0]} ;")
            if gate > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {_area_text(gate)} LAYER {PIN_LAYER[0]} ;"]
        lines += ["    PORT", f"      LAYER {PIN_LAYER[0]} ;"]
        lines += _rect_lines(_all_rectangles(shapes[name], f"Metal1 of pin {name}"), units,
                             "        ")
        lines += ["    END", f"  END {name}"]
    if any(obs.values()):
        lines.append("  OBS")
        for lef_name, polygons in obs.items():
            if polygons:
                lines.append(f"    LAYER {lef_name} ;")
                lines += _rect_lines(_all_rectangles(polygons, f"{lef_name} in OBS"), units,
                                     "      ")
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout, cell_name, pins, out_path, command):
    """Write the LEF of cell_name from layout (a path or a klayout.db.Layout) to out_path.

    pins maps each pin to (direction, use), e.g. {"A": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER")}; command is the generating command for the first line.
    """
    text = render(layout, cell_name, pins, command)
    write_text_atomic(out_path, text)
    return text
