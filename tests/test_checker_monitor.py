"""The checker bench's flag monitor on made-up FLAG waveforms."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "checker"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    executable = tmp_path_factory.mktemp("monitor") / "flag_stimulus.vvp"
    sources = [CASES / "flag_stimulus.v", ROOT / "block/checker/flag_monitor.v"]
    subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + [str(s) for s in sources],
                   check=True)
    return executable


def figures(bench, **plusargs):
    command = ["vvp", "-n", str(bench)] + [f"+{name}={value}" for name, value in plusargs.items()]
    out = subprocess.run(command, capture_output=True, text=True, check=True).stdout
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_dip_just_past_threshold_is_a_fall(bench):
    assert figures(bench, dip_ps=11)["flag_falls"] == "1"


def test_dip_at_threshold_is_a_fall(bench):
    assert figures(bench, dip_ps=10)["flag_falls"] == "1"


def test_dip_just_short_of_threshold_is_not_a_fall(bench):
    assert figures(bench, dip_ps=9)["flag_falls"] == "0"


def test_fall_before_arming_does_not_count(bench):
    result = figures(bench, dip_ps=500, dip_before_arm=1)
    assert result["flag_falls"] == "0"
    assert result["armed"] == "1"


def test_run_that_never_arms_reports_armed_zero(bench):
    result = figures(bench, arm=0, dip_ps=500)
    assert result["armed"] == "0"
    assert result["checked_cycles"] == "0"
    assert result["flag_falls"] == "0"


def test_unknown_flag_after_arming_is_counted(bench):
    assert figures(bench, unknown=1)["flag_unknown"] == "1"


def test_checked_cycles_start_at_first_edge_after_arming(bench):
    # ARM rises at 5.25 ns, the clock rises each 1 ns from 0.5 ns, the report comes at 11.25 ns
    assert figures(bench)["checked_cycles"] == "6"
