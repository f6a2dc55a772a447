"""The primitives and their PCells, read back from drawn layouts; lengths are um."""
import klayout.db as db
import pytest

from finedelay import layers, rules
from finedelay import template as row_template
from finedelay.errors import FinedelayError
from finedelay.pcells import library
from finedelay.pcells.contact_row import contact_count, draw_contact_row
from finedelay.pcells.mos_string import draw_mos_string, string_length
from finedelay.pcells.rail import draw_rail
from finedelay.pcells.shapes import Shapes
from finedelay.pcells.tgate import draw_tgate, least_space

DBU = 0.001
L = 0.13


def new_cell(name="t"):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(name)


def region(layout, cell, name):
    """Every shape of a kit layer in cell and below it, as one Region (dbu)."""
    index = layout.find_layer(*layers.gds(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def boxes_um(layout, cell, name):
    """Boxes of a kit layer in um, left to right; every shape must be a box."""
    out = []
    for polygon in region(layout, cell, name).each():
        assert polygon.is_box(), f"{name} shape {polygon} is not a box"
        box = polygon.bbox()
        out.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return sorted(out)


def drawn_string(w, gates, joints):
    layout, cell = new_cell()
    draw_mos_string(Shapes(layout, cell), 0, 0, w, gates, joints)
    return layout, cell


def gate_centres(layout, cell):
    return [round((x0 + x1) / 2, 4) for x0, _, x1, _ in boxes_um(layout, cell, "GatPoly")]


def cont_columns(layout, cell):
    """x centres of the contact columns, left to right."""
    return sorted({round((x0 + x1) / 2, 4) for x0, _, x1, _ in boxes_um(layout, cell, "Cont")})


# ---------------------------------------------------------------- MOS string pitch

def test_contacted_joint_gives_the_kits_051_um_pitch():
    layout, cell = drawn_string(0.42, [L, L], "c")
    left, right = gate_centres(layout, cell)
    assert right - left == pytest.approx(0.51, abs=1e-6)
    # the same pitch from the rules it is made of: L + 2 Cnt.f + Cnt.a
    assert right - left == pytest.approx(
        L + 2 * rules.value("Cnt_f") + rules.value("Cnt_a"), abs=1e-6)


def test_uncontacted_joint_gives_l_plus_gat_b():
    layout, cell = drawn_string(0.42, [L, L], "u")
    left, right = gate_centres(layout, cell)
    assert right - left == pytest.approx(0.31, abs=1e-6)
    assert right - left == pytest.approx(L + rules.value("Gat_b"), abs=1e-6)


def test_w_joint_is_as_wide_as_c_but_has_no_contact():
    c_layout, c_cell = drawn_string(0.42, [L, L], "c")
    w_layout, w_cell = drawn_string(0.42, [L, L], "w")
    assert gate_centres(w_layout, w_cell) == gate_centres(c_layout, c_cell)
    assert boxes_um(w_layout, w_cell, "Activ") == boxes_um(c_layout, c_cell, "Activ")
    # 'c': end, joint, end; 'w': the two ends only, none between the gates
    assert len(cont_columns(c_layout, c_cell)) == 3
    columns = cont_columns(w_layout, w_cell)
    assert len(columns) == 2
    left, right = gate_centres(w_layout, w_cell)
    assert not any(left < x < right for x in columns)
    metal = [(x0 + x1) / 2 for x0, _, x1, _ in boxes_um(w_layout, w_cell, "Metal1")]
    assert not any(left < x < right for x in metal)


@pytest.mark.parametrize("joints", ["", "u", "c", "w", "uu", "cuw", "wcu", "uuccww"])
def test_string_length_is_the_drawn_activ_length(joints):
    gates = [L] * (len(joints) + 1)
    layout, cell = drawn_string(0.42, gates, joints)
    (x0, _, x1, _), = boxes_um(layout, cell, "Activ")
    assert string_length(gates, joints) == pytest.approx(x1 - x0, abs=1e-6)


def test_string_length_with_unequal_gate_lengths():
    gates = [0.13, 0.2, 0.15]
    layout, cell = drawn_string(0.42, gates, "cu")
    (x0, _, x1, _), = boxes_um(layout, cell, "Activ")
    assert string_length(gates, "cu") == pytest.approx(x1 - x0, abs=1e-6)
    widths = [round(b[2] - b[0], 4) for b in boxes_um(layout, cell, "GatPoly")]
    assert widths == gates


def test_string_with_w_under_act_a_fails():
    # Act.a = 0.15 um draws; 0.145 um does not
    layout, cell = new_cell()
    draw_mos_string(Shapes(layout, cell), 0, 0, 0.15, [L], "")
    with pytest.raises((ValueError, FinedelayError), match="under Act.a"):
        draw_mos_string(Shapes(layout, cell), 0, 1, 0.145, [L], "")


# ---------------------------------------------------------------- breaks

def activ_pieces(layout, cell):
    return sorted((p.bbox().left * DBU, p.bbox().right * DBU)
                  for p in region(layout, cell, "Activ").merged().each())


def test_break_ends_and_restarts_the_activ_act_b_apart():
    layout, cell = drawn_string(0.42, [L, L], "b")
    (a0, a1), (b0, b1) = activ_pieces(layout, cell)
    assert b0 - a1 == pytest.approx(rules.value("Act_b"), abs=1e-6)
    # a contact on each side, Cnt.c inside each Activ end and Cnt.f from its gate
    columns = cont_columns(layout, cell)
    assert len(columns) == 4
    half = rules.value("Cnt_a") / 2
    assert a1 - (columns[1] + half) == pytest.approx(rules.value("Cnt_c"), abs=1e-6)
    assert (columns[2] - half) - b0 == pytest.approx(rules.value("Cnt_c"), abs=1e-6)
    left, right = boxes_um(layout, cell, "GatPoly")
    assert (columns[1] - half) - left[2] == pytest.approx(rules.value("Cnt_f"), abs=1e-6)
    assert right[0] - (columns[2] + half) == pytest.approx(rules.value("Cnt_f"), abs=1e-6)


def test_gate_pitch_across_a_break():
    # L + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b = 0.13 + 0.68 + 0.21 um
    layout, cell = drawn_string(0.42, [L, L], "b")
    left, right = gate_centres(layout, cell)
    assert right - left == pytest.approx(1.02, abs=1e-6)
    size, enc, to_gate = (rules.value(n) for n in ("Cnt_a", "Cnt_c", "Cnt_f"))
    assert right - left == pytest.approx(L + 2 * (to_gate + size + enc) + rules.value("Act_b"),
                                         abs=1e-6)


def test_break_length_is_counted_in_string_length():
    gates = [L] * 3
    layout, cell = drawn_string(0.42, gates, "bu")
    pieces = activ_pieces(layout, cell)
    assert len(pieces) == 2
    assert string_length(gates, "bu") == pytest.approx(pieces[1][1] - pieces[0][0], abs=1e-6)


# ---------------------------------------------------------------- W per gate

def test_w_steps_act_c_past_the_wider_gate():
    layout, cell = drawn_string([0.6, 0.3], [L, L], "c")
    gates = boxes_um(layout, cell, "GatPoly")
    activ = region(layout, cell, "Activ").merged()
    (polygon,) = list(activ.each())
    # the Activ is 0.6 um high from the string's start to Act.c past the wide gate, 0.3 after
    wide_edge = gates[0][2]
    probe = db.Region(db.Box(round((wide_edge + rules.value("Act_c") - 0.005) / DBU), 400,
                             round((wide_edge + rules.value("Act_c")) / DBU), 500))
    assert (probe - activ).is_empty()
    probe = db.Region(db.Box(round((wide_edge + rules.value("Act_c")) / DBU), 400,
                             round((wide_edge + rules.value("Act_c") + 0.005) / DBU), 500))
    assert (probe & activ).is_empty()
    # each gate keeps its own W
    heights = sorted(round(b.bbox().height() * DBU, 3) for b in
                     (region(layout, cell, "GatPoly") & activ).each())
    assert heights == [0.3, 0.6]


@pytest.mark.parametrize("order", [[0.6, 0.3], [0.3, 0.6]])
def test_w_step_at_an_uncontacted_joint_fails(order):
    layout, cell = new_cell()
    with pytest.raises(ValueError, match="uncontacted"):
        draw_mos_string(Shapes(layout, cell), 0, 0, order, [L, L], "u")


def test_narrow_gate_widens_its_contacts_gat_d_away():
    # W 0.15 um: each contact sits in a Cnt.a + 2 Cnt.c high Activ pad, Gat.d + Cnt.c from the gate
    layout, cell = drawn_string(0.15, [L, L, L], "cu")
    activ = region(layout, cell, "Activ").merged()
    gates = region(layout, cell, "GatPoly")
    channels = sorted(round(b.bbox().height() * DBU, 3) for b in (gates & activ).each())
    assert channels == [0.15, 0.15, 0.15]
    assert activ.bbox().height() * DBU == pytest.approx(0.30, abs=1e-6)
    pads = activ & db.Region(db.Box(-1000, 150, 10000, 1000))
    assert len(list(pads.each())) == 3
    assert pads.separation_check(gates, round(rules.value("Gat_d") / DBU)).is_empty()
    conts = boxes_um(layout, cell, "Cont")
    gate_boxes = boxes_um(layout, cell, "GatPoly")
    assert conts[1][0] - gate_boxes[0][2] == pytest.approx(
        rules.value("Gat_d") + rules.value("Cnt_c"), abs=1e-6)


@pytest.mark.parametrize("gates, joints", [([L, L], ""), ([L], "c"), ([L, L], "x"), ([], "")])
def test_joints_that_do_not_fit_the_gates_fail(gates, joints):
    layout, cell = new_cell()
    with pytest.raises((ValueError, FinedelayError)):
        draw_mos_string(Shapes(layout, cell), 0, 0, 0.42, gates, joints)
    assert cell.is_empty()


# ---------------------------------------------------------------- contact row

@pytest.mark.parametrize("span, count", [
    (0.155, 0),           # just under Cnt.a
    (0.16, 1),            # exactly Cnt.a
    (0.30 - 2 * 0.07, 1),  # W 0.30 um less both Cnt.c enclosures, with float noise
    (0.495, 1),           # just under 2 Cnt.a + Cnt.b
    (0.50, 2),            # exactly 2 Cnt.a + Cnt.b
])
def test_contact_count_at_and_below_one_and_two_contacts(span, count):
    assert contact_count(span) == count


def test_contact_row_draws_as_many_as_fit_centred():
    layout, cell = new_cell()
    strip = draw_contact_row(Shapes(layout, cell), 0.5, 0.0, 0.52)
    conts = boxes_um(layout, cell, "Cont")
    assert len(conts) == 2
    assert all(round(x1 - x0, 4) == 0.16 and round(y1 - y0, 4) == 0.16 for x0, y0, x1, y1 in conts)
    assert conts[1][1] - conts[0][3] == pytest.approx(rules.value("Cnt_b"), abs=1e-6)
    # centred on the span: 0.01 um left over on each side
    assert conts[0][1] == pytest.approx(0.01, abs=1e-6)
    assert strip.bottom == pytest.approx(conts[0][1] - rules.value("M1_c1"), abs=1e-6)
    assert strip.top == pytest.approx(conts[1][3] + rules.value("M1_c1"), abs=1e-6)


def test_contact_row_raises_when_no_contact_fits():
    layout, cell = new_cell()
    with pytest.raises((ValueError, FinedelayError), match="no contact fits"):
        draw_contact_row(Shapes(layout, cell), 0.5, 0.0, 0.155)
    assert cell.is_empty()


# ---------------------------------------------------------------- rail

def test_rail_with_a_wrong_name_fails():
    layout, cell = new_cell()
    with pytest.raises((ValueError, FinedelayError), match="VSS or VDD"):
        draw_rail(Shapes(layout, cell), row_template.load(), 1.44, "VCC")
    assert cell.is_empty()


# ---------------------------------------------------------------- the PCell library

def test_library_registers_once():
    lib = library.register()
    assert db.Library.library_by_name(library.LIBRARY_NAME) is not None
    assert library.register() is lib


@pytest.mark.parametrize("widths", [[0.15, 0.3], [0.3, 0.15], [0.15, 0.6], [0.6, 0.15]])
def test_narrow_gate_beside_a_wider_one_keeps_gat_d_at_the_contact(widths):
    layout, cell = drawn_string(widths, [L, L], "c")
    activ = region(layout, cell, "Activ").merged()
    narrow = widths.index(0.15)
    gx0, _, gx1, _ = boxes_um(layout, cell, "GatPoly")[narrow]
    reach = rules.value("Gat_d") - 0.001
    # no Activ above the narrow channel within Gat.d of the narrow gate's poly
    zone = db.Region(db.Box(round((gx0 - reach) / DBU), round(0.15 / DBU) + 1,
                            round((gx1 + reach) / DBU), 10**4))
    assert (activ & zone).is_empty()


@pytest.mark.parametrize("w, joints, widths", [
    (0.42, "cuw", ""), (0.3, "uc", ""), (0.74, "", ""), (0.42, "cbu", ""),
    (0.3, "cbc", "0.3,0.6,0.6,0.15"),
])
def test_mos_string_pcell_matches_draw_mos_string(w, joints, widths):
    library.register()
    layout = db.Layout()
    layout.dbu = DBU
    variant = layout.create_cell("mos_string", library.LIBRARY_NAME,
                                 {"w": w, "l": L, "joints": joints, "widths": widths})
    assert variant is not None
    drawn = layout.create_cell("drawn")
    ws = [float(v) for v in widths.split(",")] if widths else w
    draw_mos_string(Shapes(layout, drawn), 0, 0, ws, [L] * (len(joints) + 1), joints)
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        ours, theirs = region(layout, variant, name), region(layout, drawn, name)
        assert not ours.is_empty(), f"PCell drew no {name}"
        assert (ours ^ theirs).is_empty(), f"{name} differs between PCell and draw_mos_string"


@pytest.mark.parametrize("which", ["VSS", "VDD"])
@pytest.mark.parametrize("sites", [1, 4])
def test_rail_pcell_tie_contacts_on_the_048_um_raster(which, sites):
    library.register()
    t = row_template.load()
    layout = db.Layout()
    layout.dbu = DBU
    rail = layout.create_cell("rail", library.LIBRARY_NAME, {"which": which, "sites": sites})
    conts = boxes_um(layout, rail, "Cont")
    centres = [round((x0 + x1) / 2, 4) for x0, _, x1, _ in conts]
    assert centres == [round(0.24 + 0.48 * k, 4) for k in range(sites)]
    rail_y = t.rails.vss_y if which == "VSS" else t.rails.vdd_y
    assert all(round((y0 + y1) / 2, 4) == rail_y for _, y0, _, y1 in conts)
    (m0, _, m1, _), = boxes_um(layout, rail, "Metal1")
    assert (m0, m1) == (0, pytest.approx(sites * 0.48, abs=1e-6))


# ---------------------------------------------------------------- PCells against the rule table

def rule(name):
    """A rule of the table in dbu."""
    return round(rules.value(name) / DBU)


def placed_pcell(name, parameters):
    """A PCell of the library 'finedelay' placed by name and parameters, as a user would."""
    library.register()
    layout = db.Layout()
    layout.dbu = DBU
    variant = layout.create_cell(name, library.LIBRARY_NAME, parameters)
    assert variant is not None, f"no PCell {name} in the library"
    return layout, variant


def assert_contacts_meet_the_rules(layout, cell):
    """Cont size and space, Activ enclosure of Cont on Activ, Metal1 enclosure of every Cont."""
    cont, activ = region(layout, cell, "Cont"), region(layout, cell, "Activ").merged()
    metal = region(layout, cell, "Metal1").merged()
    assert not cont.is_empty()
    for polygon in cont.each():
        box = polygon.bbox()
        assert polygon.is_box() and (box.width(), box.height()) == (rule("Cnt_a"),) * 2, box
    assert cont.space_check(rule("Cnt_b")).is_empty(), "Cnt.b"
    # A Cont half on Activ is clipped at the Activ edge, where the enclosure is 0.
    assert activ.enclosing_check(cont & activ, rule("Cnt_c")).is_empty(), "Cnt.c"
    assert (cont - metal).is_empty(), "M1.c"
    endcap = rule("M1_c1")
    for polygon in cont.each():
        box = polygon.bbox()
        # M1.c1 on one pair of opposite sides
        along_y = db.Region(box.enlarged(0, endcap)) - metal
        along_x = db.Region(box.enlarged(endcap, 0)) - metal
        assert along_y.is_empty() or along_x.is_empty(), f"M1.c1 at {box}"


def assert_gates_meet_the_rules(layout, cell):
    """Gate length and end caps, Cont on Activ and Activ to GatPoly, Activ past each gate."""
    poly, activ = region(layout, cell, "GatPoly").merged(), region(layout, cell, "Activ").merged()
    cont = region(layout, cell, "Cont")
    assert poly.width_check(rule("Gat_a")).is_empty(), "Gat.a"
    assert (cont & activ).separation_check(poly, rule("Cnt_f")).is_empty(), "Cnt.f"
    assert poly.separation_check(activ, rule("Gat_d")).is_empty(), "Gat.d"
    left, right = activ.bbox().left, activ.bbox().right
    channels = poly & activ
    assert not channels.is_empty()
    for polygon in channels.each():
        channel = polygon.bbox()
        # GatPoly covers the whole channel width for Gat.c past both Activ edges
        endcaps = db.Region(channel.enlarged(0, rule("Gat_c")))
        assert (endcaps - poly).is_empty(), f"Gat.c at {channel}"
        assert channel.left - left >= rule("Act_c"), f"Act.c left of {channel}"
        assert right - channel.right >= rule("Act_c"), f"Act.c right of {channel}"


def test_every_registered_pcell_has_a_rule_table_case():
    names = set(library.register().layout().pcell_names())
    assert names == {"mos_string", "contact_row", "rail", "tgate"}


@pytest.mark.parametrize("h", [0.3, 0.74, 1.1])
def test_contact_row_pcell_is_the_least_activ_around_its_contacts(h):
    layout, cell = placed_pcell("contact_row", {"h": h})
    assert_contacts_meet_the_rules(layout, cell)
    enc, size = rule("Cnt_c"), rule("Cnt_a")
    (activ,) = [polygon.bbox() for polygon in region(layout, cell, "Activ").each()]
    assert (activ.left, activ.bottom, activ.right, activ.top) == (0, 0, size + 2 * enc,
                                                                  round(h / DBU))
    for polygon in region(layout, cell, "Cont").each():
        box = polygon.bbox()
        assert (box.left - activ.left, activ.right - box.right) == (enc, enc)
    assert len(list(region(layout, cell, "Cont").each())) == contact_count(h - 2 * rules.value("Cnt_c"))


@pytest.mark.parametrize("w, joints, widths", [
    (0.42, "cuw", ""), (0.15, "c", ""), (0.3, "cbc", "0.3,0.6,0.6,0.15")])
def test_mos_string_pcell_meets_the_rule_table(w, joints, widths):
    layout, cell = placed_pcell("mos_string", {"w": w, "l": L, "joints": joints,
                                               "widths": widths})
    assert_contacts_meet_the_rules(layout, cell)
    assert_gates_meet_the_rules(layout, cell)
    assert region(layout, cell, "Activ").merged().width_check(rule("Act_a")).is_empty(), "Act.a"


@pytest.mark.parametrize("which", ["VSS", "VDD"])
def test_rail_pcell_meets_the_rule_table(which):
    layout, cell = placed_pcell("rail", {"which": which, "sites": 3})
    assert_contacts_meet_the_rules(layout, cell)
    metal = region(layout, cell, "Metal1")
    assert metal.width_check(rule("M1_a")).is_empty(), "M1.a"
    if which == "VSS":
        psd, activ = region(layout, cell, "pSD"), region(layout, cell, "Activ")
        assert psd.enclosing_check(activ, rule("pSD_c1")).is_empty(), "pSD.c1"


# ---------------------------------------------------------------- TRANSMISSION GATE

SIDE, STACKED = least_space("side"), least_space("stacked")

# each arrangement on each bay side, a long narrow pair, a wide pair in a taller gap
TGATE_CASES = [
    {},
    {"bay": "left"},
    {"space": STACKED},
    {"space": STACKED, "bay": "left"},
    {"w_n": 0.15, "w_p": 0.15, "l": 0.5},
    {"w_n": 0.74, "w_p": 1.12, "l": 0.2, "bay": "left", "space": 0.85},
]


def tgate_parts(layout, cell):
    """The rows' Activ (nmos, pmos), the two GatPoly halves (nmos, pmos) and Metal1 by role."""
    activ = sorted(region(layout, cell, "Activ").merged().each(), key=lambda p: p.bbox().bottom)
    assert len(activ) == 2, "one Activ per row"
    nmos, pmos = (db.Region(polygon) for polygon in activ)
    poly = region(layout, cell, "GatPoly").merged()
    halves = sorted(poly.each(), key=lambda p: p.bbox().bottom)
    assert len(halves) == 2, "the GatPoly is cut into two halves"
    cont = region(layout, cell, "Cont")
    gate_contacts = cont & poly
    metal = region(layout, cell, "Metal1").merged()
    return {
        "activ": (nmos, pmos),
        "halves": tuple(db.Region(polygon) for polygon in halves),
        "gate_contacts": gate_contacts,
        "pads": metal.interacting(gate_contacts),
        "strips": metal.interacting(cont & (nmos + pmos)),
    }


def straps(parts):
    """Each terminal strip run through the gap to the other row, as the assembler straps it."""
    nmos, pmos = parts["activ"]
    bottom, top = nmos.bbox().bottom, pmos.bbox().top
    return db.Region([db.Box(p.bbox().left, bottom, p.bbox().right, top)
                      for p in parts["strips"].each()])


@pytest.mark.parametrize("parameters", TGATE_CASES)
def test_tgate_pcell_meets_the_rule_table(parameters):
    layout, cell = placed_pcell("tgate", parameters)
    assert_contacts_meet_the_rules(layout, cell)
    assert_gates_meet_the_rules(layout, cell)
    assert region(layout, cell, "Activ").merged().width_check(rule("Act_a")).is_empty(), "Act.a"
    assert region(layout, cell, "Metal1").merged().width_check(rule("M1_a")).is_empty(), "M1.a"
    assert region(layout, cell, "GatPoly").merged().space_check(rule("Gat_b")).is_empty(), "Gat.b"


@pytest.mark.parametrize("parameters", TGATE_CASES)
def test_tgate_gates_cross_their_own_activ_only(parameters):
    layout, cell = placed_pcell("tgate", parameters)
    parts = tgate_parts(layout, cell)
    (nmos, pmos), (n_half, p_half) = parts["activ"], parts["halves"]
    assert not (n_half & nmos).is_empty() and (n_half & pmos).is_empty()
    assert not (p_half & pmos).is_empty() and (p_half & nmos).is_empty()
    assert n_half.separation_check(p_half, rule("Gat_b")).is_empty(), "Gat.b across the cut"


@pytest.mark.parametrize("parameters", TGATE_CASES)
def test_tgate_gate_contacts_sit_at_cnt_e_inside_cnt_d(parameters):
    layout, cell = placed_pcell("tgate", parameters)
    parts = tgate_parts(layout, cell)
    nmos, pmos = parts["activ"]
    activ = nmos + pmos
    contacts = list(parts["gate_contacts"].each())
    assert len(contacts) == 2
    for half in parts["halves"]:
        (contact,) = list((parts["gate_contacts"] & half).each())
        own = db.Region(contact)
        assert own.separation_check(activ, rule("Cnt_e")).is_empty(), "Cnt.e"
        # at the rule distance, not further
        assert not own.separation_check(activ, rule("Cnt_e") + 1).is_empty()
        assert half.enclosing_check(own, rule("Cnt_d")).is_empty(), "Cnt.d"
    n_contact = (parts["gate_contacts"] & parts["halves"][0]).bbox()
    p_contact = (parts["gate_contacts"] & parts["halves"][1]).bbox()
    assert n_contact.bottom - nmos.bbox().top == rule("Cnt_e")
    assert pmos.bbox().bottom - p_contact.top == rule("Cnt_e")


@pytest.mark.parametrize("parameters", TGATE_CASES)
def test_tgate_pads_keep_m1_b_from_each_other_and_the_straps(parameters):
    layout, cell = placed_pcell("tgate", parameters)
    parts = tgate_parts(layout, cell)
    pads = parts["pads"]
    assert len(list(pads.each())) == 2
    assert pads.space_check(rule("M1_b")).is_empty(), "M1.b between the pads"
    assert pads.separation_check(parts["strips"], rule("M1_b")).is_empty(), "M1.b to the strips"
    assert pads.separation_check(straps(parts), rule("M1_b")).is_empty(), "M1.b to the straps"


@pytest.mark.parametrize("bay", ["right", "left"])
@pytest.mark.parametrize("space", [SIDE, STACKED])
def test_tgate_bay_is_as_wide_as_the_pads_need(bay, space):
    layout, cell = new_cell()
    g = draw_tgate(Shapes(layout, cell), 0, 0, 0.42, 0.64, L, bay, space)
    near, far = (g.nmos.metal[0], g.nmos.metal[1]) if bay == "right" else \
        (g.nmos.metal[1], g.nmos.metal[0])
    pads = sorted(g.pads.values(), key=lambda b: abs(b.center().x - near.center().x))
    # the nearer pad M1.b past the near strip, the bay strip M1.b past the other pad
    gap_near = pads[0].left - near.right if bay == "right" else near.left - pads[0].right
    gap_far = far.left - pads[1].right if bay == "right" else pads[1].left - far.right
    assert gap_near == pytest.approx(rules.value("M1_b"), abs=1e-6)
    assert gap_far == pytest.approx(rules.value("M1_b"), abs=1e-6)
    (gate,) = g.nmos.gates
    near_offset = gate[0] - near.right if bay == "right" else near.left - gate[1]
    assert near_offset == pytest.approx(rules.value("Cnt_f"), abs=1e-6)
    assert g.pmos.gates == g.nmos.gates
    assert g.pmos.terminals == g.nmos.terminals


@pytest.mark.parametrize("bay", ["right", "left"])
def test_tgate_bay_sides_mirror_each_other(bay):
    other = "left" if bay == "right" else "right"
    layout, cell = placed_pcell("tgate", {"bay": bay})
    mirror = layout.create_cell("mirror")
    g = draw_tgate(Shapes(layout, mirror), 0, 0, 0.42, 0.64, L, other)
    flip = db.Trans(db.Trans.M90, round(g.width / DBU), 0)
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        ours, theirs = region(layout, cell, name), region(layout, mirror, name).transformed(flip)
        assert (ours ^ theirs).is_empty(), f"{name} of bay {bay} is not the mirror of bay {other}"


def test_tgate_space_picks_side_by_side_under_stacked_and_stacked_at_it():
    layout, cell = new_cell()
    side = draw_tgate(Shapes(layout, cell), 0, 0, 0.42, 0.64, L, "right", STACKED - 0.005)
    stacked = draw_tgate(Shapes(layout, cell), 5, 0, 0.42, 0.64, L, "right", STACKED)
    assert (side.arrangement, stacked.arrangement) == ("side", "stacked")
    gat_b = rules.value("Gat_b")
    # pmos pad Gat.b beside the nmos pad
    assert side.polys["p"].left - side.polys["n"].right == pytest.approx(gat_b, abs=1e-6)
    # pmos pad Gat.b above the nmos pad, in a narrower bay
    assert stacked.contacts["p"][0] == pytest.approx(stacked.contacts["n"][0], abs=1e-6)
    assert stacked.polys["p"].bottom - stacked.polys["n"].top == pytest.approx(gat_b, abs=1e-6)
    assert stacked.offsets[1] < side.offsets[1]
    assert stacked.width < side.width


def test_tgate_default_space_is_the_least_side_by_side():
    layout, cell = placed_pcell("tgate", {})
    nmos, pmos = tgate_parts(layout, cell)["activ"]
    assert (pmos.bbox().bottom - nmos.bbox().top) * DBU == pytest.approx(SIDE, abs=1e-6)
    assert SIDE < STACKED


@pytest.mark.parametrize("space, arrangement", [
    (SIDE, "side"), (STACKED - 0.005, "side"), (STACKED, "stacked")])
def test_tgate_draws_at_each_space_limit(space, arrangement):
    layout, cell = new_cell()
    g = draw_tgate(Shapes(layout, cell), 0, 0, 0.42, 0.64, L, "right", space)
    assert g.arrangement == arrangement
    assert g.pmos.activ[1] - g.nmos.activ[3] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("parameters, message", [
    ({"space": SIDE - 0.005}, "row space"),
    ({"w_n": 0.145}, "nmos W .* under Act.a"),
    ({"w_p": 0.145}, "pmos W .* under Act.a"),
    ({"l": 0.125}, "under Gat.a"),
    ({"bay": "top"}, "bay must be"),
])
def test_tgate_refuses_what_the_rules_cannot_fit(parameters, message):
    arguments = {"w_n": 0.42, "w_p": 0.64, "l": L, "bay": "right", "space": SIDE} | parameters
    layout, cell = new_cell()
    with pytest.raises(ValueError, match=message) as refused:
        draw_tgate(Shapes(layout, cell), 0, 0, **arguments)
    assert "\n" not in str(refused.value)
    assert cell.is_empty()


@pytest.mark.parametrize("parameters", [{"w_n": 0.15}, {"w_p": 0.15}, {"l": 0.13}])
def test_tgate_draws_at_the_w_and_l_limits(parameters):
    layout, cell = placed_pcell("tgate", parameters)
    assert_gates_meet_the_rules(layout, cell)
    channels = sorted(round(p.bbox().height() * DBU, 3) for p in
                      (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).each())
    expected = sorted((parameters.get("w_n", 0.42), parameters.get("w_p", 0.64)))
    assert channels == expected


def test_tgate_pcell_with_a_refused_parameter_draws_nothing():
    layout, cell = placed_pcell("tgate", {"space": SIDE - 0.005})
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert region(layout, cell, name).is_empty()
