"""The SPICE reader for cells/NAME.spice."""
import re
from pathlib import Path

import pytest

from finedelay import kit, netlist
from finedelay.errors import FinedelayError

CASES = Path(__file__).parent / "cases" / "netlist"

GOOD_DEVICE = "XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u"


def deck(*body, ports="A X VDD VSS"):
    """A subckt around the given lines; the first body line is line 2."""
    return "\n".join([f".subckt cell {ports}", *body, ".ends"]) + "\n"


def fails(text, line, *words):
    """read_text must fail with '<case>:LINE: ...' holding every word."""
    with pytest.raises(FinedelayError) as error:
        netlist.read_text(text, "case")
    message = str(error.value)
    assert message.startswith(f"case:{line}: "), message
    assert "\n" not in message
    for word in words:
        assert word in message, message
    return message


def test_well_formed_file_reads_into_exact_values():
    cell = netlist.read(CASES / "two_inverters.spice")
    assert cell.name == "two_inverters"
    assert cell.ports == ["A", "X", "VDD", "VSS"]
    assert cell.nets() == ["A", "X", "VDD", "VSS", "mid"]
    n1, p1, n2, p2 = cell.devices
    assert n1 == netlist.Device("XN1", "sg13_lv_nmos", "mid", "A", "VSS", "VSS", 0.42, 0.13, 1, 1)
    # w and l on '+' lines, with a comment line and a '$' comment among them
    assert p1 == netlist.Device("XP1", "sg13_lv_pmos", "mid", "A", "VDD", "VDD", 1.12, 0.13, 2, 1)
    # M prefix, an exponent, the kit's ad/as read and dropped, ng and m default to 1
    assert n2 == netlist.Device("MN2", "sg13_lv_nmos", "X", "mid", "VSS", "VSS", 0.74, 0.13, 1, 1)
    # upper-case model, 'w = 1.5u' with spaces, ';' comment
    assert p2 == netlist.Device("mp2", "sg13_lv_pmos", "X", "mid", "VDD", "VDD", 1.5, 0.13, 1, 3)


def test_suffixes_are_exact():
    values = {"420n": 0.42, "1.12u": 1.12, "0.13u": 0.13, "130.00n": 0.13,
              "4.2e-7": 0.42, "0.00042m": 0.42, "420000p": 0.42, "0.42U": 0.42,
              "4.2e-13meg": 0.42, "4.2e-10k": 0.42, "420000000f": 0.42}
    for written, um in values.items():
        cell = netlist.read_text(deck(f"XN1 X A VSS VSS sg13_lv_nmos w={written} l=0.13u"))
        assert cell.devices[0].w == um, written


def test_the_kit_delay_gate_reads():
    # The kit's own netlist style, read from the kit's file (not copied).
    text = kit.path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    block = re.search(r"^\.subckt sg13g2_dlygate4sd1_1 .*?^\.ends$", text, re.S | re.M).group(0)
    cell = netlist.read_text(block, "kit")
    assert cell.ports == ["X", "A", "VDD", "VSS"]
    assert [(d.name, d.w, d.l) for d in cell.devices][:2] == [("XP3", 1.12, 0.13),
                                                            ("XP2", 1.0, 0.13)]
    assert len(cell.devices) == 8


def test_ports_kept_in_either_order():
    assert netlist.read_text(deck(GOOD_DEVICE, ports="A X VDD VSS")).ports == \
        ["A", "X", "VDD", "VSS"]
    assert netlist.read_text(deck(GOOD_DEVICE, ports="VSS VDD X A")).ports == \
        ["VSS", "VDD", "X", "A"]


def test_ports_on_a_continuation_line():
    cell = netlist.read_text(".subckt cell A\n+ X VDD VSS\n" + GOOD_DEVICE + "\n.ends\n")
    assert cell.ports == ["A", "X", "VDD", "VSS"]


def test_other_models_fail_with_model_and_line():
    fails(deck(GOOD_DEVICE, "XN2 X A VSS VSS sg13_hv_nmos w=0.42u l=0.45u"), 3, "sg13_hv_nmos")
    fails(deck(GOOD_DEVICE, "XR1 A X rppd w=0.5u l=2u"), 3, "rppd")
    fails(deck(GOOD_DEVICE, "R1 A X 1k"), 3, "R1")


def test_unknown_dot_card_fails():
    fails(deck(GOOD_DEVICE, ".param wn=0.42u"), 3, ".param")
    fails(".include models.lib\n" + deck(GOOD_DEVICE), 1, ".include")
    fails(deck(GOOD_DEVICE) + ".end\n", 4, ".end")


def test_node_count_fails():
    fails(deck("XN1 X A VSS sg13_lv_nmos w=0.42u l=0.13u"), 2, "too few nodes")
    fails(deck("XN1 X A VSS VSS VSS sg13_lv_nmos w=0.42u l=0.13u"), 2, "too many nodes")


def test_bad_numbers_fail():
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42x l=0.13u"), 2, "bad number", "0.42x")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=1.3.0n"), 2, "bad number")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=u l=0.13u"), 2, "bad number")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=1e-13x"), 2, "bad number")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w= l=0.13u"), 2, "garbled parameter")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos l=0.13u w="), 2, "no value")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1.5"), 2, "whole number")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=0"), 2, "whole number")


def test_size_bounds_just_past_each_limit():
    # 0.01 um and 1000 um are the bounds; one step past each fails.
    for good in ("0.01u", "1000u", "10n", "1m"):
        netlist.read_text(deck(f"XN1 X A VSS VSS sg13_lv_nmos w={good} l=0.13u"))
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.0099u l=0.13u"), 2, "outside")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=1000.005u l=0.13u"), 2, "outside")
    # a number without a suffix is in metres: 0.42 m is far past the bound
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13"), 2, "l=0.13", "metres")


def test_parameter_without_equals_fails():
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l 0.13u"), 2, "'l'", "no '='")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos 0.42u"), 2, "'0.42u'", "no '='")


def test_other_parameter_faults():
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u"), 2, "no l=")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u nf=2"), 2, "unknown parameter 'nf'")
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u w=1u"), 2, "given twice")


def test_error_on_a_continuation_line_names_that_line():
    fails(deck("XN1 X A VSS VSS sg13_lv_nmos", "+ w=0.42u", "+ l=0.13q"), 4, "0.13q")
    fails("+ w=0.42u\n" + deck(GOOD_DEVICE), 1, "continuation")


def test_text_outside_the_subckt_fails():
    fails(GOOD_DEVICE + "\n" + deck(GOOD_DEVICE), 1, "outside the subckt")
    fails(deck(GOOD_DEVICE) + "XP1 X A VDD VDD sg13_lv_pmos w=1u l=0.13u\n", 4, "outside")
    fails(deck(GOOD_DEVICE, "hello world"), 3, "hello")


def test_missing_ends_fails_at_its_subckt():
    fails(".subckt cell A X VDD VSS\n" + GOOD_DEVICE + "\n", 1, "no .ends")
    fails(deck(GOOD_DEVICE) + ".ends\n", 4, ".ends without")
    fails(".subckt cell A X VDD VSS\n" + GOOD_DEVICE + "\n.ends other\n", 3, "does not close")


def test_two_subckts_fail_at_the_second():
    fails(deck(GOOD_DEVICE) + deck(GOOD_DEVICE), 4, "second .subckt")


def test_subckt_line_faults():
    fails(deck(GOOD_DEVICE, ports="A X A VSS"), 1, "port A listed twice")
    fails(deck(GOOD_DEVICE, ports=""), 1, "no ports")
    fails(deck(GOOD_DEVICE, ports="A X VDD VSS wn=1u"), 1, "wn=1u")
    fails(deck(GOOD_DEVICE, "xn1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u"), 3, "used twice")
    fails(deck(), 1, "no devices")


def test_empty_text_fails():
    with pytest.raises(FinedelayError, match=r"^case: no \.subckt found$"):
        netlist.read_text("* nothing here\n\n", "case")


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(FinedelayError, match="missing SPICE file"):
        netlist.read(tmp_path / "fd_none_1.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b".subckt cell A\n\xff\xfe\n.ends\n")
    with pytest.raises(FinedelayError, match="not UTF-8"):
        netlist.read(garbled)


def test_expect_cell_checks_the_name():
    assert netlist.expect_cell(CASES / "two_inverters.spice", "two_inverters").name == \
        "two_inverters"
    with pytest.raises(FinedelayError, match="subckt is named fd_other.*cell wrong_name"):
        netlist.expect_cell(CASES / "wrong_name.spice", "wrong_name")
