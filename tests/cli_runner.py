"""Running finedelay's command line inside a test."""
from finedelay import cli


def run(capsys, *argv):
    """(exit status, stdout, stderr) of cli.main; argparse's own exit counts as a status."""
    try:
        code = cli.main(list(argv))
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def refuse_char(capsys, root, out, *argv, jobs=2):
    """A characterisation that must fail with one line and leave no Liberty; the line."""
    code, _, err = run(capsys, "char", *argv, "--root", str(root), "--out", str(out),
                       "--extracted", str(root / "extracted"), "--jobs", str(jobs))
    assert code == 1
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("finedelay: error: "), err
    assert not (out / "lib").exists() or not any((out / "lib").iterdir())
    return lines[0]
