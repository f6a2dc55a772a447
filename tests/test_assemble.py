"""The assembler, read back from drawn layouts; lengths are um."""
import functools
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from finedelay import assemble, layers, netlist, order, recipe, rules, tracks
from finedelay import template as row_template
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).parent / "cases" / "assemble"
DBU = 0.001


def case(name):
    return name, CASES / f"{name}.spice", CASES / f"{name}.toml"


def refusal(name, spice=None, toml=None):
    """The one-line message of a case that must fail."""
    cell, default_spice, default_toml = case(name)
    with pytest.raises(FinedelayError) as caught:
        assemble.build_layout(cell, spice or default_spice, toml or default_toml)
    message = str(caught.value)
    assert message and "\n" not in message
    return message


def sized_copy(tmp_path, name, wn=None, wp=None, l=None, source=None):
    """A copy of a case (or of cells/fd_dly2_1) with every nmos W, pmos W or L replaced."""
    spice = (source or CASES) / f"{name}.spice"
    lines = []
    for line in spice.read_text().splitlines():
        if wn is not None and "sg13_lv_nmos" in line:
            line = re.sub(r"\bw=\S+", f"w={wn}u", line)
        if wp is not None and "sg13_lv_pmos" in line:
            line = re.sub(r"\bw=\S+", f"w={wp}u", line)
        if l is not None:
            line = re.sub(r"\bl=\S+", f"l={l}u", line)
        lines.append(line)
    (tmp_path / f"{name}.spice").write_text("\n".join(lines) + "\n")
    shutil.copy((source or CASES) / f"{name}.toml", tmp_path / f"{name}.toml")
    return name, tmp_path / f"{name}.spice", tmp_path / f"{name}.toml"


@functools.lru_cache(maxsize=None)
def drawn_case(name):
    """A case built once for every test that reads it back."""
    return assemble.build_layout(*case(name))


def assembly(cell, spice, toml):
    """The assembler's checks of sizes without drawing (Assembly runs them in __init__)."""
    return assemble.Assembly(recipe.read(toml), netlist.read(spice), row_template.load())


# ---------------------------------------------------------------- fd_dly2_1, read back

@pytest.fixture(scope="module")
def dly2():
    layout, info = assemble.build_layout("fd_dly2_1", CELLS / "fd_dly2_1.spice",
                                         CELLS / "fd_dly2_1.toml")
    return layout, layout.cell("fd_dly2_1"), info


def region(layout, cell, name):
    index = layout.find_layer(*layers.gds(name))
    assert index is not None, f"no {name} layer in the layout"
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    """Label text -> (x, y) in dbu; each label once."""
    index = layout.find_layer(*layers.gds("Metal1.text"))
    out = {}
    for shape in cell.shapes(index).each():
        assert shape.is_text()
        assert shape.text.string not in out, f"label {shape.text.string} twice"
        out[shape.text.string] = (shape.text.x, shape.text.y)
    return out


def um(value_dbu):
    return round(value_dbu * DBU, 3)


def test_dly2_width_is_whole_sites_and_boundary_is_the_row(dly2):
    layout, cell, info = dly2
    t = row_template.load()
    width = info["width"]
    assert width / t.row.site == pytest.approx(round(width / t.row.site), abs=1e-9)
    assert info["sites"] == round(width / t.row.site) and info["sites"] >= 1
    boundary = list(region(layout, cell, "prBoundary").each())
    assert len(boundary) == 1 and boundary[0].is_box()
    box = boundary[0].bbox()
    assert (um(box.left), um(box.bottom), um(box.right), um(box.top)) == (0, 0, width, 3.78)


@pytest.mark.parametrize("pin", ["A", "X"])
def test_dly2_signal_label_on_a_grid_point_of_its_pin_metal(dly2, pin):
    layout, cell, _ = dly2
    x, y = labels(layout, cell)[pin]
    point = db.Point(x, y)
    pins = [p.bbox() for p in region(layout, cell, "Metal1.pin").each() if p.is_box()
            and p.bbox().contains(point)]
    assert pins, f"label {pin} is on no Metal1.pin box"
    on_grid = [b for b in pins if (um(x), um(y)) in row_template.pin_grid_points(
        (um(b.left), um(b.bottom), um(b.right), um(b.top)))]
    assert on_grid, f"label {pin} at ({um(x)}, {um(y)}) is not a pin grid point"
    metal = region(layout, cell, "Metal1").merged()
    assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_dly2_supply_labels_on_their_rails(dly2):
    layout, cell, info = dly2
    t = row_template.load()
    found = labels(layout, cell)
    metal = region(layout, cell, "Metal1").merged()
    for net, rail_y in (("VSS", t.rails.vss_y), ("VDD", t.rails.vdd_y)):
        x, y = found[net]
        rail = db.Box(0, int(round((rail_y - t.rails.width / 2) / DBU)),
                      int(round(info["width"] / DBU)), int(round((rail_y + t.rails.width / 2) / DBU)))
        assert rail.contains(db.Point(x, y)), f"{net} label is off its rail"
        assert (db.Region(rail) - metal).is_empty(), f"{net} rail is not all Metal1"


def test_dly2_pins_are_on_four_separate_pieces_of_metal(dly2):
    layout, cell, _ = dly2
    metal = list(region(layout, cell, "Metal1").merged().each())
    pieces = {}
    for net, (x, y) in labels(layout, cell).items():
        under = [i for i, polygon in enumerate(metal) if polygon.inside(db.Point(x, y))]
        assert len(under) == 1, f"label {net} is on {len(under)} pieces of Metal1"
        pieces[net] = under[0]
    assert sorted(pieces) == ["A", "VDD", "VSS", "X"]
    assert len(set(pieces.values())) == 4, f"pins share metal (a short): {pieces}"


def test_dly2_gates_have_the_schematics_l_and_w(dly2):
    layout, cell, _ = dly2
    t = row_template.load()
    devices = netlist.read(CELLS / "fd_dly2_1.spice").devices
    gates = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()
    found = []
    for polygon in gates.each():
        assert polygon.is_box(), f"gate {polygon} is not a box"
        box = polygon.bbox()
        band = "n" if box.top * DBU <= t.bands.nmos_y[1] + 1e-9 else "p"
        found.append((band, um(box.width()), um(box.height())))
    wanted = [("n" if d.model == "sg13_lv_nmos" else "p", round(d.l, 3), round(d.w, 3))
              for d in devices]
    assert len(found) == len(devices)
    assert sorted(found) == sorted(wanted)


# ---------------------------------------------------------------- order and columns

@pytest.fixture
def fixed_order(monkeypatch):
    """Makes the assembler take columns in the order of their nmos names, with the best flips
    or the flips given."""
    def fix(names, flips=None):
        def solve(subckt, supplies=("VSS", "VDD"), ports=None, limit=None):
            problem = order.Problem(subckt, supplies, ports)
            by_name = {column.nmos.name: column for column in problem.columns}
            columns = [by_name[name] for name in names]
            chosen = flips or order.best_flips(problem, columns)[1]
            return problem.result(columns, chosen, "fixed", {})

        monkeypatch.setattr(order, "solve", solve)
    return fix


def test_recipe_that_still_lists_an_order_fails(tmp_path):
    toml = tmp_path / "fd_stk2_t.toml"
    toml.write_text((CASES / "fd_stk2_t.toml").read_text()
                    + '\n[order]\nnmos = ["XN1", "XN2"]\npmos = ["XP1", "XP2"]\n')
    message = refusal("fd_stk2_t", toml=toml)
    assert "fd_stk2_t.toml" in message and "[order]" in message


def test_device_without_a_partner_column_fails_naming_it():
    message = refusal("fd_missing_t")
    assert "fd_missing_t" in message and "XN1C" in message and "no partner column" in message


def test_column_whose_l_differs_fails_as_two_groups_without_partners():
    message = refusal("fd_lengths_t")
    assert "XP1" in message and "L 0.15 um" in message and "no partner column" in message


def test_stack_is_ordered_whole_without_a_break():
    a = assembly(*case("fd_break_t"))
    assert a.ordering.breaks == 0
    assert [d.name for d in a.nmos] in (["XN1A", "XN1B", "XN1C"], ["XN1C", "XN1B", "XN1A"])
    assert a.joints["n"] == a.joints["p"] == ["u", "u"]


def test_columns_pair_devices_on_one_gate_net_whatever_their_listing():
    a = assembly(*case("fd_gates_t"))
    assert {(n.name, p.name) for n, p in zip(a.nmos, a.pmos)} == {("XN1", "XP1"), ("XN2", "XP2")}
    assert all(n.gate == p.gate for n, p in zip(a.nmos, a.pmos))


# ---------------------------------------------------------------- recipe against schematic

@pytest.mark.parametrize("name", ["fd_pins_t", "fd_pinless_t"])
def test_recipe_pins_that_differ_from_the_ports_fail(name):
    message = refusal(name)
    assert "pins" in message and "ports" in message and "X" in message


def test_recipe_whose_cell_differs_from_its_file_fails():
    message = refusal("fd_misnamed_t")
    assert "fd_misnamed_t.toml" in message and "fd_stk2_t" in message


def test_garbled_recipe_fails_naming_the_file():
    message = refusal("fd_garbled_t")
    assert "fd_garbled_t.toml" in message and "line 6" in message


def test_missing_recipe_fails(tmp_path):
    message = refusal("fd_stk2_t", toml=tmp_path / "fd_stk2_t.toml")
    assert "missing recipe" in message and "fd_stk2_t.toml" in message


def test_subckt_named_other_than_the_cell_fails():
    with pytest.raises(FinedelayError, match="fd_stk2_t"):
        assemble.build_layout("fd_other_t", CASES / "fd_stk2_t.spice", CASES / "fd_stk2_t.toml")


# ---------------------------------------------------------------- W against the bands

NMOS_BAND = 0.74   # template bands.nmos_y, 0.59 to 1.33 um
PMOS_BAND = 1.12   # template bands.pmos_y, 2.075 to 3.195 um


def test_band_heights_are_the_templates():
    t = row_template.load()
    assert round(t.bands.nmos_y[1] - t.bands.nmos_y[0], 3) == NMOS_BAND
    assert round(t.bands.pmos_y[1] - t.bands.pmos_y[0], 3) == PMOS_BAND


@pytest.mark.parametrize("kind, band, past", [("nmos", NMOS_BAND, 0.745),
                                               ("pmos", PMOS_BAND, 1.125)])
def test_w_of_the_band_passes_and_just_past_it_fails(tmp_path, kind, band, past):
    key = "wn" if kind == "nmos" else "wp"
    (tmp_path / "at").mkdir()
    (tmp_path / "past").mkdir()
    a = assembly(*sized_copy(tmp_path / "at", "fd_stk2_t", **{key: band}))
    assert set(a.widths[kind[0]]) == {band}
    cell, spice, toml = sized_copy(tmp_path / "past", "fd_stk2_t", **{key: past})
    with pytest.raises(FinedelayError,
                       match=f"{kind} W {past} um exceeds the {kind.upper()} band"):
        assemble.build_layout(cell, spice, toml)


# The two contact levels between the bands, from Assembly.levels: the low contact sits
# M1.b above the NMOS strip (which ends M1.c1 - Cnt.c = -0.02 um past the Activ) or
# Cnt.e above the Activ; the high contact Cnt.a + M1.b above it; the PMOS Activ must then
# be Cnt.a + Cnt.e above the high contact, and its strip (again -0.02 um past the Activ)
# Cnt.a + M1.b above it.
def level_limit():
    """Greatest W n + W p (um) for which both contact levels fit, from the rules."""
    t = row_template.load()
    value = rules.value
    overhang = value("M1_c1") - value("Cnt_c")
    low = rules.snap_up(max(value("Cnt_e"), overhang + value("M1_b")))
    high = low + value("Cnt_a") + value("M1_b")
    above = max(value("Cnt_a") + value("Cnt_e"), value("Cnt_a") + value("M1_b") + overhang)
    return round(t.bands.pmos_y[1] - t.bands.nmos_y[0] - high - above, 3)


def test_level_limit_with_the_kits_rules():
    # 3.195 - 0.59 - (0.16 + 0.34) - 0.32 um
    assert level_limit() == 1.785


# Both splits of the sum, the larger W on either side; each W stays inside its band.
SPLITS = [(0.7, None), (None, 1.12)]


def split(total, fixed):
    wn, wp = fixed
    return (round(total - wp, 3), wp) if wn is None else (wn, round(total - wn, 3))


@pytest.mark.parametrize("fixed", SPLITS)
def test_w_sum_just_inside_the_level_limit_passes(tmp_path, fixed):
    wn, wp = split(level_limit(), fixed)
    a = assembly(*sized_copy(tmp_path, "fd_stk2_t", wn=wn, wp=wp))
    assert a.high > a.low


@pytest.mark.parametrize("fixed", SPLITS)
def test_w_sum_just_past_the_level_limit_fails(tmp_path, fixed):
    wn, wp = split(round(level_limit() + 0.005, 3), fixed)
    cell, spice, toml = sized_copy(tmp_path, "fd_stk2_t", wn=wn, wp=wp)
    with pytest.raises(FinedelayError, match="no room for two contact levels"):
        assemble.build_layout(cell, spice, toml)


@pytest.fixture
def larger_cnt_e(monkeypatch):
    """Cnt.e raised to 0.25 um, so the Cnt.e terms, not the M1.b terms, set both levels."""
    kit_value = rules.value
    monkeypatch.setattr(rules, "value", lambda name: 0.25 if name == "Cnt_e" else kit_value(name))


def test_level_limit_when_cnt_e_sets_it(larger_cnt_e):
    # 3.195 - 0.59 - (0.25 + 0.34) - 0.41 um
    assert level_limit() == 1.605


@pytest.mark.parametrize("fixed", SPLITS)
def test_w_sum_at_the_limit_set_by_cnt_e_passes(tmp_path, larger_cnt_e, fixed):
    wn, wp = split(level_limit(), fixed)
    a = assembly(*sized_copy(tmp_path, "fd_stk2_t", wn=wn, wp=wp))
    assert round(a.pmos_bottom - (a.high + 0.16 + 0.25), 3) >= 0


@pytest.mark.parametrize("fixed", SPLITS)
def test_w_sum_past_the_limit_set_by_cnt_e_fails(tmp_path, larger_cnt_e, fixed):
    wn, wp = split(round(level_limit() + 0.005, 3), fixed)
    with pytest.raises(FinedelayError, match="no room for two contact levels"):
        assembly(*sized_copy(tmp_path, "fd_stk2_t", wn=wn, wp=wp))


# ---------------------------------------------------------------- what the assembler cannot draw

def test_two_high_stack_inverter_builds():
    layout, info = assemble.build_layout(*case("fd_stk2_t"))
    assert layout.cell("fd_stk2_t") is not None and info["sites"] >= 1


def test_w_under_act_a_fails_with_one_line(tmp_path):
    cell, spice, toml = sized_copy(tmp_path, "fd_dly2_1", wn=0.145, source=CELLS)
    with pytest.raises(FinedelayError, match="0.145"):
        assemble.build_layout(cell, spice, toml)


def test_l_under_gat_a_fails_with_one_line(tmp_path):
    cell, spice, toml = sized_copy(tmp_path, "fd_dly2_1", l=0.12, source=CELLS)
    with pytest.raises(FinedelayError, match="0.12"):
        assemble.build_layout(cell, spice, toml)


BUILT = ["fd_chain4_t", "fd_sizes_t", "fd_narrow_t", "fd_bridge_t", "fd_lone_t", "fd_tg1_t",
         "fd_cross_t"]


@pytest.fixture(scope="module", params=["fd_dly2_1"] + BUILT)
def built(request):
    name = request.param
    if name == "fd_dly2_1":
        layout, info = assemble.build_layout(name, CELLS / f"{name}.spice", CELLS / f"{name}.toml")
    else:
        layout, info = drawn_case(name)
    return layout, layout.cell(name), info


def test_each_signal_pin_takes_a_via1_centred_on_a_grid_point(built):
    # V1.a / 2 + V1.c across a pin shape, V1.a / 2 + V1.c1 along it: 0.105 and 0.145 um.
    layout, cell, info = built
    t = row_template.load()
    across, along = tracks.via_reach()
    assert (round(across, 3), round(along, 3)) == (0.105, 0.145)
    metal = region(layout, cell, "Metal1")
    pins = region(layout, cell, "Metal1.pin")
    signals = [name for name in labels(layout, cell) if name not in ("VDD", "VSS")]
    assert signals
    for name in signals:
        label = next(s.text for s in cell.each_shape(layout.find_layer(*layers.gds("Metal1.text")))
                     if s.is_text() and s.text.string == name)
        piece = metal.interacting(db.Region(db.Box(label.x - 1, label.y - 1,
                                                   label.x + 1, label.y + 1)))
        fits = []
        for polygon in (pins & piece).each():
            box = polygon.bbox()
            for x, y in row_template.pin_grid_points((um(box.left), um(box.bottom),
                                                      um(box.right), um(box.top)), t):
                via = db.Box(round((x - across) / DBU), round((y - along) / DBU),
                             round((x + across) / DBU), round((y + along) / DBU))
                if (db.Region(via) - piece).is_empty():
                    fits.append((x, y))
        assert fits, f"pin {name}: no grid point takes a centred Via1"


def test_built_cells_keep_their_pins_on_separate_metal(built):
    layout, cell, _ = built
    metal = list(region(layout, cell, "Metal1").merged().each())
    pieces = set()
    for net, (x, y) in labels(layout, cell).items():
        under = [i for i, polygon in enumerate(metal) if polygon.inside(db.Point(x, y))]
        assert len(under) == 1, f"label {net} is on {len(under)} pieces of Metal1"
        pieces.add(under[0])
    assert len(pieces) == len(labels(layout, cell))


def test_built_cells_have_each_devices_l_and_w(built):
    layout, cell, _ = built
    t = row_template.load()
    name = cell.name
    spice = CELLS / f"{name}.spice" if name == "fd_dly2_1" else case(name)[1]
    gates = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()
    found = sorted(("n" if b.bbox().top * DBU <= t.bands.nmos_y[1] + 1e-9 else "p",
                    um(b.bbox().width()), um(b.bbox().height())) for b in gates.each())
    wanted = sorted(("n" if d.model == "sg13_lv_nmos" else "p", round(d.l, 3), round(d.w, 3))
                    for d in netlist.read(spice).devices)
    assert found == wanted


# ---------------------------------------------------------------- breaks

def activ_spans(layout, cell, band):
    """x spans of the Activ pieces inside a device band, left to right."""
    y0, y1 = (round(v / DBU) for v in band)
    window = db.Region(db.Box(-10**6, y0, 10**6, y1))
    return sorted((um(p.bbox().left), um(p.bbox().right))
                  for p in (region(layout, cell, "Activ") & window).merged().each())


def test_chain4_breaks_once_at_the_same_boundary_in_both_rows():
    a = assembly(*case("fd_chain4_t"))
    assert a.ordering.breaks == 1
    for row in ("n", "p"):
        assert [i for i, joint in enumerate(a.joints[row]) if joint == "b"] == [4]
    layout, _ = drawn_case("fd_chain4_t")
    cell = layout.cell("fd_chain4_t")
    t = row_template.load()
    nmos = activ_spans(layout, cell, t.bands.nmos_y)
    pmos = activ_spans(layout, cell, t.bands.pmos_y)
    assert len(nmos) == len(pmos) == 2
    assert nmos == pmos
    assert nmos[1][0] - nmos[0][1] == pytest.approx(rules.value("Act_b"), abs=1e-6)


def test_a_break_is_counted_once_in_the_cell_width():
    # 2 (Cnt.c + Cnt.a + Cnt.f) + 10 L + 6 Gat.b + 2 (Cnt.a + 2 Cnt.f) + one break of
    # 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b: 0.68 + 1.80 + 1.08 + 0.76 + 0.89 = 5.21 um
    a = assembly(*case("fd_chain4_t"))
    assert a.length == pytest.approx(5.21, abs=1e-6)
    value = rules.value
    joints = a.joints["n"]
    expected = (2 * (value("Cnt_c") + value("Cnt_a") + value("Cnt_f")) + sum(a.lengths)
                + joints.count("u") * value("Gat_b")
                + joints.count("c") * (value("Cnt_a") + 2 * value("Cnt_f"))
                + 2 * (value("Cnt_f") + value("Cnt_a") + value("Cnt_c")) + value("Act_b"))
    assert a.length == pytest.approx(expected, abs=1e-6)
    # with Act.b / 2 on each side, 5.42 um: 12 sites of 0.48 um
    assert assemble.width_sites(*case("fd_chain4_t")[1:]) == 12


def test_a_break_needed_in_one_row_is_drawn_in_both(fixed_order):
    # XPB flipped so that the PMOS row could run on where the NMOS row must break
    fixed_order(["XNB", "XNA", "XNI"], [(0, 1), (0, 0), (0, 0)])
    a = assembly(*case("fd_onerow_t"))

    def shareable(one, two):
        return bool({one.source, one.drain} & {two.source, two.drain})

    # XNA and XNI share no net in any flip; XPA and XPI could share VDD
    assert not shareable(a.nmos[1], a.nmos[2]) and shareable(a.pmos[1], a.pmos[2])
    assert a.ordering.breaks == 1
    assert a.joints["n"][1] == a.joints["p"][1] == "b"
    assert a.frames["n"].gates == a.frames["p"].gates
    both = [(n[0], p[0]) for n, p in zip(a.frames["n"].terminals, a.frames["p"].terminals)
            if n[1] and p[1]]
    assert len(both) == 4 and all(x == y for x, y in both)


def test_one_row_break_case_stops_at_the_net_that_needs_tracks():
    message = refusal("fd_onerow_t")
    assert "net y" in message and "tracks between columns" in message


def test_net_on_both_sides_of_a_break_in_one_row_is_bridged():
    # PMOS D | P1 | c || c | P2 | Y: the two c contacts share one piece of Metal1
    placed, p = placed_by_net("fd_bridge_t")
    assert p["bridges"] == [("p", 1, 2)]
    layout, _ = drawn_case("fd_bridge_t")
    cell = layout.cell("fd_bridge_t")
    t = row_template.load()
    y = round((t.bands.pmos_y[1] - 0.2) / DBU)
    xs = [round(p["terminals"]["p"][i] / DBU) for i in (1, 2)]
    metal = list(region(layout, cell, "Metal1").merged().each())
    under = [{i for i, polygon in enumerate(metal) if polygon.inside(db.Point(x, y))} for x in xs]
    assert under[0] and under[0] == under[1]


# ---------------------------------------------------------------- two contact levels

def placed_by_net(name):
    rec = recipe.read(CASES / f"{name}.toml")
    _, _, p = assemble.prepare(rec, netlist.read(CASES / f"{name}.spice"))
    return {c.task.net: c for c in p["placed"] if c.task.kind != "stub"}, p


def test_tracks_do_not_follow_what_z3_solved_before_in_the_process():
    def choices():
        placed, _ = placed_by_net("fd_chain4_t")
        return {net: (c.level, c.x) for net, c in placed.items()}
    first = choices()
    placed_by_net("fd_stk2_t")
    assert choices() == first


def test_chain4_tracks_that_meet_a_contact_take_the_other_level_or_keep_m1_b():
    placed, _ = placed_by_net("fd_chain4_t")
    # n1's track over stage 1 against A's pad, n3's track against n2's contact at the break
    for one, two in (("n1", "A"), ("n3", "n2")):
        if placed[one].level == placed[two].level:
            gap = min(max(q.x0 - p.x1, p.x0 - q.x1) for p in placed[one].metal
                      for q in placed[two].metal)
            assert gap >= rules.value("M1_b") - 1e-9, f"{one} and {two}"


def test_chain4_n2_reaches_stage_3_under_the_n3_strap():
    placed, p = placed_by_net("fd_chain4_t")
    gates = p["gates"]
    n3 = next(s for s in p["straps"] if s.net == "n3")
    assert gates[4][1] < placed["n2"].x < n3.x0
    (bar,) = placed["n2"].poly
    assert bar.x0 < n3.x0 and bar.x1 >= gates[5][1]


def test_lone_gate_beside_a_strap_takes_its_pad_from_l_015_um(tmp_path):
    # the pad's Metal1 M1.b from the n1 strap and its poly Gat.b from stage 2's first gate
    layout, info = drawn_case("fd_lone_t")
    assert info["sites"] >= 1
    spice = (CASES / "fd_lone_t.spice").read_text().replace("l=0.15u", "l=0.145u")
    (tmp_path / "fd_lone_t.spice").write_text(spice)
    message = refusal("fd_lone_t", spice=tmp_path / "fd_lone_t.spice")
    assert "net A" in message


def test_order_that_would_crowd_a_joint_takes_breaks_instead():
    # In the order of least length, stage 2's contact and A's pad would share one VSS joint
    a, _, p = assemble.prepare(*assemble.read(*case("fd_cross_t")))
    assert a.ordering.unpartnered == 0 and a.ordering.breaks == 3
    assert {c.task.net for c in p["placed"] if c.task.kind == "driven"} == {"n1", "n2", "n3"}


def test_gate_behind_another_strap_is_drawn_with_metal2():
    layout, _ = drawn_case("fd_tg1_t")
    cell = layout.cell("fd_tg1_t")
    _, p = placed_by_net("fd_tg1_t")
    joined = [c for c in p["placed"] if c.task.kind == "metal2"]
    assert [c.task.net for c in joined] == ["GB"]
    assert len(list(region(layout, cell, "Via1").each())) == 2
    assert not region(layout, cell, "Metal2").is_empty()


# ---------------------------------------------------------------- transmission gates

def tg_column(layout, cell):
    """GatPoly pieces of the TG column and the Activ region, for fd_tg1_t."""
    a, _, p = assemble.prepare(*assemble.read(*case("fd_tg1_t")))
    (index,) = [i for i, tg in enumerate(a.tg) if tg]
    gx0, gx1 = p["gates"][index]
    column = db.Region(db.Box(round(gx0 / DBU), 0, round(gx1 / DBU), round(3.78 / DBU)))
    poly = region(layout, cell, "GatPoly").merged()
    return [piece for piece in poly.each() if not (db.Region(piece) & column).is_empty()], a


def test_tg_column_has_its_poly_cut_and_a_contact_on_each_half():
    layout, _ = drawn_case("fd_tg1_t")
    cell = layout.cell("fd_tg1_t")
    pieces, a = tg_column(layout, cell)
    assert len(pieces) == 2
    t = row_template.load()
    activ = region(layout, cell, "Activ")
    cont = region(layout, cell, "Cont")
    halves = sorted(pieces, key=lambda piece: piece.bbox().bottom)
    for piece, band in zip(halves, (t.bands.nmos_y, t.bands.pmos_y)):
        channel = (db.Region(piece) & activ).bbox()
        assert band[0] <= um(channel.bottom) and um(channel.top) <= band[1]
        assert len(list(cont.interacting(db.Region(piece)).each())) == 1
    gap = db.Region(halves[1]).separation_check(db.Region(halves[0]), rule_dbu("Gat_b"))
    assert gap.is_empty(), "the two halves sit closer than Gat.b"


def rule_dbu(name):
    return round(rules.value(name) / DBU)


def test_tg_column_one_step_short_of_its_bay_is_refused(monkeypatch, fixed_order):
    # The order as CP-SAT gives it at the full bay, so that only the bay changes
    fixed_order(["XN2", "XNT", "XN1", "XNG"])
    real = order.bay_offset
    monkeypatch.setattr(order, "bay_offset", lambda length, other: rules.snap(
        real(length, other) - rules.GRID))
    message = refusal("fd_tg1_t")
    assert message.startswith("fd_tg1_t: ") and "no track assignment fits" in message
    assert "G" in message.split("Metal1 of ")[1]


def test_tg_column_at_its_bay_is_drawn(fixed_order):
    fixed_order(["XN2", "XNT", "XN1", "XNG"])
    _, info = assemble.build_layout(*case("fd_tg1_t"))
    assert info["sites"] == drawn_case("fd_tg1_t")[1]["sites"]


@pytest.mark.parametrize("wp, fits", [(0.945, True), (0.95, False)])
def test_tg_contacts_need_room_between_the_bands(tmp_path, wp, fits):
    # low sits Cnt.a + M1.b over the NMOS, top 0.48 um over low, and top's pad needs 0.32 um
    limit = 3.195 - 0.59 - 0.96
    assert 0.7 + 0.945 == pytest.approx(limit)
    copy = sized_copy(tmp_path, "fd_tg1_t", wn=0.7, wp=wp)
    if fits:
        assert "top" in assembly(*copy).level_y
    else:
        with pytest.raises(FinedelayError, match="no room for a TG's two gate contacts"):
            assembly(*copy)


# ---------------------------------------------------------------- Metal1 or Metal2

def mirrored(straps, gates, span, driver, flip):
    """The same row read from the other end, for a case in both orders."""
    if not flip:
        return straps, gates, span, driver

    def turn(x0, x1):
        return (10.0 - x1, 10.0 - x0)
    straps = [assemble.Placed(s.net, *turn(s.x0, s.x1), s.index) for s in straps]
    driver = assemble.Placed(driver.net, *turn(driver.x0, driver.x1), driver.index)
    return straps, [turn(*g) for g in gates], turn(*span), driver


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("foreign_gate, blocked", [((2.5, 2.63), True), ((1.5, 1.63), False)])
def test_a_strap_beyond_the_next_gate_blocks_metal1(flip, foreign_gate, blocked):
    # X's strap at 1.0 um drives a gate at 3.0 um; Y's strap at 2.0 um lies between. The
    # gate's poly may run under Y's strap, but not past the other column's gate.
    driver = assemble.Placed("X", 1.0, 1.16)
    straps = [driver, assemble.Placed("Y", 2.0, 2.16)]
    gates = [foreign_gate, (3.0, 3.13)]
    straps, gates, span, driver = mirrored(straps, gates, (3.0, 3.13), driver, flip)
    assert assemble.blocked(straps, gates, (1, 1), "X", span, driver) is blocked


# ---------------------------------------------------------------- widening for tracks

@pytest.fixture
def tracks_need(monkeypatch):
    """Makes the Metal1 plan fit only from a given number of sites past the least width."""
    def need(extra):
        real_plan, tried = assemble.plan, []

        def plan(a, loose=False):
            if not loose:
                tried.append(a.sites)
            if a.sites < tried[0] + extra:
                raise tracks.Unfit(f"{a.rec.cell}: no track assignment fits the Metal1 of n1")
            return real_plan(a, loose)
        monkeypatch.setattr(assemble, "plan", plan)
        return tried
    return need


def test_tracks_that_fit_at_the_widening_limit_build_there(tracks_need):
    tried = tracks_need(assemble.MAX_EXTRA_SITES)
    a, _, _ = assemble.prepare(*assemble.read(*case("fd_stk2_t")))
    assert a.sites == tried[0] + assemble.MAX_EXTRA_SITES
    assert tried == list(range(tried[0], a.sites + 1))


def test_tracks_that_need_one_site_past_the_limit_fail_naming_cell_and_sites(tracks_need):
    tried = tracks_need(assemble.MAX_EXTRA_SITES + 1)
    message = refusal("fd_stk2_t")
    assert len(tried) == assemble.MAX_EXTRA_SITES + 1
    assert message.startswith("fd_stk2_t: ")
    assert f"in {tried[0]} to {tried[-1]} sites" in message


# ---------------------------------------------------------------- strap for a gate group

@pytest.mark.parametrize("order", [1, -1])
def test_gate_group_takes_the_nearer_of_two_straps(order):
    near, far = assemble.Placed("n1", 1.0, 1.16), assemble.Placed("n1", 3.0, 3.16)
    assert assemble.nearest_strap([near, far][::order], 1.8) is near
    assert assemble.nearest_strap([near, far][::order], 2.4) is far


@pytest.mark.parametrize("order", [1, -1])
def test_two_straps_as_near_give_the_left_one(order):
    left, right = assemble.Placed("n1", 1.0, 1.16), assemble.Placed("n1", 3.0, 3.16)
    assert assemble.nearest_strap([left, right][::order], 2.08) is left


# ---------------------------------------------------------------- sizes per stage

def resized(tmp_path, name, devices, w):
    """A copy of a case with the W of the named devices replaced."""
    spice = CASES / f"{name}.spice"
    lines = []
    for line in spice.read_text().splitlines():
        if line.split()[:1] and line.split()[0] in devices:
            line = re.sub(r"\bw=\S+", f"w={w}u", line)
        lines.append(line)
    (tmp_path / f"{name}.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / f"{name}.toml", tmp_path / f"{name}.toml")
    return name, tmp_path / f"{name}.spice", tmp_path / f"{name}.toml"


def test_each_stage_keeps_its_own_w_and_l():
    a = assembly(*case("fd_sizes_t"))
    sizes = list(zip(a.widths["n"], a.widths["p"], a.lengths))
    stage_1, stage_2 = [(0.3, 0.42, 0.13)] * 3, [(0.5, 0.8, 0.18)] * 2
    assert sizes in (stage_1 + stage_2, stage_2 + stage_1)


@pytest.mark.parametrize("devices", [["XN2A"], ["XN1B"]])
def test_over_wide_device_of_one_stage_fails_naming_it(tmp_path, devices):
    message = refusal("fd_sizes_t", *resized(tmp_path, "fd_sizes_t", devices, 0.745)[1:])
    assert devices[0] in message and "0.745" in message and "NMOS band" in message


def test_w_step_inside_a_stack_takes_the_contacted_pitch_in_both_rows(tmp_path):
    # XN1B and XN1C share an uncontacted joint
    cell, spice, toml = resized(tmp_path, "fd_sizes_t", ["XN1C"], 0.4)
    a = assembly(cell, spice, toml)
    names = [d.name for d in a.nmos]
    joint = min(names.index("XN1B"), names.index("XN1C"))
    assert abs(names.index("XN1B") - names.index("XN1C")) == 1
    assert a.joints["n"][joint] == a.joints["p"][joint] == "w"
    assert a.spaces[joint] == pytest.approx(rules.value("Cnt_a") + 2 * rules.value("Cnt_f"),
                                            abs=1e-6)
    layout, _ = assemble.build_layout(cell, spice, toml)
    assert layout.cell(cell) is not None


# ---------------------------------------------------------------- cell width without drawing

@pytest.mark.parametrize("name", BUILT)
def test_width_sites_is_the_drawn_width(name):
    layout, info = drawn_case(name)
    assert assemble.width_sites(*case(name)[1:]) == info["sites"]
    box = layout.cell(name).bbox_per_layer(layout.find_layer(*layers.gds("prBoundary")))
    assert um(box.width()) == pytest.approx(info["sites"] * 0.48, abs=1e-6)


def test_width_sites_of_fd_dly2_1_is_the_drawn_width(dly2):
    _, _, info = dly2
    assert assemble.width_sites(CELLS / "fd_dly2_1.spice", CELLS / "fd_dly2_1.toml") == \
        info["sites"]


def test_width_sites_fails_on_a_missing_recipe(tmp_path):
    with pytest.raises(FinedelayError, match="missing recipe"):
        assemble.width_sites(CASES / "fd_stk2_t.spice", tmp_path / "fd_stk2_t.toml")
