"""Shared-diffusion string of sg13_lv_nmos or sg13_lv_pmos gates in one Activ strip.

Left to right: an end contact, then for each gate its GatPoly line and the joint after it.
A joint is 'u' (uncontacted: the next gate at the GatPoly space, Gat.b), 'c' (contacted:
Cnt.f, a contact, Cnt.f) or 'w' (as wide as a contacted joint but without a contact, where
the other row of the same column needs one). The ends are always contacted, Cnt.c inside
the Activ. With L = 0.13 um a contacted joint gives the kit's 0.51 um pitch: L + 2 Cnt.f + Cnt.a.
"""
from dataclasses import dataclass, field

from .. import rules
from .contact_row import draw_contact_row


@dataclass
class StringGeometry:
    """Where a drawn string's parts are, in um."""
    activ: tuple                                  # (x0, y0, x1, y1)
    gates: list = field(default_factory=list)      # (x0, x1) of each gate
    terminals: list = field(default_factory=list)  # x centre of each diffusion terminal, None if uncontacted
    metal: dict = field(default_factory=dict)      # terminal index -> Metal1 strip DBox


def string_length(gate_lengths, joints):
    """Activ length (um) of a string, before drawing."""
    size, to_gate, enc = rules.value("Cnt_a"), rules.value("Cnt_f"), rules.value("Cnt_c")
    contacted = size + 2 * to_gate
    length = 2 * (enc + size + to_gate) + sum(gate_lengths)
    for joint in joints:
        length += rules.value("Gat_b") if joint == "u" else contacted
    return rules.snap(length)


def check_joints(gate_lengths, joints):
    if not gate_lengths:
        raise ValueError("a string needs at least one gate")
    if len(joints) != len(gate_lengths) - 1 or any(j not in "cuw" for j in joints):
        raise ValueError(f"joints {joints!r} do not fit {len(gate_lengths)} gates (use 'c', 'u' or 'w')")
    for length in gate_lengths:
        if length + 1e-9 < rules.value("Gat_a"):
            raise ValueError(f"gate length {length} um is under Gat.a")


def draw_mos_string(shapes, x0, y0, w, gate_lengths, joints, contacts=None):
    """Draws Activ, gates (with the Gat.c endcap) and contact rows; returns StringGeometry.

    contacts: optional terminal index -> (y0, y1) span for that terminal's contacts, for a
    terminal whose Metal1 must stay short; by default contacts fill the Activ height.
    """
    check_joints(gate_lengths, joints)
    if w + 1e-9 < rules.value("Cnt_a") + 2 * rules.value("Cnt_c"):
        raise ValueError(f"W = {w} um is too narrow for a contact (Cnt.a + 2 Cnt.c)")
    size, to_gate, enc = rules.value("Cnt_a"), rules.value("Cnt_f"), rules.value("Cnt_c")
    endcap = rules.value("Gat_c")
    contacts = contacts or {}
    x1 = x0 + string_length(gate_lengths, joints)
    geometry = StringGeometry(activ=(x0, y0, x1, y0 + w))
    shapes.box("Activ", x0, y0, x1, y0 + w)

    def contact_at(index, xc):
        lo, hi = contacts.get(index, (y0 + enc, y0 + w - enc))
        geometry.terminals.append(xc)
        geometry.metal[index] = draw_contact_row(shapes, xc, lo, hi)

    contact_at(0, x0 + enc + size / 2)
    x = x0 + enc + size + to_gate
    for i, length in enumerate(gate_lengths):
        shapes.box("GatPoly", x, y0 - endcap, x + length, y0 + w + endcap)
        geometry.gates.append((rules.snap(x), rules.snap(x + length)))
        x += length
        if i < len(joints):
            if joints[i] == "c":
                contact_at(i + 1, x + to_gate + size / 2)
                x += 2 * to_gate + size
            elif joints[i] == "w":
                geometry.terminals.append(None)
                x += 2 * to_gate + size
            else:
                geometry.terminals.append(None)
                x += rules.value("Gat_b")
    contact_at(len(gate_lengths), x + to_gate + size / 2)
    return geometry
