"""`finedelay build` through cli.main and the installed console script."""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest


from cli_runner import run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cli"
CELL = "fd_dly2_1"


def one_error_line(err):
    lines = err.splitlines()
    assert len(lines) == 1, f"stderr is not one line: {err!r}"
    assert lines[0].startswith("finedelay: error: "), lines[0]
    return lines[0]


def files_under(folder):
    return sorted(str(p.relative_to(folder)) for p in Path(folder).rglob("*") if p.is_file())


@pytest.fixture
def project(tmp_path):
    """A copy of the project's cells/ for fd_dly2_1, to be spoilt by a test."""
    cells = tmp_path / "project" / "cells"
    cells.mkdir(parents=True)
    for suffix in (".spice", ".toml"):
        shutil.copy(ROOT / "cells" / f"{CELL}{suffix}", cells / f"{CELL}{suffix}")
    return tmp_path / "project"


def refuse(capsys, out, *argv):
    """Run a build that must fail; returns its one error line, having checked out/ is bare."""
    code, _, err = run(capsys, "build", *argv, "--out", str(out))
    assert code == 1
    line = one_error_line(err)
    assert not out.exists() or files_under(out) == []
    return line


def spoil_line(project, old, new):
    """Replace text in one line of the project's fd_dly2_1.spice; returns that line's number."""
    spice = project / "cells" / f"{CELL}.spice"
    lines = spice.read_text().splitlines()
    number = next(i for i, line in enumerate(lines, start=1) if old in line)
    lines[number - 1] = lines[number - 1].replace(old, new)
    spice.write_text("\n".join(lines) + "\n")
    return number


# ---------------------------------------------------------------- refusals

def test_unknown_cell(capsys, tmp_path, project):
    line = refuse(capsys, tmp_path / "out", "fd_nocell_1", "--root", str(project))
    assert "fd_nocell_1" in line


def test_wrong_kit(capsys, tmp_path):
    line = refuse(capsys, tmp_path / "out", CELL, "--kit", "nokit", "--root", str(ROOT))
    assert "nokit" in line


def test_garbled_spice_names_the_line_and_writes_nothing(capsys, tmp_path, project):
    number = spoil_line(project, " sg13_lv_pmos w=", " sg13_lv_pmos w=0.#")
    out = tmp_path / "out"
    line = refuse(capsys, out, CELL, "--root", str(project))
    assert f"{CELL}.spice:{number}:" in line
    for view in ("gds", "lef"):
        assert not (out / view).exists() or files_under(out / view) == []


def test_device_other_than_lv_mos(capsys, tmp_path, project):
    number = spoil_line(project, " sg13_lv_nmos ", " sg13_hv_nmos ")
    line = refuse(capsys, tmp_path / "out", CELL, "--root", str(project))
    assert "sg13_hv_nmos" in line and f":{number}:" in line


def test_missing_schematic(capsys, tmp_path, project):
    (project / "cells" / f"{CELL}.spice").unlink()
    line = refuse(capsys, tmp_path / "out", CELL, "--root", str(project))
    assert "missing schematic" in line and f"{CELL}.spice" in line


def test_garbled_recipe(capsys, tmp_path, project):
    shutil.copy(CASES / "fd_dly2_1_garbled.toml", project / "cells" / f"{CELL}.toml")
    line = refuse(capsys, tmp_path / "out", CELL, "--root", str(project))
    assert f"{CELL}.toml" in line


def test_pdk_root_without_the_kit(capsys, tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    line = refuse(capsys, tmp_path / "out", CELL, "--root", str(ROOT))
    assert "missing kit folder" in line and str(empty / "ihp-sg13g2") in line


def test_pdk_root_unset(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = refuse(capsys, tmp_path / "out", CELL, "--root", str(ROOT))
    assert "PDK_ROOT" in line


def test_root_without_cells_folder(capsys, tmp_path):
    bare = tmp_path / "bare"
    bare.mkdir()
    line = refuse(capsys, tmp_path / "out", "--root", str(bare))
    assert "cells" in line


def test_unwritable_gds_folder(capsys, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "gds").write_text("a file where the gds folder goes\n")
    code, _, err = run(capsys, "build", CELL, "--root", str(ROOT), "--out", str(out))
    assert code == 1
    assert "gds" in one_error_line(err)
    assert not any(".tmp" in name for name in files_under(out))


def test_unknown_option(capsys, tmp_path):
    code, _, err = run(capsys, "build", CELL, "--bogus", "--out", str(tmp_path / "out"))
    assert code == 1
    one_error_line(err)


# ---------------------------------------------------------------- a good build

def test_build_writes_both_views(capsys, tmp_path):
    out = tmp_path / "out"
    code, stdout, err = run(capsys, "build", CELL, "--root", str(ROOT), "--out", str(out))
    assert (code, err) == (0, "")
    assert files_under(out) == [f"gds/{CELL}.gds", f"lef/{CELL}.lef"]
    first = (out / "lef" / f"{CELL}.lef").read_text().splitlines()[0]
    assert f"finedelay build {CELL}" in first
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{CELL}.gds"))
    assert [c.name for c in layout.top_cells()] == [CELL]
    assert CELL in stdout and "sites" in stdout


def test_console_script(tmp_path):
    script = Path(sys.executable).parent / "finedelay"
    assert script.is_file(), f"no console script {script}: install the package (pip install -e .)"
    out = tmp_path / "out"
    done = subprocess.run([str(script), "build", CELL, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert files_under(out) == [f"gds/{CELL}.gds", f"lef/{CELL}.lef"]
    refused = subprocess.run([str(script), "build", CELL, "--kit", "nokit", "--out", str(out)],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert refused.returncode == 1
    assert "nokit" in one_error_line(refused.stderr)
