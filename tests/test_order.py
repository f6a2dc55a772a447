"""Column order by CP-SAT, checked against brute force; lengths are um."""
from itertools import permutations
from pathlib import Path

import pytest

from finedelay import assemble, netlist, order, rules
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).parent / "cases" / "order"

# Cases that fail before any order is chosen
REFUSED = {"garbled", "no_partner"}

# Listed misses of the proof by case name, each with its reason
MISSES = {}


def read(name):
    return netlist.read(CASES / f"{name}.spice")


def refusal(call, *args, **kwargs):
    """The one-line message of a call that must fail."""
    with pytest.raises(FinedelayError) as caught:
        call(*args, **kwargs)
    message = str(caught.value)
    assert message and "\n" not in message
    return message


def measured(subckt, names):
    """(length, unpartnered nets) of columns in the order of their nmos names, best flips."""
    problem = order.Problem(subckt)
    by_name = {column.nmos.name: column for column in problem.columns}
    columns = [by_name[name] for name in names]
    _, flips = order.best_flips(problem, columns)
    steps, _, alone, _ = problem.evaluate(columns, flips)
    return round(steps * rules.GRID, 3), alone


# ---------------------------------------------------------------- COLUMNS

def test_stack_devices_pair_by_their_place_in_the_stack():
    problem = order.Problem(read("stack3"))
    pairs = {(column.nmos.name, column.pmos.name) for column in problem.columns}
    assert pairs == {("XN1A", "XP1A"), ("XN1B", "XP1B"), ("XN1C", "XP1C")}
    ordering = order.solve(read("stack3"))
    assert ordering.breaks == 0
    assert ordering.nmos in (["XN1A", "XN1B", "XN1C"], ["XN1C", "XN1B", "XN1A"])
    assert ordering.pmos == [name.replace("XN", "XP") for name in ordering.nmos]


# ---------------------------------------------------------------- EQUAL AND UNEQUAL WIDTHS

@pytest.mark.parametrize("names", [("equal_width", "equal_width_reversed"),
                                   ("unequal_width", "unequal_width_reversed")])
def test_fewest_unpartnered_nets_then_least_length_in_both_listings(names):
    # Every order with its best flips, ranked as the objective ranks them
    results = []
    for name in names:
        subckt = read(name)
        gates = [column.nmos.name for column in order.Problem(subckt).columns]
        ranked = sorted((measured(subckt, list(names_in_order))[::-1]
                         for names_in_order in permutations(gates)))
        ordering = order.solve(subckt)
        assert (ordering.unpartnered, ordering.length) == ranked[0]
        # Some order is narrower or has fewer unpartnered nets than another
        assert ranked[0] != ranked[-1]
        results.append(ranked[0])
    assert results[0] == results[1]


# ---------------------------------------------------------------- BREAKS

def test_one_break_is_counted_once_for_both_rows():
    ordering = order.solve(read("one_break"))
    assert ordering.breaks == 1

    # Hand sum of the pitches
    value = rules.value
    end = value("Cnt_c") + value("Cnt_a") + value("Cnt_f")
    uncontacted = value("Gat_b")
    contacted = value("Cnt_f") + value("Cnt_a") + value("Cnt_f")
    broken = 2 * (value("Cnt_f") + value("Cnt_a") + value("Cnt_c")) + value("Act_b")
    gates = 0.13 + 0.13 + 0.15 + 0.18
    expected = 2 * end + gates + uncontacted + contacted + broken
    assert ordering.length == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------- TRANSMISSION GATES

def test_tg_devices_form_one_column_of_their_own_in_either_listing():
    for name in ("tg_latch", "tg_latch_reversed"):
        problem = order.Problem(read(name))
        tgs = [(column.nmos.name, column.pmos.name) for column in problem.columns if column.tg]
        assert tgs == [("XNT", "XPT")]
        assert len(problem.columns) == 5


def test_tg_bay_offset_against_a_hand_sum():
    # Two Via1 landings side by side with M1.b around each, less the gate and the far offset
    value = rules.value
    stub = value("V1_a") + 2 * value("V1_c")
    hand = 3 * value("M1_b") + 2 * stub - 0.13 - value("Cnt_f")
    assert hand == pytest.approx(0.72)
    problem = order.Problem(read("tg_latch"))
    (tg,) = [column for column in problem.columns if column.tg]
    own = value("Cnt_f")
    assert problem.offsets(tg, (0, 0, 0)) == (pytest.approx(hand), own)
    assert problem.offsets(tg, (0, 0, 1)) == (own, pytest.approx(hand))
    assert hand > own


@pytest.mark.parametrize("side", [0, 1])
def test_tg_bay_is_charged_on_its_side_only(side):
    problem = order.Problem(read("tg_latch"))
    by_name = {column.nmos.name: column for column in problem.columns}
    tg, inverter = by_name["XNT"], by_name["XND"]
    bay = order.bay_offset(0.13, rules.value("Cnt_f"))
    contacted = rules.value("Cnt_f") + rules.value("Cnt_a") + rules.value("Cnt_f")
    # TG on the left of the D inverter, sharing DN: its right side faces the joint
    state = (0, 1, side)
    steps, _ = problem.joint_cost(tg, state, inverter, (1, 1))
    assert problem.kind(tg, state, inverter, (1, 1)) == "c"
    extra = bay - rules.value("Cnt_f") if side == 1 else 0
    assert steps * rules.GRID == pytest.approx(contacted + extra)
    end_steps, _ = problem.end_cost(tg, state, 0)
    end_extra = bay - rules.value("Cnt_f") if side == 0 else 0
    end = rules.value("Cnt_c") + rules.value("Cnt_a") + rules.value("Cnt_f")
    assert end_steps * rules.GRID == pytest.approx(end + end_extra)


def test_tg_latch_listed_in_both_orders_gives_one_width_by_both_methods():
    lengths = set()
    for name in ("tg_latch", "tg_latch_reversed"):
        solved, enumerated = order.solve(read(name)), order.brute_force(read(name))
        assert solved.length == enumerated.length
        lengths.add(solved.length)
    assert len(lengths) == 1


def strapped_twice(ordering):
    """Signal nets that the order puts on two or more terminals apart, with no joint between."""
    problem = ordering.problem
    columns, flips = ordering.columns, ordering.flips
    where = {}
    terminals = [(0, problem.end_terminal(columns[0], flips[0], 0))]
    for i in range(len(columns) - 1):
        terminals += [(i + 1, t) for t in problem.terminals(columns[i], flips[i],
                                                              columns[i + 1], flips[i + 1])]
    terminals.append((len(columns), problem.end_terminal(columns[-1], flips[-1], 1)))
    for boundary, terminal in terminals:
        for net in set(terminal) - set(problem.supplies):
            where.setdefault(net, set()).add(boundary)
    return sorted(net for net, boundaries in where.items() if len(boundaries) > 1)


def test_order_keeps_each_net_on_one_terminal_at_a_shorter_bay(monkeypatch):
    real = order.bay_offset
    monkeypatch.setattr(order, "bay_offset", lambda length, other: rules.snap(
        real(length, other) - rules.GRID))
    subckt = netlist.read(ROOT / "tests" / "cases" / "assemble" / "fd_tg1_t.spice")
    assert strapped_twice(order.solve(subckt)) == []


def test_fd_tg1_t_keeps_each_net_on_one_terminal_at_its_bay():
    subckt = netlist.read(ROOT / "tests" / "cases" / "assemble" / "fd_tg1_t.spice")
    assert strapped_twice(order.solve(subckt)) == []


# ---------------------------------------------------------------- CROWDED JOINTS

def test_supply_joint_between_two_outward_straps_is_crowded():
    problem = order.Problem(read("crowded_pair"))
    by_name = {column.nmos.name: column for column in problem.columns}
    one, two = by_name["XN1"], by_name["XN2"]
    # Y1 | XN1 | VSS | XN2 | Y2: each gate has only the VSS joint for its contact
    outward = ((1, 1), (0, 0))
    assert problem.kind(one, outward[0], two, outward[1]) == "c"
    assert problem.crowded(one, outward[0], two, outward[1], "c")
    assert problem.joint_cost(one, outward[0], two, outward[1])[1] == 1
    # VSS | XN1 | Y1 Y2 | XN2 | VSS: a break, each gate free on its supply side
    inward = ((0, 0), (1, 1))
    assert problem.kind(one, inward[0], two, inward[1]) == "b"
    assert not problem.crowded(one, inward[0], two, inward[1], "b")


def test_order_pays_width_to_leave_no_joint_crowded():
    for method in (order.solve, order.brute_force):
        ordering = method(read("crowded_pair"))
        assert ordering.unpartnered == 0 and ordering.breaks == 1


@pytest.mark.parametrize("name", ["crowded_pair", "tg_latch", "chain3", "nand2"])
def test_cp_sat_takes_the_mirror_image_that_brute_force_takes(name):
    problem = order.Problem(read(name))
    index = {column: k for k, column in enumerate(problem.columns)}
    ordering = order.solve(read(name))
    assert index[ordering.columns[0]] < index[ordering.columns[-1]]


# ---------------------------------------------------------------- REFUSALS

def test_garbled_line_fails_naming_its_file_and_line():
    message = refusal(netlist.read, CASES / "garbled.spice")
    assert "garbled.spice:3:" in message


@pytest.mark.parametrize("method", [order.solve, order.brute_force], ids=["cp-sat", "brute"])
def test_device_without_a_partner_column_fails_naming_it(method):
    message = refusal(method, read("no_partner"))
    assert message.startswith("no_partner:") and "XNK" in message and "partner" in message


def test_cp_sat_at_a_tiny_limit_fails():
    message = refusal(order.solve, read("chain5"), limit=1e-6)
    assert message.startswith("chain5:") and "limit" in message


def test_cp_sat_limit_just_under_its_own_work_fails_and_just_over_passes():
    # One worker and a fixed seed repeat the same search, so the work count is exact
    subckt = read("chain5")
    work = order.solve(subckt).stats["deterministic_time"]
    assert order.solve(subckt, limit=1.01 * work).stats["status"] == "OPTIMAL"
    message = refusal(order.solve, subckt, limit=0.99 * work)
    assert message.startswith("chain5:") and "limit" in message


@pytest.mark.parametrize("limit", [1, 2])
def test_brute_force_past_its_limit_fails(limit):
    message = refusal(order.brute_force, read("chain3"), limit=limit)
    assert message.startswith("chain3:") and f"limit of {limit} orders" in message


def test_brute_force_at_its_limit_passes():
    assert order.brute_force(read("chain3"), limit=3).stats["orders"] == 3


# ---------------------------------------------------------------- CP-SAT AGAINST BRUTE FORCE

def small_cells():
    return [path for path in sorted(CELLS.glob("*.spice"))
            if len(netlist.read(path).devices) <= 10]


def proof_cases():
    cases = [path for path in sorted(CASES.glob("*.spice")) if path.stem not in REFUSED]
    params = []
    for path in small_cells() + cases:
        marks = []
        if path.stem in MISSES:
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[path.stem])]
        params.append(pytest.param(path, id=path.stem, marks=marks))
    return params


def test_proof_covers_the_small_cells():
    assert {"fd_dly2_1", "fd_hold_1"} <= {path.stem for path in small_cells()}


@pytest.mark.parametrize("path", proof_cases())
def test_cp_sat_order_is_as_narrow_as_brute_force(path):
    if path.stem in MISSES:
        print(f"listed miss {path.stem}: {MISSES[path.stem]}")
    subckt = netlist.read(path)
    problem = order.Problem(subckt)
    solved = order.solve(subckt)
    enumerated = order.brute_force(subckt)
    assert solved.stats["status"] == "OPTIMAL"
    assert solved.length == enumerated.length
    assert problem.objective(solved.columns, solved.flips) == \
        problem.objective(enumerated.columns, enumerated.flips)


# ---------------------------------------------------------------- FD_DLY4_1

def test_dly4_is_proved_optimal_at_its_committed_width(monkeypatch):
    # Solve once, inside the assembler
    solved = []
    solve = order.solve

    def recorded(*args, **kwargs):
        solved.append(solve(*args, **kwargs))
        return solved[-1]

    monkeypatch.setattr(order, "solve", recorded)
    assert len(netlist.read(CELLS / "fd_dly4_1.spice").devices) == 26
    assert assemble.width_sites(CELLS / "fd_dly4_1.spice", CELLS / "fd_dly4_1.toml") == 17
    assert [ordering.stats["status"] for ordering in solved] == ["OPTIMAL"]
