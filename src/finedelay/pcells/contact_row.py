"""Contact row: a column of Cont under a Metal1 strip, on Activ or on GatPoly.

Contacts are Cnt.a squares at the Cnt.b space. The Metal1 strip is as wide as a contact
(M1.c is 0 um) and overhangs the end contacts by the M1.c1 endcap, so the row is as narrow
as the rules allow and neighbouring columns can sit at the contacted gate pitch.
"""
from .. import rules


def contact_count(span):
    """How many contacts fit along a span (um) that already excludes the enclosures."""
    size, space = rules.value("Cnt_a"), rules.value("Cnt_b")
    if span + 1e-9 < size:
        return 0
    return int((span - size + 1e-9) // (size + space)) + 1


def draw_contact_row(shapes, xc, y0, y1, count=None):
    """Contacts centred on x = xc and on the span [y0, y1]; returns the Metal1 strip (DBox)."""
    size, space = rules.value("Cnt_a"), rules.value("Cnt_b")
    fit = contact_count(y1 - y0)
    if fit == 0:
        raise ValueError(f"no contact fits in y [{y0:.3f}, {y1:.3f}] um")
    count = fit if count is None else max(1, min(count, fit))
    used = count * size + (count - 1) * space
    start = rules.snap(y0 + (y1 - y0 - used) / 2)
    half = size / 2
    for i in range(count):
        yc = start + i * (size + space)
        shapes.box("Cont", xc - half, yc, xc + half, yc + size)
    endcap = rules.value("M1_c1")
    return shapes.box("Metal1", xc - half, start - endcap, xc + half, start + used + endcap)


def draw_poly_contact(shapes, xc, yc):
    """One Cont on a GatPoly pad (Cnt.d enclosure) with a Metal1 pad (M1.c1 endcaps in x).

    Returns (poly pad, metal pad) as DBoxes; the metal pad is the contact widened by the
    endcap on the left and right, so that its top and bottom stay at the contact's edges.
    """
    size = rules.value("Cnt_a")
    half = size / 2
    enc = rules.value("Cnt_d")
    endcap = rules.value("M1_c1")
    shapes.box("Cont", xc - half, yc - half, xc + half, yc + half)
    poly = shapes.box("GatPoly", xc - half - enc, yc - half - enc, xc + half + enc, yc + half + enc)
    metal = shapes.box("Metal1", xc - half - endcap, yc - half, xc + half + endcap, yc + half)
    return poly, metal
