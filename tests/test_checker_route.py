"""Checks on the checker's routing flow."""
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "checker_route"
FLOW = ROOT / "block" / "checker" / "flow"
sys.path.insert(0, str(FLOW))

import figures  # noqa: E402
import masters  # noqa: E402
import schematic  # noqa: E402
import structural  # noqa: E402

TINY = CASES / "tiny.v"
TINY_DEF = CASES / "tiny_routed.def"
CHECKER = ROOT / "block" / "checker" / "checker.v"


def one_line_failure(capsys, code, *words):
    """A failing entry point printed one line on stderr that names every word."""
    error = capsys.readouterr().err.strip()
    assert code == 1
    assert len(error.splitlines()) == 1, error
    for word in words:
        assert word in error


def edited_def(tmp_path, drop=(), add=(), replace=None):
    """The tiny routed DEF with components dropped, added or changed, and its count kept true."""
    lines = TINY_DEF.read_text().splitlines()
    kept = [line for line in lines if not any(f"- {name} " in line for name in drop)]
    if replace:
        kept = [line.replace(*replace) for line in kept]
    end = kept.index("END COMPONENTS")
    kept[end:end] = [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in add]
    count = sum(1 for line in kept if line.lstrip().startswith("- "))
    text = re.sub(r"COMPONENTS \d+ ;", f"COMPONENTS {count} ;", "\n".join(kept) + "\n")
    path = tmp_path / "routed.def"
    path.write_text(text)
    return path


# MASTER COUNTS

def test_routed_tiny_block_has_the_rtl_masters(capsys):
    assert masters.main(["--netlist", str(TINY), "--def", str(TINY_DEF)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^fd_dly2_1\s+2\s+2$", out, re.M)
    assert re.search(r"^sg13g2_fill_2\s+-\s+2\s+physical only$", out, re.M)


def test_one_instance_removed_fails(tmp_path, capsys):
    routed = edited_def(tmp_path, drop=["lane1/hold2"])
    code = masters.main(["--netlist", str(TINY), "--def", str(routed)])
    one_line_failure(capsys, code, "fd_dly2_1")


def test_instance_added_by_the_flow_fails(tmp_path, capsys):
    routed = edited_def(tmp_path, add=[("rebuffer1", "sg13g2_buf_1")])
    code = masters.main(["--netlist", str(TINY), "--def", str(routed)])
    one_line_failure(capsys, code, "sg13g2_buf_1")


def test_resized_instance_fails(tmp_path, capsys):
    routed = edited_def(tmp_path, replace=("lane0/stage_a sg13g2_inv_1", "lane0/stage_a sg13g2_inv_2"))
    code = masters.main(["--netlist", str(TINY), "--def", str(routed)])
    one_line_failure(capsys, code, "sg13g2_inv_1", "sg13g2_inv_2")


def test_a_decap_is_not_taken_for_fill(tmp_path, capsys):
    routed = edited_def(tmp_path, add=[("FILLER_9_9", "sg13g2_decap_4")])
    code = masters.main(["--netlist", str(TINY), "--def", str(routed)])
    one_line_failure(capsys, code, "sg13g2_decap_4")


def test_def_whose_count_disagrees_fails(tmp_path, capsys):
    routed = tmp_path / "routed.def"
    routed.write_text(TINY_DEF.read_text().replace("COMPONENTS 19 ;", "COMPONENTS 20 ;"))
    code = masters.main(["--netlist", str(TINY), "--def", str(routed)])
    one_line_failure(capsys, code, "COMPONENTS says 20")


def checker_def(tmp_path, swap=None):
    """A DEF whose components are the checker RTL's leaves, with one instance's master swapped."""
    leaves = structural.flatten(structural.read_modules(CHECKER), "checker_block")
    masters_by_name = {leaf.name: leaf.master for leaf in leaves}
    if swap:
        masters_by_name[swap[0]] = swap[1]
    lines = [f"COMPONENTS {len(leaves)} ;"]
    lines += [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in masters_by_name.items()]
    path = tmp_path / "checker.def"
    path.write_text("\n".join(lines + ["END COMPONENTS", ""]))
    return path


def test_checker_counts_hold_our_flop(tmp_path, capsys):
    assert masters.main(["--netlist", str(CHECKER), "--def", str(checker_def(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^fd_dfftgk_1\s+16\s+16$", out, re.M)
    assert re.search(r"^sg13g2_dfrbpq_1\s+9\s+9$", out, re.M)


def test_our_flop_swapped_for_the_kit_flop_fails(tmp_path, capsys):
    routed = checker_def(tmp_path, swap=("pair1_deep_flop4", "sg13g2_dfrbpq_1"))
    code = masters.main(["--netlist", str(CHECKER), "--def", str(routed)])
    one_line_failure(capsys, code, "fd_dfftgk_1", "sg13g2_dfrbpq_1")


def test_missing_routed_database_fails(tmp_path, capsys):
    code = masters.main(["--netlist", str(TINY), "--def", str(tmp_path / "6_final.def")])
    one_line_failure(capsys, code, "cannot read")


# STRUCTURAL NETLIST

def test_hierarchy_is_flattened_with_openroad_names():
    leaves = structural.flatten(structural.read_modules(TINY), "tiny")
    pins = {leaf.name: leaf.pins for leaf in leaves}
    assert len(leaves) == 16
    assert pins["lane1/capture_flop"] == {"CLK": "clock_late", "D": "lane1/restored", "RESET_B": "RESET_B",
                                          "Q": "Q[1]"}


@pytest.mark.parametrize("case, words", [
    ("positional.v", ["positional.v:6", "by position"]),
    ("constant.v", ["constant.v:6", "1'b1"]),
    ("out_of_range.v", ["out_of_range.v:6", "D[2]"]),
])
def test_unstructural_netlist_fails_with_its_line(case, words):
    with pytest.raises(structural.NetlistError) as error:
        structural.read_modules(CASES / case)
    for word in words:
        assert word in str(error.value)


def test_two_top_modules_fail():
    with pytest.raises(structural.NetlistError, match="one top module, found 2: first second"):
        structural.top_module(structural.read_modules(CASES / "two_tops.v"))


# SCHEMATIC

def instance_lines(path):
    """X lines of a schematic: name -> (nets, subcircuit)."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            assert words[0][1:] not in found, f"{words[0]} appears twice"
            found[words[0][1:]] = (words[1:-1], words[-1])
    return found


def pin_orders():
    orders = schematic.subckt_pins(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / schematic.KIT_SPICE)
    for path in (ROOT / "cells").glob("fd_*.spice"):
        orders.update(schematic.subckt_pins(path))
    return orders


@pytest.mark.parametrize("netlist", [TINY, CHECKER], ids=["tiny", "checker"])
def test_every_rtl_instance_appears_once_on_its_nets(netlist, tmp_path):
    modules = structural.read_modules(netlist)
    top = structural.top_module(modules)
    out = tmp_path / "checker.spice"
    assert schematic.main(["--netlist", str(netlist), "--top", top, "--out", str(out)]) == 0
    written = instance_lines(out)
    leaves = structural.flatten(modules, top)
    orders = pin_orders()
    assert sorted(written) == sorted(leaf.name for leaf in leaves)
    for leaf in leaves:
        nets, master = written[leaf.name]
        assert master == leaf.master
        tied = dict(zip(orders[master], nets))
        assert {pin: tied[pin] for pin in leaf.pins} == leaf.pins
        assert (tied["VDD"], tied["VSS"]) == ("VDD", "VSS")
    assert f".subckt {top} {' '.join(modules[top].ports)} VDD VSS" in out.read_text()


def test_tiny_schematic_lines(tmp_path):
    out = tmp_path / "tiny.spice"
    assert schematic.main(["--netlist", str(TINY), "--top", "tiny", "--out", str(out)]) == 0
    text = out.read_text()
    assert "Xlane0/capture_flop Q[0] clock_late lane0/restored RESET_B VDD VSS sg13g2_dfrbpq_1" in text
    assert ".subckt tiny CLK RESET_B D[1] D[0] Q[1] Q[0] VDD VSS" in text
    included = re.findall(r"^\.include (\S+)$", text, re.M)
    assert sorted(Path(path).name for path in included) == ["fd_dly2_1.spice", "fd_dly4_1.spice", "sg13g2_stdcell.spice"]
    assert all((tmp_path / path).exists() for path in included)


def test_open_output_gets_a_net_of_its_own(tmp_path):
    out = tmp_path / "open.spice"
    assert schematic.main(["--netlist", str(CASES / "faulty.v"), "--top", "open_output", "--out", str(out)]) == 0
    assert instance_lines(out)["load"] == (["load/Y", "Y", "VDD", "VSS"], "sg13g2_inv_1")


@pytest.mark.parametrize("top, words", [
    ("unknown_master", ["too_strong", "sg13g2_inv_9"]),
    ("open_input", ["half_tied", "input pin B"]),
    ("wrong_pin", ["hold", "no pin Y"]),
])
def test_schematic_refuses_a_bad_instance(top, words, tmp_path, capsys):
    out = tmp_path / "bad.spice"
    code = schematic.main(["--netlist", str(CASES / "faulty.v"), "--top", top, "--out", str(out)])
    one_line_failure(capsys, code, *words)
    assert not out.exists()


def test_schematic_of_an_unknown_kit_fails(tmp_path, capsys):
    code = schematic.main(["--netlist", str(TINY), "--top", "tiny", "--kit", "nokit",
                           "--out", str(tmp_path / "tiny.spice")])
    one_line_failure(capsys, code, "nokit")


def test_schematic_of_a_missing_netlist_fails(tmp_path, capsys):
    code = schematic.main(["--netlist", str(tmp_path / "checker.v"), "--out", str(tmp_path / "checker.spice")])
    one_line_failure(capsys, code, "cannot read")


# ROUTER FIGURES

def figure(logs, name):
    return {row[0]: row[1] for row in figures.figures(logs)}[name]


def test_violations_are_the_last_iteration_in_either_order(tmp_path):
    assert figure(CASES / "logs", "router violations") == 0
    text = (CASES / "logs" / "5_2_route.log").read_text()
    swapped = text.replace("violations = 18.", "violations = @.").replace("violations = 0.", "violations = 18.")
    (tmp_path / "5_2_route.log").write_text(swapped.replace("violations = @.", "violations = 0."))
    (tmp_path / "2_1_floorplan.log").write_text((CASES / "logs" / "2_1_floorplan.log").read_text())
    assert figure(tmp_path, "router violations") == 18


def test_route_log_without_its_summary_fails(tmp_path, capsys):
    text = (CASES / "logs" / "5_2_route.log").read_text()
    (tmp_path / "5_2_route.log").write_text(re.sub(r"^Total number of vias.*\n", "", text, flags=re.M))
    (tmp_path / "2_1_floorplan.log").write_text((CASES / "logs" / "2_1_floorplan.log").read_text())
    code = figures.main(["--logs", str(tmp_path), "--cores", "2", "--seconds", "1"])
    one_line_failure(capsys, code, "Total number of vias")


# FLOW SETTINGS

def test_every_orfs_setting_is_known_to_orfs():
    # ORFS ignores a misspelt variable, so a keep-netlist setting could silently do nothing
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    documented = flow_home / "scripts" / "variables.yaml"
    platform = flow_home / "platforms" / "ihp-sg13g2" / "config.mk"
    assert documented.is_file() and platform.is_file(), "FLOW_HOME does not hold ORFS with ihp-sg13g2"
    known = set(re.findall(r"^([A-Z][A-Z0-9_]*):$", documented.read_text(), re.M))
    known |= set(re.findall(r"\$\(([A-Z][A-Z0-9_]*)\)", platform.read_text()))
    exported = re.findall(r"^export ([A-Z][A-Z0-9_]*)\s*=", (FLOW / "config.mk").read_text(), re.M)
    assert {"PRE_FLOORPLAN_TCL", "DONT_BUFFER_PORTS", "SYNTH_NETLIST_FILES", "FILL_CELLS"} <= set(exported)
    assert sorted(set(exported) - known) == []
