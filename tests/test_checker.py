"""The checker block's netlist, timing rules and Icarus output reader."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "checker"

spec = importlib.util.spec_from_file_location("checker_run", ROOT / "block/checker/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

PASSING = "armed = 1\nchecked_cycles = 80\nflag_falls = 0\nflag_unknown = 0\n"

# Instances per master as reports/checker.md states them
MASTERS = {
    "fd_dfftgk_1": 16,
    "fd_dly2_1": 1,
    "fd_dly4_1": 1,
    "fd_hold_1": 1,
    "sg13g2_buf_4": 1,
    "sg13g2_buf_8": 1,
    "sg13g2_dfrbpq_1": 9,
    "sg13g2_dlygate4sd1_1": 1,
    "sg13g2_dlygate4sd2_1": 3,
    "sg13g2_inv_1": 160,
    "sg13g2_nand2_1": 2,
    "sg13g2_nor2_1": 1,
    "sg13g2_xnor2_1": 1,
    "sg13g2_xor2_1": 2,
}


# NETLIST
def test_master_counts_match_report():
    assert flow.master_counts(flow.NETLIST.read_text()) == MASTERS


def test_committed_netlist_is_what_the_generator_writes(tmp_path):
    out = tmp_path / "checker.v"
    subprocess.run([sys.executable, str(ROOT / "block/checker/write_checker.py"), "--out", str(out)],
                   check=True)
    assert out.read_text() == flow.NETLIST.read_text()


def test_pipeline_flops_are_ours_and_registers_keep_the_kit_reset_flop():
    flops = {name: (master, pins) for master, name, pins in flow.instances(flow.NETLIST.read_text())
             if "CLK" in pins}
    pipeline = {name: flops.pop(name) for name in list(flops) if "_short_flop" in name or "_deep_flop" in name}
    assert len(pipeline) == 16
    assert all(master == "fd_dfftgk_1" and set(pins) == {"CLK", "D", "Q"} for master, pins in pipeline.values())
    assert sorted(flops) == ["pair0_mismatch_flop", "pair1_mismatch_flop"] + [f"prbs_flop{bit}" for bit in range(7)]
    assert all(master == "sg13g2_dfrbpq_1" and pins["RESET_B"] == "ARM" for master, pins in flops.values())


def test_each_hold_cell_feeds_a_late_capture_flop():
    text = flow.NETLIST.read_text()
    clocks = {name: pins["CLK"] for _, name, pins in flow.instances(text) if "CLK" in pins}
    stages = flow.hold_stages(text)
    assert sorted(master for _, master, _ in stages) == ["fd_dly2_1", "fd_dly4_1", "fd_hold_1"]
    assert all(clocks[flop].startswith("clock_late") for _, _, flop in stages)


def test_stripped_netlist_has_no_hold_cell_and_same_instances():
    text = flow.NETLIST.read_text()
    stripped = flow.without_hold_cells(text)
    counts = flow.master_counts(stripped)
    assert not set(flow.HOLD_CELLS) & set(counts)
    assert counts["sg13g2_buf_1"] == 3
    assert sum(counts.values()) == sum(MASTERS.values())


def test_each_hold_stage_starts_at_the_flop_before_it():
    text = flow.NETLIST.read_text()
    launches = {flop: flow.launch_flop(text, flop) for _, _, flop in flow.hold_stages(text)}
    assert launches == {"pair0_short_flop2": "pair0_short_flop1", "pair0_short_flop4": "pair0_short_flop3",
                        "pair1_short_flop2": "pair1_short_flop1"}


def launch_text(middle):
    return "\n".join([
        "module m ();",
        "  fd_dfftgk_1 first (.CLK(c), .D(x), .Q(q1));",
        middle,
        "  fd_dfftgk_1 second (.CLK(c), .D(d), .Q(q2));",
        "endmodule",
    ]) + "\n"


def test_launch_through_a_two_input_cell_fails():
    text = launch_text("  sg13g2_nand2_1 gate (.A(q1), .B(q1), .Y(d));")
    with pytest.raises(flow.CheckerError, match="gate on the path into second is not a one-input cell"):
        flow.launch_flop(text, "second")


def test_launch_from_an_undriven_net_fails():
    text = launch_text("  sg13g2_inv_1 gate (.A(floating), .Y(d));")
    with pytest.raises(flow.CheckerError, match="net floating on the path into second has no driver"):
        flow.launch_flop(text, "second")


def test_launch_path_in_a_loop_fails():
    text = launch_text("  sg13g2_inv_1 one (.A(n), .Y(d));\n  sg13g2_inv_1 two (.A(d), .Y(n));")
    with pytest.raises(flow.CheckerError, match="the path into second runs in a loop"):
        flow.launch_flop(text, "second")


def test_netlist_without_hold_cell_fails():
    with pytest.raises(flow.CheckerError, match="no hold cell"):
        flow.without_hold_cells("module m ();\n  sg13g2_inv_1 a (.A(x), .Y(y));\nendmodule\n")


def test_sdc_without_period_fails():
    with pytest.raises(flow.CheckerError, match="clock_period"):
        flow.nominal_period("create_clock -period 5 [get_ports CLK]\n")


# OUTPUT READER
def test_passing_output_is_read():
    assert flow.parse_figures(PASSING) == {
        "armed": 1, "checked_cycles": 80, "flag_falls": 0, "flag_unknown": 0}


def test_garbled_output_fails_with_one_line():
    with pytest.raises(flow.CheckerError) as error:
        flow.parse_figures((CASES / "garbled_output.txt").read_text())
    assert "checked_cycles" in str(error.value)
    assert "\n" not in str(error.value)


def test_missing_figure_fails():
    with pytest.raises(flow.CheckerError, match="lacks flag_falls"):
        flow.parse_figures("armed = 1\nchecked_cycles = 80\nflag_unknown = 0\n")


def test_empty_output_fails():
    with pytest.raises(flow.CheckerError, match="lacks armed"):
        flow.parse_figures("")


def test_bench_error_line_fails():
    with pytest.raises(flow.CheckerError, match="no \\+period"):
        flow.parse_figures("error = no +period in ns\n" + PASSING)


# EXPECTATIONS
def figures(**changes):
    base = {"armed": 1, "checked_cycles": 80, "flag_falls": 0, "flag_unknown": 0}
    base.update(changes)
    return base


def test_nominal_run_passes():
    assert flow.judge(figures(), "holds") == []


def test_one_fall_at_nominal_fails():
    assert flow.judge(figures(flag_falls=1), "holds") == ["FLAG fell"]


def test_cycles_just_under_minimum_fail():
    assert flow.judge(figures(checked_cycles=63), "holds") == ["fewer than 64 checked cycles"]
    assert flow.judge(figures(checked_cycles=64), "holds") == []


def test_fast_run_without_fall_fails():
    assert flow.judge(figures(), "falls") == ["FLAG never fell"]
    assert flow.judge(figures(flag_falls=1), "falls") == []


def test_unarmed_or_unknown_flag_fails_either_run():
    assert "not armed" in flow.judge(figures(armed=0, flag_falls=1), "falls")
    assert "FLAG went X or Z after arming" in flow.judge(figures(flag_unknown=1), "holds")


# TIMING
def sta_text(hold_flop2, setup_deep):
    lines = [
        f"slack min pair0_short_flop2/D {hold_flop2}",
        "slack max pair0_short_flop2/D 1.0",
        "slack min pair0_deep_flop1/D 0.5",
        f"slack max pair0_deep_flop1/D {setup_deep}",
        "arrival pair0_short_flop2/CLK 0.7144",
        "delay pair0_short_stage2_hold fd_dly2_1 1.2",
        "delay clock_late_delay1 sg13g2_dlygate4sd2_1 0.2",
    ]
    return "\n".join(lines) + "\n"


def test_sta_lines_are_read():
    timing = flow.parse_sta(sta_text(0.2, 4.0))
    assert timing.hold["pair0_short_flop2"] == 0.2
    assert timing.setup["pair0_deep_flop1"] == 4.0
    assert timing.masters["pair0_short_stage2_hold"] == "fd_dly2_1"
    assert timing.arrivals == {"pair0_short_flop2": 0.7144}
    assert not timing.pulse_violations


def test_hold_stage_without_clock_arrivals_fails():
    capture = {flop: 0.1 for _, _, flop in flow.hold_stages(flow.NETLIST.read_text())}
    timings = {corner: flow.Timing(hold=dict(capture)) for corner in flow.CORNERS}
    with pytest.raises(flow.CheckerError, match="no clock arrival at pair0_short_flop2"):
        flow.timing_figures(5.2, timings, timings)


def test_sta_error_fails():
    with pytest.raises(flow.CheckerError, match="OpenSTA"):
        flow.parse_sta("Error 2201: timing.tcl line 1, bad\n")


def test_sta_without_slacks_fails():
    with pytest.raises(flow.CheckerError, match="no slacks"):
        flow.parse_sta("OpenSTA 3.1.0\n")


def test_missing_routed_netlist_fails(tmp_path, capsys):
    assert flow.main(["icarus", "--netlist", str(tmp_path / "6_final.v")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "missing" in err[0] and "6_final.v" in err[0]


def test_missing_routed_parasitics_fail(tmp_path, capsys):
    assert flow.main(["icarus", "--spef", str(tmp_path / "6_final.spef")]) == 1
    assert "6_final.spef" in capsys.readouterr().err


# SIZE
def test_size_counts_our_flop_from_its_schematic(capsys):
    assert flow.main(["size"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "fd_dfftgk_1 | 16 | 20 | 320" in out
    assert "sg13g2_dfrbpq_1 | 9 | 32 | 288" in out
    assert out[-1] == f"total | {sum(MASTERS.values())} | | 1052"


def test_size_of_a_master_without_schematic_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "checker.v"
    netlist.write_text("module m ();\n  fd_unknown_1 a (.A(x), .X(y));\nendmodule\n")
    monkeypatch.setattr(flow, "NETLIST", netlist)
    assert flow.main(["size"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err == ["checker: no schematic for fd_unknown_1"]
