import math
import re
from pathlib import Path

import pytest
import z3

from finedelay import assemble, rules, tracks
from finedelay.errors import FinedelayError

GRID = (0.48, 0.0, 0.42, 0.0)
ROOT = Path(__file__).resolve().parents[1]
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
        # No space left on Metal1: apart by nothing, which separate() already holds
        return keep(p, q, 0) if p.layer == "Metal1" else keep(p, q, space)

    monkeypatch.setattr(tracks, "apart", poly_only)
    rec, subckt = assemble.read("fd_hold_1", "cells/fd_hold_1.spice", "cells/fd_hold_1.toml")
    a, x0, plan = assemble.prepare(rec, subckt)
    placed, fixed = placed_and_fixed(a, x0, plan)
    closest = min(distance(p, q) for i, p in enumerate(placed) for q in fixed + placed[:i]
                  if p.net != q.net)
    assert rules.GRID - 1e-9 <= closest < rules.value("M1_b") - 1e-9


# ---------------------------------------------------------------- METAL2 JOINS

def metal2_gap(jobs, width=4.8, levels=None):
    """Straps of X at 1.0 um and of Y at 2.0 um through the gap; a gate of X at 3.0 um."""
    shapes = [tracks.Shape("Metal1", "X", (1.0, 0.6, 1.16, 3.1)),
              tracks.Shape("Metal1", "Y", (2.0, 0.6, 2.16, 3.1)),
              tracks.Shape("GatPoly", "X", (3.0, 0.9, 3.13, 2.9))]
    return tracks.Gap("fd_case_t", width, dict(levels or LEVELS), 3.38, (0.0, 0.0), 0.0, GRID,
                      shapes, jobs, floor=0.4, height=3.78)


def gate_over_y():
    return tracks.Task("metal2", "X", gates=(3.0, 3.13), reach=(0.0, 4.6), strap=(1.0, 1.16),
                       strap_y=(0.6, 3.1))


def um_box(piece):
    return (piece.x0, piece.y0, piece.x1, piece.y1)


def test_gate_behind_another_strap_joins_its_strap_in_metal2():
    _, (placed,) = tracks.solve(metal2_gap([gate_over_y()]))
    (segment,), vias = placed.metal2, placed.vias
    via_size = rules.value("V1_a")
    assert len(vias) == 2
    assert all(round(v.x1 - v.x0, 3) == round(v.y1 - v.y0, 3) == via_size for v in vias)
    centres = {round((v.x0 + v.x1) / 2, 3) for v in vias}
    assert centres == {1.08, placed.x}
    # A Via1 on the contact's stub, apart from the landing by V1.b
    assert abs(placed.x - 1.08) >= rules.value("V1_a") + rules.value("V1_b") - 1e-9
    # Mn.c1 past each end Via1, Mn.c across
    ends = sorted(centres)
    assert segment.x0 <= ends[0] - via_size / 2 - rules.value("Mn_c1") + 1e-9
    assert segment.x1 >= ends[1] + via_size / 2 + rules.value("Mn_c1") - 1e-9
    assert round(segment.y1 - segment.y0, 3) >= via_size + 2 * rules.value("Mn_c")
    stub, landing = placed.metal
    # The landing lies on the strap and the stub holds the contact with its endcaps
    assert 0.6 <= landing.y0 and landing.y1 <= 3.1 and landing.x0 <= 1.0 and landing.x1 >= 1.16
    bottom = LEVELS[placed.level]
    assert stub.y0 <= bottom - rules.value("M1_c1") + 1e-9
    assert stub.y1 >= bottom + rules.value("Cnt_a") + rules.value("M1_c1") - 1e-9
    assert placed.endcaps == "y"


def test_metal2_join_keeps_mn_b_from_another_nets_metal2():
    jobs = [gate_over_y(), tracks.Task("join", "Y", strap=(2.0, 2.16), strap_y=(0.6, 3.1),
                                       other=(4.2, 4.36), other_y=(0.6, 3.1))]
    gap = metal2_gap(jobs)
    gap.shapes.append(tracks.Shape("Metal1", "Y", (4.2, 0.6, 4.36, 3.1)))
    _, placed = tracks.solve(gap)
    x_segment = placed[0].metal2[0]
    y_segment = placed[1].metal2[0]
    assert distance(x_segment, y_segment) >= rules.value("Mn_b") - 1e-9


def test_join_of_two_straps_of_one_net():
    job = tracks.Task("join", "X", strap=(1.0, 1.16), strap_y=(0.6, 3.1),
                      other=(4.2, 4.36), other_y=(0.6, 3.1))
    gap = metal2_gap([job])
    gap.shapes.append(tracks.Shape("Metal1", "X", (4.2, 0.6, 4.36, 3.1)))
    _, (placed,) = tracks.solve(gap)
    (segment,) = placed.metal2
    assert segment.x0 < 1.08 and segment.x1 > 4.28
    assert sorted(round((v.x0 + v.x1) / 2, 3) for v in placed.vias) == [1.08, 4.28]


@pytest.mark.parametrize("top, fits", [(3.1, True), (0.6 + 0.285, False)])
def test_landing_must_lie_on_its_strap(top, fits):
    # The landing is 0.29 um tall; a strap 0.285 um tall cannot take it
    job = gate_over_y()
    job.strap_y = (0.6, top)
    if fits:
        tracks.solve(metal2_gap([job]))
    else:
        with pytest.raises(tracks.Unfit):
            tracks.solve(metal2_gap([job]))


# ---------------------------------------------------------------- LOOSE SECOND TRY

def test_narrow_pad_only_in_the_loose_try():
    # A slot of 0.21 um and two spaces takes a Via1 landing but not the 0.26 um pad
    slot = walls(0.675, 1.245)
    with pytest.raises(tracks.Unfit):
        tracks.solve(gap(slot, [input_at()]))
    loose = gap(slot, [input_at()])
    loose.loose, loose.floor = True, 0.4
    _, (placed,) = tracks.solve(loose)
    pad = placed.metal[0]
    assert round(pad.x1 - pad.x0, 3) == round(2 * tracks.via_reach()[0], 3)
    assert placed.endcaps == "y"


# ---------------------------------------------------------------- PIN ACCESS IN THE VIEWS

RECT = re.compile(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;")


def input_pins_and_metal2(text):
    """{input pin: [Metal1 rects]} and the Metal2 obstruction rects of a LEF macro."""
    pins, metal2, pin, layer, direction = {}, [], None, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin, direction = words[1], None
        elif words[:1] == ["DIRECTION"]:
            direction = words[1]
        elif words[:1] == ["OBS"]:
            pin = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = tuple(float(value) for value in RECT.search(line).groups())
            if pin == "OBS" and layer == "Metal2":
                metal2.append(box)
            elif pin not in (None, "OBS") and direction == "INPUT" and layer == "Metal1":
                pins.setdefault(pin, []).append(box)
    return pins, metal2


def channel_open(point, metal2, up):
    """No Metal2 within one space of the landing at point's column, above (up) or below it."""
    x, y = point
    end = rules.value("V1_a") / 2 + rules.value("Mn_c1")
    space = rules.value("Mn_b") - 1e-9
    for x0, y0, x1, y1 in metal2:
        beside = x1 + space <= x - end or x + end + space <= x0
        clear = y1 + space <= y - end if up else y + end + space <= y0
        if not (beside or clear):
            return False
    return True


def pin_points(rects):
    """Pin grid points on a pin's Metal1 with room for a Via1."""
    pitch_x, origin_x, pitch_y, origin_y = (0.48, 0.0, 0.42, 0.0)
    across, along = tracks.via_reach()
    for x0, y0, x1, y1 in rects:
        for column in range(int(x0 / pitch_x) - 1, int(x1 / pitch_x) + 2):
            for row in range(int(y0 / pitch_y) - 1, int(y1 / pitch_y) + 2):
                x, y = origin_x + column * pitch_x, origin_y + row * pitch_y
                slack = 1e-9
                if (x0 <= x - across + slack and x + across <= x1 + slack
                        and y0 <= y - along + slack and y + along <= y1 + slack):
                    yield x, y


@pytest.mark.parametrize("view", sorted((ROOT / "lef").glob("*.lef")), ids=lambda p: p.stem)
def test_every_input_pin_keeps_a_vertical_metal2_channel(view):
    pins, metal2 = input_pins_and_metal2(view.read_text())
    assert pins, f"{view} has no input pin"
    for pin, rects in pins.items():
        assert any(channel_open(point, metal2, up) for point in pin_points(rects)
                   for up in (True, False)), f"{view.stem} {pin}"


@pytest.mark.parametrize("metal2, open_", [
    # Joins above and below the landing leave no channel; one above leaves the way down
    ([(6.6, 2.035, 8.3, 2.235), (5.6, 0.725, 8.7, 0.925)], False),
    ([(6.6, 2.035, 8.3, 2.235)], True),
    # A join one grid step closer than a Metal2 space beside the landing's column blocks it
    ([(7.2 + 0.145 + 0.21 - 0.005, 0.0, 9.0, 3.78)], False),
    ([(7.2 + 0.145 + 0.21, 0.0, 9.0, 3.78)], True),
])
def test_channel_check_on_hand_geometry(metal2, open_):
    point = (7.2, 1.68)
    assert any(channel_open(point, metal2, up) for up in (True, False)) == open_
