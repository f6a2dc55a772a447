"""Parsing and figures of the hold-repair study's report writer."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hold_repair"

spec = importlib.util.spec_from_file_location("hold_report", ROOT / "study/hold_repair/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

SLEW_PS = {"rise": 150.0, "fall": 150.0}


def test_insertions_counted_from_debug_lines():
    log = report.parse_repair_log(CASES / "repair_undone.txt")
    assert log.chosen == "fd_dly2_1"
    assert log.candidates == ["sg13g2_dlygate4sd3_1", "fd_dly2_1"]
    assert log.tried == ["hold1", "hold2", "hold3"]
    assert log.undone == 2
    assert log.violating == 3


def test_undone_insertions_by_driver():
    log = report.parse_repair_log(CASES / "repair_undone.txt")
    assert log.undone_drivers == {"stage[0].lane[0].flop/Q": 2}
    assert log.fanouts == {"stage[0].lane[0].flop/Q": 1, "stage[1].lane[0].flop/Q": 2}


@pytest.mark.parametrize("case, message", [
    ("repair_truncated.txt", "did not run to its end"),
    ("repair_no_choice.txt", "no single hold buffer choice"),
    ("repair_error.txt", "RSZ-0060"),
    ("repair_no_count.txt", "no count of hold violations"),
    ("repair_no_driver.txt", r"repair_no_driver.txt:11: insertion hold1 with no driver line"),
    ("repair_restore_first.txt", r"repair_restore_first.txt:10: journal restore with no "),
    ("missing.txt", "cannot read"),
])
def test_bad_repair_log_fails(case, message):
    with pytest.raises(report.StudyError, match=message):
        report.parse_repair_log(CASES / case)


def test_slacks_in_ps_and_untimed_inputs_left_out():
    slacks = report.parse_slacks(CASES / "slacks.txt")
    assert math.isinf(slacks["stage[0].lane[0].flop/D"][0])
    assert report.needs(slacks) == {"stage[1].lane[0].flop/D": pytest.approx(244.4)}


def test_garbled_slacks_fail_with_line():
    with pytest.raises(report.StudyError, match=r"slacks_garbled.txt:2: unparsed line"):
        report.parse_slacks(CASES / "slacks_garbled.txt")


def test_router_count_is_the_last_one():
    assert report.parse_route_log(CASES / "route_counts.txt")[0] == 3
    with pytest.raises(report.StudyError, match="no violation count"):
        report.parse_route_log(CASES / "route_no_count.txt")


@pytest.mark.parametrize("library", ["tiny_ns_pf.lib", "tiny_ps_ff.lib"])
def test_delay_into_own_capacitance(library):
    cell = report.delay_cells(CASES / library, ["tiny_dly"], SLEW_PS)["tiny_dly"]
    assert cell.input_ff == pytest.approx(2.0)
    assert cell.delay_ps == {"rise": pytest.approx(250.0), "fall": pytest.approx(650.0)}
    assert cell.figure == pytest.approx(25.0)


def test_table_extrapolates_past_its_last_slew():
    cell = report.delay_cells(CASES / "tiny_ns_pf.lib", ["tiny_dly"], {"rise": 300, "fall": 300})
    assert cell["tiny_dly"].delay_ps["rise"] == pytest.approx(550.0)


def test_garbled_liberty_fails_with_its_line():
    with pytest.raises(report.StudyError) as error:
        report.delay_cells(CASES / "tiny_garbled.lib", ["tiny_dly"], SLEW_PS)
    message = str(error.value)
    assert "tiny_garbled.lib:12: name or value expected" in message and "\n" not in message


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1us";', "unknown time_unit 1us"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "unknown capacitive_load_unit"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
     "unsupported table variables total_output_net_capacitance, input_net_transition"),
    ("capacitance : 0.002;", "max_transition : 0.5;", "cell tiny_dly: no input capacitance"),
    ("cell_fall (delay_2x2)", "fall_transition (delay_2x2)", "cell tiny_dly: no cell_fall"),
])
def test_delay_cells_refusals_are_one_line(tmp_path, old, new, message):
    text = (CASES / "tiny_ns_pf.lib").read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(report.StudyError) as error:
        report.delay_cells(path, ["tiny_dly"], SLEW_PS)
    assert message in str(error.value) and "\n" not in str(error.value)


def cell(name, delay, area):
    return report.DelayCell(name, area, "DLY", 1.5, {"rise": delay, "fall": delay + 10})


@pytest.mark.parametrize("order", [1, -1])
def test_hold_buffer_is_the_best_figure(order):
    cells = [cell("slow", 200.0, 10.0), cell("fast", 300.0, 10.0)][::order]
    assert report.pick_hold_buffer(cells).name == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_cell_within_margin_wins(order):
    # 30 ps/um^2 is best, 28.6 lies inside 95 % of it and 28.4 just outside
    inside = [cell("large", 600.0, 20.0), cell("small", 286.0, 10.0)][::order]
    outside = [cell("large", 600.0, 20.0), cell("small", 284.0, 10.0)][::order]
    assert report.pick_hold_buffer(inside).name == "small"
    assert report.pick_hold_buffer(outside).name == "large"


def test_need_outside_its_band_just_past_each_limit():
    assert report.outside_need([149.9, 150.0, 250.0, 250.1]) == [149.9, 250.1]


def test_track_within_pin_just_past_each_edge():
    # Metal2 tracks at 0.42 k um miss a pin from 0.845 to 1.255 and meet one 0.005 um wider
    assert not report.track_within(0.845, 1.255, 0.0, 0.42)
    assert report.track_within(0.840, 1.255, 0.0, 0.42)
    assert report.track_within(0.845, 1.260, 0.0, 0.42)


def test_missing_run_folder_fails_with_one_line(tmp_path, capsys):
    code = report.main(["--work", str(tmp_path), "--output", str(tmp_path / "r.md"),
                        "--threads", "3"])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("hold-repair report: cannot read")
    assert not (tmp_path / "r.md").exists()


def test_lef_sizes_of_every_macro():
    assert report.lef_macro_sizes(CASES / "two_macros.lef") == {
        "fd_small": (2.88, 3.78), "fd_large": (9.12, 3.78)}
    with pytest.raises(report.StudyError, match=r"size_garbled.lef:8: unparsed SIZE line"):
        report.lef_macro_sizes(CASES / "size_garbled.lef")


def test_probe_factor_and_loads():
    direct, xor = report.parse_probes(CASES / "probes.txt")
    assert direct.factor == pytest.approx(1.180, abs=1e-3)
    assert xor.loads == ["stage[2].lane[0].mix.gate/A", "stage[2].lane[15].mix.gate/B"]
    with pytest.raises(report.StudyError, match="probes_garbled.txt:2: unparsed line"):
        report.parse_probes(CASES / "probes_garbled.txt")


# OFFERED LIBRARY

def test_offered_copy_gives_withheld_buffer_a_delay_footprint(tmp_path):
    copy = tmp_path / "offered.lib"
    assert report.offer_library(CASES / "offer_mixed.lib", copy) == [
        ("fd_dly4_1", "footprint FDLONG4 made FDDLY4")]
    assert report.footprints_of(copy, None) == {
        "fd_dly4_1": "FDDLY4", "fd_dly2_1": "FDDLY2", "fd_inv_1": "FDINV"}
    assert copy.read_text().startswith("/* Generated by: study/hold_repair/report.py --offer")


def test_offered_copy_clears_dont_use_and_adds_a_missing_footprint(tmp_path):
    copy = tmp_path / "offered.lib"
    assert report.offer_library(CASES / "offer_dont_use.lib", copy) == [
        ("fd_dly2_1", "dont_use cleared"),
        ("fd_dly4_1", "dont_use cleared and footprint none made FDDLY4")]
    names = ["fd_dly2_1", "fd_dly4_1", "fd_hold_1"]
    assert report.offers_of(copy, names) == {
        "fd_dly2_1": report.Offer("FDDLY2", False), "fd_dly4_1": report.Offer("FDDLY4", False),
        "fd_hold_1": report.Offer("FDDLYHOLD", False)}
    assert "(fd_dly2_1 dont_use cleared, fd_dly4_1 dont_use" in copy.read_text().splitlines()[0]


def test_offered_copy_changes_only_the_offered_values(tmp_path):
    copy = tmp_path / "offered.lib"
    report.offer_library(CASES / "offer_dont_use.lib", copy)
    source = (CASES / "offer_dont_use.lib").read_text()
    cells = source.split("  cell (")
    cells[1] = cells[1].replace("dont_use : true;", "dont_use : false;")
    cells[2] = cells[2].replace("fd_dly4_1) {", 'fd_dly4_1) {\n    cell_footprint : "FDDLY4";', 1)
    cells[2] = cells[2].replace("dont_use : true;", "dont_use : false;")
    assert copy.read_text().split("\n", 1)[1] == "  cell (".join(cells)


def test_offered_copy_refuses_a_cell_header_that_the_reader_skips(tmp_path):
    source = tmp_path / "commented.lib"
    text = (CASES / "offer_no_footprint.lib").read_text()
    source.write_text(text.replace("library (offer_no_footprint) {",
                                   "library (offer_no_footprint) {\n/*\n  cell (ghost) {\n*/"))
    with pytest.raises(report.StudyError, match="cell headers in the text are not the cells read"):
        report.offer_library(source, tmp_path / "offered.lib")
    assert not (tmp_path / "offered.lib").exists()


def test_offered_copy_of_a_buffer_without_footprint(tmp_path):
    copy = tmp_path / "offered.lib"
    assert report.offer_library(CASES / "offer_no_footprint.lib", copy) == [
        ("fd_dly4_1", "footprint none made FDDLY4")]
    assert report.footprints_of(copy, None) == {"fd_dly4_1": "FDDLY4"}


@pytest.mark.parametrize("case, message", [
    ("offer_all_offered.lib", "every X = A cell is already open to hold repair"),
    ("tiny_garbled.lib", "tiny_garbled.lib:12: name or value expected"),
    ("missing.lib", "cannot read"),
])
def test_bad_offer_source_fails(tmp_path, case, message):
    with pytest.raises(report.StudyError, match=message):
        report.offer_library(CASES / case, tmp_path / "offered.lib")
    assert not (tmp_path / "offered.lib").exists()


def test_offer_command_fails_with_one_line(tmp_path, capsys):
    code = report.main(["--offer", str(CASES / "offer_all_offered.lib"),
                        str(tmp_path / "offered.lib")])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("hold-repair report: ")


@pytest.mark.parametrize("footprint, delay", [
    ("FDDLY2", True), ("DEL1", True), ("dlygate", True),
    ("FDLONG4", False), ("DL", False), ("dly", False), ("", False),
])
def test_delay_footprint_as_openroad_reads_it(footprint, delay):
    assert report.is_delay_footprint(footprint) == delay


def test_offered_footprint_names_a_delay_cell():
    assert report.offered_footprint("fd_dly4_1") == "FDDLY4"
    assert report.offered_footprint("fd_long_2") == "FDDLYLONG"


def write_views(folder, lines):
    (folder / "views").mkdir()
    for kind, name in lines:
        (folder / name).write_text(f"{kind}\n")
    (folder / "views" / "list.txt").write_text(
        "".join(f"{kind} src/{name} {folder / name}\n" for kind, name in lines))


def test_views_list_takes_the_offered_copy(tmp_path):
    write_views(tmp_path, [("lib", "a.lib"), ("offered_lib", "b.lib")])
    views = report.read_views(tmp_path)
    assert [(view.kind, view.first_line) for view in views] == [
        ("lib", "lib"), ("offered_lib", "offered_lib")]


def test_views_list_with_unknown_kind_fails(tmp_path):
    write_views(tmp_path, [("lib", "a.lib"), ("copied_lib", "b.lib")])
    with pytest.raises(report.StudyError, match=r"list.txt:2: unknown view kind copied_lib"):
        report.read_views(tmp_path)


# USER-LIKE RUNS

SYNTH = ("1_synth", "listing_synth.txt")
PORTS = ("3_3_place_gp", "listing_ports_kit.txt")
CTS = ("4_1_cts", "listing_cts_hold.txt")


def changes_of(*steps):
    listings = [(stage, CASES / name) for stage, name in steps]
    return report.stage_changes(report.read_listings(listings))


def test_hold_cell_from_hold_repair_is_no_miss():
    changes = changes_of(SYNTH, PORTS, CTS)
    assert [(change.stage, change.kind, change.name, change.after) for change in changes] == [
        ("4_1_cts", "inserted", "hold1", "fd_hold_1"),
        ("4_1_cts", "inserted", "hold2", "fd_hold_1")]
    assert all(change.by_hold_repair for change in changes)
    assert report.misses_of(changes) == []


def test_other_cell_from_hold_repair_is_a_miss():
    assert report.misses_of(changes_of(SYNTH, PORTS, ("4_1_cts", "listing_cts_dly.txt"))) == [
        "timing repair after CTS, setup and hold (`4_1_cts`): 1 `fd_dly2_1` inserted by "
        "hold repair"]


def test_hold_cell_from_port_buffering_is_a_miss():
    assert report.misses_of(changes_of(SYNTH, ("3_3_place_gp", "listing_ports_hold.txt"))) == [
        "port buffering and global placement (`3_3_place_gp`): 1 `fd_hold_1` inserted, not "
        "by hold repair (as `input` 1)"]


def test_swap_to_our_cell_is_a_miss_and_away_from_it_is_not():
    changes = changes_of(SYNTH, PORTS, CTS, ("5_1_grt", "listing_grt_swap.txt"))
    assert [(change.name, change.before, change.after) for change in changes
            if change.kind == "swapped"] == [("input1", "sg13g2_buf_1", "fd_hold_1"),
                                             ("hold2", "fd_hold_1", "sg13g2_buf_2")]
    assert report.misses_of(changes) == [
        "global route, with `repair_design` and timing repair (`5_1_grt`): 1 `sg13g2_buf_1` "
        "swapped to `fd_hold_1`"]


def test_missing_listing_fails_with_one_line():
    with pytest.raises(report.StudyError, match="cannot read .*listing_missing.txt") as error:
        changes_of(SYNTH, ("3_3_place_gp", "listing_missing.txt"))
    assert "\n" not in str(error.value)


def test_garbled_listing_fails_with_its_line():
    with pytest.raises(report.StudyError, match=r"listing_garbled.txt:2: unparsed line"):
        changes_of(("1_synth", "listing_garbled.txt"))


def test_buffer_report_kept_list_and_hold_cell():
    usable, footprints, kept, chosen = report.parse_buffer_report(CASES / "buffers_report.txt")
    assert (usable, footprints, chosen) == (3, {"BU": 2, "FDDLYHOLD": 1}, "fd_hold_1")
    assert kept == [("sg13g2_buf_4", "BU"), ("sg13g2_buf_2", "BU")]
    with pytest.raises(report.StudyError, match="no full buffer report"):
        report.parse_buffer_report(CASES / "buffers_truncated.txt")
