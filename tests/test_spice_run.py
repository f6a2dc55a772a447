"""The ngspice runner against hand calculations and garbled output."""
import importlib.util
import math
from pathlib import Path

import pytest

from finedelay import kit, spice_run, wrdata
from finedelay.errors import FinedelayError

CASES = Path(__file__).parent / "cases" / "spice_run"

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


# ---------------------------------------------------------------- OPERATING POINT

SINGULAR = "Warning: singular matrix:  check node nfl"
SOURCE_DONE = "Note: Source stepping completed"


def case_log(name):
    return (CASES / f"{name}.log").read_text()


def make_logs():
    spec = importlib.util.spec_from_file_location("make_logs", CASES / "make_logs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_singular_matrix_then_completed_source_stepping_passes():
    text = case_log("source_stepping")
    lines = [line.strip() for line in text.splitlines()]
    assert lines.index(SINGULAR) < lines.index(SOURCE_DONE)
    spice_run.check_output(text, "source_stepping.sp")


def test_singular_matrix_with_no_completed_method_fails():
    text = case_log("source_stepping")
    cut = text[: text.index(SOURCE_DONE)]
    with pytest.raises(FinedelayError) as error:
        spice_run.check_output(cut, "source_stepping.sp")
    one_line_naming(error, "source_stepping.sp", SINGULAR, "no operating-point method completed")


def test_timestep_too_small_after_completed_source_stepping_fails():
    with pytest.raises(FinedelayError) as error:
        spice_run.check_output(case_log("timestep"), "timestep.sp")
    one_line_naming(error, "timestep.sp", "Timestep too small")


def test_operating_point_that_no_method_finds_fails():
    with pytest.raises(FinedelayError) as error:
        spice_run.check_output(case_log("no_method"), "no_method.sp")
    one_line_naming(error, "no_method.sp", "ngspice reported")


@pytest.mark.parametrize("lines, passes", [
    ([SINGULAR, SOURCE_DONE], True),
    ([SOURCE_DONE, SINGULAR], False),
    (["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
      "Note: Transient op finished successfully"], True),
    (["Note: Transient op finished successfully", "Warning: source stepping failed"], False),
])
def test_operating_point_lines_count_only_before_a_completed_method(lines, passes):
    text = "\n".join(lines) + "\n"
    if passes:
        spice_run.check_output(text, "op.sp")
    else:
        with pytest.raises(FinedelayError) as error:
            spice_run.check_output(text, "op.sp")
        one_line_naming(error, "op.sp", "no operating-point method completed")


def test_other_error_while_the_operating_point_is_open_fails():
    text = "\n".join([SINGULAR, "Error: unknown subckt: x1 a b missing_cell", SOURCE_DONE])
    with pytest.raises(FinedelayError) as error:
        spice_run.check_output(text, "op.sp")
    one_line_naming(error, "op.sp", "unknown subckt")


def test_flop_deck_resolved_by_source_stepping_measures(tmp_path):
    log, result = make_logs().run("source_stepping", tmp_path / "run")
    assert result == {"qmax": pytest.approx(1.08, abs=0.01)}
    output = log.read_text()
    assert SINGULAR in output and SOURCE_DONE in output


def test_garbled_raw_file_fails(folder):
    deck = write_deck(folder, "rc_raw.sp", RC_DECK.format(measures=""))
    spice_run.waveforms(deck, ["v(out)"])
    raw = deck.with_suffix(".raw")
    text = raw.read_text()
    raw.write_text(text[: len(text) - 40])        # a cut-off last point
    with pytest.raises(FinedelayError) as error:
        spice_run.read_raw_ascii(raw, deck.name)
    one_line_naming(error, "rc_raw.sp", "raw file")


# ---------------------------------------------------------------- WRDATA FILES

def test_wrdata_reads_columns_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 1.1\n")
    assert wrdata.read(path, ("time", "v(a)"), 1e-9) == {"time": [0.0, 1e-9], "v(a)": [0.1, 1.1]}


@pytest.mark.parametrize("text, stop_s, words", [
    ("", 1e-9, "empty waveform"),
    (" time v(b)\n 0 0\n 1e-9 1\n", 1e-9, "columns are 'time v(b)'"),
    (" time v(a)\n 0 x\n 1e-9 1\n", 1e-9, "line 2: not 2 finite numbers"),
    (" time v(a)\n 1e-9 0\n 0 1\n", 0, "line 3: time runs backwards"),
    (" time v(a)\n 0 0\n", 0, "fewer than two time points"),
    (" time v(a)\n 0 0\n 0.99e-9 1\n", 1e-9, "ends at 0.990 ns, before the stop at 1.000 ns"),
])
def test_wrdata_refusals_are_one_line(tmp_path, text, stop_s, words):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(FinedelayError) as error:
        wrdata.read(path, ("time", "v(a)"), stop_s)
    assert words in str(error.value) and "\n" not in str(error.value)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(FinedelayError, match="No such file"):
        wrdata.read(tmp_path / "none.txt", ("time",), 0)
