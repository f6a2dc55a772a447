"""The Makefile's tool check."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_tools(path):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    return subprocess.run([make, "-s", "-C", str(ROOT), "tools"], env={"PATH": path},
                          capture_output=True, text=True)


def test_missing_tool_fails_naming_it(tmp_path):
    # A PATH with only a shell and make: signoff, magic, netgen, ngspice, klayout are missing.
    (tmp_path / "bin").mkdir()
    for tool in ("sh", "make"):
        (tmp_path / "bin" / tool).symlink_to(shutil.which(tool))
    result = run_tools(str(tmp_path / "bin"))
    assert result.returncode != 0
    assert "missing tool: signoff" in result.stdout + result.stderr


def test_tools_present_pass():
    result = run_tools(subprocess.os.environ["PATH"])
    assert result.returncode == 0, result.stdout + result.stderr
