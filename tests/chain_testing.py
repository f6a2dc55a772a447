"""Ideal waveforms of the fd_dfftgk_1 chain and runs of its benches, for their tests."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "flipflop"
sys.path.insert(0, str(BENCHES))

import chain  # noqa: E402

VDD = 1.08
PERIOD = 500e-12
DELAY = 200e-12                      # clock-to-Q of a write on time
RAMP = 20e-12


def plan():
    return chain.Schedule(PERIOD)


def ramps(points, start=0.0):
    """Breakpoints of a signal that starts at start and ramps to each (middle, level)."""
    times, values = [0.0], [start]
    for middle, level in points:
        times += [middle - RAMP / 2, middle + RAMP / 2]
        values += [values[-1], level]
    return times, values


def waveform(special=None):
    """An ideal chain: each flop's Q takes its bit DELAY after each edge.

    special maps (stage, edge) to the (offset after the edge, bit) ramps of that write,
    an empty list for a write that never happens.
    """
    special = special or {}
    schedule = plan()
    edges = [schedule.edge(number) for number in range(1, schedule.cycles + 3)]
    signals = {"v(clk)": ramps([(edge + shift, level) for edge in edges
                                for shift, level in ((0.0, VDD), (PERIOD / 2, 0.0))])}
    signals["v(d0)"] = ramps([(edge - PERIOD / 2, bit * VDD) for edge, bit in zip(edges[1:], schedule.bits[1:])],
                             schedule.bits[0] * VDD)
    for stage in range(1, chain.STAGES + 1):
        points = []
        for number in range(stage, schedule.cycles + 2):
            bit = schedule.expected(stage, number)
            writes = special.get((stage, number), [(DELAY, bit)])
            points += [(edges[number - 1] + offset, level * VDD) for offset, level in writes]
        signals[f"v(q{stage})"] = ramps(points)
    grid = np.unique(np.concatenate([np.array(times) for times, _ in signals.values()]
                                    + [np.arange(0.0, schedule.stop_s + 1e-12, 5e-12)]))
    columns = {"time": list(grid)}
    for name, (times, values) in signals.items():
        columns[name] = list(np.interp(grid, times, values))
    return columns


def write(columns, path):
    """The columns as wrdata writes them, names first."""
    rows = zip(*(columns[name] for name in chain.WAVEFORM_COLUMNS))
    Path(path).write_text(" ".join(chain.WAVEFORM_COLUMNS) + "\n"
                          + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def count(special=None):
    return chain.count(waveform(special), plan(), VDD)


def transition(stage, start=chain.START_UP_CYCLES + 1):
    """The first checked edge at which the stage's bit changes and changes back at the next."""
    schedule = plan()
    for number in range(start, schedule.cycles):
        before, bit, after = (schedule.expected(stage, n) for n in (number - 1, number, number + 1))
        if before != bit != after:
            return number, bit
    raise AssertionError("the PRBS has no such edge")


def failures(result):
    return [(write.stage, write.edge) for write in result.writes if write.failed]


# COMMAND LINE

def bench(name):
    """The bench script benches/flipflop/NAME.py as a module, and its path."""
    path = BENCHES / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, path


def run(script, *args, environment=None):
    return subprocess.run([sys.executable, str(script), *args], capture_output=True, text=True,
                          env=environment or dict(os.environ))


def one_line_failure(done, *words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    for word in words:
        assert word in done.stderr


def environment(values, changes):
    """The calling environment with values set, then changes set or, where None, removed."""
    result = dict(os.environ, **values)
    for name, value in changes.items():
        if value is None:
            result.pop(name, None)
        else:
            result[name] = value
    return result
