"""The frozen row template, read once from the kit's sg13g2_inv_1."""
import math
import re
import tomllib
from functools import lru_cache
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from . import kit, layers
from .errors import FinedelayError

REFERENCE_CELL = "sg13g2_inv_1"
SITE_NAME = "CoreSite"
TAP_POLICY = "every cell ties its own wells along both rails"
TEMPLATE_PATH = Path(__file__).with_name("template.toml")
DBU_UM = 0.001
# Template and kit agree when they are equal once rounded to the 0.001 um database unit.
TOLERANCE_UM = 0.0005

# Every section and key of template.toml: 'um' a length, 'span' [lo, hi], 'text' a string.
SCHEMA = {
    "row": {"height": "um", "site": "um", "site_name": "text"},
    "rails": {"width": "um", "vss_y": "um", "vdd_y": "um"},
    "ties": {"ptap_activ_y": "span", "ntap_activ_y": "span", "cont_size": "um",
             "cont_x0": "um", "cont_pitch": "um"},
    "nwell": {"y": "span", "x_ext": "um"},
    "psd": {"tie_y": "span", "pmos_y": "span", "x_ext": "um"},
    "bands": {"nmos_y": "span", "pmos_y": "span", "poly_y": "span"},
    "pins": {"grid_x": "um", "grid_y": "um", "grid_x0": "um", "grid_y0": "um", "source": "text"},
    "tap": {"policy": "text"},
}


# ---------------------------------------------------------------- LEF text

def _dbu(text, where):
    """A LEF number in um -> database units; a number off the 0.001 um grid fails."""
    try:
        value = float(text) / DBU_UM
    except ValueError:
        raise FinedelayError(f"{where}: '{text}' is not a number") from None
    if abs(value - round(value)) > 1e-6:
        raise FinedelayError(f"{where}: {text} um is off the 0.001 um database grid")
    return int(round(value))


def _um(dbu):
    return round(dbu * DBU_UM, 3)


def _lef_block(text, keyword, name, source):
    """The lines between 'KEYWORD name' and 'END name'."""
    pattern = rf"^[ \t]*{keyword}[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$"
    match = re.search(pattern, re.sub(r"#[^\n]*", "", text), re.M | re.S)
    if not match:
        raise FinedelayError(f"{source}: no {keyword} {name} ... END {name} block")
    return match.group(1)


def _lef_size(block, where):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.M)
    if not match:
        raise FinedelayError(f"{where}: no 'SIZE w BY h ;' line")
    return _dbu(match.group(1), where), _dbu(match.group(2), where)


def _lef_value(block, word, where):
    match = re.search(rf"^\s*{word}\s+(\S+)\s*;", block, re.M)
    if not match:
        raise FinedelayError(f"{where}: no '{word} value ;' line")
    return match.group(1)


def _lef_pin_rects(macro, pin, where):
    """(layer, (x0, y0, x1, y1)) of every RECT in a pin's ports, in database units."""
    block = _lef_block(macro, "PIN", pin, where)
    rects, layer = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1] if len(words) > 1 else None
        elif words[:1] == ["RECT"]:
            if len(words) != 6 or words[5] != ";" or layer is None:
                raise FinedelayError(f"{where}: unparsed line in PIN {pin}: '{line.strip()}'")
            rects.append((layer, tuple(_dbu(w, f"{where} PIN {pin}") for w in words[1:5])))
    if not rects:
        raise FinedelayError(f"{where}: PIN {pin} has no RECT")
    return rects


# ---------------------------------------------------------------- GDS shapes

def _boxes(cell, layout, name):
    """Distinct boxes (left, bottom, right, top) on a kit layer; a non-box shape fails."""
    index = layout.find_layer(*layers.gds(name))
    if index is None:
        return []
    found = set()
    for polygon in db.Region(cell.begin_shapes_rec(index)).each():
        if not polygon.is_box():
            raise FinedelayError(f"{cell.name}: {name} shape {polygon} is not a rectangle")
        box = polygon.bbox()
        found.add((box.left, box.bottom, box.right, box.top))
    return sorted(found)


def _labels(cell, layout, name):
    """Text string -> (x, y) of the labels on a kit layer."""
    index = layout.find_layer(*layers.gds(name))
    labels = {}
    if index is None:
        return labels
    for shape in cell.shapes(index).each():
        if shape.is_text():
            labels[shape.text.string] = (shape.text.x, shape.text.y)
    return labels


def _inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def _contains_point(box, point):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _one(found, what):
    """The single shape that fits a description; none or several is an error."""
    if len(found) != 1:
        raise FinedelayError(f"{REFERENCE_CELL}: expected one {what}, found {len(found)}")
    return found[0]


def _pitch(values, what):
    """First value and step of an evenly spaced row of at least two values."""
    values = sorted(set(values))
    if len(values) < 2:
        raise FinedelayError(f"{REFERENCE_CELL}: fewer than two {what}; no pitch to read")
    steps = {b - a for a, b in zip(values, values[1:])}
    if len(steps) != 1:
        raise FinedelayError(f"{REFERENCE_CELL}: {what} are unevenly spaced ({sorted(steps)} dbu)")
    return values[0], steps.pop()


# ---------------------------------------------------------------- extraction

def read_from_kit(kit_name=kit.KIT_NAME):
    """The template's values (a dict shaped like template.toml) read from the kit's files."""
    stdcell_lef = kit.path(kit.STDCELL_LEF, kit_name)
    tech_lef = kit.path(kit.TECH_LEF, kit_name)
    gds = kit.path(kit.STDCELL_GDS, kit_name)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FinedelayError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    return extract(stdcell_lef.read_text(), tech_lef.read_text(), layout)


def extract(stdcell_lef_text, tech_lef_text, layout):
    """The template's values from the LEF texts and a layout that holds sg13g2_inv_1."""
    values = {}
    # Row: the macro's SIZE, its SITE, and that SITE's SIZE (stdcell LEF, else tech LEF).
    macro = _lef_block(stdcell_lef_text, "MACRO", REFERENCE_CELL, "stdcell LEF")
    width, height = _lef_size(macro, f"MACRO {REFERENCE_CELL}")
    site_name = _lef_value(macro, "SITE", f"MACRO {REFERENCE_CELL}")
    if site_name != SITE_NAME:
        raise FinedelayError(f"MACRO {REFERENCE_CELL}: SITE is {site_name}, not {SITE_NAME}")
    try:
        site_block = _lef_block(stdcell_lef_text, "SITE", SITE_NAME, "stdcell LEF")
    except FinedelayError:
        site_block = _lef_block(tech_lef_text, "SITE", SITE_NAME, "stdcell and tech LEF")
    site_w, site_h = _lef_size(site_block, f"SITE {SITE_NAME}")
    if site_h != height or width % site_w:
        raise FinedelayError(f"MACRO {REFERENCE_CELL} ({_um(width)} x {_um(height)} um) "
                             f"does not fit whole {SITE_NAME} sites ({_um(site_w)} x {_um(site_h)} um)")
    values["row"] = {"height": _um(height), "site": _um(site_w), "site_name": site_name}

    cell = layout.cell(REFERENCE_CELL)
    if cell is None:
        raise FinedelayError(f"the kit's GDS holds no cell {REFERENCE_CELL}")
    boundary = _one(_boxes(cell, layout, "prBoundary"), "prBoundary box")
    if boundary != (0, 0, width, height):
        raise FinedelayError(f"{REFERENCE_CELL}: GDS prBoundary {boundary} differs from the LEF SIZE")
    full_width = lambda box: box[0] <= 0 and box[2] >= width

    # Rails: the full-width Metal1 pin rectangle under each supply label, also a LEF RECT.
    labels = _labels(cell, layout, "Metal1.text")
    pins = _boxes(cell, layout, "Metal1.pin")
    rails = {}
    for net in ("VSS", "VDD"):
        if net not in labels:
            raise FinedelayError(f"{REFERENCE_CELL}: no {net} label on Metal1.text")
        rail = _one([b for b in pins if full_width(b) and _contains_point(b, labels[net])],
                    f"full-width Metal1.pin rectangle under the {net} label")
        if ("Metal1", rail) not in _lef_pin_rects(macro, net, f"MACRO {REFERENCE_CELL}"):
            raise FinedelayError(f"{REFERENCE_CELL}: the {net} rail {rail} is not a RECT of LEF PIN {net}")
        rails[net] = rail
    widths = {net: box[3] - box[1] for net, box in rails.items()}
    if widths["VSS"] != widths["VDD"]:
        raise FinedelayError(f"{REFERENCE_CELL}: VSS and VDD rails differ in width {widths} dbu")
    vss_y = (rails["VSS"][1] + rails["VSS"][3]) / 2
    vdd_y = (rails["VDD"][1] + rails["VDD"][3]) / 2
    values["rails"] = {"width": _um(widths["VSS"]), "vss_y": _um(vss_y), "vdd_y": _um(vdd_y)}

    # Ties: the full-width Activ strips under each rail, ringed by pSD (ptap1) or NWell (ntap1).
    activ = _boxes(cell, layout, "Activ")
    ptap = _one([b for b in activ if full_width(b) and b[1] <= vss_y <= b[3]], "ptap1 Activ strip")
    ntap = _one([b for b in activ if full_width(b) and b[1] <= vdd_y <= b[3]], "ntap1 Activ strip")
    nwell = _one([b for b in _boxes(cell, layout, "NWell") if _inside(ntap, b)], "NWell over ntap1")
    psd = _boxes(cell, layout, "pSD")
    psd_tie = _one([b for b in psd if _inside(ptap, b)], "pSD over ptap1")

    conts = _boxes(cell, layout, "Cont")
    tie_conts = {}
    for name, strip, rail_y in (("ptap1", ptap, vss_y), ("ntap1", ntap, vdd_y)):
        row = [c for c in conts if _inside(c, strip)]
        if not row:
            raise FinedelayError(f"{REFERENCE_CELL}: no Cont in the {name} Activ strip")
        sizes = {(c[2] - c[0], c[3] - c[1]) for c in row}
        if len(sizes) != 1 or len(set(sizes.pop())) != 1:
            raise FinedelayError(f"{REFERENCE_CELL}: {name} Cont are not squares of one size")
        if any(c[1] + c[3] != 2 * rail_y for c in row):
            raise FinedelayError(f"{REFERENCE_CELL}: {name} Cont are not centred on the rail")
        # Centres are kept doubled so that they stay whole database units.
        tie_conts[name] = ([c[0] + c[2] for c in row], row[0][2] - row[0][0])
    if sorted(tie_conts["ptap1"][0]) != sorted(tie_conts["ntap1"][0]) \
            or tie_conts["ptap1"][1] != tie_conts["ntap1"][1]:
        raise FinedelayError(f"{REFERENCE_CELL}: ptap1 and ntap1 Cont rows differ")
    cont_x0, cont_pitch = (v / 2 for v in _pitch(tie_conts["ptap1"][0], "tie Cont centres"))
    values["ties"] = {"ptap_activ_y": [_um(ptap[1]), _um(ptap[3])],
                      "ntap_activ_y": [_um(ntap[1]), _um(ntap[3])],
                      "cont_size": _um(tie_conts["ptap1"][1]),
                      "cont_x0": _um(cont_x0), "cont_pitch": _um(cont_pitch)}

    # NWell: its extension past the cell edge must be the same on both sides.
    if -nwell[0] != nwell[2] - width:
        raise FinedelayError(f"{REFERENCE_CELL}: NWell extends unevenly past the cell ({nwell})")
    values["nwell"] = {"y": [_um(nwell[1]), _um(nwell[3])], "x_ext": _um(-nwell[0])}

    # Device bands: Activ crossed by GatPoly; PMOS inside the NWell, NMOS outside it.
    # GatPoly is read as a region: the inverter's gate is an L-shaped polygon, not a box.
    gate_index = layout.find_layer(*layers.gds("GatPoly"))
    gate_region = db.Region(cell.begin_shapes_rec(gate_index)) if gate_index is not None else db.Region()
    if gate_region.is_empty():
        raise FinedelayError(f"{REFERENCE_CELL}: no GatPoly shape")
    gated = [b for b in activ if not gate_region.interacting(db.Region(db.Box(*b))).is_empty()]
    pmos = _one([b for b in gated if _inside(b, nwell)], "PMOS Activ band inside the NWell")
    nmos = _one([b for b in gated if not _overlaps(b, nwell)], "NMOS Activ band outside the NWell")
    poly_box = gate_region.bbox()
    values["bands"] = {"nmos_y": [_um(nmos[1]), _um(nmos[3])],
                       "pmos_y": [_um(pmos[1]), _um(pmos[3])],
                       "poly_y": [_um(poly_box.bottom), _um(poly_box.top)]}

    # pSD: over the ptap1 strip and over the PMOS band, one extension past both cell edges.
    psd_pmos = _one([b for b in psd if _inside(pmos, b)], "pSD over the PMOS band")
    extensions = {-b[0] for b in (psd_tie, psd_pmos)} | {b[2] - width for b in (psd_tie, psd_pmos)}
    if len(extensions) != 1:
        raise FinedelayError(f"{REFERENCE_CELL}: pSD extends unevenly past the cell "
                             f"({sorted(extensions)} dbu)")
    values["psd"] = {"tie_y": [_um(psd_tie[1]), _um(psd_tie[3])],
                     "pmos_y": [_um(psd_pmos[1]), _um(psd_pmos[3])],
                     "x_ext": _um(extensions.pop())}

    # Pin grid: the tech LEF's routing tracks. Metal1 runs horizontally, so its PITCH/OFFSET
    # set the y grid; Metal2 runs vertically above it, so its PITCH/OFFSET set the x grid.
    # (ORFS's make_tracks.tcl for this platform states Metal1 0.48/0.48 and Metal2 0.42/0.42;
    # the kit's own inv_1 pin A covers no y = 0.48 k point, so the tech LEF is the grid read.)
    grid = {}
    for layer, direction, axis in (("Metal1", "HORIZONTAL", "y"), ("Metal2", "VERTICAL", "x")):
        where = f"tech LEF LAYER {layer}"
        block = _lef_block(tech_lef_text, "LAYER", layer, "tech LEF")
        if _lef_value(block, "DIRECTION", where) != direction:
            raise FinedelayError(f"{where}: DIRECTION is not {direction}")
        grid[f"grid_{axis}"] = _um(_dbu(_lef_value(block, "PITCH", where), where))
        grid[f"grid_{axis}0"] = _um(_dbu(_lef_value(block, "OFFSET", where), where))
    values["pins"] = {"grid_x": grid["grid_x"], "grid_y": grid["grid_y"],
                      "grid_x0": grid["grid_x0"], "grid_y0": grid["grid_y0"],
                      "source": kit.TECH_LEF}
    # The kit's own signal pins must each cover a grid point, or the grid read is not theirs.
    for name, point in labels.items():
        if name in rails:
            continue
        pin = _one([b for b in pins if _contains_point(b, point)], f"Metal1.pin under label {name}")
        if not _grid_points(pin, values["pins"]):
            raise FinedelayError(f"{REFERENCE_CELL}: pin {name} covers no point of the "
                                 f"grid read from {kit.TECH_LEF}")

    # Tap policy: the kit's cell ties both wells itself (ptap1 and ntap1 strips with Cont).
    values["tap"] = {"policy": TAP_POLICY}
    return values


# ---------------------------------------------------------------- template file

def load(path=None):
    """The template, with attribute access by section: t.row.height, t.bands.nmos_y, ..."""
    path = Path(path) if path is not None else TEMPLATE_PATH
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FinedelayError(f"missing template {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FinedelayError(f"cannot read template {path}: {error}") from None
    return load_text(text, path)


def load_text(text, where="template"):
    """The template from the text of a template.toml; 'where' names it in errors."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FinedelayError(f"template {where}: garbled TOML: {error}") from None
    return SimpleNamespace(**{name: SimpleNamespace(**keys)
                              for name, keys in _checked(data, where).items()})


def _checked(data, path):
    """The template's values, each of the kind SCHEMA names; spans become (lo, hi) tuples."""
    extra = set(data) - set(SCHEMA)
    if extra:
        raise FinedelayError(f"template {path}: unknown section [{sorted(extra)[0]}]")
    checked = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise FinedelayError(f"template {path}: missing section [{section}]")
        extra = set(table) - set(keys)
        if extra:
            raise FinedelayError(f"template {path}: unknown key {section}.{sorted(extra)[0]}")
        checked[section] = {}
        for key, kind in keys.items():
            if key not in table:
                raise FinedelayError(f"template {path}: missing key {section}.{key}")
            checked[section][key] = _value(table[key], kind, f"template {path}: {section}.{key}")
    return checked


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _value(value, kind, where):
    if kind == "text" and isinstance(value, str):
        return value
    if kind == "um" and _is_number(value):
        return float(value)
    if kind == "span" and isinstance(value, list) and len(value) == 2 \
            and all(_is_number(v) for v in value) and value[0] <= value[1]:
        return (float(value[0]), float(value[1]))
    wanted = {"text": "a string", "um": "a number (um)", "span": "[lo, hi] with lo <= hi (um)"}
    raise FinedelayError(f"{where} = {value!r} is not {wanted[kind]}")


def as_dict(template):
    """A loaded template back as a dict shaped like template.toml (spans as lists)."""
    return {section: {key: list(v) if isinstance(v, tuple) else v
                      for key, v in vars(getattr(template, section)).items()}
            for section in SCHEMA}


def compare(template, kit_values):
    """One line per value where a loaded template and read_from_kit() differ; [] if none."""
    ours = as_dict(template)
    lines = []
    for section, keys in SCHEMA.items():
        for key, kind in keys.items():
            a, b = ours[section][key], kit_values.get(section, {}).get(key)
            if kind == "text":
                same = a == b
            else:
                a_list = a if isinstance(a, list) else [a]
                b_list = b if isinstance(b, list) else [b]
                same = len(a_list) == len(b_list) and all(
                    _is_number(y) and abs(x - y) <= TOLERANCE_UM for x, y in zip(a_list, b_list))
            if not same:
                lines.append(f"{section}.{key}: template {a!r}, kit {b!r}")
    return lines


# ---------------------------------------------------------------- helpers for the layout

@lru_cache(maxsize=1)
def packaged():
    """The packaged template, loaded once."""
    return load()


def _to_dbu(value_um, what):
    if not _is_number(value_um):
        raise FinedelayError(f"{what} {value_um!r} is not a number (um)")
    value = value_um / DBU_UM
    if abs(value - round(value)) > 1e-6:
        raise FinedelayError(f"{what} {value_um!r} um is off the 0.001 um database grid")
    return int(round(value))


def width_sites(width_um, template=None):
    """Number of sites in a cell width; fails unless the width is a whole number (>= 1) of sites."""
    site = _to_dbu((template or packaged()).row.site, "site")
    width = _to_dbu(width_um, "cell width")
    if width <= 0 or width % site:
        raise FinedelayError(f"cell width {width_um} um is not a whole number of "
                             f"{_um(site)} um sites")
    return width // site


def _grid_points(box, pins):
    """Grid points (in dbu) inside a (x0, y0, x1, y1) dbu box, its edges included."""
    def axis(lo, hi, pitch, offset):
        pitch, offset = _to_dbu(pitch, "grid pitch"), _to_dbu(offset, "grid offset")
        first = -((offset - lo) // pitch)  # ceil((lo - offset) / pitch)
        last = (hi - offset) // pitch
        return [offset + k * pitch for k in range(first, last + 1)]
    xs = axis(box[0], box[2], pins["grid_x"], pins["grid_x0"])
    ys = axis(box[1], box[3], pins["grid_y"], pins["grid_y0"])
    return [(x, y) for x in xs for y in ys]


def pin_grid_points(box, template=None):
    """Pin-grid points (x, y) in um inside an (x0, y0, x1, y1) box in um, edges included."""
    try:
        x0, y0, x1, y1 = box
    except (TypeError, ValueError):
        raise FinedelayError(f"pin box {box!r} is not (x0, y0, x1, y1)") from None
    corners = [_to_dbu(v, "pin box coordinate") for v in (x0, y0, x1, y1)]
    if corners[0] > corners[2] or corners[1] > corners[3]:
        raise FinedelayError(f"pin box {box!r} has x1 < x0 or y1 < y0")
    pins = vars((template or packaged()).pins)
    return [(_um(x), _um(y)) for x, y in _grid_points(corners, pins)]
