"""Shared-diffusion string of sg13_lv_nmos or sg13_lv_pmos gates in Activ."""
from dataclasses import dataclass, field

from .. import rules
from .contact_row import draw_contact_row

# Joints between gates: 'u' uncontacted at the GatPoly space (Gat.b); 'c' contacted
# (Cnt.f, Cont, Cnt.f, the kit's 0.51 um pitch at L = 0.13 um); 'w' as wide as 'c' with no
# contact, where the other row needs one; 'b' a diffusion break, where the Activ ends after a
# contact and a new one starts with a contact Act.b further on. W may step only at 'c', 'w'
# or 'b'. A gate narrower than a contact gets Activ widened around each of its contacts.
JOINTS = "ucwb"


@dataclass
class StringGeometry:
    """Where a drawn string's parts are, in um."""
    activ: tuple                                  # (x0, y0, x1, y1) bounding box
    gates: list = field(default_factory=list)      # (x0, x1) of each gate
    terminals: list = field(default_factory=list)  # x centre of each diffusion terminal, None if uncontacted
    metal: dict = field(default_factory=dict)      # terminal index -> Metal1 strip DBox


@dataclass
class Frame:
    """x positions of a string relative to its left Activ edge, in um."""
    length: float
    gates: list          # (x0, x1) of each gate
    terminals: list      # (x centre, contacted, Activ height under the contact) per terminal
    activ: list          # (x0, x1, height) pieces, height from the Activ's fixed edge


def contact_height():
    """The narrowest Activ that holds a contact."""
    return rules.value("Cnt_a") + 2 * rules.value("Cnt_c")


def contact_offset(w):
    """Gate edge to contact edge beside a gate of width w."""
    if w + 1e-9 >= contact_height():
        return rules.value("Cnt_f")
    # Activ is widened around the contact; its side must keep Gat.d from this gate's poly.
    return max(rules.value("Cnt_f"), rules.value("Gat_d") + rules.value("Cnt_c"))


def bay_offset(length, other):
    """Gate-to-contact offset on a TG's bay side, for a gate of this length.

    The bay holds the gate contacts of the TG's two halves side by side, each under a
    vertical Metal1 stub as wide as a Via1 landing, so that each may lead up or down
    whatever the other does. The stubs keep M1.b from each other and from the contact
    strips on both sides of the gate; other is the offset on the far side.
    """
    stub = rules.value("V1_a") + 2 * rules.value("V1_c")
    need = 3 * rules.value("M1_b") + 2 * stub - length - other
    return rules.snap_up(max(need, rules.value("Cnt_f")))


def offsets_for(widths):
    """(left, right) contact offset of each gate from its own W."""
    return [(contact_offset(w), contact_offset(w)) for w in widths]


def joint_space(joint, left, right, w_left, w_right):
    """Gate-to-gate space of one joint; left and right are the contact offsets beside it."""
    size, enc = rules.value("Cnt_a"), rules.value("Cnt_c")
    if joint == "u":
        return rules.value("Gat_b")
    if joint == "b":
        return rules.snap(left + right + 2 * (size + enc) + rules.value("Act_b"))
    space = left + size + right
    if abs(w_left - w_right) > 1e-9:
        # The wider side steps down Act.c past its gate and Gat.d before the narrower gate.
        space = max(space, rules.value("Act_c") + rules.value("Gat_d"))
    return rules.snap(space)


def _widths(w, count):
    if isinstance(w, (int, float)):
        return [float(w)] * count
    widths = [float(v) for v in w]
    if len(widths) != count:
        raise ValueError(f"{len(widths)} widths do not fit {count} gates")
    return widths


def check_joints(gate_lengths, joints, widths=None):
    if not gate_lengths:
        raise ValueError("a string needs at least one gate")
    if len(joints) != len(gate_lengths) - 1 or any(j not in JOINTS for j in joints):
        raise ValueError(f"joints {joints!r} do not fit {len(gate_lengths)} gates "
                         "(use 'c', 'u', 'w' or 'b')")
    for length in gate_lengths:
        if length + 1e-9 < rules.value("Gat_a"):
            raise ValueError(f"gate length {length} um is under Gat.a")
    widths = widths or []
    for w in widths:
        if w + 1e-9 < rules.value("Act_a"):
            raise ValueError(f"W = {w} um is under Act.a")
    for i, joint in enumerate(joints):
        if widths and joint == "u" and abs(widths[i] - widths[i + 1]) > 1e-9:
            raise ValueError(f"W steps from {widths[i]} to {widths[i + 1]} um at an uncontacted "
                             "joint; W may change only at a contacted, wide or broken joint")


def frame(gate_lengths, joints, widths, offsets=None, spaces=None):
    """Positions of a string before drawing.

    offsets: (left, right) contact offset per gate, at least each gate's own; spaces: the
    gate-to-gate space per joint, at least its natural one. Two rows given the same offsets
    and spaces put their gates and contacts at the same x.
    """
    check_joints(gate_lengths, joints, widths)
    size, enc = rules.value("Cnt_a"), rules.value("Cnt_c")
    high = contact_height()
    own = offsets_for(widths)
    offsets = [(max(a[0], b[0]), max(a[1], b[1])) for a, b in zip(own, offsets or own)]
    gates, terminals, activ = [], [], []

    def end_piece(x_contact, gate_w):
        # Activ around one end contact, widened if the gate is narrower than a contact.
        activ.append((x_contact - enc, x_contact + size + enc, max(gate_w, high)))

    x = rules.snap(enc + size + offsets[0][0])
    end_piece(enc, widths[0])
    terminals.append((enc + size / 2, True, max(widths[0], high)))
    activ.append((0, x, widths[0]))
    for i, length in enumerate(gate_lengths):
        gates.append((rules.snap(x), rules.snap(x + length)))
        activ.append((x, x + length, widths[i]))
        x = rules.snap(x + length)
        if i == len(joints):
            break
        joint = joints[i]
        w_left, w_right = widths[i], widths[i + 1]
        natural = joint_space(joint, offsets[i][1], offsets[i + 1][0], w_left, w_right)
        space = max(natural, spaces[i]) if spaces else natural
        right_gate = rules.snap(x + space)
        if joint == "u":
            activ.append((x, right_gate, w_left))
            terminals.append((None, False, w_left))
        elif joint == "b":
            left_contact = rules.snap(x + offsets[i][1])
            right_contact = rules.snap(right_gate - offsets[i + 1][0] - size)
            activ.append((x, left_contact + size + enc, w_left))
            end_piece(left_contact, w_left)
            activ.append((right_contact - enc, right_gate, w_right))
            end_piece(right_contact, w_right)
            terminals.append((left_contact + size / 2, True, max(w_left, high)))
            terminals.append((right_contact + size / 2, True, max(w_right, high)))
        else:
            narrow = min(w_left, w_right)
            activ.append((x, right_gate, narrow))
            step = rules.value("Act_c")
            if w_left > w_right + 1e-9:
                activ.append((x, x + step, w_left))
            elif w_right > w_left + 1e-9:
                activ.append((right_gate - step, right_gate, w_right))
            # Each side keeps its own offset; only the slack of a wider space is shared.
            centre = rules.snap(x + offsets[i][1] + (space - natural) / 2 + size / 2)
            contacted = joint == "c"
            if contacted and narrow + 1e-9 < high:
                activ.append((centre - size / 2 - enc, centre + size / 2 + enc, high))
            terminals.append((centre if contacted else None, contacted, max(narrow, high)))
        x = right_gate
    last = rules.snap(x + offsets[-1][1])
    activ.append((x, last + size + enc, widths[-1]))
    end_piece(last, widths[-1])
    terminals.append((last + size / 2, True, max(widths[-1], high)))
    return Frame(rules.snap(last + size + enc), gates, terminals, activ)


def string_length(gate_lengths, joints, widths=None, offsets=None, spaces=None):
    """Activ length (um) of a string, before drawing."""
    widths = widths or [contact_height()] * len(gate_lengths)
    return frame(gate_lengths, joints, widths, offsets, spaces).length


def draw_mos_string(shapes, x0, y0, w, gate_lengths, joints, contacts=None, grow="up",
                    offsets=None, spaces=None):
    """Draws Activ, gates (with the Gat.c endcap) and contact rows; returns StringGeometry.

    w: one W for every gate, or a W per gate. grow: 'up' keeps the Activ's bottom at y0,
    'down' its top. contacts: optional terminal index -> (y0, y1) span for that terminal's
    contacts, for a terminal whose Metal1 must stay short; by default contacts fill the
    Activ under them. offsets, spaces: as for frame().
    """
    if grow not in ("up", "down"):
        raise ValueError(f"grow must be 'up' or 'down', not {grow!r}")
    widths = _widths(w, len(gate_lengths))
    f = frame(gate_lengths, joints, widths, offsets, spaces)
    sign = 1 if grow == "up" else -1

    def span(height):
        return sorted((y0, y0 + sign * height))

    enc = rules.value("Cnt_c")
    endcap = rules.value("Gat_c")
    contacts = contacts or {}
    pieces = []
    for a, b, height in f.activ:
        lo, hi = span(height)
        pieces.append((x0 + a, lo, x0 + b, hi))
    shapes.merged("Activ", pieces)
    bottom = min(p[1] for p in pieces)
    top = max(p[3] for p in pieces)
    geometry = StringGeometry(activ=(x0, bottom, x0 + f.length, top))
    for i, (gx0, gx1) in enumerate(f.gates):
        lo, hi = span(widths[i])
        shapes.box("GatPoly", x0 + gx0, lo - endcap, x0 + gx1, hi + endcap)
        geometry.gates.append((rules.snap(x0 + gx0), rules.snap(x0 + gx1)))
    for index, (xc, contacted, height) in enumerate(f.terminals):
        if not contacted:
            geometry.terminals.append(None)
            continue
        xc = rules.snap(x0 + xc)
        lo, hi = span(height)
        lo, hi = contacts.get(index, (lo + enc, hi - enc))
        geometry.terminals.append(xc)
        geometry.metal[index] = draw_contact_row(shapes, xc, lo, hi)
    return geometry
