"""The flip-flop report: race margin, chain period, checks, chain counts, plot and refusals."""
import math
from pathlib import Path

import pytest

from finedelay import flop_report
from finedelay.char import sequential, zero_slack
from finedelay.char.corners import TYPICAL, corner
from finedelay.errors import FinedelayError

from cli_runner import run

CASES = Path(__file__).parent / "cases" / "flop_report"
SLOW = "slow_1p08V_125C"


def one_line(error):
    return "\n" not in str(error.value)


# ---------------------------------------------------------------- RACE MARGIN

@pytest.mark.parametrize("clock_to_q, hold, worse", [
    ({True: 0.2734, False: 0.2966}, {True: 0.0117, False: 0.0211}, True),
    ({True: 0.2966, False: 0.2734}, {True: 0.0211, False: 0.0117}, False),
])
def test_race_margin_is_the_worse_edge_against_a_hand_sum(clock_to_q, hold, worse):
    # 273.4 ps - 11.7 ps = 261.7 ps, against 296.6 ps - 21.1 ps = 275.5 ps on the other edge
    margin, edge = flop_report.race_margin(clock_to_q, hold)
    assert margin == pytest.approx(0.2617, abs=1e-9)
    assert edge is worse


def test_area_per_ps_of_race_margin_against_a_hand_calculation():
    # 28 sites: 13.44 um x 3.78 um = 50.8032 um^2, over 261.7 ps = 0.194128 um^2/ps
    row = flop_report.RaceRow("fd_t", 13.44 * 3.78, "none", {True: 0.2734, False: 0.2966},
                              {True: 0.0117, False: 0.0211}, {True: 0.1, False: 0.08},
                              {True: 0.03, False: 0.03})
    assert row.race_ps == pytest.approx(261.7)
    assert row.area_per_ps == pytest.approx(0.194128, rel=1e-5)


def test_a_race_margin_at_zero_fails_with_one_line():
    row = flop_report.RaceRow("fd_t", 50.0, "none", {True: 0.02, False: 0.3},
                              {True: 0.02, False: 0.01}, {}, {})
    with pytest.raises(FinedelayError, match="race margin 0 ps must be positive") as error:
        row.area_per_ps
    assert one_line(error)


def test_a_race_margin_without_one_edge_fails_with_one_line():
    with pytest.raises(FinedelayError, match="D fall") as error:
        flop_report.race_margin({True: 0.3}, {True: 0.01, False: 0.01})
    assert one_line(error)


# ---------------------------------------------------------------- CHAIN PERIOD

def test_t_s_alone_takes_each_edges_own_push_out_off_its_setup():
    rise = zero_slack.Direction("rise", 0.2581, 0.0347, 0.1222)
    fall = zero_slack.Direction("fall", 0.3007, 0.0314, 0.0794)
    period = zero_slack.Period("case", (rise, fall), 0.00235, 0.0966)
    # 258.1 + 122.2 - 37.5 = 342.8 ps, against 300.7 + 79.4 - 27.4 = 352.7 ps
    alone = flop_report.t_s_alone(period, {True: 0.0375, False: 0.0274})
    assert [direction.sum_ps for direction in alone.directions] == pytest.approx([342.8, 352.7])
    assert (period.ps, alone.ps) == (381, 353)


# ---------------------------------------------------------------- PHASE

CHAIN_CASE = Path(__file__).parent / "cases" / "chain_bench" / "flop_rise_worse.lib"


def with_pulse_widths(tmp_path, lines):
    text = CHAIN_CASE.read_text()
    anchor = "      clock : true;\n"
    assert anchor in text
    path = tmp_path / "phase.lib"
    path.write_text(text.replace(anchor, anchor + "".join(f"      {line}\n" for line in lines)))
    return path


def test_phase_is_the_pulse_width_written_for_both_levels(tmp_path):
    path = with_pulse_widths(tmp_path, ["min_pulse_width_high : 0.19;", "min_pulse_width_low : 0.19;"])
    assert flop_report.liberty_phase(path) == pytest.approx(0.19)


@pytest.mark.parametrize("lines", [
    ["min_pulse_width_high : 0.19;", "min_pulse_width_low : 0.18;"],
    ["min_pulse_width_high : 0.18;", "min_pulse_width_low : 0.19;"],
    ["min_pulse_width_high : 0.19;"],
    [],
])
def test_pulse_widths_that_are_not_one_phase_fail(tmp_path, lines):
    with pytest.raises(FinedelayError, match="are not one phase") as error:
        flop_report.liberty_phase(with_pulse_widths(tmp_path, lines))
    assert one_line(error)


# ---------------------------------------------------------------- CHECKS

def figures(setup_ns, clock_to_q_ns=0.2734):
    edge = flop_report.LibertyEdge(setup_ns, 0.0117, clock_to_q_ns)
    return {name: {rising: edge for rising in flop_report.EDGES} for name in (TYPICAL, SLOW)}


def fresh(t_s, push_out=0.0288, t_ccq=0.2734):
    return {(name, rising): sequential.Setup(rising, t_ccq, t_s, t_ccq + push_out)
            for name in (TYPICAL, SLOW) for rising in flop_report.EDGES}


def checks(setup_ns, t_s, slope_ns=None, hand_ns=0.2734, wrong=0):
    inputs = flop_report.Inputs(Path("."), {}, figures(setup_ns), {}, {}, None, 1.0, 1.0, Path("."))
    chains = [flop_report.ChainCount(TYPICAL, "Liberty", 416, 160, wrong, wrong, 0)]
    found = flop_report.checks_of(inputs, fresh(t_s), (slope_ns or t_s, 0.06), hand_ns, chains)
    return {check.what.split(",")[0]: check.passed for check in found
            if check.what.startswith(("Liberty setup, D rise, typ", "t_s", "clock", "chain"))}


@pytest.mark.parametrize("t_s, passed", [(0.1133, True), (0.1133 + 0.00141, True),
                                         (0.1133 + 0.00145, False), (0.1133 - 0.00145, False)])
def test_liberty_setup_within_one_percent_of_the_fresh_search(t_s, passed):
    # Liberty 142.1 ps; 1 % is 1.421 ps
    assert checks(0.1421, t_s)["Liberty setup"] is passed


@pytest.mark.parametrize("slope_ns, passed", [(0.1133 * 1.049, True), (0.1133 * 1.051, False),
                                              (0.1133 * 0.951, True), (0.1133 * 0.949, False)])
def test_slope_search_within_five_percent_of_the_golden_search(slope_ns, passed):
    assert checks(0.1421, 0.1133, slope_ns)["t_s"] is passed


@pytest.mark.parametrize("hand_ns, passed", [(0.2734 * 1.049, True), (0.2734 * 1.051, False),
                                             (0.2734 * 0.949, False)])
def test_hand_deck_within_five_percent_of_the_liberty(hand_ns, passed):
    assert checks(0.1421, 0.1133, hand_ns=hand_ns)["clock-to-Q"] is passed


def test_one_wrong_capture_at_the_liberty_setup_fails():
    assert checks(0.1421, 0.1133)["chain at the Liberty setup"] is True
    assert checks(0.1421, 0.1133, wrong=1)["chain at the Liberty setup"] is False


# ---------------------------------------------------------------- CHAIN OUTPUT

CHAIN_OUTPUT = """\
corner typ_1p20V_25C, 1.2 V, 25 C, the kit's mos_tt
period_ps = 387
point typ_1p20V_25C, 1.2 V, 25 C: 160 writes checked, 19 failed (10 late, 9 not captured), \
worst capture margin -310.9 ps
wrong_captures = 19
cycles_checked = 40
writes_checked = 160
worst_margin_ps = -310.9
"""


def test_chain_output_gives_its_counts():
    count = flop_report.parse_chain(CHAIN_OUTPUT, "chain", TYPICAL, "t_s alone", 387)
    assert (count.checked, count.wrong, count.late, count.not_captured) == (160, 19, 10, 9)
    assert count.worst_margin_ps == -310.9


@pytest.mark.parametrize("change, words", [
    (("wrong_captures = 19\n", ""), "no wrong_captures line"),
    (("wrong_captures = 19", "wrong_captures = many"), "wrong_captures is 'many', not a number"),
    (("wrong_captures = 19", "wrong_captures = 18"), "disagree"),
    (("point ", "spot "), "no 'point' line"),
    (("160 writes checked", "0 writes checked"), "disagree"),
    (("160", "0"), "no write was checked"),
])
def test_garbled_chain_output_fails_with_one_line(change, words):
    with pytest.raises(FinedelayError, match=words) as error:
        flop_report.parse_chain(CHAIN_OUTPUT.replace(*change), "chain", TYPICAL, "Liberty", 387)
    assert one_line(error)


def test_a_failing_chain_bench_fails_with_its_last_line(tmp_path):
    bench = tmp_path / flop_report.CHAIN_BENCH
    bench.parent.mkdir(parents=True)
    bench.write_text("import sys\nprint('dfftgk_chain: ngspice exited with 1', file=sys.stderr)\n"
                     "sys.exit(1)\n")
    with pytest.raises(FinedelayError, match="at typ_1p20V_25C, 416 ps: dfftgk_chain: ngspice "
                                             "exited with 1") as error:
        flop_report.run_chain(tmp_path, TYPICAL, "Liberty", 416, tmp_path / "flop.spice",
                              tmp_path / "run")
    assert one_line(error)


# ---------------------------------------------------------------- INPUTS

def test_a_liberty_without_the_hold_arc_fails_with_one_line():
    with pytest.raises(FinedelayError, match="no_hold.lib: pin D has no hold_rising arc") as error:
        flop_report.liberty_figures(CASES / "no_hold.lib", corner(TYPICAL))
    assert one_line(error)


def test_a_liberty_of_another_corner_fails_with_one_line():
    with pytest.raises(FinedelayError, match="nom_voltage is 1.2, not 1.08") as error:
        flop_report.liberty_figures(CASES / "no_hold.lib", corner(SLOW))
    assert one_line(error)


def test_a_missing_liberty_fails_with_one_line(capsys, tmp_path):
    code, out, err = run(capsys, "flop-report", "--root", str(tmp_path))
    assert code == 1 and "cannot read" in err and "finedelay_typ_1p20V_25C.lib" in err
    assert len(err.strip().splitlines()) == 1
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("jobs, words", [("0", "--jobs must be at least 1, not 0"),
                                         ("1", "cannot read")])
def test_jobs_under_one_fail_before_any_input_is_read(capsys, tmp_path, jobs, words):
    code, out, err = run(capsys, "flop-report", "--root", str(tmp_path), "--jobs", jobs)
    assert code == 1 and words in err and len(err.strip().splitlines()) == 1


def test_a_garbled_liberty_fails_with_one_line(capsys, tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "finedelay_typ_1p20V_25C.lib").write_text("library (x) {\n  cell (\n")
    code, out, err = run(capsys, "flop-report", "--root", str(tmp_path))
    assert code == 1 and "finedelay_typ_1p20V_25C.lib" in err
    assert len(err.strip().splitlines()) == 1


# ---------------------------------------------------------------- PLOT

def sweep(rising):
    # No capture at 20 ps, then a curve with its least T_DQ near 110 ps
    points = {0.02: math.inf}
    points.update({t_dc: 0.2734 + 0.0016 / (t_dc - 0.05) for t_dc in (0.06, 0.1, 0.15, 0.3)})
    return points


def test_plot_with_a_non_capture_point_is_written(tmp_path):
    path = tmp_path / "sequential_tdq.png"
    setups = {rising: sequential.Setup(rising, 0.2734, 0.1133, 0.3023)
              for rising in flop_report.EDGES}
    flop_report.write_plot(path, {rising: sweep(rising) for rising in flop_report.EDGES}, setups,
                           "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_with_no_capture_after_t_s_fails_with_one_line(tmp_path):
    setups = {True: sequential.Setup(True, 0.2734, 0.1133, 0.3023)}
    with pytest.raises(FinedelayError, match="no capture at or after t_s") as error:
        flop_report.write_plot(tmp_path / "plot.png", {True: {0.02: math.inf, 0.2: math.inf}},
                               setups, "test")
    assert one_line(error)
    assert not (tmp_path / "plot.png").exists()
