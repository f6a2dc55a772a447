import math

import pytest
import z3

from finedelay import assemble, rules, tracks
from finedelay.errors import FinedelayError

GRID = (0.48, 0.0, 0.42, 0.0)
LEVELS = {"low": 1.05, "high": 1.39}


def gap(shapes, jobs, width=2.4):
    return tracks.Gap("fd_case_t", width, dict(LEVELS), 3.38, (0.11, 0.11), 0.11, GRID,
                      shapes, jobs)


def walls(left_edge, right_edge):
    """Metal1 of two other nets over both levels, leaving a slot from left_edge to right_edge."""
    return [tracks.Shape("Metal1", "B", (0.0, 0.9, left_edge, 2.9), moves=False),
            tracks.Shape("Metal1", "C", (right_edge, 0.9, 2.4, 2.9), moves=False)]


def input_at(net="A", reach=(0.0, 2.0)):
    # Gates at 0.87 .. 1.07 um in the cell, with the strings' edge at 0.11 um
    return tracks.Task("input", net, gates=(0.76, 0.96), reach=reach)


def distance(p, q):
    dx = max(0.0, q.x0 - p.x1, p.x0 - q.x1)
    dy = max(0.0, q.y0 - p.y1, p.y0 - q.y1)
    return math.hypot(dx, dy)


# ---------------------------------------------------------------- SPACING LIMITS

def test_pad_fits_a_slot_of_exactly_its_width_and_two_spaces():
    # Pad 0.26 um centred on the grid x 0.96 um, M1.b 0.18 um on each side
    _, placed = tracks.solve(gap(walls(0.65, 1.27), [input_at()]))
    (pad,) = placed[0].metal
    assert (pad.x0, pad.x1) == (0.83, 1.09)


def test_slot_one_grid_step_short_of_the_space_is_refused_naming_the_net():
    with pytest.raises(FinedelayError) as error:
        tracks.solve(gap(walls(0.65, 1.265), [input_at()]))
    message = str(error.value)
    assert "\n" not in message and "fd_case_t" in message and "net A" in message


def test_net_that_cannot_fit_is_named_and_the_one_that_fits_is_not():
    jobs = [input_at(), input_at("D", reach=(0.3, 0.3))]
    with pytest.raises(FinedelayError) as error:
        tracks.solve(gap(walls(0.65, 1.27), jobs))
    assert "net D" in str(error.value) and "A" not in str(error.value).split("net ")[1]


def test_resource_limit_reached_fails(monkeypatch):
    monkeypatch.setattr(tracks, "RESOURCE_LIMIT", 1)
    with pytest.raises(FinedelayError) as error:
        tracks.solve(gap(walls(0.65, 1.27), [input_at()]))
    assert "z3 stopped" in str(error.value) and "\n" not in str(error.value)


# ---------------------------------------------------------------- LEAST SPAN

@pytest.mark.parametrize("strap, end", [((0.0, 0.16), "left"), ((1.9, 2.06), "right")])
def test_track_contact_sits_at_the_gate_end_nearer_its_strap(strap, end):
    gates = (0.6, 1.4)
    job = tracks.Task("driven", "n1", gates=gates, reach=(0.0, 2.1), strap=strap)
    shapes = [tracks.Shape("GatPoly", "n1", (0.6, 0.9, 1.4, 2.9))]
    _, placed = tracks.solve(gap(shapes, [job]))
    shift = 0.11
    contact = placed[0].x - shift
    if end == "left":
        assert contact <= gates[0] + 0.16
    else:
        assert contact >= gates[1] - 0.16
    track = placed[0].metal[0]
    assert track.x1 - track.x0 < 1.2


# ---------------------------------------------------------------- CELLS

@pytest.fixture(scope="module")
def hold_cell():
    rec, subckt = assemble.read("fd_hold_1", "cells/fd_hold_1.spice", "cells/fd_hold_1.toml")
    return assemble.prepare(rec, subckt)


def placed_and_fixed(a, x0, plan):
    shapes = [tracks.Shape(s.layer, s.net, s.box) for s in assemble.gap_for(a).shapes]
    fixed = [tracks.Piece(s.net, s.box[0] + x0, s.box[1], s.box[2] + x0, s.box[3])
             for s in shapes if s.layer == "Metal1"]
    placed = [m for p in plan["placed"] for m in p.metal]
    return placed, fixed


def test_cell_metal_keeps_the_metal1_space_between_nets(hold_cell):
    a, x0, plan = hold_cell
    placed, fixed = placed_and_fixed(a, x0, plan)
    space = rules.value("M1_b")
    for i, p in enumerate(placed):
        for q in fixed + placed[:i]:
            if p.net != q.net:
                assert distance(p, q) >= space - 1e-9, (p, q)


def test_without_the_space_nets_still_never_touch(monkeypatch):
    # The z3 fault in a test: only the one-step gap between nets is left.
    keep = tracks.apart

    def poly_only(p, q, space):
        return z3.BoolVal(True) if p.layer == "Metal1" else keep(p, q, space)

    monkeypatch.setattr(tracks, "apart", poly_only)
    rec, subckt = assemble.read("fd_hold_1", "cells/fd_hold_1.spice", "cells/fd_hold_1.toml")
    a, x0, plan = assemble.prepare(rec, subckt)
    placed, fixed = placed_and_fixed(a, x0, plan)
    closest = min(distance(p, q) for i, p in enumerate(placed) for q in fixed + placed[:i]
                  if p.net != q.net)
    assert rules.GRID - 1e-9 <= closest < rules.value("M1_b") - 1e-9
