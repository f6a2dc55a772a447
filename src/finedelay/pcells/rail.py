"""Supply rail: a Metal1 rail on the row edge with its tie strip under it."""
from .. import rules


def draw_rail(shapes, template, width, which):
    """which is 'VSS' or 'VDD'; width is the cell width in um.

    VSS ties the substrate through a ptap1 strip under pSD, VDD the row's NWell through an
    ntap1 strip. Tie contacts sit on the template's 0.48 um raster, so that abutted cells'
    contacts line up.
    """
    t = template
    if which == "VSS":
        yc, tie_y = t.rails.vss_y, t.ties.ptap_activ_y
    elif which == "VDD":
        yc, tie_y = t.rails.vdd_y, t.ties.ntap_activ_y
    else:
        raise ValueError(f"rail must be VSS or VDD, not {which!r}")
    half = t.rails.width / 2
    rail = shapes.box("Metal1", 0, yc - half, width, yc + half)
    shapes.box("Activ", 0, tie_y[0], width, tie_y[1])
    if which == "VSS":
        shapes.box("pSD", -t.psd.x_ext, t.psd.tie_y[0], width + t.psd.x_ext, t.psd.tie_y[1])
    size = t.ties.cont_size
    x = t.ties.cont_x0
    while x + size / 2 <= width - t.ties.cont_x0 + size / 2 + 1e-9:
        shapes.box("Cont", x - size / 2, yc - size / 2, x + size / 2, yc + size / 2)
        x = rules.snap(x + t.ties.cont_pitch)
    return rail
