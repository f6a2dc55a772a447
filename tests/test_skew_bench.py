"""The skewed-corner bench of fd_dfftgk_1, without ngspice."""
from pathlib import Path

import pytest

from chain_testing import PERIOD, VDD, bench, chain, environment, one_line_failure, plan, run, waveform, write

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "skew_bench"
LIBERTY_CASES = Path(__file__).parent / "cases" / "chain_bench"

skew_bench, SCRIPT = bench("skew_bench")


# STIMULUS AND DECK

def test_prbs_is_fixed_and_balanced():
    bits = chain.prbs(127)
    assert bits == chain.prbs(127)
    assert sum(bits) == 64
    assert plan().cycles >= 32 + chain.START_UP_CYCLES


def test_deck_wires_ports_by_name_and_swaps_the_core_devices_section():
    netlist = CASES / "flop_ports_reordered.spice"
    ports = chain.netlist_ports(netlist)
    header = chain.bench_header((CASES / "header_typ.spice").read_text(), -40, VDD, "mos_fs")
    lines = chain.deck(plan(), header, netlist, ports, "mos_fs", VDD).split("\n")
    assert "XFLOP1 vdd vss q1 d0 clk fd_dfftgk_1" in lines
    assert "XFLOP4 vdd vss q4 q3 clk fd_dfftgk_1" in lines
    assert ".lib /kit/models/cornerMOSlv.lib mos_fs" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_tt" in lines
    assert [line for line in lines if line.startswith((".temp", ".param vdd"))] == [".temp -40", ".param vdd=1.08"]


def test_header_without_the_core_devices_fails():
    with pytest.raises(chain.BenchError, match="cornerMOSlv.lib section 0 times"):
        chain.bench_header((CASES / "header_without_devices.spice").read_text(), 125, VDD, "mos_sf")


@pytest.mark.parametrize("case, words", [("ngspice_error.log", "unknown subckt"),
                                         ("ngspice_singular_unresolved.log", "singular matrix")])
def test_ngspice_error_line_fails(case, words):
    with pytest.raises(chain.BenchError, match=words):
        chain.check_log((CASES / case).read_text(), "run.log")


def test_singular_first_matrix_resolved_by_gmin_stepping_passes():
    chain.check_log((CASES / "ngspice_singular_resolved.log").read_text(), "run.log")


# COMMAND LINE

def test_count_prints_the_figures(tmp_path):
    path = tmp_path / "waveform.txt"
    write(waveform(), path)
    done = run(SCRIPT, "count", str(path), "--period-ps", f"{PERIOD * 1e12:g}", "--vdd", f"{VDD:g}")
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
    one_line_failure(run(SCRIPT, "count", str(CASES / case), "--period-ps", "500"), words)


def signoff_environment(tmp_path, **changes):
    values = dict(SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="typ_1p20V_25C",
                  SIGNOFF_HEADER=str(CASES / "header_typ.spice"),
                  SIGNOFF_NETLIST=str(CASES / "flop_ports_reordered.spice"))
    return environment(values, changes)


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
    done = run(SCRIPT, "simulate", "--liberty", str(LIBERTY_CASES / "flop_rise_worse.lib"),
               environment=signoff_environment(tmp_path, **changes))
    one_line_failure(done, words)


# PERIOD

def test_period_comes_from_the_slow_liberty():
    assert skew_bench.SLOW_LIBERTY == ROOT / "lib" / "finedelay_slow_1p08V_125C.lib"


def test_liberty_of_another_corner_fails_with_one_line(tmp_path):
    typical = tmp_path / "typical.lib"
    text = (LIBERTY_CASES / "flop_rise_worse.lib").read_text()
    typical.write_text(text.replace("nom_temperature : 125", "nom_temperature : 25"))
    done = run(SCRIPT, "simulate", "--liberty", str(typical), environment=signoff_environment(tmp_path))
    one_line_failure(done, "nom_temperature is 25.0, not the bench's 125 C")


def test_liberty_without_the_flop_fails_with_one_line(tmp_path):
    done = run(SCRIPT, "simulate", "--liberty", str(tmp_path / "absent.lib"), environment=signoff_environment(tmp_path))
    one_line_failure(done, "absent.lib", "No such file")
