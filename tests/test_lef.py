"""The LEF writer on small layouts drawn here."""
import re
from pathlib import Path
from decimal import Decimal

import klayout.db as db
import pytest

from finedelay import kit, layers, lef
from finedelay.atomic import write_text_atomic
from finedelay.errors import FinedelayError

PINS = {"A": ("INPUT", "SIGNAL"), "X": ("OUTPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
COMMAND = "finedelay build fd_test_1"


class Drawing:
    """A three-site test cell (1.44 x 3.78 um) in the kit's row style, in nm (dbu 0.001 um):
    rails with straps, pin A on a box, pin X an L shape, one unlabelled wire."""

    def __init__(self, width=1440, scale=1):
        # scale > 1 draws the same cell in a finer database unit (0.001 / scale um)
        self.scale = scale
        self.layout = db.Layout()
        self.layout.dbu = 0.001 / scale
        self.top = self.layout.create_cell("fd_test_1")
        self.width = width
        self.box("prBoundary", 0, 0, width, 3780)
        self.box("Metal1", 0, -220, width, 220)          # VSS rail
        self.box("Metal1", 330, 220, 590, 1210)          # VSS strap
        self.box("Metal1", 0, 3560, width, 4000)         # VDD rail
        self.box("Metal1", 330, 2235, 590, 3560)         # VDD strap
        self.box("Metal1", 310, 1520, 625, 1850)         # pin A
        self.box("Metal1", 855, 610, 1085, 3175)         # pin X, upright of the L
        self.box("Metal1", 1085, 610, 1300, 840)         # pin X, foot of the L
        self.box("Metal1", 660, 1000, 760, 2000)         # unlabelled wire
        self.label("VSS", 720, -20)
        self.label("VDD", 705, 3780)
        self.label("A", 480, 1680)
        self.label("X", 970, 1690)

    def box(self, name, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layers.gds(name))
        k = self.scale
        (cell or self.top).shapes(index).insert(db.Box(x1 * k, y1 * k, x2 * k, y2 * k))

    def label(self, text, x, y, name="Metal1.text"):
        index = self.layout.layer(*layers.gds(name))
        self.top.shapes(index).insert(db.Text(text, db.Trans(x * self.scale, y * self.scale)))

    def clear(self, name):
        self.top.shapes(self.layout.layer(*layers.gds(name))).clear()

    def metal_region(self, points):
        """The merged Metal1 polygons under the given points, in nm."""
        metal = db.Region(self.top.begin_shapes_rec(
            self.layout.layer(*layers.gds("Metal1")))).merged()
        return db.Region([p for p in metal.each()
                          if any(p.inside(db.Point(x, y)) for x, y in points)])


def read_lef(text):
    """A small LEF reader for the writer's output: {'size', 'site', 'pins', 'obs'}, rects
    in nm. Any line it does not know fails the test."""
    macro = {"pins": {}, "obs": {}}
    pin = layer = None
    section = "header"
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        key = words[0]
        if section == "header" and key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            continue
        if key == "MACRO":
            macro["name"], section = words[1], "macro"
        elif key in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY") and section == "macro":
            macro[key.lower()] = " ".join(words[1:]).rstrip(" ;")
        elif key == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif key == "SITE":
            macro["site"] = words[1]
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"rects": [], "shape": None}
            section = "pin"
        elif key in ("DIRECTION", "USE", "SHAPE") and section == "pin":
            pin[key.lower()] = " ".join(words[1:-1])
        elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and section == "pin":
            assert words[2:] == ["LAYER", "Metal1", ";"], line
            pin[key.lower()] = float(words[1])
        elif key == "ANTENNAMODEL" and section == "pin":
            assert words[1:] == ["OXIDE1", ";"], line
        elif key == "PORT" or (key == "END" and len(words) == 1 and section == "port"):
            section = "port" if key == "PORT" else "pin"
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = words[1]
            if section == "port":
                pin.setdefault("layers", set()).add(layer)
            else:
                macro["obs"].setdefault(layer, [])
        elif key == "RECT":
            assert words[-1] == ";" and len(words) == 6, line
            box = db.Box(*(nm(w) for w in words[1:5]))
            (pin["rects"] if section == "port" else macro["obs"][layer]).append(box)
        elif key == "END":
            section = "macro" if section in ("pin", "obs") else section
        else:
            raise AssertionError(f"unread LEF line: {line}")
    return macro


def nm(word):
    assert re.fullmatch(r"-?\d+\.\d{3}", word), word   # three decimals, always
    return round(float(word) * 1000)


def covers_exactly(rects, region):
    """The rects cover the region with no gap and no overlap: equal union, equal area."""
    return (sum(r.area() for r in rects) == region.area()
            and (db.Region(rects) ^ region).is_empty())


def render(drawing, pins=PINS):
    return lef.render(drawing.layout, "fd_test_1", pins, COMMAND)


def refused(drawing, *words, pins=PINS):
    with pytest.raises(FinedelayError) as error:
        render(drawing, pins)
    message = str(error.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message


def test_written_lef_reads_back():
    drawing = Drawing()
    text = render(drawing)
    assert text.splitlines()[0] == "# Generated by: finedelay build fd_test_1; do not edit."
    macro = read_lef(text)
    assert macro["name"] == "fd_test_1"
    assert macro["size"] == (1440, 3780)
    assert macro["site"] == "CoreSite"
    assert (macro["class"], macro["origin"], macro["foreign"], macro["symmetry"]) == \
        ("CORE", "0 0", "fd_test_1 0 0", "X Y")
    assert list(macro["pins"]) == ["A", "X", "VDD", "VSS"]
    for name, (direction, use) in PINS.items():
        pin = macro["pins"][name]
        assert (pin["direction"], pin["use"]) == (direction, use)
        assert pin["layers"] == {"Metal1"}
        assert pin["shape"] == ("ABUTMENT" if use in ("POWER", "GROUND") else None)


def test_each_pin_covers_exactly_its_labelled_metal():
    drawing = Drawing()
    macro = read_lef(render(drawing))
    labels = {"VSS": (720, -20), "VDD": (705, 3780), "A": (480, 1680), "X": (970, 1690)}
    for name, point in labels.items():
        assert covers_exactly(macro["pins"][name]["rects"], drawing.metal_region([point])), name
    # the rail and its strap are one merged polygon, written as two boxes
    assert len(macro["pins"]["VSS"]["rects"]) == 2


def test_l_shaped_pin_is_boxes_that_cover_it():
    drawing = Drawing()
    rects = read_lef(render(drawing))["pins"]["X"]["rects"]
    assert len(rects) == 2
    l_shape = drawing.metal_region([(970, 1690)])
    assert l_shape.count() == 1 and not l_shape.is_box()
    assert covers_exactly(rects, l_shape)


def test_ring_shaped_pin_is_covered_exactly():
    drawing = Drawing()
    # a ring hung on X's upright (855..1085): hole 1085..1185 by 2700..3075
    drawing.box("Metal1", 1185, 2600, 1300, 3175)
    drawing.box("Metal1", 855, 2600, 1300, 2700)
    drawing.box("Metal1", 855, 3075, 1300, 3175)
    ring = drawing.metal_region([(970, 1690)])
    assert ring.count() == 1 and list(ring.each())[0].holes() == 1
    assert (ring & db.Region(db.Box(1085, 2700, 1185, 3075))).is_empty()
    assert covers_exactly(read_lef(render(drawing))["pins"]["X"]["rects"], ring)


def test_unlabelled_wire_via_and_metal2_are_obs():
    drawing = Drawing()
    drawing.box("Via1", 665, 1840, 755, 1930)
    drawing.box("Metal2", 600, 1800, 900, 1970)
    obs = read_lef(render(drawing))["obs"]
    assert obs["Metal1"] == [db.Box(660, 1000, 760, 2000)]
    assert obs["Via1"] == [db.Box(665, 1840, 755, 1930)]
    assert obs["Metal2"] == [db.Box(600, 1800, 900, 1970)]


def test_no_obs_block_without_unlabelled_metal():
    drawing = Drawing()
    drawing.clear("Metal1")
    for box in [(0, -220, 1440, 220), (0, 3560, 1440, 4000), (310, 1520, 625, 1850),
                (855, 610, 1085, 3175)]:
        drawing.box("Metal1", *box)
    text = render(drawing)
    assert "OBS" not in text and read_lef(text)["obs"] == {}


def test_metal_in_a_subcell_is_read():
    drawing = Drawing()
    sub = drawing.layout.create_cell("fd_test_part")
    drawing.box("Metal1", 0, 0, 100, 400, cell=sub)
    drawing.top.insert(db.CellInstArray(sub.cell_index(), db.Trans(1150, 1200)))
    assert db.Box(1150, 1200, 1250, 1600) in read_lef(render(drawing))["obs"]["Metal1"]


def test_write_goes_to_the_file(tmp_path):
    drawing = Drawing()
    out = tmp_path / "lef" / "fd_test_1.lef"
    text = lef.write(drawing.layout, "fd_test_1", PINS, out, COMMAND)
    assert out.read_text() == text
    gds = tmp_path / "fd_test_1.gds"
    drawing.layout.write(str(gds))
    assert lef.write(gds, "fd_test_1", PINS, tmp_path / "again.lef", COMMAND) == text


def test_failed_run_leaves_the_old_file_and_no_temporary(tmp_path):
    out = tmp_path / "fd_test_1.lef"
    out.write_text("old\n")
    drawing = Drawing()
    drawing.clear("prBoundary")
    with pytest.raises(FinedelayError):
        lef.write(drawing.layout, "fd_test_1", PINS, out, COMMAND)
    assert out.read_text() == "old\n"
    (tmp_path / "taken").mkdir()
    with pytest.raises(FinedelayError, match="cannot write"):
        write_text_atomic(tmp_path / "taken", "text\n")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["fd_test_1.lef", "taken"]


def test_pin_without_label_fails():
    refused(Drawing(), "pin Y has no Metal1.text label",
            pins={**PINS, "Y": ("OUTPUT", "SIGNAL")})


def test_label_of_no_pin_fails():
    drawing = Drawing()
    drawing.label("B", 700, 1500)
    refused(drawing, "label 'B' names no pin")


def test_label_not_on_metal1_fails():
    drawing = Drawing()
    drawing.clear("Metal1.text")
    for name, x, y in [("VSS", 720, -20), ("VDD", 705, 3780), ("A", 480, 1680)]:
        drawing.label(name, x, y)
    drawing.label("X", 970, 1690, name="Metal2.text")
    refused(drawing, "label 'X'", "10/25", "not on Metal1.text 8/25")
    drawing = Drawing()
    drawing.label("A", 480, 1300)          # on Metal1.text, over no Metal1
    refused(drawing, "label 'A' at (0.480, 1.300) is not on Metal1")


def test_label_on_the_edge_of_metal_counts():
    drawing = Drawing()
    drawing.clear("Metal1.text")
    for name, x, y in [("VSS", 720, -20), ("VDD", 705, 3780), ("A", 625, 1850),
                       ("X", 970, 1690)]:
        drawing.label(name, x, y)
    render(drawing)


def test_two_names_on_one_polygon_fail_in_either_order():
    for first, second in (("A", "X"), ("X", "A")):
        drawing = Drawing()
        drawing.clear("Metal1.text")
        drawing.label("VSS", 720, -20)
        drawing.label("VDD", 705, 3780)
        drawing.label(first, 970, 1690)
        drawing.label(second, 970, 2500)
        refused(drawing, "labels A and X", "short")


def test_boundary_faults():
    drawing = Drawing()
    drawing.clear("prBoundary")
    refused(drawing, "no prBoundary")
    drawing.box("prBoundary", 5, 0, 1445, 3780)
    refused(drawing, "not at (0, 0)")
    drawing = Drawing()
    drawing.box("prBoundary", 0, 3900, 1440, 4000)
    refused(drawing, "prBoundary is not one rectangle")


def test_boundary_on_whole_sites_just_past_each_limit():
    assert lef.core_site_um() == (Decimal("0.48"), Decimal("3.78"))
    render(Drawing(width=1920))
    refused(Drawing(width=1445), "1.445 um is not a whole number of 0.48 um sites")
    refused(Drawing(width=1435), "1.435 um")
    for height in (3775, 3785):
        drawing = Drawing()
        drawing.clear("prBoundary")
        drawing.box("prBoundary", 0, 0, 1440, height)
        refused(drawing, "is not the CoreSite height 3.78 um")


def test_rails_reach_both_sides_and_nothing_else_does():
    drawing = Drawing()
    drawing.clear("Metal1")
    drawing.box("Metal1", 0, -220, 1435, 220)        # VSS rail 5 nm short of the right side
    for box in [(0, 3560, 1440, 4000), (310, 1520, 625, 1850), (855, 610, 1085, 3175)]:
        drawing.box("Metal1", *box)
    refused(drawing, "rail VSS does not reach both sides")
    drawing = Drawing()
    drawing.box("Metal1", 1300, 610, 1435, 840)      # X's foot 5 nm inside: fine
    render(drawing)
    drawing.box("Metal1", 1300, 610, 1440, 840)      # X's foot on the right side
    refused(drawing, "Metal1 of pin X", "right side")
    drawing = Drawing()
    drawing.box("Metal2", 0, 1800, 400, 1970)
    refused(drawing, "unlabelled Metal2", "left side")


def test_metal_above_metal2_fails():
    drawing = Drawing()
    drawing.box("Metal3.drawing", 600, 1800, 900, 1970)
    refused(drawing, "Metal3.drawing")


def test_non_manhattan_metal_fails():
    drawing = Drawing()
    index = drawing.layout.layer(*layers.gds("Metal1"))
    drawing.top.shapes(index).insert(db.Polygon(
        [db.Point(1150, 1200), db.Point(1250, 1300), db.Point(1250, 1200)]))
    refused(drawing, "not Manhattan")


def test_bad_arguments_fail(tmp_path):
    drawing = Drawing()
    refused(drawing, "direction 'IN'", pins={**PINS, "A": ("IN", "SIGNAL")})
    refused(drawing, "use 'DATA'", pins={**PINS, "A": ("INPUT", "DATA")})
    refused(drawing, "want (direction, use)", pins={**PINS, "A": "INPUT"})
    refused(drawing, "no pins given", pins={})
    with pytest.raises(FinedelayError, match="fd_none_1 is not in the layout"):
        lef.render(drawing.layout, "fd_none_1", PINS, COMMAND)
    with pytest.raises(FinedelayError, match="one non-empty line"):
        lef.render(drawing.layout, "fd_test_1", PINS, "")
    with pytest.raises(FinedelayError, match="missing layout file"):
        lef.render(tmp_path / "fd_none_1.gds", "fd_none_1", PINS, COMMAND)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a layout\n")
    with pytest.raises(FinedelayError, match="cannot read layout"):
        lef.render(garbled, "fd_test_1", PINS, COMMAND)


def test_kit_inverter_pins_match_the_kit_lef():
    # The writer run on the kit's own sg13g2_inv_1 layout gives each pin the metal the
    # kit's LEF gives it (rectangles may differ; their union must not).
    layout = db.Layout()
    layout.read(str(kit.path(kit.STDCELL_GDS)))
    pins = {"VDD": ("INOUT", "POWER"), "Y": ("OUTPUT", "SIGNAL"), "A": ("INPUT", "SIGNAL"),
            "VSS": ("INOUT", "GROUND")}
    ours = read_lef(lef.render(layout, "sg13g2_inv_1", pins, "pytest tests/test_lef.py"))
    text = kit.path(kit.STDCELL_LEF).read_text()
    block = re.search(r"^MACRO sg13g2_inv_1$(.*?)^END sg13g2_inv_1$", text, re.S | re.M)
    kit_rects = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", block.group(1), re.S):
        kit_rects[name] = [db.Box(*(round(float(v) * 1000) for v in r))
                           for r in re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+)",
                                               body)]
    assert ours["size"] == (1440, 3780)
    assert set(kit_rects) == set(pins)
    for name in pins:
        assert (db.Region(ours["pins"][name]["rects"]) ^ db.Region(kit_rects[name])).is_empty()


def test_klayout_lef_reader_reads_the_same_shapes(tmp_path):
    # A second, independent parser: KLayout's own LEF reader loads the written file.
    drawing = Drawing()
    out = tmp_path / "fd_test_1.lef"
    lef.write(drawing.layout, "fd_test_1", PINS, out, COMMAND)
    loaded = db.Layout()
    loaded.read(str(out))
    cell = loaded.cell("fd_test_1")
    by_name = {loaded.get_info(i).name: db.Region(cell.shapes(i)) for i in loaded.layer_indexes()}
    assert by_name["OUTLINE"].bbox() == db.Box(0, 0, 1440, 3780)
    labelled = drawing.metal_region([(720, -20), (705, 3780), (480, 1680), (970, 1690)])
    assert (by_name["Metal1.PIN"] ^ labelled).is_empty()
    assert (by_name["Metal1.OBS"] ^ db.Region(db.Box(660, 1000, 760, 2000))).is_empty()


def test_core_site_reader():
    site = "SITE  CoreSite\n    CLASS       CORE ;\n    SIZE        0.48 BY 3.78 ;\nEND  CoreSite\n"
    assert lef.read_core_site(site, "case") == (Decimal("0.48"), Decimal("3.78"))
    for garbled in ("", site.replace("SIZE", "SIZ"), site.replace("0.48", "zero"),
                    site.replace("CoreSite", "OtherSite"), site.replace("0.48", "0")):
        with pytest.raises(FinedelayError, match="^case: "):
            lef.read_core_site(garbled, "case")


def test_rail_short_of_the_left_side_fails():
    drawing = Drawing()
    drawing.clear("Metal1")
    for box in [(0, -220, 1440, 220), (5, 3560, 1440, 4000), (310, 1520, 625, 1850),
                (855, 610, 1085, 3175)]:
        drawing.box("Metal1", *box)
    refused(drawing, "rail VDD does not reach both sides")


def test_coordinate_off_the_printed_grid_fails():
    # In a 0.0005 um database unit the cell writes as before; a half-step does not print.
    assert render(Drawing(scale=2)) == render(Drawing())
    drawing = Drawing(scale=2)
    drawing.top.shapes(drawing.layout.layer(*layers.gds("Metal1"))).insert(
        db.Box(2301, 2000, 2400, 3000))             # x = 1.1505 um, clear of other metal
    refused(drawing, "1.1505 um is off the 0.001 um grid")


def antenna_of(text, pin, word):
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}", text, re.S).group(1)
    match = re.search(rf"{word} ([\d.]+) LAYER Metal1", body)
    return float(match.group(1)) if match else None


def test_antenna_areas_of_the_kit_inverter_equal_the_kit_lef():
    # Second source: the kit's own LEF states A's gate area and Y's diffusion area.
    layout = db.Layout()
    layout.read(str(kit.path(kit.STDCELL_GDS)))
    pins = {"VDD": ("INOUT", "POWER"), "Y": ("OUTPUT", "SIGNAL"), "A": ("INPUT", "SIGNAL"),
            "VSS": ("INOUT", "GROUND")}
    ours = lef.render(layout, "sg13g2_inv_1", pins, "pytest tests/test_lef.py")
    text = kit.path(kit.STDCELL_LEF).read_text()
    block = re.search(r"^MACRO sg13g2_inv_1$.*?^END sg13g2_inv_1$", text, re.S | re.M).group(0)
    for pin, word in (("A", "ANTENNAGATEAREA"), ("Y", "ANTENNADIFFAREA")):
        assert antenna_of(ours, pin, word) == pytest.approx(antenna_of(block, pin, word), abs=1e-4)
    assert antenna_of(ours, "A", "ANTENNADIFFAREA") is None
    assert antenna_of(ours, "Y", "ANTENNAGATEAREA") is None


def test_antenna_areas_of_fd_dly2_1_against_a_hand_calculation(tmp_path):
    # A's gates: the sum of W L of the devices whose gate is A. X's diffusion: the end
    # terminal of each string, Cnt.c + Cnt.a + Cnt.f long, times W n + W p.
    from finedelay import assemble, netlist, recipe, rules
    cells = Path(__file__).resolve().parents[1] / "cells"
    layout, _ = assemble.build_layout("fd_dly2_1", cells / "fd_dly2_1.spice",
                                      cells / "fd_dly2_1.toml")
    pins = recipe.read(cells / "fd_dly2_1.toml").lef_pins()
    text = lef.render(layout, "fd_dly2_1", pins, COMMAND)
    devices = netlist.read(cells / "fd_dly2_1.spice").devices
    gate = sum(d.w * d.l for d in devices if d.gate == "A")
    end = rules.value("Cnt_c") + rules.value("Cnt_a") + rules.value("Cnt_f")
    widths = {d.model: d.w for d in devices}
    diff = end * (widths["sg13_lv_nmos"] + widths["sg13_lv_pmos"])
    assert antenna_of(text, "A", "ANTENNAGATEAREA") == pytest.approx(gate, abs=1e-4)
    assert antenna_of(text, "X", "ANTENNADIFFAREA") == pytest.approx(diff, abs=1e-4)
