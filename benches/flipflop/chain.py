import bisect
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from finedelay.errors import FinedelayError  # noqa: E402
from finedelay import wrdata  # noqa: E402
from finedelay.char import zero_slack  # noqa: E402
from finedelay.netlist import subckt_ports  # noqa: E402

CELL = "fd_dfftgk_1"

# CHAIN
STAGES = 4
# The flops power up in an unknown state, and flop k holds chain data only from edge k on
START_UP_CYCLES = 4
CHECKED_CYCLES = 40
# PRBS7 (x^7 + x^6 + 1) from a fixed seed
PRBS_SEED = 0b1010110
SLEW_PS = 96.6                       # CLK and D, 20-80 %, the kit's transition index 0.0966 ns
RAMP_SHARE = 0.6                     # 20-80 % of a straight ramp
LOAD_FF = 5.0                        # on the last Q: one D pin and a short wire
MAX_STEP_PS = 10.0
LEVEL = 0.5                          # crossings at half swing

WAVEFORM_COLUMNS = ("time", "v(clk)", "v(d0)") + tuple(f"v(q{stage})" for stage in range(1, STAGES + 1))
# Kit model file of the 1.2 V core devices, whose section the header's line names
MOS_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_(tt|ss|ff|sf|fs)(_mismatch)?\s*$", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                           r"unknown subckt|could not find|unable to open|no such vector|"
                           r"undefined parameter|not a valid .* line", re.IGNORECASE)
# A flop's loop can leave the first Newton matrix of the operating point singular; ngspice
# then steps gmin or the sources, and a line saying that this completed makes it harmless.
OPERATING_POINT_WARNING = re.compile(r"^\s*warning: singular matrix", re.IGNORECASE)
HOMOTOPY_DONE = re.compile(r"^\s*note: (dynamic gmin|true gmin|source) stepping completed", re.IGNORECASE)
KIT_INIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")

class BenchError(Exception):
    pass


# STIMULUS

def prbs(count, seed=PRBS_SEED):
    """count bits of PRBS7 from seed."""
    if not 0 < seed < 128:
        raise BenchError(f"PRBS7 seed {seed} is not between 1 and 127")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


@dataclass(frozen=True)
class Schedule:
    period_s: float
    cycles: int = START_UP_CYCLES + CHECKED_CYCLES

    @property
    def ramp_s(self):
        return SLEW_PS * 1e-12 / RAMP_SHARE

    def edge(self, number):
        """Half-swing time of CLK's rising edge number (from 1); the first comes one period in."""
        return number * self.period_s

    @property
    def bits(self):
        # Two more bits than edges, so D stays defined to the end of the run
        return prbs(self.cycles + 2)

    @property
    def stop_s(self):
        # The last checked edge has two periods after it: its window and the late window
        return self.edge(self.cycles) + 2 * self.period_s

    def expected(self, stage, edge):
        """The bit flop stage (from 1) holds after edge (from 1): D0's bit of edge - stage + 1."""
        return self.bits[edge - stage]


def clock_source(plan, vdd):
    """CLK rises at each edge and falls half a period later, both ramps centred on half swing."""
    ramp, period = plan.ramp_s, plan.period_s
    high = period / 2 - ramp
    if high <= 0:
        raise BenchError(f"period {period * 1e12:g} ps leaves no flat top for {ramp * 1e12:.1f} ps clock ramps")
    return (f"PULSE(0 {vdd:g} {(plan.edge(1) - ramp / 2) * 1e9:.6g}n {ramp * 1e9:.6g}n {ramp * 1e9:.6g}n "
            f"{high * 1e9:.6g}n {period * 1e9:.6g}n)")


def data_source(plan, vdd):
    """D0 takes each edge's bit on the falling edge before it, half a period of setup and hold."""
    bits, ramp = plan.bits, plan.ramp_s
    points = [(0.0, bits[0] * vdd)]
    for number in range(2, len(bits) + 1):
        if bits[number - 1] == bits[number - 2]:
            continue
        middle = plan.edge(number) - plan.period_s / 2
        points += [(middle - ramp / 2, bits[number - 2] * vdd), (middle + ramp / 2, bits[number - 1] * vdd)]
    return "PWL(" + " ".join(f"{time * 1e9:.6g}n {volts:g}" for time, volts in points) + ")"


# DECK

def bench_header(text, temperature, vdd, section=None):
    """The header's model lines, the core devices at section where one is given, then this
    run's temperature and vdd in place of the header's own."""
    lines, found = [], 0
    for line in text.split("\n"):
        match = MOS_LIBRARY.match(line.strip())
        if match:
            found += 1
            lines.append(f"{match[1]}{section}{match[3] or ''}" if section else line)
        elif re.match(r"^\s*\.temp\b", line, re.IGNORECASE) or re.match(r"^\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        else:
            lines.append(line)
    if found != 1:
        raise BenchError(f"the header names the core devices' cornerMOSlv.lib section {found} times, not once")
    return lines + [f".temp {temperature:g}", f".param vdd={vdd:g}"]


def instance(name, ports, nodes):
    """An instance wired by port name, whatever the netlist's port order."""
    upper = [port.upper() for port in ports]
    if sorted(upper) != sorted(nodes):
        raise BenchError(f"{CELL} has ports '{' '.join(ports)}', not {', '.join(sorted(nodes))}")
    return f"{name} {' '.join(nodes[port] for port in upper)} {CELL}"


def deck(plan, header, netlist, ports, title, vdd, waveform="waveform.txt"):
    """The chain's deck under the header's lines; title names the run's models and conditions."""
    lines = [f"* {CELL} chain of {STAGES} at {title}, period {plan.period_s * 1e12:g} ps"]
    lines += header
    lines += [f'.include "{netlist}"', "",
              "* SUPPLIES AND STIMULUS",
              f"VDD vdd 0 {vdd:g}",
              "VSS vss 0 0",
              f"VCLK clk 0 {clock_source(plan, vdd)}",
              f"VD0 d0 0 {data_source(plan, vdd)}",
              "",
              "* CHAIN"]
    for stage in range(1, STAGES + 1):
        nodes = {"CLK": "clk", "D": "d0" if stage == 1 else f"q{stage - 1}", "Q": f"q{stage}",
                 "VDD": "vdd", "VSS": "vss"}
        lines.append(instance(f"XFLOP{stage}", ports, nodes))
    vectors = " ".join(WAVEFORM_COLUMNS[1:])
    lines += [f"CLOAD q{STAGES} 0 {LOAD_FF:g}f", "",
              f".save {vectors}",
              f".tran 1p {plan.stop_s * 1e9:.6g}n 0 {MAX_STEP_PS:g}p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {waveform} {vectors}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# WAVEFORM

def read_waveform(path, stop_s):
    """Columns of the bench's wrdata file as lists, by name; the file must reach stop_s."""
    try:
        return wrdata.read(path, WAVEFORM_COLUMNS, stop_s)
    except FinedelayError as error:
        raise BenchError(str(error)) from None


def crossings(times, values, level):
    """(time, rising) of every crossing of level, interpolated; rising ends at or above it."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            moment = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
            found.append((moment, after >= level))
    return found


def value_at(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    span = times[index] - times[index - 1]
    share = (moment - times[index - 1]) / span if span else 1.0
    return values[index - 1] + share * (values[index] - values[index - 1])


# COUNT

@dataclass
class Write:
    stage: int
    edge: int
    bit: int
    capture_s: float = None          # Q's last crossing into the bit, after the edge
    margin_s: float = None           # the period less the capture's delay from the edge
    late: bool = False
    captured: bool = True

    @property
    def failed(self):
        return self.late or not self.captured


@dataclass
class Result:
    writes: list = field(default_factory=list)

    @property
    def checked(self):
        return len(self.writes)

    @property
    def failed(self):
        return sum(write.failed for write in self.writes)

    @property
    def late(self):
        return sum(write.late for write in self.writes)

    @property
    def not_captured(self):
        return sum(not write.captured for write in self.writes)

    @property
    def worst_margin_s(self):
        margins = [write.margin_s for write in self.writes if write.margin_s is not None]
        return min(margins) if margins else None


def judge(times, q, edge_s, period_s, bit, level, crossed=None, stage=0, edge=0):
    """One write: on time when Q is on the bit's side of level one period after the edge.

    Q's last crossing into the bit sets the capture time, so a glitch is not taken for it.
    A write still on the wrong side at one period is late if Q crosses into the bit within
    the period after that, and not captured otherwise.
    """
    end = edge_s + period_s
    crossed = crossings(times, q, level) if crossed is None else crossed
    into = [moment for moment, rising in crossed if rising == bool(bit)]
    on_time = (value_at(times, q, end) >= level) == bool(bit)
    window = (edge_s, end) if on_time else (end, end + period_s)
    inside = [moment for moment in into if window[0] < moment <= window[1]]
    write = Write(stage=stage, edge=edge, bit=bit)
    if inside:
        write.capture_s = inside[-1]
        write.margin_s = period_s - (write.capture_s - edge_s)
    if not on_time:
        write.late, write.captured = bool(inside), bool(inside)
    return write


def count(waveform, plan, vdd):
    """Every flop's write at every checked edge, judged against the PRBS."""
    times = waveform["time"]
    level = LEVEL * vdd
    edges = [moment for moment, rising in crossings(times, waveform["v(clk)"], level) if rising]
    # CLK's edges from the source must be where the schedule puts them
    wanted = [plan.edge(number) for number in range(1, plan.cycles + 1)]
    if len(edges) < len(wanted) or any(abs(seen - meant) > plan.ramp_s for seen, meant in zip(edges, wanted)):
        raise BenchError(f"CLK's rising edges are not where the schedule puts them ({len(edges)} found, "
                         f"{len(wanted)} wanted)")

    result = Result()
    crossed = {stage: crossings(times, waveform[f"v(q{stage})"], level) for stage in range(1, STAGES + 1)}
    for number in range(START_UP_CYCLES + 1, plan.cycles + 1):
        for stage in range(1, STAGES + 1):
            bit = plan.expected(stage, number)
            result.writes.append(judge(times, waveform[f"v(q{stage})"], edges[number - 1], plan.period_s,
                                       bit, level, crossed[stage], stage, number))
    return result


def point_line(label, result):
    margin = result.worst_margin_s
    shown = f"{margin * 1e12:.1f} ps" if margin is not None else "none"
    return (f"point {label}: {result.checked} writes checked, {result.failed} failed "
            f"({result.late} late, {result.not_captured} not captured), worst capture margin {shown}")


# ZERO-SLACK PERIOD

def zero_slack_period(path, vdd, temperature):
    """The period that STA gives the chain at zero slack at the bench's CLK slew, for a library
    characterised at vdd and temperature."""
    try:
        return zero_slack.zero_slack_period(path, CELL, SLEW_PS / 1000, vdd, temperature, ROOT)
    except FinedelayError as error:
        raise BenchError(str(error)) from None


# RUN

def environment_value(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def readable(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"{what} {path}: {error.strerror}") from None


def netlist_ports(netlist):
    try:
        return subckt_ports(readable(netlist, "netlist"), CELL, str(netlist))
    except FinedelayError as error:
        raise BenchError(str(error)) from None


def prepare_folder(folder):
    """The run folder with the kit's .spiceinit and one thread per ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = readable(Path(environment_value("PDK_ROOT")) / KIT_INIT, "kit start-up file")
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


def check_log(text, log):
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if OPERATING_POINT_WARNING.match(line) and any(HOMOTOPY_DONE.match(later) for later in lines[number + 1:]):
            continue
        if NGSPICE_ERROR.search(line):
            raise BenchError(f"ngspice reported '{line.strip()}'; see {log}")


def run_deck(folder, name, text):
    """One single-thread ngspice run of text in folder."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    # The kit's start-up file finds its models through $PDK, which names another kit here
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    check_log(done.stdout + done.stderr, log)


def run_chain(folder, name, plan, header, netlist, ports, title, vdd):
    """The chain run once in folder under the header's lines, and its writes judged."""
    waveform = f"{name}.txt"
    (folder / waveform).unlink(missing_ok=True)
    run_deck(folder, name, deck(plan, header, netlist, ports, title, vdd, waveform))
    return count(read_waveform(folder / waveform, plan.stop_s), plan, vdd)


def finish(bench, produce):
    """Prints the lines that produce returns, or its failure as one line on stderr; the exit code."""
    try:
        lines = produce()
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
