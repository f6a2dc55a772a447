"""The skewed-corner bench of fd_dfftgk_1, without ngspice."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "flipflop" / "skew_bench.py"
CASES = Path(__file__).parent / "cases" / "skew_bench"

spec = importlib.util.spec_from_file_location("skew_bench", SCRIPT)
skew_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_bench)

VDD = 1.08
PERIOD = 500e-12
DELAY = 200e-12                      # clock-to-Q of a write on time
RAMP = 20e-12


# IDEAL CHAIN

def plan():
    return skew_bench.Schedule(PERIOD)


def ramps(points, start=0.0):
    """Breakpoints of a signal that starts at start and ramps to each (middle, level)."""
    times, values = [0.0], [start]
    for middle, level in points:
        times += [middle - RAMP / 2, middle + RAMP / 2]
        values += [values[-1], level]
    return times, values


def waveform(special=None):
    """An ideal chain: each flop's Q takes its bit DELAY after each edge.

    special maps (stage, edge) to the (offset after the edge, bit) ramps of that write,
    an empty list for a write that never happens.
    """
    special = special or {}
    schedule = plan()
    edges = [schedule.edge(number) for number in range(1, schedule.cycles + 3)]
    signals = {"v(clk)": ramps([(edge + shift, level) for edge in edges
                                for shift, level in ((0.0, VDD), (PERIOD / 2, 0.0))])}
    signals["v(d0)"] = ramps([(edge - PERIOD / 2, bit * VDD) for edge, bit in zip(edges[1:], schedule.bits[1:])],
                             schedule.bits[0] * VDD)
    for stage in range(1, skew_bench.STAGES + 1):
        points = []
        for number in range(stage, schedule.cycles + 2):
            bit = schedule.expected(stage, number)
            writes = special.get((stage, number), [(DELAY, bit)])
            points += [(edges[number - 1] + offset, level * VDD) for offset, level in writes]
        signals[f"v(q{stage})"] = ramps(points)
    grid = np.unique(np.concatenate([np.array(times) for times, _ in signals.values()]
                                    + [np.arange(0.0, schedule.stop_s + 1e-12, 5e-12)]))
    columns = {"time": list(grid)}
    for name, (times, values) in signals.items():
        columns[name] = list(np.interp(grid, times, values))
    return columns


def count(special=None):
    return skew_bench.count(waveform(special), plan(), VDD)


def transition(stage, start=skew_bench.START_UP_CYCLES + 1):
    """The first checked edge at which the stage's bit changes and changes back at the next."""
    schedule = plan()
    for number in range(start, schedule.cycles):
        before, bit, after = (schedule.expected(stage, n) for n in (number - 1, number, number + 1))
        if before != bit != after:
            return number, bit
    raise AssertionError("the PRBS has no such edge")


def failures(result):
    return [(write.stage, write.edge) for write in result.writes if write.failed]


# COUNTING

def test_ideal_chain_checks_every_flop_at_every_edge_after_start_up():
    result = count()
    assert result.checked == skew_bench.STAGES * skew_bench.CHECKED_CYCLES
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
    writes = [skew_bench.Write(1, 1, 1, margin_s=PERIOD - capture) for capture in captures]
    assert skew_bench.Result(writes).worst_margin_s == pytest.approx(PERIOD - 380e-12)


def test_start_up_cycles_are_skipped_and_the_next_is_checked():
    schedule = plan()
    last_skipped = skew_bench.START_UP_CYCLES
    wrong = 1 - schedule.expected(1, last_skipped)
    assert count({(1, last_skipped): [(DELAY, wrong)]}).failed == 0
    first_checked = last_skipped + 1
    wrong = 1 - schedule.expected(1, first_checked)
    assert failures(count({(1, first_checked): [(DELAY, wrong)]})) == [(1, first_checked)]


def test_missing_clock_edges_fail():
    columns = waveform()
    columns["v(clk)"] = [0.0] * len(columns["time"])
    with pytest.raises(skew_bench.BenchError, match="rising edges are not where"):
        skew_bench.count(columns, plan(), VDD)


# STIMULUS AND DECK

def test_prbs_is_fixed_and_balanced():
    bits = skew_bench.prbs(127)
    assert bits == skew_bench.prbs(127)
    assert sum(bits) == 64
    assert plan().cycles >= 32 + skew_bench.START_UP_CYCLES


def test_deck_wires_ports_by_name_and_swaps_the_core_devices_section():
    netlist = CASES / "flop_ports_reordered.spice"
    ports = skew_bench.subckt_ports(netlist.read_text(), skew_bench.CELL)
    text = skew_bench.deck(plan(), (CASES / "header_typ.spice").read_text(), netlist, ports, "mos_fs", -40)
    lines = text.split("\n")
    assert "XFLOP1 vdd vss q1 d0 clk fd_dfftgk_1" in lines
    assert "XFLOP4 vdd vss q4 q3 clk fd_dfftgk_1" in lines
    assert ".lib /kit/models/cornerMOSlv.lib mos_fs" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_tt" in lines
    assert [line for line in lines if line.startswith((".temp", ".param vdd"))] == [".temp -40", ".param vdd=1.08"]


def test_header_without_the_core_devices_fails():
    with pytest.raises(skew_bench.BenchError, match="cornerMOSlv.lib section 0 times"):
        skew_bench.skewed_header((CASES / "header_without_devices.spice").read_text(), "mos_sf", 125, VDD)


@pytest.mark.parametrize("case, words", [("ngspice_error.log", "unknown subckt"),
                                         ("ngspice_singular_unresolved.log", "singular matrix")])
def test_ngspice_error_line_fails(case, words):
    with pytest.raises(skew_bench.BenchError, match=words):
        skew_bench.check_log((CASES / case).read_text(), "run.log")


def test_singular_first_matrix_resolved_by_gmin_stepping_passes():
    skew_bench.check_log((CASES / "ngspice_singular_resolved.log").read_text(), "run.log")


# COMMAND LINE

def run(*args, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env=environment or dict(os.environ))


def one_line_failure(done, *words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    for word in words:
        assert word in done.stderr


def test_count_prints_the_figures(tmp_path):
    columns = waveform()
    path = tmp_path / "waveform.txt"
    rows = zip(*(columns[name] for name in skew_bench.WAVEFORM_COLUMNS))
    path.write_text(" ".join(skew_bench.WAVEFORM_COLUMNS) + "\n"
                    + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    done = run("count", str(path), "--period-ps", f"{PERIOD * 1e12:g}", "--vdd", f"{VDD:g}")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures == {"writes_checked": "160", "failed_writes": "0", "worst_margin_ps": "300.0"}


@pytest.mark.parametrize("case, words", [
    ("absent.txt", "No such file"),
    ("empty.txt", "empty waveform"),
    ("missing_column.txt", "columns are"),
    ("short_line.txt", "line 4: not 7 finite numbers"),
    ("garbled_number.txt", "line 4: not 7 finite numbers"),
    ("not_a_number.txt", "line 3: not 7 finite numbers"),
    ("ends_early.txt", "before the stop"),
])
def test_bad_waveform_fails_with_one_line(case, words):
    one_line_failure(run("count", str(CASES / case)), words)


def signoff_environment(tmp_path, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="typ_1p20V_25C",
                       SIGNOFF_HEADER=str(CASES / "header_typ.spice"),
                       SIGNOFF_NETLIST=str(CASES / "flop_ports_reordered.spice"))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return environment


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_NETLIST": "absent.spice"}, "netlist"),
    ({"SIGNOFF_NETLIST": str(CASES / "other_cell.spice")}, "no fd_dfftgk_1 subckt"),
    ({"SIGNOFF_NETLIST": None}, "$SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_HEADER": None}, "$SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_HEADER": str(CASES / "header_without_devices.spice")}, "cornerMOSlv.lib"),
    ({"SIGNOFF_DIR": None}, "$SIGNOFF_DIR is not set"),
    ({"SIGNOFF_CORNER": None}, "$SIGNOFF_CORNER is not set"),
])
def test_simulate_without_its_inputs_fails_with_one_line(tmp_path, changes, words):
    one_line_failure(run("simulate", environment=signoff_environment(tmp_path, **changes)), words)
