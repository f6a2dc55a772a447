import importlib.util
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from finedelay import assemble, layers, order
from finedelay import template as row_template
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "order_study"
SITE = 0.48
# pSD.c of 0.18 less the 0.07 of pSD past the cell edge, over half of Act.b
MARGIN = 0.11

spec = importlib.util.spec_from_file_location("order_study", ROOT / "study/order/run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def one_line_failure(call, *words):
    with pytest.raises(FinedelayError) as error:
        call()
    message = str(error.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message
    return message


# ---------------------------------------------------------------- CDL ADAPTER

def test_stack_reads_with_cdl_spelling():
    cell = study.read_cell(CASES / "small.cdl", "study_stack2")
    assert cell.name == "study_stack2"
    assert cell.ports == ["Y", "A", "B", "VDD", "VSS"]
    assert [d.name for d in cell.devices] == ["MN0", "MN1", "MP0", "MP1"]
    n0, n1, p0, p1 = cell.devices
    assert (n0.drain, n0.gate, n0.source, n0.w, n0.l, n0.ng, n0.m) == \
        ("Y", "A", "net1", 0.74, 0.13, 1, 1)
    assert n1.model == "sg13_lv_nmos"
    # w and l on a '+' line
    assert (p0.w, p0.l) == (1.12, 0.13)
    assert p1.source == "VDD"


def test_stack_length_matches_hand_count():
    ordering = order.solve(study.read_cell(CASES / "small.cdl", "study_stack2"))
    # Two ends of Cnt.c + Cnt.a + Cnt.f, two gates of 0.13 and one uncontacted joint of Gat.b
    hand = 2 * (0.07 + 0.16 + 0.11) + 2 * 0.13 + 0.18
    assert ordering.length == pytest.approx(hand)
    assert ordering.breaks == 0
    assert assemble.least_sites(ordering.length, row_template.load()) == 3


def test_second_subckt_is_not_read_into_the_first():
    cell = study.read_cell(CASES / "small.cdl", "study_inv")
    assert [d.name for d in cell.devices] == ["MN0", "MP0"]


@pytest.mark.parametrize("case, cell, words", [
    ("garbled_nodes.cdl", "study_inv",
     ("garbled_nodes.cdl:3:", "MN0", "4 words before the parameters")),
    ("garbled_parameter.cdl", "study_inv",
     ("garbled_parameter.cdl:4:", "MP0", "'l130.00n'")),
    # The reader's own error keeps the CDL's line number
    ("garbled_unit.cdl", "study_inv", ("garbled_unit.cdl:3:", "w=740.00", "metres")),
    ("diode.cdl", "study_tie", ("diode.cdl:3:", "DD1", "not an M card")),
    ("unclosed.cdl", "study_inv", ("unclosed.cdl:1:", "study_inv has no .ENDS")),
])
def test_garbled_cdl_fails_with_one_line(case, cell, words):
    one_line_failure(lambda: study.read_cell(CASES / case, cell), *words)


def test_cell_missing_from_cdl_fails_naming_it():
    one_line_failure(lambda: study.read_cell(CASES / "small.cdl", "study_absent"),
                     "small.cdl", "no subckt study_absent", "2 subckts")


def test_missing_cdl_fails_with_one_line():
    one_line_failure(lambda: study.read_cell(CASES / "absent.cdl", "study_inv"),
                     "missing CDL", "absent.cdl")


# ---------------------------------------------------------------- SITES

def test_end_margin_is_the_template_psd_one():
    template = row_template.load()
    assert template.row.site == SITE
    assert assemble.end_margin(template) == MARGIN


@pytest.mark.parametrize("length, expected", [(0.74, 2), (0.745, 3), (1.22, 3), (1.225, 4)])
def test_length_past_a_site_boundary_takes_one_more_site(length, expected):
    # 0.74 um and two end margins is exactly two sites
    assert assemble.least_sites(length, row_template.load()) == expected


def test_lef_width_off_the_site_grid_fails():
    one_line_failure(lambda: study.lef_sites(CASES / "off_grid.lef", "study_inv", SITE),
                     "study_inv", "1.5 um", "0.48")


# ---------------------------------------------------------------- KIT ACTIV

def activ_layout(nmos_boxes, pmos_boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("study_cell")
    activ = layout.layer(*layers.gds("Activ"))
    for x0, x1 in nmos_boxes:
        cell.shapes(activ).insert(db.DBox(x0, 0.59, x1, 1.33))
    for x0, x1 in pmos_boxes:
        cell.shapes(activ).insert(db.DBox(x0, 2.075, x1, 3.195))
    # A rail tap across the cell must count in neither row
    cell.shapes(activ).insert(db.DBox(0.0, -0.15, 2.4, 0.15))
    return layout


BANDS = SimpleNamespace(nmos_y=(0.59, 1.33), pmos_y=(2.075, 3.195))


@pytest.mark.parametrize("nmos, pmos, expected", [
    ([(0.3, 1.0), (1.21, 2.0)], [(0.3, 1.8)], (1.7, 1.5, 2)),
    ([(0.3, 1.8)], [(0.3, 1.0), (1.21, 2.0)], (1.5, 1.7, 2)),
])
def test_kit_activ_lengths_and_islands(nmos, pmos, expected):
    assert study.kit_activ(activ_layout(nmos, pmos), "study_cell", BANDS) == expected


def test_kit_activ_empty_row_fails():
    one_line_failure(lambda: study.kit_activ(activ_layout([(0.3, 1.0)], []), "study_cell", BANDS),
                     "study_cell", "no Activ in its PMOS band")
