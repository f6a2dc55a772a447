"""ngspice benches of the characteriser and the pool of workers that runs them."""
import queue
import re
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .. import kit, netlist, spice_run
from ..errors import FinedelayError
from .corners import MODEL_FILE

# 20-80 % of a straight ramp is 0.6 of the whole ramp.
RAMP_SHARE = 0.6
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_LEVEL = 0.5

# Each run starts from the operating point with the input at its first level, so the
# stacks' inner nodes hold their leakage levels and no earlier edge leaves its charge there.
# A short flat start keeps every measure window clear of the first time step.
EDGE_START_NS = 0.1
SETTLE_NS = 5.0
MAX_STEP_PS = 10.0
# A fast ramp gets at least this many steps: at 10 ps, the 31 ps ramp of the fastest slew
# moved the supply charge of a rising output by 2 % against a 2 ps run.
RAMP_STEPS = 10

# A buffer's run takes its input back this long after the first edge starts, or once the
# first edge's settling window is over where that is later. 10 ns is the rise-to-fall spacing
# of the report's hold bench. The output has settled by then, and the stacks' inner nodes,
# which drift for microseconds, still hold the first edge's charge.
TOGGLE_LEAD_NS = 10.0

# Output within this share of the swing from its rail at the end of a run counts as settled.
SETTLED_SHARE = 0.01
# Read the settled output this long before the run ends; ngspice refuses a FIND at its end.
END_MARGIN_NS = 0.001

# Constant-input run for leakage; the currents are read at its end.
LEAKAGE_RUN_NS = 1.0


@dataclass(frozen=True)
class Bench:
    """One cell on one corner: its netlist, its ports in subckt order and their kinds."""
    cell: str
    netlist: Path
    ports: tuple
    kinds: dict
    corner: object
    max_step_ps: float = MAX_STEP_PS

    def node(self, pin):
        return pin.lower()

    def supply(self, kind):
        return next(pin for pin in self.ports if self.kinds[pin] == kind)


@dataclass(frozen=True)
class Edge:
    """One input ramp in ns from start; its window ends settle after the ramp."""
    ramp: float
    settle: float
    start: float = EDGE_START_NS

    @property
    def stop(self):
        return self.start + self.ramp + self.settle

    @property
    def window_ns(self):
        return self.stop - self.start


def subckt_ports(netlist_path, cell):
    """The port list of the cell's subckt in a netlist file, in its order."""
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FinedelayError(f"cannot read {path}: {error.strerror}") from None
    return tuple(netlist.subckt_ports(text, cell, str(path)))


def _header(bench, title):
    corner = bench.corner
    models = kit.path(MODEL_FILE)
    power, ground = bench.supply("power"), bench.supply("ground")
    return [
        f"* {title}",
        f".lib {models} {corner.section}",
        f".include {Path(bench.netlist).resolve()}",
        f".temp {corner.temperature:g}",
        "",
        "* SUPPLIES",
        f"VPOWER {bench.node(power)} 0 {corner.vdd:g}",
        f"VGROUND {bench.node(ground)} 0 0",
    ]


def _instance(bench):
    nodes = " ".join(bench.node(pin) for pin in bench.ports)
    return f"XCELL {nodes} {bench.cell}"


def _static_inputs(bench, levels):
    return [f"VIN_{pin} {bench.node(pin)} 0 {bench.corner.vdd * level:g}"
            for pin, level in sorted(levels.items())]


def _edge_measures(bench, pin, output, edge, rising, output_rising, suffix=""):
    """Settled output, delay, output slew and the charges of one edge, read inside its window."""
    vdd = bench.corner.vdd
    a, x = bench.node(pin), bench.node(output)
    into = "RISE" if rising else "FALL"
    out = "RISE" if output_rising else "FALL"
    low, high = (SLEW_LOW, SLEW_HIGH) if output_rising else (SLEW_HIGH, SLEW_LOW)
    start = f"TD={edge.start:.6g}n"
    window = f"FROM={edge.start:.6g}n TO={edge.stop:.6g}n"
    return [
        f".meas tran settled{suffix} FIND v({x}) AT={edge.stop - END_MARGIN_NS:.6g}n",
        f".meas tran delay{suffix} TRIG v({a}) VAL={vdd * DELAY_LEVEL:g} {start} {into}=1 "
        f"TARG v({x}) VAL={vdd * DELAY_LEVEL:g} {start} {out}=1",
        f".meas tran slew{suffix} TRIG v({x}) VAL={vdd * low:g} {start} {out}=1 "
        f"TARG v({x}) VAL={vdd * high:g} {start} {out}=1",
        f".meas tran supply{suffix} INTEG i(VPOWER) {window}",
        f".meas tran input{suffix} INTEG i(VIN_{pin}) {window}",
    ]


def _stimulus(bench, pin, output, side, load_pf, edges, rising, note):
    """Inputs, the cell, its load and the run up to the last edge's stop."""
    vdd = bench.corner.vdd
    levels = (0.0, vdd) if rising else (vdd, 0.0)
    points = [f"0 {levels[0]:g}"]
    for number, edge in enumerate(edges):
        before, after = levels[number % 2], levels[(number + 1) % 2]
        points += [f"{edge.start:.6g}n {before:g}", f"{edge.start + edge.ramp:.6g}n {after:g}"]
    points.append(f"{edges[-1].stop:.6g}n {levels[len(edges) % 2]:g}")
    x = bench.node(output)
    return _static_inputs(bench, side) + [
        "",
        "* STIMULUS",
        f"* {note}",
        f"VIN_{pin} {bench.node(pin)} 0 PWL({' '.join(points)})",
        _instance(bench),
        f"CLOAD {x} 0 {load_pf:g}p",
        "",
        f".tran 1p {edges[-1].stop:.6g}n 0 {_step_ps(bench, edges[0].ramp):.3g}p",
        "",
        "* MEASURES",
    ]


def _step_ps(bench, ramp_ns):
    return min(bench.max_step_ps, ramp_ns * 1e3 / RAMP_STEPS)


def transient_deck(bench, pin, output, side, slew_ns, load_pf, edge, rising, output_rising,
                   probe=False):
    """A run from the operating point through one ramp on pin; returns the deck's text.

    A probe measures only the output at the run's end, which ngspice finds however slow
    the output is; the other measures fail where the output has not crossed their levels.
    """
    direction = "rise" if rising else "fall"
    title = (f"{bench.cell} {pin} {direction} to {output} at {bench.corner.name}, "
             f"slew {slew_ns:g} ns, load {load_pf:g} pF")
    note = f"A straight ramp of {edge.ramp:.6g} ns, so {slew_ns:g} ns from 20 to 80 %."
    lines = _header(bench, title)
    lines += _stimulus(bench, pin, output, side, load_pf, [edge], rising, note)
    measures = _edge_measures(bench, pin, output, edge, rising, output_rising)
    lines += measures[:1] if probe else measures
    return "\n".join(lines + [".end", ""])


TRANSIENT_MEASURES = ("settled", "delay", "slew", "supply", "input")


def toggle_deck(bench, pin, output, side, slew_ns, load_pf, first, second, rising,
                output_rising):
    """A run through a ramp on pin and a ramp back; returns the deck's text.

    The first edge starts from the operating point, the second a short time after the first
    has toggled the output. The second edge's measures end in TOGGLED_SUFFIX.
    """
    direction = "rise" if rising else "fall"
    title = (f"{bench.cell} {pin} {direction} and back to {output} at {bench.corner.name}, "
             f"slew {slew_ns:g} ns, load {load_pf:g} pF")
    note = (f"Straight ramps of {first.ramp:.6g} ns, so {slew_ns:g} ns from 20 to 80 %, "
            f"{second.start - first.start:.6g} ns apart.")
    lines = _header(bench, title)
    lines += _stimulus(bench, pin, output, side, load_pf, [first, second], rising, note)
    lines += _edge_measures(bench, pin, output, first, rising, output_rising)
    lines += _edge_measures(bench, pin, output, second, not rising, not output_rising,
                            TOGGLED_SUFFIX)
    return "\n".join(lines + [".end", ""])


TOGGLED_SUFFIX = "_toggled"
TOGGLE_MEASURES = TRANSIENT_MEASURES + tuple(name + TOGGLED_SUFFIX
                                             for name in TRANSIENT_MEASURES)


def leakage_deck(bench, levels):
    """A run with every input held at the given levels; each source's current at its end."""
    state = " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))
    lines = _header(bench, f"{bench.cell} leakage at {bench.corner.name}, {state}")
    lines += _static_inputs(bench, levels)
    lines += [
        _instance(bench),
        "",
        f".tran 10p {LEAKAGE_RUN_NS:g}n",
        f".meas tran supply FIND i(VPOWER) AT={LEAKAGE_RUN_NS:g}n",
    ]
    lines += [f".meas tran input_{pin.lower()} FIND i(VIN_{pin}) AT={LEAKAGE_RUN_NS:g}n"
              for pin in sorted(levels)]
    lines += [".end", ""]
    return "\n".join(lines)


def deck_name(*parts):
    """A file name from words and numbers: letters, digits and underscores only."""
    return re.sub(r"[^A-Za-z0-9]+", "_", "_".join(str(part) for part in parts)).strip("_")


class Pool:
    """Workers with a run folder each; every ngspice run is single-threaded."""

    def __init__(self, folder, jobs):
        if jobs < 1:
            raise FinedelayError(f"--jobs must be at least 1, not {jobs}")
        self.jobs = jobs
        self.folders = queue.Queue()
        for number in range(jobs):
            worker = spice_run.prepare_folder(Path(folder) / f"worker{number:02d}")
            for stale in worker.glob("*.sp"):
                stale.unlink()
                stale.with_suffix(".log").unlink(missing_ok=True)
            self.folders.put(worker)
        self.runs = 0

    def _measure(self, name, text, names):
        folder = self.folders.get()
        try:
            deck = folder / f"{name}.sp"
            spice_run.write_text_atomic(deck, text)
            return spice_run.measure(deck, names)
        finally:
            self.folders.put(folder)

    def measure(self, decks):
        """Run {name: (text, measure names)}; return {name: {measure: value}}.

        The first failure cancels the runs not yet started and is raised.
        """
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = {executor.submit(self._measure, name, text, names): name
                       for name, (text, names) in decks.items()}
            _, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in pending:
                future.cancel()
            # Let the runs under way end and take the first failure in submission order, so
            # that a failure in every run is named the same way whichever ended first.
            started = [future for future in futures if not future.cancelled()]
            wait(started)
            for future in started:
                if future.exception() is not None:
                    raise future.exception()
        self.runs += len(decks)
        return {name: future.result() for future, name in futures.items()}
