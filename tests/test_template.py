"""The frozen row template against the kit's sg13g2_inv_1 LEF and GDS."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from finedelay import kit, layers, template
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = template.TEMPLATE_PATH.read_text()


@pytest.fixture(scope="module")
def kit_values():
    return template.read_from_kit()


@pytest.fixture(scope="module")
def lef_texts():
    return kit.path(kit.STDCELL_LEF).read_text(), kit.path(kit.TECH_LEF).read_text()


def kit_layout():
    layout = db.Layout()
    layout.read(str(kit.path(kit.STDCELL_GDS)))
    return layout


def with_text(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- template against the kit

def test_committed_template_equals_the_kit(kit_values):
    assert template.compare(template.load(), kit_values) == []


def test_committed_file_is_what_the_generator_writes(tmp_path):
    out = tmp_path / "template.toml"
    run = subprocess.run([sys.executable, str(ROOT / "tools/gen_template.py"), "--output", str(out)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == COMMITTED
    assert COMMITTED.splitlines()[0].startswith("# Generated once by: python tools/gen_template.py")


def test_generator_without_the_kit_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "template.toml"
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "none")}
    run = subprocess.run([sys.executable, str(ROOT / "tools/gen_template.py"), "--output", str(out)],
                         capture_output=True, text=True, timeout=120, env=env)
    assert run.returncode == 1 and "missing kit folder" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("old, new", [
    ("cont_x0 = 0.24", "cont_x0 = 0.245"),        # 0.005 um off
    ("width = 0.44", "width = 0.441"),            # 0.001 um off: just past the tolerance
    ("pmos_y = [2.075, 3.195]", "pmos_y = [2.075, 3.2]"),
    ("site_name = \"CoreSite\"", "site_name = \"OtherSite\""),
])
def test_a_value_off_fails_the_comparison(tmp_path, kit_values, old, new):
    assert old in COMMITTED
    changed = template.load(with_text(tmp_path, COMMITTED.replace(old, new)))
    lines = template.compare(changed, kit_values)
    assert len(lines) == 1 and f".{old.split(' =')[0]}:" in lines[0], lines


def test_a_value_within_rounding_passes(tmp_path, kit_values):
    changed = template.load(with_text(tmp_path, COMMITTED.replace("cont_x0 = 0.24", "cont_x0 = 0.2404")))
    assert template.compare(changed, kit_values) == []


# ---------------------------------------------------------------- template file faults

@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("[row]", "[row"), "garbled TOML"),
    (lambda t: t.replace("[tap]\n", "").replace("policy = ", "ignored = "), "unknown key"),
    (lambda t: t.replace("height = 3.78\n", ""), "missing key row.height"),
    (lambda t: t[: t.index("[tap]")], "missing section [tap]"),
    (lambda t: t.replace("height = 3.78", "height = \"3.78\""), "row.height"),
    (lambda t: t.replace("[0.59, 1.33]", "[1.33, 0.59]"), "bands.nmos_y"),
    (lambda t: t.replace("[0.59, 1.33]", "[0.59]"), "bands.nmos_y"),
    (lambda t: t + "\n[extra]\nx = 1.0\n", "unknown section [extra]"),
])
def test_garbled_template_fails(tmp_path, edit, message):
    with pytest.raises(FinedelayError, match=message.replace("[", r"\[").replace(".", r"\.")) as error:
        template.load(with_text(tmp_path, edit(COMMITTED)))
    assert "\n" not in str(error.value)


def test_missing_template_fails(tmp_path):
    with pytest.raises(FinedelayError, match="missing template"):
        template.load(tmp_path / "absent.toml")


def test_attribute_access():
    t = template.load()
    assert (t.row.height, t.row.site, t.rails.width) == (3.78, 0.48, 0.44)
    assert t.bands.nmos_y == (0.59, 1.33) and t.tap.policy == template.TAP_POLICY


# ---------------------------------------------------------------- extraction faults

def test_lef_without_the_inverter_fails(lef_texts):
    stdcell = lef_texts[0].replace("MACRO sg13g2_inv_1\n", "MACRO sg13g2_inv_1x\n")
    with pytest.raises(FinedelayError, match="MACRO sg13g2_inv_1"):
        template.extract(stdcell, lef_texts[1], kit_layout())


def test_garbled_lef_rect_fails(lef_texts):
    stdcell = lef_texts[0].replace("RECT 0 -0.22 1.44 0.22 ;\n        RECT 0.33 -0.22 0.59 1.21 ;",
                                   "RECT 0 -0.22 1.44 ;\n        RECT 0.33 -0.22 0.59 1.21 ;", 1)
    assert stdcell != lef_texts[0]
    with pytest.raises(FinedelayError, match="unparsed line in PIN VSS"):
        template.extract(stdcell, lef_texts[1], kit_layout())


def test_metal1_not_horizontal_fails(lef_texts):
    block = lef_texts[1].index("LAYER Metal1")
    tech = lef_texts[1][:block] + lef_texts[1][block:].replace("HORIZONTAL", "VERTICAL", 1)
    with pytest.raises(FinedelayError, match="LAYER Metal1: DIRECTION"):
        template.extract(lef_texts[0], tech, kit_layout())


def test_layout_without_the_inverter_fails(lef_texts):
    with pytest.raises(FinedelayError, match="no cell sg13g2_inv_1"):
        template.extract(*lef_texts, db.Layout())


def test_missing_vss_label_fails(lef_texts):
    layout = kit_layout()
    cell = layout.cell(template.REFERENCE_CELL)
    shapes = cell.shapes(layout.find_layer(*layers.gds("Metal1.text")))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "VSS":
            shapes.erase(shape)
    with pytest.raises(FinedelayError, match="no VSS label"):
        template.extract(*lef_texts, layout)


def tie_conts(layout):
    cell = layout.cell(template.REFERENCE_CELL)
    shapes = cell.shapes(layout.find_layer(*layers.gds("Cont")))
    on_rails = [s for s in shapes.each() if min(abs(s.box.center().y), abs(s.box.center().y - 3780)) < 100]
    return shapes, on_rails


def test_uneven_tie_cont_pitch_fails(lef_texts):
    layout = kit_layout()
    shapes, ties = tie_conts(layout)
    last = max(s.box.left for s in ties)
    for shape in ties:
        if shape.box.left == last:
            shape.box = shape.box.moved(5, 0)   # the last contact of each row 0.005 um off its pitch
    with pytest.raises(FinedelayError, match="tie Cont centres are unevenly spaced"):
        template.extract(*lef_texts, layout)


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_cont_order_does_not_matter(lef_texts, kit_values, reverse):
    layout = kit_layout()
    shapes, _ = tie_conts(layout)
    boxes = sorted((s.box for s in shapes.each()), key=lambda b: (b.left, b.bottom), reverse=reverse)
    shapes.clear()
    for box in boxes:
        shapes.insert(box)
    assert template.extract(*lef_texts, layout)["ties"] == kit_values["ties"]


# ---------------------------------------------------------------- helpers

@pytest.mark.parametrize("width, sites", [(0.48, 1), (0.48 * 3, 3), (0.1 + 0.2 + 0.66 + 0.48, 3)])
def test_whole_sites(width, sites):
    assert template.width_sites(width) == sites


@pytest.mark.parametrize("width", [1.441, 1.439, 1.4404, 0.0, -0.48, "1.44"])
def test_not_whole_sites_fails(width):
    with pytest.raises(FinedelayError):
        template.width_sites(width)


def test_grid_points_include_box_edges():
    # x = 0.48 k, y = 0.42 k: the box's corners sit exactly on grid points.
    assert template.pin_grid_points((0.48, 0.42, 0.96, 0.84)) == [
        (0.48, 0.42), (0.48, 0.84), (0.96, 0.42), (0.96, 0.84)]


def test_grid_points_just_past_the_box_are_left_out():
    assert template.pin_grid_points((0.481, 0.421, 0.959, 0.839)) == []
    assert template.pin_grid_points((0.479, 0.419, 0.481, 0.421)) == [(0.48, 0.42)]
    assert template.pin_grid_points((-0.481, -0.43, -0.479, -0.41)) == [(-0.48, -0.42)]


def test_kit_signal_pins_cover_grid_points():
    assert template.pin_grid_points((0.31, 1.52, 0.625, 1.85)) == [(0.48, 1.68)]   # inv_1 A
    assert len(template.pin_grid_points((0.855, 0.61, 1.085, 3.175))) == 6           # inv_1 Y


@pytest.mark.parametrize("box", [(0.96, 0.42, 0.48, 0.84), (0.48, 0.84, 0.96, 0.42),
                                 (0.48, 0.42, 0.96), (0.48, 0.42, 0.96, "x"), (0.4805, 0, 1, 1)])
def test_garbled_pin_box_fails(box):
    with pytest.raises(FinedelayError):
        template.pin_grid_points(box)
