"""Run ngspice on one deck and read its results, or stop naming the deck.

A run folder holds a copy of the kit's .spiceinit with `set num_threads=1` added
(ngspice starts two OpenMP threads by default, and a pool runs one ngspice per core).
ngspice reads .spiceinit from its working folder, so every deck runs inside its folder,
with PDK=ihp-sg13g2 in the environment: the kit's .spiceinit finds its models and OSDI
files through $PDK, and this machine's default PDK is another kit.

Two ways to read a run:
- `measure(deck, names)`: `ngspice -b deck`, then one `name = value` line per name
  from the .meas output.
- `waveforms(deck, vectors)`: `ngspice -b -r deck.raw deck` (ngspice makes no .meas
  in this mode), then the named vectors from the ASCII raw file.
Any ngspice error line, a non-zero exit, a missing or unparsed result raises
FinedelayError with the deck's name: never a zero, never a silent skip. The one
exception is the operating point, judged by ngspice's final word on it (see
check_output).
"""
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import kit
from .errors import FinedelayError

# Added to the kit's .spiceinit. filetype=ascii makes `-r` raw files readable here;
# rndseed fixes the seed of any random source a deck might hold.
INIT_ADDITIONS = (
    "\n* finedelay run folder: one thread per ngspice run, ASCII raw files, a fixed seed\n"
    "set num_threads=1\n"
    "set filetype=ascii\n"
    "set rndseed=1\n"
)

# ngspice reports errors on stdout or stderr and still exits 0 (a failed .meas, for
# one); any of these words in its output stops the run.
ERROR_PATTERN = re.compile(
    r"error|failed|fatal|abort|timestep too small|singular matrix|"
    r"no such|not found|can't find|cannot|could not|unknown (subckt|model|device)",
    re.IGNORECASE,
)

# ngspice finds an operating point by trying one method after another: plain Newton,
# gmin stepping (dynamic, true or spice3), source stepping, then a transient op. A
# singular matrix or a failed method on the way only counts when no later method completes.
OPERATING_POINT_TRYING = re.compile(
    r"^warning: (singular matrix:|((dynamic|true|spice3) )?gmin stepping failed$|"
    r"last gmin step failed$|source stepping failed$)",
    re.IGNORECASE,
)
OPERATING_POINT_DONE = re.compile(
    r"^note: (((dynamic|true|spice3) )?gmin stepping completed|source stepping completed|"
    r"transient op finished successfully)$",
    re.IGNORECASE,
)

# A .meas result line: name, '=', value, optional 'targ= ... trig= ...' or 'from= ... to= ...'.
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$")


def write_text_atomic(path, text):
    """Write through a temporary file in the same folder and a rename."""
    path = Path(path)
    handle, temp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temp, path)
    except BaseException:
        if os.path.exists(temp):
            os.unlink(temp)
        raise


def prepare_folder(folder):
    """Make a run folder with the kit's .spiceinit plus one thread per run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.path(kit.NGSPICE_INIT).read_text()
    write_text_atomic(folder / ".spiceinit", init + INIT_ADDITIONS)
    return folder


def environment():
    """The calling environment with the kit selected for the kit's .spiceinit."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.root().parent)
    env["PDK"] = kit.KIT_NAME
    env["OMP_NUM_THREADS"] = "1"
    return env


def _run(deck, raw_path=None):
    """Run ngspice on deck in its folder; return its output text, or raise."""
    deck = Path(deck)
    if not deck.is_file():
        raise FinedelayError(f"deck {deck}: no such file")
    folder = deck.parent
    if not (folder / ".spiceinit").is_file():
        raise FinedelayError(f"deck {deck}: run folder has no .spiceinit (prepare_folder first)")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FinedelayError(f"deck {deck}: ngspice is not on PATH")
    command = [ngspice, "-b"]
    if raw_path is not None:
        if raw_path.exists():
            raw_path.unlink()  # a stale file must not pass for this run's output
        command += ["-r", raw_path.name]
    command.append(deck.name)
    done = subprocess.run(command, cwd=folder, env=environment(), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, errors="replace")
    output = done.stdout + "\n" + done.stderr
    write_text_atomic(folder / f"{deck.stem}.log", output)
    if done.returncode != 0:
        raise FinedelayError(f"deck {deck}: ngspice exited with {done.returncode} "
                             f"(see {deck.stem}.log)")
    check_output(output, deck.name)
    return output


def check_output(output, deck):
    """Fail on the first ngspice error line of a run's output, naming the deck.

    Operating-point lines wait for ngspice's final word: a later completed method clears
    them, and the first of them fails the run when none follows.
    """
    waiting = []
    for line in output.splitlines():
        line = line.strip()
        if OPERATING_POINT_DONE.match(line):
            waiting = []
        elif OPERATING_POINT_TRYING.match(line):
            waiting.append(line)
        elif ERROR_PATTERN.search(line):
            raise FinedelayError(f"deck {deck}: ngspice reported '{line}'")
    if waiting:
        raise FinedelayError(f"deck {deck}: ngspice reported '{waiting[0]}' and no "
                             f"operating-point method completed after it")


def parse_measures(output, names, deck):
    """The value of each named measure in ngspice's output, as floats.

    A name with no line, a line whose value is not a finite number, or a name reported
    twice with different values fails naming the deck.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        text = match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise FinedelayError(f"deck {deck}: measure {name} has no number: '{line.strip()}'")
        if not math.isfinite(value):
            raise FinedelayError(f"deck {deck}: measure {name} is not finite: '{line.strip()}'")
        if name in found and found[name] != value:
            raise FinedelayError(f"deck {deck}: measure {name} reported twice, "
                                 f"{found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FinedelayError(f"deck {deck}: missing measure {', '.join(missing)}")
    return found


def measure(deck, names):
    """Run deck with `ngspice -b`; return {name: value} for its .meas results."""
    if not names:
        raise FinedelayError(f"deck {deck}: no measure asked for")
    output = _run(deck)
    return parse_measures(output, names, Path(deck).name)


def read_raw_ascii(path, deck):
    """All vectors of an ASCII raw file of one real analysis, as numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise FinedelayError(f"deck {deck}: ngspice wrote no raw file {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    variables = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            try:
                count = int(header.get("No. Variables", ""))
            except ValueError:
                raise FinedelayError(f"deck {deck}: garbled 'No. Variables' in {path.name}")
            for row in lines[number + 1: number + 1 + count]:
                fields = row.split()
                if len(fields) < 3:
                    raise FinedelayError(f"deck {deck}: garbled variable line '{row}' "
                                         f"in {path.name}")
                variables.append(fields[1].lower())
        elif line.startswith("Values:"):
            values_start = number + 1
            break
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    else:
        raise FinedelayError(f"deck {deck}: {path.name} has no Values section")
    if header.get("Flags", "").lower() != "real":
        raise FinedelayError(f"deck {deck}: {path.name} is not one real analysis "
                             f"(Flags: {header.get('Flags')})")
    try:
        points = int(header["No. Points"])
        tokens = np.array(" ".join(lines[values_start:]).split(), dtype=float)
    except (KeyError, ValueError) as fault:
        raise FinedelayError(f"deck {deck}: garbled raw file {path.name} ({fault})")
    width = len(variables) + 1  # each point starts with its index
    if not variables or tokens.size != points * width:
        raise FinedelayError(f"deck {deck}: raw file {path.name} holds {tokens.size} numbers, "
                             f"expected {points} points x {width}")
    table = tokens.reshape(points, width)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise FinedelayError(f"deck {deck}: raw file {path.name} has garbled point indices")
    return {name: table[:, column + 1] for column, name in enumerate(variables)}


def waveforms(deck, vectors):
    """Run deck with `ngspice -b -r`; return {vector: array} for time and the named vectors."""
    deck = Path(deck)
    raw_path = deck.with_suffix(".raw")
    _run(deck, raw_path)
    data = read_raw_ascii(raw_path, deck.name)
    wanted = ["time"] + [name.lower() for name in vectors]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise FinedelayError(f"deck {deck.name}: raw file lacks {', '.join(missing)}")
    return {name: data[name] for name in wanted}


def crossing(time, wave, level, edge, after=0.0):
    """Time of the first crossing of level by wave, rising or falling, after a time.

    Linear interpolation between samples, as ngspice's .meas does.
    """
    if edge not in ("rise", "fall"):
        raise FinedelayError(f"edge must be 'rise' or 'fall', not '{edge}'")
    above = wave >= level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    steps = steps[time[steps + 1] > after]
    if steps.size == 0:
        raise FinedelayError(f"no {edge} crossing of {level} V after {after} s")
    i = steps[0]
    fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def integral(time, wave, start, stop):
    """Trapezoid integral of wave from start to stop, the ends interpolated linearly.

    A window end past the run by float rounding (1e-9 of the run) is taken as the run's end.
    """
    slack = 1e-9 * (time[-1] - time[0])
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise FinedelayError(f"integral window {start} to {stop} s is outside the run "
                             f"({time[0]} to {time[-1]} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                        [np.interp(stop, time, wave)]))
    return float(np.trapezoid(y, t))
