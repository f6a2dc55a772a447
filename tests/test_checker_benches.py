"""The checker's post-route ngspice bench and its step trial."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "checker" / "flag_bench.py"
TRIAL = ROOT / "benches" / "checker" / "step_trial.py"
CASES = Path(__file__).parent / "cases" / "checker_benches"

spec = importlib.util.spec_from_file_location("flag_bench", SCRIPT)
flag_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flag_bench)
trial_spec = importlib.util.spec_from_file_location("step_trial", TRIAL)
step_trial = importlib.util.module_from_spec(trial_spec)
trial_spec.loader.exec_module(step_trial)


def count(case, stop_ns="6"):
    done = subprocess.run([sys.executable, str(SCRIPT), "count", str(CASES / case), "--vdd", "1.2",
                           "--stop-ns", stop_ns], capture_output=True, text=True)
    return done


def figures(case):
    done = count(case)
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


# COUNTING

def test_clean_run_counts_edges_after_arming():
    assert figures("holds.txt") == {"armed": "1", "checked_cycles": "4", "flag_falls": "0"}


def test_dip_just_past_threshold_is_a_fall():
    assert figures("dip_past_threshold.txt")["flag_falls"] == "1"


def test_dip_just_short_of_threshold_is_not_a_fall():
    assert figures("dip_short_of_threshold.txt")["flag_falls"] == "0"


def test_fall_before_arming_does_not_count():
    result = figures("fall_before_arming.txt")
    assert result["flag_falls"] == "0"
    assert result["armed"] == "1"


def test_run_that_never_arms_reports_armed_zero():
    assert figures("never_arms.txt") == {"armed": "0", "checked_cycles": "0", "flag_falls": "0"}


def test_flag_just_short_of_armed_level_is_not_armed():
    assert figures("flag_short_of_armed_level.txt")["armed"] == "0"


def test_flag_just_past_armed_level_is_armed():
    assert figures("flag_past_armed_level.txt")["armed"] == "1"


# BAD INPUT

@pytest.mark.parametrize("case, words", [
    ("absent.txt", "No such file"),
    ("empty.txt", "empty waveform"),
    ("garbled.txt", "line 13: not 4 finite numbers"),
    ("wrong_columns.txt", "columns are"),
    ("ends_early.txt", "before the stop at 6.000 ns"),
])
def test_bad_waveform_fails_with_one_line(case, words):
    done = count(case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert words in done.stderr


def test_bad_supply_fails_with_one_line():
    done = subprocess.run([sys.executable, str(SCRIPT), "count", str(CASES / "holds.txt"), "--vdd", "zero",
                           "--stop-ns", "6"], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip() == "checker bench: --vdd is 'zero', not a positive number"


def test_simulate_outside_signoff_fails_with_one_line(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, str(SCRIPT), "simulate", "nominal", "--checked-cycles", "64"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip() == "checker bench: $SIGNOFF_DIR is not set; run this bench through signoff"


# SCHEDULE AND DECK

@pytest.mark.parametrize("speed, corner, period, arm_cycles", [
    ("nominal", "typ_1p20V_25C", 5.25, 7),
    ("nominal", "slow_1p08V_125C", 5.25, 7),
    ("fast", "typ_1p20V_25C", 0.60, 11),
    ("fast", "slow_1p08V_125C", 0.95, 11),
])
def test_schedule_follows_block_periods(speed, corner, period, arm_cycles):
    plan = flag_bench.schedule(speed, corner, 12)
    assert plan.period_ns == pytest.approx(period)
    assert plan.arm_cycles == arm_cycles


def test_unknown_corner_fails():
    with pytest.raises(flag_bench.BenchError, match="corner 'nokit'"):
        flag_bench.schedule("fast", "nokit", 12)


def test_deck_ends_by_time_with_ngspice_steps_under_klu():
    text = flag_bench.deck(flag_bench.Schedule(5.1, 7, 64), "header.spice", "cells.spice")
    lines = text.splitlines()
    assert ".options klu trtol=1" in lines
    assert ".tran 100p 362.1n 0 1n uic" in lines
    assert lines.index(".options klu trtol=1") < lines.index(".tran 100p 362.1n 0 1n uic")
    assert "Varm ARM 0 PWL(0 0 35.7n 0 35.72n {vdd})" in lines


# NGSPICE LOG

def test_log_of_a_klu_run_passes():
    flag_bench.check_log((CASES / "ngspice_klu_run.txt").read_text(), "ngspice_klu_run.txt")


@pytest.mark.parametrize("case, words", [
    ("ngspice_sparse_run.txt", "did not say 'Using KLU as Direct Linear Solver'"),
    ("ngspice_timestep_too_small.txt", "reported 'doAnalyses: TRAN:  Timestep too small"),
])
def test_bad_log_fails(case, words):
    with pytest.raises(flag_bench.BenchError, match=re.escape(words)):
        flag_bench.check_log((CASES / case).read_text(), case)


# NGSPICE RUN

def test_deck_runs_under_klu_and_counts_a_50_ps_dip(tmp_path):
    """The deck on a stand-in block whose FLAG dips once, three cycles after arming."""
    plan = flag_bench.Schedule(1.0, 2, 6)
    text = flag_bench.deck(plan, CASES / "stub_header.spice", CASES / "stub_block.spice")
    minutes = flag_bench.run_deck(tmp_path, text)
    assert minutes >= 0
    assert "Using KLU as Direct Linear Solver" in (tmp_path / "checker_flag.log").read_text()

    waveform = flag_bench.read_waveform(tmp_path / flag_bench.WAVEFORM, plan.stop_ns * 1e-9)
    figures = flag_bench.count(waveform, 1.2)
    assert (figures.armed, figures.checked_cycles, figures.flag_falls) == (1, 6, 1)


# STEP TRIAL: CAPTURED BITS

VDD = 1.2


def waveform(q_at_sample):
    """CLK edges at 1, 2 and 3 ns after ARM rises, and one Q net at the given volts around each edge."""
    times, clk, arm, q = [0.0], [0.0], [0.0], [0.0]
    for edge, level in zip((1e-9, 2e-9, 3e-9), q_at_sample):
        times += [edge - 100e-12, edge - 50e-12, edge - 10e-12, edge + 10e-12, edge + 400e-12]
        clk += [0.0, 0.0, 0.0, VDD, 0.0]
        arm += [VDD] * 5
        q += [level] * 5
    times[1:1], clk[1:1], arm[1:1], q[1:1] = [0.4e-9], [0.0], [0.0], [0.0]
    return {"time": times, "v(clk)": clk, "v(arm)": arm, "v(flag)": [VDD] * len(times), "v(xchecker.q)": q}


def bits_file(tmp_path, name, rows, nets=("a", "b")):
    path = tmp_path / name
    step_trial.write_bits(path, list(nets), rows)
    return path


def test_levels_just_either_side_of_half_supply_read_as_one_and_zero():
    rows = step_trial.captured(waveform((0.601, 0.599, 1.2)), ["q"], VDD)
    assert rows == ["1", "0", "1"]


def test_run_without_arm_fails():
    wave = waveform((0.0, 0.0, 0.0))
    wave["v(arm)"] = [0.0] * len(wave["time"])
    with pytest.raises(step_trial.BenchError, match="ARM never rises"):
        step_trial.captured(wave, ["q"], VDD)


def test_every_flop_of_the_block_is_recorded():
    nets = step_trial.flop_outputs()
    assert len(nets) == 25
    assert nets[0] == "prbs0"
    assert sum(1 for net in nets if re.fullmatch(r"pair\d_(short|deep)_q\d", net)) == 16


# STEP TRIAL: COMPARISON

def test_equal_files_agree(tmp_path):
    first = bits_file(tmp_path, "first.txt", ["01", "11"])
    second = bits_file(tmp_path, "second.txt", ["01", "11"])
    assert step_trial.compare(first, second) == []


def test_one_bit_apart_is_named_in_either_order(tmp_path):
    first = bits_file(tmp_path, "first.txt", ["01", "11"])
    second = bits_file(tmp_path, "second.txt", ["01", "10"])
    assert step_trial.compare(first, second) == ["edge 2: b is 1 against 0"]
    assert step_trial.compare(second, first) == ["edge 2: b is 0 against 1"]


def test_a_shorter_record_differs(tmp_path):
    first = bits_file(tmp_path, "first.txt", ["01", "11"])
    second = bits_file(tmp_path, "second.txt", ["01"])
    assert step_trial.compare(first, second) == ["2 edges against 1"]


def test_garbled_bits_file_fails_with_its_line(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("edge a b\n1 01\n2 0x\n")
    with pytest.raises(step_trial.BenchError, match="line 3: not edge 2 with 2 bits"):
        step_trial.read_bits(path)


def test_missing_bits_file_fails_with_one_line(tmp_path):
    first = bits_file(tmp_path, "first.txt", ["01"])
    done = subprocess.run([sys.executable, str(TRIAL), "compare", str(first), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "absent.txt" in done.stderr


# STEP TRIAL: DECK AND LOG UNDER EACH SETTING

def test_fixed_step_deck_has_no_options_and_a_10_ps_step():
    text = flag_bench.deck(flag_bench.Schedule(5.2, 7, 64), "header.spice", "cells.spice",
                           flag_bench.FIXED_STEP, ["prbs0"])
    lines = text.splitlines()
    assert not any(line.startswith(".options") for line in lines)
    assert ".tran 10p 369.2n 0 0.01n uic" in lines
    assert ".save v(clk) v(arm) v(flag) v(xchecker.prbs0)" in lines
    assert "wrdata flag_waveform.txt v(clk) v(arm) v(flag) v(xchecker.prbs0)" in lines


def test_sparse_log_passes_only_when_klu_is_not_asked_for():
    text = (CASES / "ngspice_sparse_run.txt").read_text()
    flag_bench.check_log(text, "sparse", klu=False)
    with pytest.raises(flag_bench.BenchError, match="did not say"):
        flag_bench.check_log(text, "sparse")


def test_error_line_fails_a_fixed_step_run_too():
    with pytest.raises(flag_bench.BenchError, match="Timestep too small"):
        flag_bench.check_log((CASES / "ngspice_timestep_too_small.txt").read_text(), "log", klu=False)


def test_log_counts_are_read():
    counts = step_trial.log_counts((CASES / "ngspice_klu_run.txt").read_text())
    assert counts == {"newton_iterations": 5557, "time_points": 1136}


def test_log_without_counts_fails():
    with pytest.raises(step_trial.BenchError, match="lacks 'Transient iterations'"):
        step_trial.log_counts("Using KLU as Direct Linear Solver\n")
