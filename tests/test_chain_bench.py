"""The fd_dfftgk_1 chain: its counting, its zero-slack period and the chain bench, without ngspice."""
from pathlib import Path

import pytest

from finedelay.char import zero_slack

from chain_testing import (DELAY, PERIOD, VDD, bench, chain, count, environment, failures, one_line_failure, plan,
                           run, transition, waveform)

CASES = Path(__file__).parent / "cases" / "chain_bench"
SKEW_CASES = Path(__file__).parent / "cases" / "skew_bench"

chain_bench, SCRIPT = bench("chain_bench")

SLOW = (1.08, 125.0)


# COUNTING

def test_ideal_chain_checks_every_flop_at_every_edge_after_start_up():
    result = count()
    assert result.checked == chain.STAGES * chain.CHECKED_CYCLES
    assert result.failed == 0
    assert result.worst_margin_s == pytest.approx(PERIOD - DELAY, abs=1e-13)


def test_non_capture_is_a_failed_write():
    edge, _ = transition(3)
    result = count({(3, edge): []})
    assert failures(result) == [(3, edge)]
    assert (result.not_captured, result.late) == (1, 0)


def test_capture_later_than_the_period_is_a_failed_write():
    edge, bit = transition(2)
    result = count({(2, edge): [(PERIOD + 10e-12, bit)]})
    assert failures(result) == [(2, edge)]
    assert (result.late, result.not_captured) == (1, 0)
    assert result.worst_margin_s == pytest.approx(-10e-12, abs=1e-13)


def test_capture_just_inside_the_period_is_on_time():
    edge, bit = transition(2)
    result = count({(2, edge): [(PERIOD - 10e-12, bit)]})
    assert result.failed == 0
    assert result.worst_margin_s == pytest.approx(10e-12, abs=1e-13)


def test_glitch_is_not_taken_for_the_capture():
    edge, bit = transition(1)
    result = count({(1, edge): [(100e-12, bit), (150e-12, 1 - bit), (350e-12, bit)]})
    assert result.failed == 0
    assert result.worst_margin_s == pytest.approx(PERIOD - 350e-12, abs=1e-13)


@pytest.mark.parametrize("captures", [(120e-12, 380e-12), (380e-12, 120e-12)])
def test_worst_margin_is_the_later_capture_in_either_order(captures):
    edge, bit = transition(4)
    later, _ = transition(4, edge + 2)
    special = {(4, edge): [(captures[0], bit)], (4, later): [(captures[1], plan().expected(4, later))]}
    assert count(special).worst_margin_s == pytest.approx(PERIOD - 380e-12, abs=1e-13)
    writes = [chain.Write(1, 1, 1, margin_s=PERIOD - capture) for capture in captures]
    assert chain.Result(writes).worst_margin_s == pytest.approx(PERIOD - 380e-12)


def test_start_up_cycles_are_skipped_and_the_next_is_checked():
    schedule = plan()
    last_skipped = chain.START_UP_CYCLES
    wrong = 1 - schedule.expected(1, last_skipped)
    assert count({(1, last_skipped): [(DELAY, wrong)]}).failed == 0
    first_checked = last_skipped + 1
    wrong = 1 - schedule.expected(1, first_checked)
    assert failures(count({(1, first_checked): [(DELAY, wrong)]})) == [(1, first_checked)]


def test_missing_clock_edges_fail():
    columns = waveform()
    columns["v(clk)"] = [0.0] * len(columns["time"])
    with pytest.raises(chain.BenchError, match="rising edges are not where"):
        chain.count(columns, plan(), VDD)


# FIGURES

def test_ideal_chain_has_no_wrong_capture_over_at_least_32_cycles():
    lines = chain_bench.figures(count())
    figures = dict(line.split(" = ") for line in lines)
    assert figures["wrong_captures"] == "0"
    assert int(figures["cycles_checked"]) >= 32


def test_flop_that_keeps_the_old_bit_is_a_wrong_capture():
    # Flop 3 misses its setup and keeps the bit it held, as late data from flop 2 would make it
    edge, bit = transition(3)
    result = count({(3, edge): [(DELAY, 1 - bit)]})
    assert "wrong_captures = 1" in chain_bench.figures(result)


# ZERO-SLACK PERIOD

# Hand sums for the cases at CLK 0.0966 ns into the 1.2 fF D pin. Clock-to-Q and transition lie
# 0.05 of the way from 1 to 5 fF, and setup 0.287 of the way from 0.0186 to 0.0966 ns.
RISE_SUM = 320.5 + (100 + 40 * 0.0324 / 0.078)
FALL_SUM = {"flop_rise_worse.lib": 390.5 + (20 + 30 * 0.0224 / 0.078),
            "flop_fall_worse.lib": 390.5 + (80 + 22.3 * 0.0224 / 0.078)}


@pytest.mark.parametrize("case, worse, period", [
    ("flop_rise_worse.lib", "rise", 438),
    ("flop_fall_worse.lib", "fall", 477),
])
def test_period_is_the_worse_sum_of_clock_to_q_and_setup(case, worse, period):
    found = chain.zero_slack_period(CASES / case, *SLOW)
    assert [direction.sum_ps for direction in found.directions] == pytest.approx([RISE_SUM, FALL_SUM[case]])
    assert found.worse.name == worse
    assert found.ps == period


def test_clock_to_q_drives_the_d_pin_and_setup_takes_its_transition():
    found = chain.zero_slack_period(CASES / "flop_rise_worse.lib", *SLOW)
    assert found.d_capacitance_pf == pytest.approx(0.0012)
    assert [direction.clock_to_q_ns for direction in found.directions] == pytest.approx([0.3205, 0.3905])
    assert [direction.transition_ns for direction in found.directions] == pytest.approx([0.051, 0.041])


def test_sum_on_a_whole_picosecond_is_not_rounded_up_past_it():
    direction = zero_slack.Direction("rise", 0.33, 0.05, 0.14)
    assert direction.sum_ps > 470
    assert zero_slack.Period("case", (direction,), 0.0012).ps == 470


def test_hold_arc_is_not_taken_for_the_setup():
    found = chain.zero_slack_period(CASES / "flop_rise_worse.lib", *SLOW)
    assert [direction.setup_ns * 1000 for direction in found.directions] == pytest.approx(
        [RISE_SUM - 320.5, FALL_SUM["flop_rise_worse.lib"] - 390.5])


def variant(tmp_path, old, new, case="flop_rise_worse.lib"):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("fall_constraint (constraint_3x3) {\n          index_1 (\"0.0186, 0.0966, 0.3294\");\n"
     "          index_2 (\"0.0186, 0.0966, 0.3294\");\n          values (\"0.03",
     "fall_unused (constraint_3x3) {\n          index_1 (\"0.0186, 0.0966, 0.3294\");\n"
     "          index_2 (\"0.0186, 0.0966, 0.3294\");\n          values (\"0.03",
     "setup_rising fall_constraint is missing"),
    ("cell_fall (delay_3x3)", "cell_unused (delay_3x3)", "rising_edge cell_fall is missing"),
    ("cell (fd_dfftgk_1)", "cell (fd_other_1)", "has no cell fd_dfftgk_1"),
    ("timing_type : setup_rising", "timing_type : setup_falling", "0 setup_rising arcs from CLK"),
    ("timing_type : hold_rising", "timing_type : setup_rising", "2 setup_rising arcs from CLK"),
    ("timing_type : rising_edge", "timing_type : falling_edge", "0 rising_edge arcs from CLK"),
    ('index_1 ("0.0186, 0.0966, 0.3294");\n          index_2 ("0.0186',
     'index_1 ("0.052, 0.2, 0.3294");\n          index_2 ("0.0186', "0.051 lies outside the table's index 0.052"),
    ('index_2 ("0.001, 0.005, 0.02");\n          values ("0.3,',
     'index_2 ("0.0013, 0.005, 0.02");\n          values ("0.3,', "0.0012 lies outside the table's index 0.0013"),
    ("capacitance : 0.0012;", "", "pin D has no positive capacitance"),
    ("rise_transition (delay_3x3)", "rise_unused (delay_3x3)", "rising_edge rise_transition is missing"),
    ("rise_constraint (constraint_3x3) {\n          index_1 (\"0.0186, 0.0966, 0.3294\");\n"
     "          index_2 (\"0.0186, 0.0966, 0.3294\");\n          values (\"0.11",
     "rise_constraint (constraint_9x9) {\n          index_1 (\"0.0186, 0.0966, 0.3294\");\n"
     "          index_2 (\"0.0186, 0.0966, 0.3294\");\n          values (\"0.11", "names no template"),
    ("variable_2 : related_pin_transition", "variable_2 : related_pin_capacitance", "is indexed by"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is 1ps, not 1ns"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "capacitive_load_unit"),
    ("nom_voltage : 1.08", "nom_voltage : 1.2", "nom_voltage is 1.2, not the bench's 1.08 V"),
    ("nom_temperature : 125", "nom_temperature : 25", "nom_temperature is 25.0, not the bench's 125 C"),
    ("nom_voltage : 1.08;", "", "nom_voltage is missing"),
    ("nom_voltage : 1.08;", "nom_voltage : high;", "nom_voltage is high, not"),
])
def test_liberty_without_what_the_period_needs_fails(tmp_path, old, new, words):
    with pytest.raises(chain.BenchError, match=words.replace("(", r"\(")):
        chain.zero_slack_period(variant(tmp_path, old, new), *SLOW)


def test_q_transition_on_the_setup_index_edge_is_inside(tmp_path):
    path = variant(tmp_path, 'index_1 ("0.0186, 0.0966, 0.3294");\n          index_2 ("0.0186',
                   'index_1 ("0.041, 0.0966, 0.3294");\n          index_2 ("0.0186')
    assert chain.zero_slack_period(path, *SLOW).directions[1].setup_ns == pytest.approx(0.02)


def test_missing_liberty_fails():
    with pytest.raises(chain.BenchError, match="No such file"):
        chain.zero_slack_period(CASES / "absent.lib", *SLOW)


# HEADER

def test_header_keeps_its_models_and_takes_the_runs_conditions():
    lines = chain.bench_header((SKEW_CASES / "header_typ.spice").read_text(), 125, 1.08)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in lines
    assert [line for line in lines if line.startswith((".temp", ".param vdd"))] == [".temp 125", ".param vdd=1.08"]


# COMMAND LINE

def signoff_environment(tmp_path, **changes):
    values = dict(SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="slow_1p08V_125C", SIGNOFF_VDD="1.08",
                  SIGNOFF_TEMP="125", SIGNOFF_HEADER=str(SKEW_CASES / "header_typ.spice"),
                  SIGNOFF_NETLIST=str(SKEW_CASES / "flop_ports_reordered.spice"))
    return environment(values, changes)


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_NETLIST": "absent.spice"}, "netlist"),
    ({"SIGNOFF_NETLIST": str(SKEW_CASES / "other_cell.spice")}, "no fd_dfftgk_1 subckt"),
    ({"SIGNOFF_HEADER": str(SKEW_CASES / "header_without_devices.spice")}, "cornerMOSlv.lib"),
    ({"SIGNOFF_VDD": None}, "$SIGNOFF_VDD is not set"),
    ({"SIGNOFF_TEMP": "hot"}, "$SIGNOFF_TEMP is 'hot', not a number"),
    ({"SIGNOFF_VDD": "1.2"}, "nom_voltage is 1.08, not the bench's 1.2 V"),
    ({"SIGNOFF_CORNER": None}, "$SIGNOFF_CORNER is not set"),
])
def test_simulate_without_its_inputs_fails_with_one_line(tmp_path, changes, words):
    done = run(SCRIPT, "simulate", "--liberty", str(CASES / "flop_rise_worse.lib"),
               environment=signoff_environment(tmp_path, **changes))
    one_line_failure(done, words)


def test_corner_picks_its_own_liberty(tmp_path):
    done = run(SCRIPT, "simulate", environment=signoff_environment(tmp_path, SIGNOFF_CORNER="nowhere_1p00V_0C"))
    one_line_failure(done, "lib/finedelay_nowhere_1p00V_0C.lib", "No such file")


def test_liberty_without_a_table_fails_with_one_line(tmp_path):
    liberty = variant(tmp_path, "cell_rise (delay_3x3)", "cell_unused (delay_3x3)")
    done = run(SCRIPT, "simulate", "--liberty", str(liberty), environment=signoff_environment(tmp_path))
    one_line_failure(done, "rising_edge cell_rise is missing")


def test_unknown_corner_by_hand_fails_with_one_line(tmp_path):
    done = run(SCRIPT, "simulate", "--corner", "fast_1p32V_m40C", "--out", str(tmp_path / "run"))
    one_line_failure(done, "unknown corner 'fast_1p32V_m40C'")
