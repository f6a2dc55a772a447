import pytest

from finedelay import holdbench
from finedelay.errors import FinedelayError

# Two inverters, ports in the order given
BUFFER = """.subckt buf_t {ports}
XP1 n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 X n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN2 X n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends buf_t
"""

# X follows A through an ideal source; 2 fF on A; 1 MOhm across the supply
IDEAL = """.subckt ideal_t A X VDD VSS
CIN A VSS 2f
EOUT X VSS A VSS 1
RLEAK VDD VSS 1meg
.ends ideal_t
"""


def one_line(error, *words):
    message = str(error.value)
    assert "\n" not in message, message
    for word in words:
        assert word in message, message


def test_kit_and_finedelay_port_orders_give_the_same_figures(tmp_path):
    kit_order = holdbench.measure_cell(BUFFER.format(ports="X A VDD VSS"), "buf_t",
                                       tmp_path / "run", "kit_order")
    our_order = holdbench.measure_cell(BUFFER.format(ports="A X VDD VSS"), "buf_t",
                                       tmp_path / "run", "our_order")
    for key in ("tpd_rise_ps", "tpd_fall_ps", "tr_rise_ps", "tr_fall_ps", "cin_ff",
                "energy_fj"):
        assert kit_order[key] == pytest.approx(our_order[key], rel=1e-6), key
    assert 20 < holdbench.hold_ps(our_order) < 1000


def test_ports_are_matched_without_case(tmp_path):
    deck = holdbench.deck_text(BUFFER.format(ports="vss x a vdd"), "buf_t", "case")
    assert "XDUT vss x a vdd buf_t" in deck


@pytest.mark.parametrize("ports, word", [("A X VDD", "no port VSS"),
                                         ("X VDD VSS", "no port A"),
                                         ("A X VDD VSS S0", "not A, X, VDD, VSS once each")])
def test_missing_or_extra_port_fails_in_one_line(tmp_path, ports, word):
    with pytest.raises(FinedelayError) as error:
        holdbench.measure_cell(BUFFER.format(ports=ports), "buf_t", tmp_path / "run", "bad")
    one_line(error, "buf_t", word)
    assert not (tmp_path / "run" / "bad.sp").exists()


@pytest.mark.parametrize("text, word", [
    (BUFFER.format(ports="A X VDD VSS").replace(".ends buf_t\n", ""), "no .ends"),
    (BUFFER.format(ports="A X VDD VSS") * 2, "2 buf_t subckts"),
    (BUFFER.format(ports="A X VDD VSS") + ".end\n", ".end card"),
    (BUFFER.format(ports="A X VDD VSS").replace("buf_t", "other_t"), "no buf_t subckt"),
])
def test_garbled_netlist_fails_in_one_line(text, word):
    with pytest.raises(FinedelayError) as error:
        holdbench.deck_text(text, "buf_t", "garbled")
    one_line(error, word)


def test_capacitance_and_energy_against_a_hand_calculation(tmp_path):
    figures = holdbench.measure_cell(IDEAL, "ideal_t", tmp_path / "run", "ideal")
    assert figures["cin_rise_ff"] == pytest.approx(2.0, rel=0.002)
    assert figures["cin_ff"] == pytest.approx(2.0, rel=0.002)
    # 1.2 V^2 / 1 MOhm over 20.5 ns from VDD, plus 2 fF x (1.2 V)^2 from the driver
    supply = 1.2 ** 2 / 1e6 * 20.5e-9 * 1e15
    assert figures["energy_fj"] == pytest.approx(supply + 2.0 * 1.2 ** 2, rel=0.002)
    assert holdbench.load_energy_fj(5.0) == pytest.approx(7.2)


def test_slow_corner_deck_uses_its_models_supply_and_levels():
    deck = holdbench.deck_text(BUFFER.format(ports="A X VDD VSS"), "buf_t", "slow",
                               corner_name="slow_1p08V_125C")
    assert "cornerMOSlv.lib mos_ss" in deck
    assert "VDD vdd 0 1.08" in deck and ".temp 125" in deck
    assert "VAL=0.54 RISE=1" in deck


def test_unknown_corner_fails_in_one_line():
    with pytest.raises(FinedelayError) as error:
        holdbench.deck_text(BUFFER.format(ports="A X VDD VSS"), "buf_t", "x",
                            corner_name="fast_nokit")
    one_line(error, "fast_nokit")


def test_hold_delay_is_the_lesser_edge_in_both_orders():
    assert holdbench.hold_ps(dict(tpd_rise_ps=300.0, tpd_fall_ps=200.0)) == 200.0
    assert holdbench.hold_ps(dict(tpd_rise_ps=200.0, tpd_fall_ps=300.0)) == 200.0


def test_kit_cell_size_from_the_kit_lef():
    assert holdbench.kit_cell_size("sg13g2_buf_1") == (1.92, 3.78)
    assert holdbench.kit_cell_size("sg13g2_dlygate4sd3_1") == (4.32, 3.78)
    with pytest.raises(FinedelayError) as error:
        holdbench.kit_cell_size("sg13g2_nocell_1")
    one_line(error, "sg13g2_nocell_1")


# Measures of a run that passes every check of the bench
SETTLED_RUN = dict(v_x_high=1.2, v_x_low=0.0, tr_a=96.6e-12, tpd_rise=1e-10, tpd_fall=1e-10,
                   tr_rise=1e-10, tr_fall=1e-10, q_a_rise=-1e-15, q_a_fall=1e-15,
                   i_vdd_avg=-1e-6)


def test_input_ramp_that_misses_the_slew_fails():
    values = dict(SETTLED_RUN, tr_a=97.2e-12)
    with pytest.raises(FinedelayError) as error:
        holdbench.figures(values, "ramp.sp")
    one_line(error, "ramp.sp", "input transition")
    holdbench.figures(dict(values, tr_a=97.0e-12), "ramp.sp")


def test_unsettled_output_fails():
    values = dict(SETTLED_RUN, v_x_high=1.18)
    with pytest.raises(FinedelayError) as error:
        holdbench.figures(values, "settle.sp")
    one_line(error, "settle.sp", "settle")
    holdbench.figures(dict(values, v_x_high=1.19), "settle.sp")


def test_cross_checks_pass_on_a_buffer(tmp_path):
    text = BUFFER.format(ports="X A VDD VSS")
    figures = holdbench.measure_cell(text, "buf_t", tmp_path / "run", "buf")
    pool = holdbench.Pool(tmp_path / "pool", 2)
    checks = holdbench.cross_checks(pool, text, "buf_t", "buf", figures)
    assert len(checks) == 9
    assert all(abs(got - expected) <= tolerance for _, expected, got, tolerance, _ in checks)


def test_cross_check_that_misses_fails_in_one_line(tmp_path):
    text = BUFFER.format(ports="X A VDD VSS")
    figures = holdbench.measure_cell(text, "buf_t", tmp_path / "run", "buf")
    pool = holdbench.Pool(tmp_path / "pool", 2)
    with pytest.raises(FinedelayError) as error:
        holdbench.cross_checks(pool, text, "buf_t", "buf",
                               dict(figures, cin_ff=figures["cin_ff"] + 0.5))
    one_line(error, "cross-check cin_ff")
