"""The area report: its figures, its choice of kit cell, its misses and its refusals."""
import pytest

from finedelay import cli, lef, report
from finedelay.char import combinational, liberty
from finedelay.errors import FinedelayError
from finedelay.recipe import Recipe


def row(name, rise, fall, width=3.84, energy=30.0, cin=2.0, kit=False):
    figures = dict(tpd_rise_ps=rise, tpd_fall_ps=fall, cin_ff=cin, energy_fj=energy)
    return report.Row(name, width, 3.78, figures, kit=kit)


def buffer_recipe():
    return Recipe(cell="fd_t", function="A", pins={"A": "input", "X": "output",
                                                    "VDD": "power", "VSS": "ground"},
                  footprint="DLY2")


def library_cell(capacitance_pf, max_capacitance_pf):
    return liberty.Cell("fd_t", pins={
        "A": liberty.Pin("A", "input", capacitance=capacitance_pf),
        "X": liberty.Pin("X", "output", function="A", max_capacitance=max_capacitance_pf)})


# FIGURES

def test_area_per_ps_against_a_hand_calculation():
    # 8 sites: 3.84 um x 3.78 um = 14.5152 um^2, over 700 ps
    assert report.area_per_ps(3.84 * 3.78, 700.0) == pytest.approx(0.0207360, rel=1e-6)
    assert row("fd_t", 700.0, 800.0).area_per_ps == pytest.approx(0.0207360, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(700.0, 800.0), (800.0, 700.0)])
def test_hold_delay_is_the_lesser_edge(rise, fall):
    assert row("fd_t", rise, fall).hold_ps == 700.0


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_kit_cell_in_either_order(order):
    kit_rows = [row("slow", 400.0, 420.0, kit=True), row("fast", 150.0, 160.0, kit=True)]
    assert report.nearest_kit_cell(300.0, kit_rows[::order]).name == "slow"
    assert report.nearest_kit_cell(200.0, kit_rows[::order]).name == "fast"


def test_nearest_kit_cell_tie_goes_to_the_smaller_cell():
    kit_rows = [row("wide", 400.0, 400.0, width=4.32, kit=True),
                row("narrow", 200.0, 200.0, width=3.84, kit=True)]
    assert report.nearest_kit_cell(300.0, kit_rows).name == "narrow"
    assert report.nearest_kit_cell(300.0, kit_rows[::-1]).name == "narrow"


def test_no_kit_cell_fails():
    with pytest.raises(FinedelayError, match="no kit cell"):
        report.nearest_kit_cell(300.0, [])


@pytest.mark.parametrize("measured, expected, in_ps, inside", [
    (105.0, 100.0, False, True), (105.1, 100.0, False, False),
    (94.9, 100.0, False, False), (12.0, 10.0, True, True), (12.1, 10.0, True, False)])
def test_arcs_tolerance_at_its_limits(measured, expected, in_ps, inside):
    assert report.within_tolerance(measured, expected, in_ps) is inside


# MISSES

def judged(capacitance_pf=0.002, max_capacitance_pf=0.024, area_factor=1.0, energy=30.0):
    ours = row("fd_t", 700.0, 750.0, energy=energy)
    ours.nearest = row("kit", 350.0, 360.0, width=1.92 * area_factor,
                       energy=30.0, kit=True)
    return report.misses(ours, buffer_recipe(), library_cell(capacitance_pf, max_capacitance_pf))


def test_a_cell_within_every_bound_has_no_miss():
    assert judged() == []


@pytest.mark.parametrize("capacitance_pf, count", [(0.003, 0), (0.0030011, 1)])
def test_input_capacitance_bound(capacitance_pf, count):
    found = judged(capacitance_pf=capacitance_pf)
    assert len(found) == count
    assert all("capacitance on A" in miss for miss in found)


@pytest.mark.parametrize("max_capacitance_pf, count", [(0.022, 0), (0.0219989, 1)])
def test_max_capacitance_floor(max_capacitance_pf, count):
    found = judged(max_capacitance_pf=max_capacitance_pf)
    assert len(found) == count
    assert all("max_capacitance" in miss for miss in found)


@pytest.mark.parametrize("area_factor, count", [(1.0, 0), (0.999, 1)])
def test_area_per_ps_over_the_kit_is_a_miss(area_factor, count):
    assert len(judged(area_factor=area_factor)) == count


@pytest.mark.parametrize("energy, count", [(30.0, 0), (30.01, 1)])
def test_energy_over_the_kit_is_a_miss(energy, count):
    assert len(judged(energy=energy)) == count


def test_a_missing_liberty_capacitance_fails():
    with pytest.raises(FinedelayError, match="no fd_t pin A capacitance"):
        judged(capacitance_pf=None)


def liberty_cell(rise_ns, fall_ns, power_pj, capacitance_pf):
    def table(value):
        return liberty.Table((0.0966,), (0.005,), ((value,),))
    timing = liberty.Timing("A", tables={"cell_rise": table(rise_ns), "cell_fall": table(fall_ns)})
    power = liberty.InternalPower("A", tables={"rise_power": table(power_pj / 2),
                                               "fall_power": table(power_pj / 2)})
    return liberty.Cell("fd_t", pins={
        "A": liberty.Pin("A", "input", capacitance=capacitance_pf,
                         rise_capacitance=capacitance_pf),
        "X": liberty.Pin("X", "output", timings=[timing], powers=[power])})


@pytest.mark.parametrize("rise_ns, capacitance_pf, power_pj, passes", [
    (0.7, 0.002, 0.0192, [True, True, True]),
    (0.74, 0.002, 0.0192, [False, True, True]),
    (0.7, 0.00211, 0.0192, [True, False, True]),
    (0.7, 0.002, 0.0216, [True, True, False])])
def test_cross_check_against_the_liberty(rise_ns, capacitance_pf, power_pj, passes):
    # Bench energy 30 fJ = internal 19.2 fJ + (5 fF load + 2 fF on A) x (1.2 V)^2
    bench = row("fd_t", 700.0, 750.0, energy=30.0, cin=2.0)
    cell = liberty_cell(rise_ns, 0.75, power_pj, capacitance_pf)
    results = report.cross_check(bench, cell, 1.2)
    assert [ok for *_, ok in results] == passes


@pytest.mark.parametrize("bench_ps, passes", [(31.9, True), (28.1, True), (32.01, False),
                                               (27.99, False)])
def test_short_hold_delay_is_held_to_the_picosecond_floor(bench_ps, passes):
    # 30 ps in the Liberty: 5 % is 1.5 ps, so the 2 ps floor decides
    bench = row("fd_t", bench_ps, bench_ps + 10.0, energy=30.0, cin=2.0)
    cell = liberty_cell(0.030, 0.040, 0.0192, 0.002)
    what, measured, table, ok = report.cross_check(bench, cell, 1.2)[0][1:]
    assert (what, measured, table) == ("hold delay, ps", bench_ps, pytest.approx(30.0))
    assert ok is passes


# INPUTS

def test_macro_size_read_from_lef(tmp_path):
    path = tmp_path / "fd_t.lef"
    path.write_text("MACRO fd_t\n  CLASS CORE ;\n  SIZE 3.84 BY 3.78 ;\nEND fd_t\n")
    assert lef.macro_size(path, "fd_t") == (3.84, 3.78)


@pytest.mark.parametrize("text, message", [
    ("MACRO fd_t\n  SIZE 3.84 3.78 ;\nEND fd_t\n", "garbled SIZE"),
    ("MACRO fd_t\n  SIZE three BY 3.78 ;\nEND fd_t\n", "garbled SIZE"),
    ("MACRO fd_t\nEND fd_t\n", "no SIZE"),
    ("MACRO fd_u\n  SIZE 3.84 BY 3.78 ;\nEND fd_u\n", "no SIZE")])
def test_garbled_lef_fails(tmp_path, text, message):
    path = tmp_path / "fd_t.lef"
    path.write_text(text)
    with pytest.raises(FinedelayError, match=message):
        lef.macro_size(path, "fd_t")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FinedelayError, match="missing LEF"):
        lef.macro_size(tmp_path / "fd_t.lef", "fd_t")


SPREAD = f"{combinational.SPREAD_TEXT} fd_dly2_1 10.4 10.5."
CELL = "  cell (fd_dly2_1) {\n    area : 14.5152;\n  }\n"


def liberty_text(comment=SPREAD, cells=CELL):
    return f'library (t) {{\n  comment : "Header. {comment}";\n{cells}}}\n'


def project(tmp_path, typical, slow):
    """A project of one X = A cell with no extraction, and Liberty files where given."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "fd_dly2_1.toml").write_text(
        'cell = "fd_dly2_1"\nfunction = "A"\n[pins]\nA = "input"\nX = "output"\n'
        'VDD = "power"\nVSS = "ground"\n')
    (tmp_path / "lib").mkdir()
    for name, text in (("typ_1p20V_25C", typical), ("slow_1p08V_125C", slow)):
        if text is not None:
            (tmp_path / "lib" / f"finedelay_{name}.lib").write_text(text)


def report_refused(tmp_path, capsys, typical, slow=liberty_text()):
    """A report that must fail with one line and write nothing; returns the line."""
    project(tmp_path, typical, slow)
    status = cli.main(["report", "--root", str(tmp_path), "--jobs", "1"])
    err = capsys.readouterr().err.strip().splitlines()
    assert status == 1 and len(err) == 1
    assert not (tmp_path / "reports" / "area.md").exists()
    return err[0]


def test_missing_extraction_fails_on_the_command_line(tmp_path, capsys):
    line = report_refused(tmp_path, capsys, liberty_text())
    assert "missing extraction" in line


def test_a_cell_missing_from_the_liberty_fails(tmp_path, capsys):
    line = report_refused(tmp_path, capsys, liberty_text(cells=""))
    assert "no cell fd_dly2_1" in line


# START SPREAD

def test_start_spreads_come_from_every_corners_liberty(tmp_path):
    project(tmp_path, liberty_text(),
            liberty_text(f"{combinational.SPREAD_TEXT} fd_dly2_1 13.0 -0.2, fd_x_t 1.0 1.0."))
    typical = liberty.read(tmp_path / "lib" / "finedelay_typ_1p20V_25C.lib")
    found = report.start_spreads(tmp_path / "lib" / "finedelay_typ_1p20V_25C.lib", typical,
                                 {"fd_dly2_1": buffer_recipe()})
    assert found == {("fd_dly2_1", "typ_1p20V_25C"): combinational.Spread(10.4, 10.5),
                     ("fd_dly2_1", "slow_1p08V_125C"): combinational.Spread(13.0, -0.2)}


def test_a_cell_that_is_not_x_equals_a_needs_no_spread(tmp_path):
    inverter = buffer_recipe()
    inverter.function = "!A"
    typical = liberty.parse(liberty_text(comment=""))
    assert report.start_spreads(tmp_path / "none.lib", typical, {"fd_t": inverter}) == {}


@pytest.mark.parametrize("typical, slow, words", [
    (liberty_text(comment=""), liberty_text(), "holds no start spread"),
    (liberty_text(), liberty_text(f"{combinational.SPREAD_TEXT} fd_x_t 1.0 1.0."),
     "gives no start spread of fd_dly2_1"),
    (liberty_text(), liberty_text(f"{combinational.SPREAD_TEXT} fd_dly2_1 1.0."), "garbled"),
    (liberty_text(), None, "cannot read")])
def test_a_missing_or_garbled_start_spread_fails(tmp_path, capsys, typical, slow, words):
    line = report_refused(tmp_path, capsys, typical, slow)
    assert words in line


def test_spread_table_in_the_report():
    spreads = {("fd_t", "typ_1p20V_25C"): combinational.Spread(54.4, -0.2)}
    text = report.render([], [], [], [], [], "lib/t.lib", 1, spreads)
    assert "| fd_t | typ_1p20V_25C | 54.4 | -0.2 |" in text.splitlines()


def race_row(cell, area_um2, clock_to_q_ns, hold_ns):
    from finedelay.flop_report import RaceRow
    return RaceRow(cell, area_um2, "none", {True: clock_to_q_ns, False: clock_to_q_ns},
                   {True: hold_ns, False: hold_ns}, {True: 0.1, False: 0.1},
                   {True: 0.03, False: 0.03})


@pytest.mark.parametrize("ours_ns, counted", [(0.2734, True), (0.2000, False)])
def test_flip_flop_counts_by_area_per_ps_of_race_margin(ours_ns, counted):
    # Kit: 48.99 um^2 over 194.8 ps = 0.25149; ours: 50.80 um^2 over 261.7 ps = 0.19411,
    # or over 188.3 ps = 0.26978, over the kit's
    ours = race_row("fd_dfftgk_1", 50.80, ours_ns, 0.0117)
    kit = race_row("sg13g2_dfrbpq_1", 48.99, 0.1807, -0.0141)
    text = report.render([], [], [], [], (ours, kit), "lib/t.lib", 1, {})
    assert f"{int(counted)} of 5 release 0.1 cells" in text
    line = next(line for line in text.splitlines() if line.startswith("| fd_dfftgk_1 | 28 |"))
    assert f"| {ours.area_per_ps:.5f} |" in line
    assert ("- fd_dfftgk_1: area per ps of race margin over" in text) != counted
