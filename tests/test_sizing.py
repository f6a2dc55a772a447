import importlib.util
from pathlib import Path

import pytest

from finedelay import netlist, order
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[1]


def load_sweep():
    spec = importlib.util.spec_from_file_location("sizing_sweep",
                                                  ROOT / "benches" / "sizing" / "sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load_sweep()
Stage, Point = sweep.Stage, sweep.Point


def row(name, rise, fall, tr_rise=100.0, tr_fall=100.0, area=10.0, sites=5, cin=1.5,
        not_drawable=""):
    return dict(name=name, tpd_rise_ps=rise, tpd_fall_ps=fall, tr_rise_ps=tr_rise,
                tr_fall_ps=tr_fall, area_um2=area, sites=sites, cin_ff=cin,
                not_drawable=not_drawable)


# CHOICE

def test_choice_takes_the_least_input_capacitance_within_the_merit_band():
    best = row("best", 1000.0, 1000.0, cin=1.9)       # 100 ps/um^2
    inside = row("inside", 940.0, 940.0, cin=1.5)     # 94: 6 % below, in the band
    outside = row("outside", 939.0, 939.0, cin=1.0)   # 93.9: just past the band
    for rows in ([best, inside, outside], [outside, inside, best]):
        assert sweep.choose(rows)["name"] == "inside"
    assert sweep.choose([best, outside])["name"] == "best"
    assert sweep.choose([outside, best])["name"] == "best"


def test_choice_picks_most_ps_per_um2_in_both_orders():
    good = row("good", 400.0, 500.0, area=10.0)       # 40 ps/um^2
    worse = row("worse", 450.0, 600.0, area=12.0)     # 37.5 ps/um^2
    assert sweep.choose([good, worse])["name"] == "good"
    assert sweep.choose([worse, good])["name"] == "good"


def test_input_capacitance_just_past_the_bound_with_its_margin_is_rejected():
    assert sweep.cin_limit_ff() == pytest.approx(2.0)
    at_limit = row("at_limit", 300.0, 300.0, cin=2.00)
    past = row("past", 900.0, 900.0, cin=2.01)
    for rows in ([at_limit, past], [past, at_limit]):
        assert sweep.choose(rows)["name"] == "at_limit"
    assert "C_A" in sweep.rejection(past)


def test_a_point_the_assembler_cannot_draw_is_ranked_but_not_chosen():
    drawable = row("drawable", 300.0, 300.0)
    refused = row("refused", 900.0, 900.0, not_drawable="needs a diffusion break")
    for rows in ([drawable, refused], [refused, drawable]):
        assert sweep.choose(rows)["name"] == "drawable"
        assert sweep.choose(rows, sweep.electrical_rejection)["name"] == "refused"
    assert sweep.rejection(refused) == "not drawable"


def test_choice_rejects_a_point_just_past_the_transition_limit():
    # 329.4 ps less the 6 % held back for the extraction
    assert sweep.transition_limit_ps() == pytest.approx(310.75, abs=0.01)
    at_limit = row("at_limit", 300.0, 300.0, tr_rise=310.7)
    past_rise = row("past_rise", 900.0, 900.0, tr_rise=310.8)
    past_fall = row("past_fall", 900.0, 900.0, tr_fall=310.8)
    for rows in ([at_limit, past_rise, past_fall], [past_fall, past_rise, at_limit]):
        assert sweep.choose(rows)["name"] == "at_limit"
    assert "transition" in sweep.rejection(past_rise)
    assert sweep.rejection(at_limit) == ""


def test_choice_rejects_rise_and_fall_more_than_twice_apart():
    at_limit = row("at_limit", 200.0, 400.0)
    past = row("past", 410.0, 205.0 - 0.1)
    assert sweep.rejection(at_limit) == ""
    assert "rise/fall" in sweep.rejection(past)
    assert sweep.choose([past, at_limit])["name"] == "at_limit"


def test_choice_with_no_passing_point_fails():
    with pytest.raises(FinedelayError):
        sweep.choose([row("slow", 300.0, 300.0, tr_fall=400.0)])


def test_choice_with_a_missing_or_negative_figure_fails():
    broken = row("broken", 300.0, 300.0)
    del broken["cin_ff"]
    with pytest.raises(FinedelayError) as error:
        sweep.choose([broken])
    assert "broken" in str(error.value)
    with pytest.raises(FinedelayError):
        sweep.choose([row("negative", -5.0, 300.0)])


def test_repair_point_is_the_smallest_that_reaches_250_ps_in_both_orders():
    small = row("small", 250.0, 260.0, area=9.0)
    short = row("short", 249.9, 300.0, area=7.0)       # just under 250 ps
    large = row("large", 600.0, 600.0, area=12.0)
    for rows in ([small, short, large], [large, short, small]):
        assert sweep.choose_for_repair(rows)["name"] == "small"
    with pytest.raises(FinedelayError):
        sweep.choose_for_repair([short])


def test_best_per_width_keeps_the_best_of_each_width_in_both_orders():
    a = row("a", 400.0, 400.0, area=10.0, sites=5)
    b = row("b", 300.0, 300.0, area=10.0, sites=5)
    c = row("c", 500.0, 500.0, area=12.0, sites=6)
    for rows in ([a, b, c], [c, b, a]):
        assert [r["name"] for r in sweep.best_per(rows, lambda r: r["sites"])] == ["a", "c"]


# AREA

def test_formula_width_worked_out():
    rule = sweep.rule_values()
    one = Stage(1, 0.3, 0.3, 0.13)
    # 2 x (0.07 + 0.16 + 0.11) + 2 x 0.13 + 0.38 = 1.32 um; + 2 x 0.105 = 1.53 um: 3.19 sites
    assert sweep.string_length((one, one), rule) == pytest.approx(1.32)
    assert sweep.formula_sites(Point((one, one)), rule) == 4
    # two such strings and Act.b between: 2.85 um + 0.21 um = 3.06 um: 6.375 sites
    assert sweep.formula_sites(Point((one,) * 4), rule) == 7
    # 0.48 x 4 = 1.92 um exactly at L = 0.325 (1.71 + 0.21); just past it, 5 sites
    exact = Stage(1, 0.3, 0.3, 0.325)
    assert sweep.formula_sites(Point((exact, exact)), rule) == 4
    past = Stage(1, 0.3, 0.3, 0.33)
    assert sweep.formula_sites(Point((past, past)), rule) == 5


@pytest.mark.parametrize("stage, word", [
    (Stage(1, 0.745, 0.745, 0.13), "NMOS"), (Stage(1, 0.5, 1.125, 0.13), "PMOS"),
    (Stage(1, 0.145, 0.3, 0.13), "Act.a"), (Stage(1, 0.3, 0.3, 0.125), "Gat.a"),
    (Stage(0, 0.3, 0.3, 0.13), "stack depth"), (Stage(1, 0.3, 0.3, 0.13, True), "tied-on")])
def test_sizing_just_past_a_limit_fails(stage, word):
    rule = sweep.rule_values()
    sweep.check_stage(Stage(1, 0.74, 1.12, 0.13), rule, "at_bands")
    sweep.check_stage(Stage(2, 0.15, 0.15, 0.13, True), rule, "at_minima")
    with pytest.raises(FinedelayError) as error:
        sweep.check_stage(stage, rule, "past")
    assert word in str(error.value)


def test_assembler_refusal_is_kept_as_the_reason(tmp_path):
    rule = sweep.rule_values()
    shared = Point((Stage(2, 0.3, 0.3, 0.13), Stage(4, 0.3, 0.3, 0.35)))
    strings, reason = sweep.drawn(shared, rule, tmp_path, exact=False)
    assert strings == sweep.formula_sites(shared, rule) and reason == ""
    whole, reason = sweep.drawn(shared, rule, tmp_path, exact=True)
    assert strings <= whole <= strings + 2 and reason == ""
    tied = Point((Stage(2, 0.3, 0.3, 0.13, True), Stage(4, 0.3, 0.3, 0.35)))
    for exact in (False, True):
        sites, reason = sweep.drawn(tied, rule, tmp_path, exact)
        assert sites is None and "no partner column" in reason


# NETLIST

def test_tied_on_stack_gives_the_input_to_the_rail_end_pair_only():
    rule = sweep.rule_values()
    devices = sweep.stage_devices(1, Stage(3, 0.3, 0.6, 0.18, tied=True), "A", "n1", rule)
    gates = {d[0]: d[2] for d in devices}
    assert gates == {"XP1A": "VSS", "XP1B": "VSS", "XP1C": "A",
                     "XN1A": "VDD", "XN1B": "VDD", "XN1C": "A"}
    chain = {d[0]: (d[1], d[3]) for d in devices}
    assert chain["XN1A"] == ("n1", "s1a") and chain["XN1C"] == ("s1b", "VSS")


def test_stage_diffusion_areas_follow_the_string():
    rule = sweep.rule_values()
    devices = sweep.stage_devices(1, Stage(2, 0.3, 0.6, 0.13), "A", "n1", rule)
    line = sweep.device_line(devices[2], True)       # XN1A, drain on the end contact
    assert line.startswith("XN1A n1 A s1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    assert "ad=1.0200e-13" in line and "pd=1.2800e-06" in line
    rail_end = sweep.device_line(devices[3], True)   # XN1B, source on the shared supply
    assert "as=5.7000e-14" in rail_end


def test_four_stage_point_is_ordered_with_stage_pairs_back_to_back():
    # The formula's width shares a supply contact within each pair and breaks between them
    rule = sweep.rule_values()
    point = Point((Stage(1, 0.3, 0.3, 0.13), Stage(2, 0.3, 0.3, 0.13),
                   Stage(1, 0.3, 0.3, 0.13), Stage(2, 0.3, 0.3, 0.13)))
    subckt = netlist.read_text(sweep.schematic_text(point, "fd_dly4_1", rule))
    ordering = order.solve(subckt)
    stages = [int(name[2]) for name in ordering.nmos]
    pairs = [sorted(set(stages[:3])), sorted(set(stages[3:]))]
    assert ordering.breaks == 1 and sorted(pairs) == [[1, 2], [3, 4]]


@pytest.mark.parametrize("cell", ["fd_dly2_1", "fd_dly4_1", "fd_hold_1"])
def test_committed_cell_is_its_generators_output(cell):
    rule = sweep.rule_values()
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    recipe = (ROOT / "cells" / f"{cell}.toml").read_text()
    point = sweep.point_from_stages(text.splitlines()[0].split("--stages ")[1].split()[0])
    assert text == sweep.schematic_text(point, cell, rule)
    assert recipe == sweep.recipe_text(point, cell, rule)


# NETLISTS GIVEN ON THE COMMAND LINE

def netlist_error(tmp_path, capsys, *args):
    assert sweep.main(["--out", str(tmp_path / "out"), *args]) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message, message
    assert not (tmp_path / "out").exists()
    return message


def test_missing_cell_netlist_fails_in_one_line(tmp_path, capsys):
    missing = tmp_path / "no_such.spice"
    message = netlist_error(tmp_path, capsys, "--cell-netlist", str(missing))
    assert str(missing) in message


def test_cell_netlist_without_a_port_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "fd_dly2_1.spice"
    path.write_text(".subckt fd_dly2_1 A X VDD\nXN1 X A VDD VDD sg13_lv_nmos w=0.3u l=0.13u\n"
                    ".ends fd_dly2_1\n")
    message = netlist_error(tmp_path, capsys, "--cell-netlist", str(path))
    assert "no port VSS" in message


@pytest.mark.parametrize("codes, word", [("k2n150p150l250", "1 stages"),
                                         ("k2n150p150l250_k3x300p600l270", "not k<depth>")])
def test_garbled_stage_codes_fail_in_one_line(tmp_path, capsys, codes, word):
    assert sweep.main(["--write-cell", "fd_dly2_1", "--stages", codes]) == 1
    message = capsys.readouterr().err.strip()
    assert "\n" not in message and word in message, message


def test_stage_codes_of_the_other_family_fail(capsys):
    assert sweep.main(["--write-cell", "fd_dly4_1", "--stages",
                       "k2n150p150l250_k3n300p600l270"]) == 1
    assert "as fd_dly4_1 is" in capsys.readouterr().err


def test_unknown_cell_name_fails(capsys):
    assert sweep.main(["--write-cell", "fd_nocell_1", "--stages",
                       "k2n150p150l250_k3n300p600l270"]) == 1
    assert "unknown cell 'fd_nocell_1'" in capsys.readouterr().err
