"""Contact row: a column of Cont under a Metal1 strip, on Activ or on GatPoly."""
from .. import rules


def contact_count(span):
    """How many contacts fit along a span (um) that already excludes the enclosures."""
    size, space = rules.value("Cnt_a"), rules.value("Cnt_b")
    if span + 1e-9 < size:
        return 0
    return int((span - size + 1e-9) // (size + space)) + 1


def strip_span(y0, y1, count=None):
    """(first contact's bottom, contact count, strip bottom, strip top) for a row on [y0, y1].

    The strip is as wide as a contact (M1.c is 0 um) and overhangs the end contacts by the
    M1.c1 endcap, so that neighbouring columns can sit at the contacted gate pitch.
    """
    size, space = rules.value("Cnt_a"), rules.value("Cnt_b")
    fit = contact_count(y1 - y0)
    if fit == 0:
        raise ValueError(f"no contact fits in y [{y0:.3f}, {y1:.3f}] um")
    count = fit if count is None else max(1, min(count, fit))
    used = count * size + (count - 1) * space
    start = rules.snap(y0 + (y1 - y0 - used) / 2)
    endcap = rules.value("M1_c1")
    return start, count, rules.snap(start - endcap), rules.snap(start + used + endcap)


def draw_contact_row(shapes, xc, y0, y1, count=None):
    """Contacts centred on x = xc and on the span [y0, y1]; returns the Metal1 strip (DBox)."""
    size, space = rules.value("Cnt_a"), rules.value("Cnt_b")
    start, count, bottom, top = strip_span(y0, y1, count)
    half = size / 2
    for i in range(count):
        yc = start + i * (size + space)
        shapes.box("Cont", xc - half, yc, xc + half, yc + size)
    return shapes.box("Metal1", xc - half, bottom, xc + half, top)


def draw_poly_contact(shapes, xc, yc, endcaps="x"):
    """One Cont on a GatPoly pad (Cnt.d enclosure) with a Metal1 pad.

    endcaps 'x' widens the Metal1 by the M1.c1 endcap left and right, so that its top and
    bottom stay at the contact's edges; 'y' widens it up and down instead, for a pad that a
    track reaches from one side where another net's Metal1 is close on the other.
    Returns (poly pad, metal pad) as DBoxes.
    """
    size = rules.value("Cnt_a")
    half = size / 2
    enc = rules.value("Cnt_d")
    endcap = rules.value("M1_c1")
    if endcaps not in ("x", "y"):
        raise ValueError(f"endcaps must be 'x' or 'y', not {endcaps!r}")
    along_x, along_y = (endcap, 0) if endcaps == "x" else (0, endcap)
    shapes.box("Cont", xc - half, yc - half, xc + half, yc + half)
    poly = shapes.box("GatPoly", xc - half - enc, yc - half - enc, xc + half + enc, yc + half + enc)
    metal = shapes.box("Metal1", xc - half - along_x, yc - half - along_y,
                       xc + half + along_x, yc + half + along_y)
    return poly, metal
