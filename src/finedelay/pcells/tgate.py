"""Transmission gate: an sg13_lv_nmos under an sg13_lv_pmos, both terminals shared, gates apart."""
from dataclasses import dataclass, field

from .. import rules
from .contact_row import draw_poly_contact
from .mos_string import StringGeometry, contact_height, contact_offset, draw_mos_string

BAYS = ("left", "right")

# Both gate contacts sit in the gap between the rows. 'side' puts the pmos one beside the nmos
# one, deeper into the bay. 'stacked' puts it above the nmos one, for a taller gap and a
# narrower bay.
ARRANGEMENTS = ("side", "stacked")


@dataclass
class TgateGeometry:
    """Where a drawn transmission gate's parts are, in um."""
    nmos: StringGeometry
    pmos: StringGeometry
    bay: str
    arrangement: str
    space: float                                # nmos Activ top to pmos Activ bottom
    offsets: tuple                              # (left, right) gate-to-contact offset
    width: float                                # Activ length of the column
    contacts: dict = field(default_factory=dict)  # 'n', 'p' -> (x, y) centre of the gate contact
    polys: dict = field(default_factory=dict)     # 'n', 'p' -> GatPoly pad DBox
    pads: dict = field(default_factory=dict)      # 'n', 'p' -> Metal1 pad DBox


# ---------------------------------------------------------------- SIZES FROM THE RULES

def contact_reach():
    """Activ edge to the Cont of a gate contact in the gap."""
    return max(rules.value("Cnt_e"), rules.value("Gat_d") + rules.value("Cnt_d"))


def bar_depth():
    """How far the poly bar from a gate to its pad reaches into the gap from its own Activ."""
    reach = contact_reach() - rules.value("Cnt_d")
    return max(rules.value("Gat_c"), reach + rules.value("Gat_a"))


def half_depth():
    """How far a gate's poly with its pad reaches into the gap from its own Activ."""
    pad_top = contact_reach() + rules.value("Cnt_a") + rules.value("Cnt_d")
    return max(bar_depth(), pad_top)


def least_space(arrangement="side"):
    """The least Activ-to-Activ space between the rows (um) that holds both gate contacts."""
    if arrangement not in ARRANGEMENTS:
        raise ValueError(f"arrangement must be one of {ARRANGEMENTS}, not {arrangement!r}")
    gat_b, m1_b = rules.value("Gat_b"), rules.value("M1_b")
    size = rules.value("Cnt_a")
    if arrangement == "side":
        # The pmos bar runs over the nmos pad on its way into the bay.
        space = max(half_depth() + gat_b + bar_depth(), 2 * contact_reach() + size)
    else:
        metal = contact_reach() + size + rules.value("M1_c1")
        space = max(2 * half_depth() + gat_b, 2 * metal + m1_b)
    return rules.snap_up(space)


def arrangement_for(space):
    """The narrowest arrangement that a row space holds; ValueError if none does."""
    if space + 1e-9 >= least_space("stacked"):
        return "stacked"
    if space + 1e-9 >= least_space("side"):
        return "side"
    raise ValueError(f"row space {space} um is under the {least_space('side')} um that the two "
                     "gate contacts need (Cnt.e, Gat.b)")


def contact_shift(arrangement):
    """Inner edge of the nmos gate Cont to inner edge of the pmos one, into the bay (um)."""
    if arrangement == "stacked":
        return 0.0
    size, enc = rules.value("Cnt_a"), rules.value("Cnt_d")
    return rules.snap_up(size + max(2 * enc + rules.value("Gat_b"), rules.value("M1_b")))


def column_offsets(w_n, w_p, l, arrangement):
    """(near, bay) gate-to-contact offsets of the column (um).

    The nmos pad starts M1.b past the near strip, and the bay strip M1.b past the outer pad.
    """
    near = max(contact_offset(w_n), contact_offset(w_p))
    m1_b, size = rules.value("M1_b"), rules.value("Cnt_a")
    outer_pad = m1_b - near - l + contact_shift(arrangement) + size
    return near, rules.snap_up(max(near, outer_pad + m1_b))


def check_parameters(w_n, w_p, l, bay, space):
    """ValueError with one line for a parameter that the rules cannot draw."""
    if bay not in BAYS:
        raise ValueError(f"bay must be 'left' or 'right', not {bay!r}")
    for name, w in (("nmos", w_n), ("pmos", w_p)):
        if w + 1e-9 < rules.value("Act_a"):
            raise ValueError(f"{name} W = {w} um is under Act.a ({rules.value('Act_a')} um)")
    if l + 1e-9 < rules.value("Gat_a"):
        raise ValueError(f"L = {l} um is under Gat.a ({rules.value('Gat_a')} um)")
    arrangement_for(space)


# ---------------------------------------------------------------- DRAWING

def _draw_half(shapes, gate, edge, inward, xc, yc):
    """One gate's contact in the gap, tied to its gate by a column and a bar of GatPoly.

    edge is the y of the gate's own Activ edge facing the gap; inward is +1 for the nmos
    (the gap is above it) and -1 for the pmos.
    """
    enc = rules.value("Cnt_d")
    poly, metal = draw_poly_contact(shapes, xc, yc, endcaps="y")

    # bar along the pad's own-Activ side
    near = edge + inward * (contact_reach() - enc)
    far = near + inward * rules.value("Gat_a")
    shapes.box("GatPoly", min(gate[0], poly.left), near, max(gate[1], poly.right), far)

    # gate column out to the bar
    shapes.box("GatPoly", gate[0], edge, gate[1], edge + inward * bar_depth())
    return poly, metal


def draw_tgate(shapes, x0, y0, w_n, w_p, l, bay="right", space=None):
    """Draws the nmos row at y0, the pmos row space above it and both gate contacts.

    x0 is the column's left Activ edge, y0 the nmos Activ's bottom. space defaults to the
    least the rules allow; a space that also holds the stacked contacts gets the narrower
    stacked bay. Returns TgateGeometry.
    """
    space = least_space("side") if space is None else space
    check_parameters(w_n, w_p, l, bay, space)
    space = rules.snap_up(space)
    arrangement = arrangement_for(space)
    near, far = column_offsets(w_n, w_p, l, arrangement)
    pair = (far, near) if bay == "left" else (near, far)

    # rows, their straight channel edges facing the gap
    gap_bottom = rules.snap(y0 + max(w_n, contact_height()))
    gap_top = rules.snap(gap_bottom + space)
    nmos = draw_mos_string(shapes, x0, gap_bottom, w_n, [l], "", grow="down", offsets=[pair])
    pmos = draw_mos_string(shapes, x0, gap_top, w_p, [l], "", grow="up", offsets=[pair])
    geometry = TgateGeometry(nmos, pmos, bay, arrangement, space, pair,
                             rules.snap(nmos.activ[2] - nmos.activ[0]))

    # gate contacts, measured from the strip on the near side
    sign = 1 if bay == "right" else -1
    strip = nmos.metal[0] if bay == "right" else nmos.metal[1]
    strip_edge = strip.right if bay == "right" else strip.left
    size, reach = rules.value("Cnt_a"), contact_reach()
    x_n = rules.snap(strip_edge + sign * (rules.value("M1_b") + size / 2))
    x_p = rules.snap(x_n + sign * contact_shift(arrangement))
    y_n = rules.snap(gap_bottom + reach + size / 2)
    y_p = rules.snap(gap_top - reach - size / 2)
    for key, row, edge, inward, xc, yc in (("n", nmos, gap_bottom, 1, x_n, y_n),
                                           ("p", pmos, gap_top, -1, x_p, y_p)):
        poly, metal = _draw_half(shapes, row.gates[0], edge, inward, xc, yc)
        geometry.contacts[key] = (xc, yc)
        geometry.polys[key] = poly
        geometry.pads[key] = metal
    return geometry
