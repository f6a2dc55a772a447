"""The ngspice runner and the sizing study's choice: against hand calculations, and failing
on every bad result with one line that names the deck."""
import importlib.util
import math
from pathlib import Path

import pytest

from finedelay import kit, spice_run
from finedelay.errors import FinedelayError

SWEEP_PATH = Path(__file__).resolve().parents[1] / "benches" / "sizing" / "sweep.py"


def load_sweep():
    spec = importlib.util.spec_from_file_location("sizing_sweep", SWEEP_PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load_sweep()

# R = 1 kOhm, C = 1 pF: RC = 1 ns. A 1 ps input step, so the 50 % delay is ln 2 RC.
RC_DECK = """* RC step
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.tran 1p 8n 0 10p
{measures}
.end
"""
RC_MEASURES = """.meas tran tdel TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran qin INTEG i(v1) FROM=0 TO=8n"""


def one_line_naming(error, deck_name, *words):
    message = str(error.value)
    assert "\n" not in message, message
    assert deck_name in message, message
    for word in words:
        assert word in message, message


@pytest.fixture
def folder(tmp_path):
    return spice_run.prepare_folder(tmp_path / "run")


def write_deck(folder, name, text):
    deck = folder / name
    spice_run.write_text_atomic(deck, text)
    return deck


def test_run_folder_holds_the_kits_spiceinit_with_one_thread(folder):
    init = (folder / ".spiceinit").read_text()
    assert init.startswith(kit.path(kit.NGSPICE_INIT).read_text())
    assert "set num_threads=1" in init.splitlines()


def test_rc_step_delay_is_0p69_rc(folder):
    deck = write_deck(folder, "rc.sp", RC_DECK.format(measures=RC_MEASURES))
    values = spice_run.measure(deck, ["tdel", "qin"])
    rc = 1e3 * 1e-12
    assert values["tdel"] == pytest.approx(math.log(2) * rc, rel=0.01)
    # charge into C from the source: C * 1 V, into the + node, so negative
    assert values["qin"] == pytest.approx(-1e-12, rel=0.005)


def test_rc_step_from_the_raw_waveform_is_0p69_rc(folder):
    deck = write_deck(folder, "rc_wave.sp", RC_DECK.format(measures=""))
    wave = spice_run.waveforms(deck, ["v(in)", "v(out)", "i(v1)"])
    t = wave["time"]
    start = spice_run.crossing(t, wave["v(in)"], 0.5, "rise")
    delay = spice_run.crossing(t, wave["v(out)"], 0.5, "rise", start) - start
    assert delay == pytest.approx(math.log(2) * 1e-9, rel=0.01)
    # 20-80 % of an RC step: RC ln 4
    rise = (spice_run.crossing(t, wave["v(out)"], 0.8, "rise")
            - spice_run.crossing(t, wave["v(out)"], 0.2, "rise"))
    assert rise == pytest.approx(math.log(4) * 1e-9, rel=0.01)
    assert spice_run.integral(t, wave["i(v1)"], 0, 8e-9) == pytest.approx(-1e-12, rel=0.005)


def test_ngspice_error_fails_naming_the_deck(folder):
    deck = write_deck(folder, "no_such_cell.sp",
                      "* bad\nV1 in 0 1\nX1 in out missing_cell\n.tran 1p 1n\n.end\n")
    with pytest.raises(FinedelayError) as error:
        spice_run.measure(deck, ["tdel"])
    one_line_naming(error, "no_such_cell.sp", "ngspice")


def test_measure_that_ngspice_cannot_make_fails_naming_the_deck(folder):
    never = ".meas tran tdel TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=2 RISE=1"
    deck = write_deck(folder, "never.sp", RC_DECK.format(measures=never))
    with pytest.raises(FinedelayError) as error:
        spice_run.measure(deck, ["tdel"])
    one_line_naming(error, "never.sp", "tdel")


def test_measure_the_deck_lacks_fails_naming_the_deck(folder):
    deck = write_deck(folder, "rc_lacks.sp", RC_DECK.format(measures=RC_MEASURES))
    with pytest.raises(FinedelayError) as error:
        spice_run.measure(deck, ["tdel", "tpd_fall"])
    one_line_naming(error, "rc_lacks.sp", "missing measure tpd_fall")


def test_deck_outside_a_prepared_folder_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text(RC_DECK.format(measures=RC_MEASURES))
    with pytest.raises(FinedelayError) as error:
        spice_run.measure(deck, ["tdel"])
    one_line_naming(error, "bare.sp", ".spiceinit")


@pytest.mark.parametrize("line", ["tdel = 6.9e-1x0 targ= 1e-9 trig= 1e-9",
                                  "tdel = failed", "tdel = nan", "tdel ="])
def test_garbled_measure_line_fails(line):
    with pytest.raises(FinedelayError) as error:
        spice_run.parse_measures(f"header\n{line}\n", ["tdel"], "g.sp")
    one_line_naming(error, "g.sp", "tdel")


def test_measure_reported_twice_with_two_values_fails():
    with pytest.raises(FinedelayError) as error:
        spice_run.parse_measures("tdel = 1e-9\ntdel = 2e-9\n", ["tdel"], "twice.sp")
    one_line_naming(error, "twice.sp", "twice")


def test_measure_line_is_read_exactly():
    text = "tdel                =  6.931459e-10 targ=  1.693646e-09 trig=  1.000500e-09\n"
    assert spice_run.parse_measures(text, ["tdel"], "d.sp") == {"tdel": 6.931459e-10}


def test_failed_gmin_stepping_passes_only_when_a_later_method_completes():
    failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    spice_run.check_output(failed + "Note: Source stepping completed\n", "op.sp")
    with pytest.raises(FinedelayError) as error:
        spice_run.check_output(failed + "Warning: source stepping failed\n", "op.sp")
    one_line_naming(error, "op.sp", "failed")


def test_garbled_raw_file_fails(folder):
    deck = write_deck(folder, "rc_raw.sp", RC_DECK.format(measures=""))
    spice_run.waveforms(deck, ["v(out)"])
    raw = deck.with_suffix(".raw")
    text = raw.read_text()
    raw.write_text(text[: len(text) - 40])        # a cut-off last point
    with pytest.raises(FinedelayError) as error:
        spice_run.read_raw_ascii(raw, deck.name)
    one_line_naming(error, "rc_raw.sp", "raw file")


# ---- the sizing choice ----

def row(name, rise, fall, tr_rise=100.0, tr_fall=100.0, area=10.0, sites=5, cin=5.0):
    return dict(name=name, tpd_rise_ps=rise, tpd_fall_ps=fall, tr_rise_ps=tr_rise,
                tr_fall_ps=tr_fall, area_um2=area, sites=sites, cin_ff=cin)


def test_choice_takes_the_least_input_capacitance_within_the_merit_band():
    best = row("best", 1000.0, 1000.0, area=10.0, cin=16.0)      # 100 ps/um^2
    inside = row("inside", 940.0, 940.0, area=10.0, cin=7.0)     # 94: 6 % below, in the band
    outside = row("outside", 939.0, 939.0, area=10.0, cin=2.0)   # 93.9: just past the band
    for rows in ([best, inside, outside], [outside, inside, best]):
        assert sweep.choose(rows)["name"] == "inside"
    assert sweep.choose([best, outside])["name"] == "best"
    assert sweep.choose([outside, best])["name"] == "best"


def test_choice_without_input_capacitance_fails():
    broken = row("no_cin", 300.0, 300.0)
    del broken["cin_ff"]
    with pytest.raises(FinedelayError):
        sweep.choose([broken])


def test_hold_delay_is_the_lesser_edge_in_both_orders():
    assert sweep.hold_ps(row("a", 300.0, 200.0)) == 200.0
    assert sweep.hold_ps(row("a", 200.0, 300.0)) == 200.0


def test_choice_picks_most_ps_per_um2_in_both_orders():
    good = row("good", 400.0, 500.0, area=10.0)       # 40 ps/um^2
    worse = row("worse", 450.0, 600.0, area=12.0)     # 37.5 ps/um^2
    assert sweep.choose([good, worse])["name"] == "good"
    assert sweep.choose([worse, good])["name"] == "good"


def test_choice_rejects_a_point_just_past_the_transition_limit():
    at_limit = row("at_limit", 300.0, 300.0, tr_rise=329.4, area=10.0)
    past_rise = row("past_rise", 900.0, 900.0, tr_rise=329.5, area=10.0)
    past_fall = row("past_fall", 900.0, 900.0, tr_fall=329.5, area=10.0)
    for rows in ([at_limit, past_rise, past_fall], [past_fall, past_rise, at_limit]):
        assert sweep.choose(rows)["name"] == "at_limit"
    assert "transition" in sweep.rejection(past_rise)
    assert sweep.rejection(at_limit) == ""


def test_choice_rejects_rise_and_fall_more_than_twice_apart():
    at_limit = row("at_limit", 200.0, 400.0)
    past = row("past", 410.0, 205.0 - 0.1)            # fall slower than half the rise
    assert sweep.rejection(at_limit) == ""
    assert "rise/fall" in sweep.rejection(past)
    assert sweep.choose([past, at_limit])["name"] == "at_limit"


def test_choice_with_no_passing_point_fails():
    with pytest.raises(FinedelayError):
        sweep.choose([row("slow", 300.0, 300.0, tr_fall=400.0)])


def test_choice_with_a_missing_or_negative_figure_fails():
    broken = row("broken", 300.0, 300.0)
    del broken["tr_fall_ps"]
    with pytest.raises(FinedelayError) as error:
        sweep.choose([broken])
    assert "broken" in str(error.value)
    with pytest.raises(FinedelayError):
        sweep.choose([row("negative", -5.0, 300.0)])


def test_best_per_width_keeps_the_best_of_each_width_in_both_orders():
    a = row("a", 400.0, 400.0, area=10.0, sites=5)
    b = row("b", 300.0, 300.0, area=10.0, sites=5)
    c = row("c", 500.0, 500.0, area=12.0, sites=6)
    for rows in ([a, b, c], [c, b, a]):
        best = sweep.best_per(rows, lambda r: r["sites"])
        assert [r["name"] for r in best] == ["a", "c"]


# ---- the area formula (rule values from the kit) ----

def test_width_in_sites_against_the_formula_worked_out():
    rule = sweep.rules()
    # k = 1 + 1, L = 0.13: 0.14 + 0.48 + 0.44 + 0.26 = 1.32 um; (1.32 + 0.24) / 0.48 = 3.25
    assert sweep.activ_length(1, 1, 0.13, rule) == pytest.approx(1.32)
    assert sweep.width_sites(1, 1, 0.13, rule) == 4
    # k = 4 + 4, L = 0.35: 1.06 + 2.80 + 1.08 = 4.94 um; (4.94 + 0.24) / 0.48 = 10.79
    assert sweep.width_sites(4, 4, 0.35, rule) == 11
    # exactly 4 sites at L = 0.31 (1.30 + 0.62 = 1.92 um); just past it, 5
    assert sweep.width_sites(1, 1, 0.31, rule) == 4
    assert sweep.width_sites(1, 1, 0.315, rule) == 5
    assert sweep.area_um2(4) == pytest.approx(4 * 0.48 * 3.78)


@pytest.mark.parametrize("point, word", [
    ((1, 1, 0.745, 0.745, 0.13), "NMOS"), ((1, 1, 0.5, 1.125, 0.13), "PMOS"),
    ((1, 1, 0.145, 0.3, 0.13), "Act.a"), ((1, 1, 0.3, 0.3, 0.125), "Gat.a"),
    ((0, 1, 0.3, 0.3, 0.13), "stack depth")])
def test_sizing_just_past_a_limit_fails(point, word):
    rule = sweep.rules()
    sweep.check_point(sweep.Point(1, 1, 0.74, 1.12, 0.13), rule)   # at the bands
    sweep.check_point(sweep.Point(1, 1, 0.15, 0.15, 0.13), rule)   # at the minima
    with pytest.raises(FinedelayError) as error:
        sweep.check_point(sweep.Point(*point), rule)
    assert word in str(error.value)


def test_every_sweep_point_is_inside_the_bands():
    rule = sweep.rules()
    points = sweep.sweep_points()
    assert 200 <= len(points) <= 500
    for point in points:
        sweep.check_point(point, rule)


def test_stacked_stage_netlist_line_by_line():
    rule = sweep.rules()
    lines = sweep.stage_lines(1, 2, "A", "inner", sweep.Point(2, 2, 0.3, 0.6, 0.13), rule)
    assert len(lines) == 4
    p1, p2, n1, n2 = lines
    # PMOS: VDD -> s1p1 -> inner; NMOS: VSS -> s1n1 -> inner (drain first, as the kit)
    assert p1.split()[1:6] == ["s1p1", "A", "VDD", "VDD", "sg13_lv_pmos"]
    assert p2.split()[1:6] == ["inner", "A", "s1p1", "VDD", "sg13_lv_pmos"]
    assert n2.split()[1:6] == ["inner", "A", "s1n1", "VSS", "sg13_lv_nmos"]
    # drain at the string end: 0.3 um x 0.34 um (Cnt.c + Cnt.a + Cnt.f)
    assert "ad=1.0200e-13" in n2 and "pd=1.2800e-06" in n2
    # source on the contact shared with stage 2: half of 0.3 um x 0.38 um
    assert "as=5.7000e-14" in n1


# --cell-netlist: the drawn cell on the sizing bench. Every bad file fails with one line
# before any ngspice run.
GOOD_CELL = """* two devices are enough for the header checks
.subckt fd_dly2_1 A X
+ VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=0.3u l=0.18u
.ends fd_dly2_1
"""


def cell_netlist_error(tmp_path, capsys, path):
    """Run the option on path; return its one line of error output."""
    assert sweep.main(["--out", str(tmp_path / "out"), "--cell-netlist", str(path)]) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message, message
    assert not (tmp_path / "out").exists()   # failed before any run folder was made
    return message


def test_cell_netlist_header_with_a_continuation_line_is_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(GOOD_CELL)
    assert sweep.read_cell_netlist(path) == GOOD_CELL


def test_missing_cell_netlist_fails_in_one_line(tmp_path, capsys):
    missing = tmp_path / "no_such.spice"
    message = cell_netlist_error(tmp_path, capsys, missing)
    assert "missing cell netlist" in message and str(missing) in message


def test_cell_netlist_with_another_subckt_name_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "other.spice"
    path.write_text(GOOD_CELL.replace("fd_dly2_1", "fd_dly4_1"))
    message = cell_netlist_error(tmp_path, capsys, path)
    assert "no fd_dly2_1 subckt" in message and "fd_dly4_1" in message


def test_cell_netlist_with_other_ports_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "swapped.spice"
    path.write_text(GOOD_CELL.replace("A X", "X A"))   # the sweep's order, not the cell's
    message = cell_netlist_error(tmp_path, capsys, path)
    assert "ports are 'X A VDD VSS', not 'A X VDD VSS'" in message


@pytest.mark.parametrize("text, word", [
    (GOOD_CELL.replace(".ends fd_dly2_1\n", ""), "no .ends"),
    (GOOD_CELL + GOOD_CELL, "2 fd_dly2_1 subckts"),
])
def test_cell_netlist_unclosed_or_twice_fails(tmp_path, text, word):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(FinedelayError) as error:
        sweep.read_cell_netlist(path)
    assert word in str(error.value) and "\n" not in str(error.value)
