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
