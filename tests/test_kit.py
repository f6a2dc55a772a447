"""Kit paths and kit layer names."""
import pytest

from finedelay import kit, layers
from finedelay.errors import FinedelayError


def one_line(error):
    return "\n" not in str(error.value)


def test_wrong_kit_name_fails_naming_it():
    with pytest.raises(FinedelayError, match="nokit") as error:
        kit.root("nokit")
    assert one_line(error)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FinedelayError, match="PDK_ROOT") as error:
        kit.root()
    assert one_line(error)


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FinedelayError, match="missing kit folder"):
        kit.root()


def test_kit_files_exist():
    for relative in (kit.STDCELL_LEF, kit.TECH_LEF, kit.STDCELL_GDS, kit.LAYER_PROPERTIES):
        assert kit.path(relative).is_file()


def test_missing_kit_file_fails_naming_it():
    with pytest.raises(FinedelayError, match="no_such_file.lef") as error:
        kit.path("libs.ref/sg13g2_stdcell/lef/no_such_file.lef")
    assert one_line(error)


def test_layer_properties_parse_a_good_source():
    text = "<name>Activ.drawing</name> <source>1/0@1</source>"
    assert layers.read_layer_properties(text) == {"Activ.drawing": (1, 0)}


@pytest.mark.parametrize("text", [
    "<name>Activ.drawing</name><source>1/x@1</source>",   # datatype not a number
    "<name>Activ.drawing</name><source>*/*</source>",     # wildcard source
    "",                                                   # no layer at all
    "<layer-properties><name>Activ",                      # cut off
])
def test_garbled_layer_properties_fail(text):
    with pytest.raises(FinedelayError) as error:
        layers.read_layer_properties(text)
    assert one_line(error)


def test_unknown_layer_name_fails():
    with pytest.raises(FinedelayError, match="NoSuchLayer"):
        layers.gds("NoSuchLayer")


@pytest.mark.parametrize("name, number", [
    ("Activ", (1, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal1.text", (8, 25)),
    ("prBoundary", (189, 4)),
    ("Activ.drawing", (1, 0)),   # the kit's full name gives the same number
])
def test_kit_layer_numbers(name, number):
    assert layers.gds(name) == number
