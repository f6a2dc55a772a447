"""One ngspice process in pipe mode that runs a deck again and again with new parameters."""
import math
import re
import shutil
import subprocess
from pathlib import Path

from .. import spice_run
from ..errors import FinedelayError

# A value printed by `print NAME` with numdgt set
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Digits of a printed value; the default six would round a time of nanoseconds to 10 fs
DIGITS = 12

# A measure that found no crossing; ngspice prints one of these and leaves the vector alone
MEASURE_FAILED = (
    re.compile(r"^\s*error: measure\s+(\w+)\s", re.IGNORECASE),
    re.compile(r"^\s*meas\S*\s+tran\s+(\w+)\s.*failed!?\s*$", re.IGNORECASE),
)

# Stands for a measure that may find nothing; no real time or voltage of a run comes near it
MISSING = -1e30


def allowed_failure(line, names):
    """True where line reports that a measure among names found nothing."""
    for pattern in MEASURE_FAILED:
        match = pattern.match(line)
        if match and match.group(1).lower() in names:
            return True
    return False


def read_values(output, names, may_fail, deck):
    """{name: value} from `print` lines; None for a measure in may_fail that found nothing."""
    wanted = {name.lower(): name for name in names}
    values = {}
    for line in output:
        match = PRINTED.match(line)
        if match and match.group(1).lower() in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FinedelayError(f"deck {deck}: garbled value '{line.strip()}'") from None
            if not math.isfinite(value):
                raise FinedelayError(f"deck {deck}: value is not finite: '{line.strip()}'")
            values[wanted[match.group(1).lower()]] = value
    found = {}
    for name in names:
        if name not in values:
            raise FinedelayError(f"deck {deck}: no value printed for {name}")
        value = values[name]
        if value == MISSING:
            if name not in may_fail:
                raise FinedelayError(f"deck {deck}: measure {name} found nothing")
            value = None
        found[name] = value
    return found


class Session:
    """`ngspice -p` on one deck in a prepared run folder.

    Each point alters the deck's parameters, resets, runs and prints the asked measures:

        with Session(folder, "setup_rise", text) as session:
            values = session.point({"tdc": 0.2}, ["meas tran tq when v(q)=0.6 cross=last"],
                                   ["tq"], may_fail={"tq"})

    ngspice's output is kept in NAME.log. Any error line, other than a measure in may_fail
    that found nothing, stops the session naming the deck; such a measure reads as None.
    """

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        self.process = None
        self.log = None
        self.count = 0
        self.points = 0
        if not (self.folder / ".spiceinit").is_file():
            raise FinedelayError(f"deck {self.deck}: run folder has no .spiceinit")
        if shutil.which("ngspice") is None:
            raise FinedelayError(f"deck {self.deck}: ngspice is not on PATH")
        spice_run.write_text_atomic(self.deck, text)

    def __enter__(self):
        # Line buffering from stdbuf, since ngspice holds piped output until it exits
        command = ["ngspice", "-p", self.deck.name]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", "-eL"] + command
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(
            command, cwd=self.folder, env=spice_run.environment(), stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            errors="replace")
        self.command([f"set numdgt={DIGITS}"])
        return self

    def __exit__(self, *exception):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.process.stdout.read()
            self.process.wait()
        if self.log is not None:
            self.log.close()
        return False

    def command(self, lines, may_fail=()):
        """Send lines; return ngspice's output up to an echoed mark, checked for errors."""
        self.count += 1
        mark = f"finedelay_mark_{self.count}"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {mark}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise FinedelayError(f"deck {self.deck.name}: ngspice stopped (see {self.name}.log)")
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise FinedelayError(f"deck {self.deck.name}: ngspice stopped (see "
                                     f"{self.name}.log)")
            if line.strip() == mark:
                break
            self.log.write(line)
            output.append(line.rstrip("\n"))
        names = {name.lower() for name in may_fail}
        checked = [line for line in output if not allowed_failure(line.strip(), names)]
        spice_run.check_output("\n".join(checked), self.deck.name)
        return output

    def point(self, parameters, measures, names, may_fail=(), analysis="run"):
        """One run with the given parameters; {name: value}, None for a failed measure.

        analysis replaces the deck's own analysis where it is not 'run'.
        """
        lines = [f"alterparam {key}={value:.9g}" for key, value in parameters.items()]
        lines += ["reset", analysis]
        lines += [f"let {name}={MISSING:g}" for name in names]
        lines += list(measures)
        lines += [f"print {name}" for name in names]
        output = self.command(lines, may_fail)
        self.points += 1
        return read_values(output, names, may_fail, self.deck.name)
