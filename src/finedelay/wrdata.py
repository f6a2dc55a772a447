"""Waveforms that ngspice's wrdata writes, read column by column."""
import math
from pathlib import Path

from .errors import FinedelayError


def read(path, columns, stop_s):
    """Columns of a wrdata file as lists, by name; the file must reach stop_s."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FinedelayError(f"{path}: {error.strerror}") from None
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines:
        raise FinedelayError(f"{path}: empty waveform")
    names = lines[0].lower().split()
    if names != list(columns):
        raise FinedelayError(f"{path}: columns are '{' '.join(names)}', not '{' '.join(columns)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise FinedelayError(f"{path} line {number}: not {len(columns)} finite numbers")
        if rows and values[0] < rows[-1][0]:
            raise FinedelayError(f"{path} line {number}: time runs backwards")
        rows.append(values)
    if len(rows) < 2:
        raise FinedelayError(f"{path}: fewer than two time points")

    # The simulation ends by time, so a shorter file is a run that did not finish
    if rows[-1][0] < stop_s * (1 - 1e-6):
        raise FinedelayError(f"{path}: ends at {rows[-1][0] * 1e9:.3f} ns, before the stop at "
                             f"{stop_s * 1e9:.3f} ns")
    return dict(zip(columns, map(list, zip(*rows))))
