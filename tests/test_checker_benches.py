"""The checker's post-route ngspice bench."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "checker" / "flag_bench.py"
CASES = Path(__file__).parent / "cases" / "checker_benches"

spec = importlib.util.spec_from_file_location("flag_bench", SCRIPT)
flag_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flag_bench)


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
    ("nominal", "typ_1p20V_25C", 5.1, 7),
    ("nominal", "slow_1p08V_125C", 5.1, 7),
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
