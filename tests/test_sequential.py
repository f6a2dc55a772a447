"""The flip-flop characteriser: its searches, its Liberty cell and its refusals."""
import math
from pathlib import Path

import pytest

from finedelay import recipe, verilog
from finedelay.char import liberty, loop_phase, name_templates, sequential
from finedelay.char.corners import corner
from finedelay.char.session import MISSING, read_values
from finedelay.errors import FinedelayError

from cli_runner import refuse_char

CASES = Path(__file__).parent / "cases" / "sequential"
ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"


# ---------------------------------------------------------------- MINIMUM SEARCH

def t_dq(minimum, failing_below=None):
    """A T_DQ curve: V-shaped around minimum, infinite (no capture) under failing_below."""
    def curve(t_dc):
        if failing_below is not None and t_dc < failing_below:
            return math.inf
        return 0.3 + abs(t_dc - minimum)
    return curve


@pytest.mark.parametrize("minimum", [-0.3, 0.8, 0.1])
def test_golden_search_finds_the_minimum_at_either_end_and_inside(minimum):
    best, value, points = sequential.golden_minimum(t_dq(minimum), -0.3, 0.8)
    assert best == pytest.approx(minimum, abs=1.1 * 0.618 ** 12)
    assert value == min(points.values())
    assert len(points) == sequential.GOLDEN_STEPS + 1


def test_a_non_capture_inside_the_window_is_a_point():
    best, _, points = sequential.golden_minimum(t_dq(0.12, failing_below=0.1), -0.3, 0.8)
    assert any(math.isinf(value) for value in points.values())
    assert best == pytest.approx(0.12, abs=0.01)


def test_a_window_with_no_capture_fails_with_one_line():
    with pytest.raises(FinedelayError) as error:
        sequential.golden_minimum(lambda t_dc: math.inf, -0.3, 0.8)
    assert "no finite value" in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("points", [{0.1: 0.42, 0.3: 0.41}, {0.3: 0.41, 0.1: 0.42}])
def test_unequal_minima_in_either_order_give_the_least(points):
    assert sequential.least_point(points) == 0.3


def test_equal_minima_give_the_earlier_data_to_clock_time():
    assert sequential.least_point({0.3: 0.41, 0.1: 0.41}) == 0.1


def test_slope_bisection_agrees_with_the_golden_search():
    curve = t_dq(0.137, failing_below=-0.1)
    golden, _, _ = sequential.golden_minimum(curve, -0.3, 0.8)
    slope, _ = sequential.slope_minimum(curve, -0.05, 0.7, 0.002, steps=12)
    assert slope == pytest.approx(golden, abs=0.005)


# ---------------------------------------------------------------- HOLD BISECTION

def disturbed(t_ccq, threshold):
    """T_CQ against the disturbance time: t_cCQ when late, pushed out near, lost before."""
    def curve(th):
        if th < threshold:
            return math.inf
        return t_ccq + 0.01 / (th - threshold + 0.01)
    return curve


def test_hold_is_where_the_disturbed_clock_to_q_comes_under_t_dcq():
    curve = disturbed(0.27, 0.02)
    hold, _ = sequential.bisect_level(curve, -0.3, 0.3, 0.31)
    # 0.27 + 0.01 / (th - 0.02 + 0.01) = 0.31 at th = 0.26
    assert hold == pytest.approx(0.26, abs=0.6 / 2 ** 8)
    assert curve(hold) < 0.31 <= curve(hold - 0.6 / 2 ** 8)


@pytest.mark.parametrize("curve, words", [
    (lambda th: 0.27, "stays under"),
    (lambda th: math.inf, "never comes under"),
    (disturbed(0.27, 0.02), "never comes under"),
])
def test_a_curve_that_never_reaches_t_dcq_inside_the_window_fails_with_one_line(curve, words):
    # The third curve reaches 0.30 only at th = 0.343, just past the window's end
    with pytest.raises(FinedelayError) as error:
        sequential.bisect_level(curve, -0.3, 0.3, 0.30)
    assert words in str(error.value) and "\n" not in str(error.value)


# ---------------------------------------------------------------- LIBERTY CELL

BENCH = sequential.Bench("fd_ff_t", CASES / "extracted" / "fd_ff_t.spice",
                         ("CLK", "D", "Q", "VDD", "VSS"), corner(TYPICAL))
EDGE_S = sequential.EDGE_NS * 1e-9


def fake_run(parameters, t_cq_ns=0.25, leakage_a=-4e-10):
    """A run whose figures follow from its parameters; currents and charges are round."""
    parameters = {**sequential.DEFAULTS, **parameters}
    vdd = BENCH.vdd
    values = {"te": EDGE_S, "tq": EDGE_S + t_cq_ns * 1e-9, "qlow": EDGE_S + 0.24e-9,
              "qhigh": EDGE_S + 0.27e-9, "qedge": parameters["old"] * vdd,
              "qend": parameters["new"] * vdd, "edge_supply": -2e-14, "edge_clock": -2e-15,
              "fall_supply": -1e-14, "fall_clock": 2e-15, "data_supply": -1e-14,
              "data_input": -3e-15 if parameters["new"] else 3e-15,
              "supply_static": leakage_a, "clock_static": 0.0, "data_static": 0.0}
    return sequential.Run(parameters, values)


def fake_measured(setups):
    """Measured figures with the given Setup for every grid point and edge."""
    constraints = {}
    for data_slew in sequential.CONSTRAINT_SLEWS_NS:
        for clock_slew in sequential.CONSTRAINT_SLEWS_NS:
            early = {rising: fake_run(dict(dramp=data_slew / 0.6, old=int(not rising),
                                           new=int(rising), tdc=sequential.EARLY_DATA_NS))
                     for rising in (True, False)}
            constraints[(data_slew, clock_slew)] = sequential.Constraint(
                setups, {True: 0.012, False: 0.021}, early)
    clock = {}
    for clock_slew in sequential.CLOCK_SLEWS_NS:
        runs = {(load, rising): fake_run(dict(cramp=clock_slew / 0.6, cload=load,
                                              old=int(not rising), new=int(rising)))
                for load in sequential.LOADS_PF for rising in (True, False)}
        runs.update({("held", level): fake_run(dict(cramp=clock_slew / 0.6, old=level,
                                                    new=level)) for level in (0, 1)})
        clock[clock_slew] = runs
    pulses = {(high, rising): 0.16 for high in (True, False) for rising in (True, False)}
    leakage = {(clk, d, q): fake_run(dict(old=1 - q, new=q))
               for clk in (0, 1) for d in (0, 1) for q in (0, 1)}
    return sequential.Measured(constraints, clock, pulses, leakage)


def flop_cell(setups):
    return sequential.build_cell(BENCH, fake_measured(setups), 50.8, "FDDFF", True, "CLK", "D")


def test_liberty_setup_is_t_s_plus_the_push_out():
    # t_s 113.3 ps, t_cCQ 273.4 ps, t_dCQ 302.3 ps: push-out 28.9 ps, setup 142.2 ps
    setups = {True: sequential.Setup(True, 0.2734, 0.1133, 0.3023),
              False: sequential.Setup(False, 0.2966, 0.0767, 0.3241)}
    pin = flop_cell(setups).pin("D")
    setup = pin.timing("CLK", timing_type="setup_rising")
    assert setup.table("rise_constraint").entry(0.0966, 0.0966) == pytest.approx(0.1422)
    assert setup.table("fall_constraint").entry(0.0966, 0.0966) == pytest.approx(0.1042)
    hold = pin.timing("CLK", timing_type="hold_rising")
    assert hold.table("rise_constraint").entry(0.0186, 0.6408) == pytest.approx(0.012)


def test_flop_cell_has_its_ff_group_clock_pin_and_clock_to_q():
    setups = {rising: sequential.Setup(rising, 0.27, 0.1, 0.3) for rising in (True, False)}
    cell = flop_cell(setups)
    assert cell.ff == liberty.FlipFlop("IQ", "IQN", "CLK", "D") and cell.dont_use
    assert cell.pin("CLK").clock and cell.pin("CLK").min_pulse_width_high == 0.16
    edge = cell.pin("Q").timing("CLK", timing_type="rising_edge")
    assert edge.table("cell_rise").entry(0.0966, 0.005) == pytest.approx(0.25)
    assert edge.table("rise_transition").entry(0.0966, 0.005) == pytest.approx(0.03)
    # 2 fC from CLK over 1.2 V
    assert cell.pin("CLK").capacitance == pytest.approx(2e-15 / 1.2 * 1e12)
    # 0.4 nA from 1.2 V is 480 pW in every state
    assert cell.cell_leakage_power == pytest.approx(480)


def test_flop_cell_round_trips_through_the_writer_and_reader(tmp_path):
    setups = {rising: sequential.Setup(rising, 0.27, 0.1, 0.3) for rising in (True, False)}
    library = liberty.Library("trial", {"time_unit": "1ns"})
    library.cells["fd_ff_t"] = flop_cell(setups)
    name_templates(library)
    text = liberty.render(library, "Generated by: a test; do not edit.")
    assert "constrained_pin_transition" in text and "ff (IQ, IQN) {" in text
    again = liberty.parse(text)
    assert liberty.render(again, "Generated by: a test; do not edit.") == text
    assert again.cell("fd_ff_t").ff.clocked_on == "CLK"


# ---------------------------------------------------------------- CLK PHASES OF THE SETUP SEARCH

def test_phase_sets_the_fall_before_the_edge_and_after_it():
    assert sequential.phase_parameters(0.19, 0.0966) == pytest.approx(
        {"fall1": sequential.EDGE_NS - 0.19, "whigh": 0.19})
    assert sequential.phase_parameters(None, 0.0966) == {}


@pytest.mark.parametrize("phase, width", [(0.161 - 1e-4, 0.161), (0.161 + 1e-4, 0.161 + 1e-4)])
def test_a_phase_under_the_clock_ramp_takes_the_ramp(phase, width):
    # CLK slew 0.0966 ns over 60 % of a straight ramp is 0.161 ns
    found = sequential.phase_parameters(phase, 0.0966)
    assert found["whigh"] == pytest.approx(width)


def phased_cell(phase, pulses=(0.16, 0.16)):
    setups = {rising: sequential.Setup(rising, 0.27, 0.1, 0.3) for rising in (True, False)}
    measured = fake_measured(setups)
    measured.pulses = {(high, rising): pulses[0] if high else pulses[1]
                       for high in (True, False) for rising in (True, False)}
    measured.phase = phase
    return sequential.build_cell(BENCH, measured, 50.8, "FDDFF", True, "CLK", "D")


def test_pulse_widths_take_the_phase_of_the_setup_searches():
    clock = phased_cell(0.19).pin("CLK")
    assert (clock.min_pulse_width_high, clock.min_pulse_width_low) == (0.19, 0.19)


@pytest.mark.parametrize("pulses", [(0.17, 0.15), (0.15, 0.17)])
def test_a_phase_not_longer_than_either_pulse_width_is_refused(pulses):
    assert phased_cell(0.1701, pulses).pin("CLK").min_pulse_width_high == 0.1701
    with pytest.raises(FinedelayError, match="170.0 ps is not longer than both measured pulse widths, the greater 170.0 ps"):
        phased_cell(0.17, pulses)


def test_phased_searches_replace_only_the_setups(monkeypatch):
    settled = {rising: sequential.Setup(rising, 0.27, 0.1, 0.3) for rising in (True, False)}
    phased = {rising: sequential.Setup(rising, 0.27, 0.12, 0.33) for rising in (True, False)}
    measured = fake_measured(settled)
    asked = {}

    def run_tasks(pool, name, tasks):
        asked.update(tasks)
        return {key: phased for key in tasks}
    monkeypatch.setattr(sequential, "run_tasks", run_tasks)
    found = sequential.measure_in_phase(BENCH, None, measured, 0.19)
    assert len(asked) == len(sequential.CONSTRAINT_SLEWS_NS) ** 2
    assert found.phase == 0.19
    for key, constraint in found.constraints.items():
        assert constraint.setups is phased
        assert constraint.holds is measured.constraints[key].holds
        assert constraint.early is measured.constraints[key].early
    assert found.clock is measured.clock and found.pulses is measured.pulses


@pytest.mark.parametrize("order", [1, -1])
def test_loop_phase_is_half_the_worse_edges_period_into_its_own_d_pin(order):
    # Clock-to-Q is 250 ps flat. Setup is t_s plus push-out: 100 + 40 ps rising, 80 + 30 ps
    # falling. The worse edge sums 390 ps, so the phase is 195 ps.
    values = [(0.29, 0.1), (0.28, 0.08)][::order]
    setups = {rising: sequential.Setup(rising, 0.25, values[index][1], values[index][0])
              for index, rising in enumerate((True, False))}
    assert loop_phase(flop_cell(setups), corner(TYPICAL)) == pytest.approx(0.195)


def test_a_flop_with_a_missing_run_figure_fails():
    run_ = fake_run({})
    del run_.values["qend"]
    with pytest.raises(FinedelayError, match="no qend"):
        run_.value("qend")


# ---------------------------------------------------------------- SESSION OUTPUT

@pytest.mark.parametrize("line, words", [
    ("tq = 4.27343e-0x", "garbled value"),
    ("tq = nan", "not finite"),
])
def test_a_garbled_printed_measure_fails_with_one_line(line, words):
    with pytest.raises(FinedelayError) as error:
        read_values(["te = 4.0e-09", line], ["te", "tq"], {"tq"}, "seq.sp")
    assert words in str(error.value) and "\n" not in str(error.value)


def test_a_measure_that_found_nothing_is_none_only_where_allowed():
    output = ["te = 4.0e-09", f"tq = {MISSING:.11e}"]
    assert read_values(output, ["te", "tq"], {"tq"}, "seq.sp") == {"te": 4e-9, "tq": None}
    with pytest.raises(FinedelayError, match="measure tq found nothing"):
        read_values(output, ["te", "tq"], set(), "seq.sp")
    with pytest.raises(FinedelayError, match="no value printed for qend"):
        read_values(output, ["te", "tq", "qend"], {"tq"}, "seq.sp")


# ---------------------------------------------------------------- REFUSALS

def refuse(capsys, out, *argv):
    """A characterisation that must fail with one line and leave no Liberty."""
    return refuse_char(capsys, CASES, out, *argv, jobs=1)


def test_a_missing_extraction_fails(capsys, tmp_path):
    assert "missing extraction" in refuse(capsys, tmp_path, "--corner", TYPICAL, "fd_ff_t")


def test_an_ngspice_error_fails_naming_the_deck(capsys, tmp_path):
    line = refuse(capsys, tmp_path, "--corner", TYPICAL, "fd_ffbroken_t")
    assert "fd_ffbroken_t_" in line and "ngspice" in line


def test_a_clock_the_bench_does_not_drive_is_refused(capsys, tmp_path):
    assert "clocked_on 'CK'" in refuse(capsys, tmp_path, "--corner", TYPICAL, "fd_ffclock_t")


# ---------------------------------------------------------------- VERILOG

def test_committed_flop_model_copies_its_liberty_entries():
    library = liberty.read(ROOT / "lib" / "finedelay_typ_1p20V_25C.lib")
    text = (ROOT / "verilog" / "fd_dfftgk_1.v").read_text()
    cell = library.cell("fd_dfftgk_1")
    edge = cell.pin("Q").timing("CLK", timing_type="rising_edge")
    rise = edge.table("cell_rise").entry(verilog.SLEW_NS, verilog.LOAD_PF)
    fall = edge.table("cell_fall").entry(verilog.SLEW_NS, verilog.LOAD_PF)
    setup = max(cell.pin("D").timing("CLK", timing_type="setup_rising").table(name)
                .entry(verilog.SLEW_NS, verilog.SLEW_NS)
                for name in ("rise_constraint", "fall_constraint"))
    hold = max(cell.pin("D").timing("CLK", timing_type="hold_rising").table(name)
               .entry(verilog.SLEW_NS, verilog.SLEW_NS)
               for name in ("rise_constraint", "fall_constraint"))
    number = liberty.number
    assert f"(posedge CLK => (Q +: D)) = ({number(rise)}, {number(fall)});" in text
    assert f"$setup(D, posedge CLK, {number(setup)});" in text
    assert f"$hold(posedge CLK, D, {number(hold)});" in text


def test_flop_model_needs_an_ff_group():
    library = liberty.read(ROOT / "lib" / "finedelay_typ_1p20V_25C.lib")
    library.cell("fd_dfftgk_1").ff = None
    with pytest.raises(FinedelayError, match="has no ff group"):
        verilog.render_flop("fd_dfftgk_1", recipe.read(ROOT / "cells" / "fd_dfftgk_1.toml"),
                            library)
