"""Report writer of the hold-repair study."""
import argparse
import functools
import hashlib
import json
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from finedelay.char import liberty  # noqa: E402
from finedelay.errors import FinedelayError  # noqa: E402

TARGET = "make hold-repair"
NEED_LOW_PS = 150.0
NEED_HIGH_PS = 250.0
BIN_PS = 10
CHOICE_MARGIN = 0.95
SLEW_LIMIT = 1.2
CA_BOUND_FF = 3.0
DELAY_MARKS = ("DEL", "DLY", "dlygate")
RUNS = ("kit", "finedelay", "offered")
RUN_LABELS = {"kit": "kit alone", "finedelay": "kit + finedelay as shipped",
              "offered": "kit + finedelay, every X = A cell offered"}
ROUTED_RUN = "finedelay"
VIEW_NAMES = {"kit_lib": "kit Liberty", "lib": "finedelay Liberty", "lef": "finedelay LEF",
              "offered_lib": "finedelay Liberty, every X = A cell offered"}
STATES = ("placed", "repaired", "resized")
STATE_NAMES = {"placed": "placed", "repaired": "after hold repair", "resized": "after resizing"}
GROUPS = {"direct": "Q to D", "xor": "Q through XOR to D", "fanout": "fanout source to sinks"}
STUDY = Path(__file__).resolve().parent
USER_RUNS = ("user", "user_dont_use")
USER_STAGES = {
    "1_synth": "synthesis",
    "2_1_floorplan": "floorplan, with its setup repair",
    "2_2_floorplan_macro": "macro placement",
    "2_3_floorplan_tapcell": "tap cells",
    "2_4_floorplan_pdn": "power grid",
    "3_1_place_gp_skip_io": "global placement without pins",
    "3_2_place_iop": "pin placement",
    "3_3_place_gp": "port buffering and global placement",
    "3_4_place_resized": "`repair_design`",
    "3_5_place_dp": "detailed placement",
    "4_1_pre_repair_hold_setup": "clock-tree synthesis",
    "4_1_cts": "timing repair after CTS, setup and hold",
    "5_1_grt": "global route, with `repair_design` and timing repair",
}
HOLD_STAGES = ("4_1_cts", "5_1_grt")
HOLD_NAME = re.compile(r"hold\d+")
HOLD_CELL = "fd_hold_1"
OUR_PREFIX = "fd_"
ORFS_LOGS = Path("orfs/logs/ihp-sg13g2/holdpipe/base")
SLACK_STAGES = {"4_1_cts": ("cts", "after CTS"), "5_1_grt": ("globalroute", "after global route")}


class StudyError(Exception):
    pass


def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines:
        raise StudyError(f"{path} is empty")
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: not a number: {text}") from None
    if math.isnan(value):
        raise StudyError(f"{where}: not a number: {text}")
    return value


def split_lines(path, width):
    """Lines of a run file, each split into exactly width fields."""
    rows = []
    for index, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if len(fields) != width:
            raise StudyError(f"{path}:{index}: unparsed line: {line}")
        rows.append((f"{path}:{index}", fields))
    return rows


# RUN FILES

@dataclass
class Landing:
    pin: str
    x: float
    y: float


@dataclass
class Summary:
    path: str
    values: dict = field(default_factory=dict)
    master_areas: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    landings: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def value(self, key):
        if key not in self.values:
            raise StudyError(f"{self.path}: no {key}")
        return self.values[key]


def parse_summary(path):
    summary = Summary(str(path))
    for index, line in enumerate(read_lines(path), 1):
        where = f"{path}:{index}"
        fields = line.split()
        key = fields[0] if fields else ""
        if key == "master" and len(fields) == 4:
            summary.master_areas[fields[1]] = number(fields[2], where) * number(fields[3], where)
        elif key == "tracks" and len(fields) == 5:
            summary.tracks[fields[1]] = (number(fields[3], where), number(fields[4], where))
        elif key == "landing" and len(fields) == 4:
            summary.landings.append(Landing(fields[1], number(fields[2], where),
                                            number(fields[3], where)))
        elif key == "pin" and len(fields) == 6:
            summary.pins[fields[1]] = (int(number(fields[3], where)), number(fields[4], where),
                                       number(fields[5], where))
        elif len(fields) == 2:
            summary.values[key] = number(fields[1], where)
        else:
            raise StudyError(f"{where}: unparsed line: {line}")
    return summary


def parse_slacks(path):
    """Hold and setup slack in ps of every register input, inf where untimed."""
    return {fields[0]: (number(fields[1], where) * 1000.0, number(fields[2], where) * 1000.0)
            for where, fields in split_lines(path, 3)}


def parse_instances(path):
    return {fields[0]: fields[1] for _, fields in split_lines(path, 2)}


def parse_buffers(path):
    """Pins driven by each one-input, one-output cell; the file is empty when there are none."""
    if Path(path).is_file() and not Path(path).read_text().strip():
        return {}
    return {fields[0]: int(number(fields[2], where)) for where, fields in split_lines(path, 3)}


def parse_fanout(path):
    """Cells between the fanout source and each sink, as (instance, master)."""
    chains = {}
    for index, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if len(fields) < 2 or fields[-1] != "source":
            raise StudyError(f"{path}:{index}: sink not traced to fanout_source: {line}")
        chain = []
        for item in fields[1:-1]:
            name, _, master = item.rpartition(":")
            if not name:
                raise StudyError(f"{path}:{index}: unparsed chain item: {item}")
            chain.append((name, master))
        chains[fields[0]] = chain
    return chains


@dataclass
class Probe:
    group: str
    driver: str
    cell: str
    loads: list
    before: float
    after: float

    @property
    def factor(self):
        return self.after / self.before


def parse_probes(path):
    """Driver slew in ps before and after one trial insertion of a cell."""
    probes = []
    for where, fields in split_lines(path, 7):
        if fields[0] != "probe" or fields[1] not in GROUPS:
            raise StudyError(f"{where}: unparsed line: {' '.join(fields)}")
        before, after = (number(text, where) * 1000.0 for text in fields[5:7])
        if before <= 0:
            raise StudyError(f"{where}: driver slew before insertion is not positive")
        probes.append(Probe(fields[1], fields[2], fields[3], fields[4].split(","), before, after))
    return probes


@dataclass
class RepairLog:
    chosen: str
    candidates: list
    tried: list
    undone: int
    violating: int
    warnings: list
    undone_drivers: Counter
    fanouts: dict


def check_errors(path, lines):
    for line in lines:
        if line.startswith("[ERROR") or line.startswith("Error:"):
            raise StudyError(f"{path}: {line}")


def parse_repair_log(path):
    lines = read_lines(path)
    check_errors(path, lines)
    try:
        begin = lines.index("HOLD REPAIR BEGINS")
        end = lines.index("HOLD REPAIR ENDS")
    except ValueError:
        raise StudyError(f"{path}: hold repair did not run to its end") from None

    # Choice, printed before the repair
    chosen = [m.group(1) for line in lines[:begin]
              if (m := re.match(r"(\S+) is the buffer chosen for hold fixing$", line))]
    if len(chosen) != 1:
        raise StudyError(f"{path}: no single hold buffer choice")

    # Repair messages
    candidates, tried, warnings = [], [], []
    undone = 0
    undone_drivers, fanouts = Counter(), {}
    violating = driver = inserted_at = None
    for index, line in enumerate(lines[begin + 1:end], begin + 2):
        if m := re.match(r"\[DEBUG RSZ-resizer\] (\S+) added to hold buffer$", line):
            candidates.append(m.group(1))
        elif m := re.match(r"\[DEBUG RSZ-repair_hold\]\s+(\S+) hold_slack=\S+ setup_slack=\S+ "
                           r"fanouts=(\d+)$", line):
            driver = m.group(1)
            fanouts[driver] = int(m.group(2))
        elif m := re.match(r"\[DEBUG RSZ-repair_hold\]\s+insert (\S+)$", line):
            if driver is None:
                raise StudyError(f"{path}:{index}: insertion {m.group(1)} with no driver "
                                 "line before it")
            tried.append(m.group(1))
            inserted_at = driver
        elif line.startswith("[DEBUG RSZ-journal] journal restore starts"):
            if inserted_at is None:
                raise StudyError(f"{path}:{index}: journal restore with no insertion before it")
            undone += 1
            undone_drivers[inserted_at] += 1
            inserted_at = None
        elif m := re.match(r"\[INFO RSZ-0046\] Found (\d+) endpoints with hold", line):
            violating = int(m.group(1))
        elif line.startswith("[INFO RSZ-0033] No hold violations found."):
            violating = 0
        elif line.startswith("[WARNING RSZ"):
            warnings.append(line)
    if violating is None:
        raise StudyError(f"{path}: no count of hold violations (RSZ-0046 or RSZ-0033)")
    if violating and not candidates:
        raise StudyError(f"{path}: no hold-buffer candidates listed")
    return RepairLog(chosen[0], candidates, tried, undone, violating, warnings, undone_drivers,
                     fanouts)


def parse_route_log(path):
    lines = read_lines(path)
    check_errors(path, lines)
    counts = [int(m.group(1)) for line in lines
              if (m := re.search(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line))]
    if not counts:
        raise StudyError(f"{path}: no violation count from the detailed router")
    warnings = Counter(m.group(1) for line in lines
                       if (m := re.match(r"\[WARNING (DRT-\d+)\]", line)))
    return counts[-1], warnings


def parse_times(path):
    return {fields[0]: int(number(fields[1], where)) for where, fields in split_lines(path, 2)}


# LIBERTY

TIME_UNITS = {"ns": 1000.0, "ps": 1.0}
CAP_UNITS = {"pf": 1000.0, "ff": 1.0}
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# The reader keeps no text positions, so the offered copy finds its edits in the text again
CELL_HEADER = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)


def reading(function, *arguments):
    """The package reader's result, its refusal turned into the study's."""
    try:
        return function(*arguments)
    except FinedelayError as error:
        raise StudyError(str(error)) from None


@functools.cache
def read_library(path):
    return reading(liberty.read, path)


def present(value, where, what):
    if value is None:
        raise StudyError(f"{where}: no {what}")
    return value


def unit_factor(library, attribute, default, units, path):
    """Factor from the library's unit to the wanted one; the reader keeps "1ns" or (1, pf)."""
    value = library.attributes.get(attribute, default)
    if isinstance(value, tuple):
        scale, unit = value if len(value) == 2 else (None, "")
    else:
        m = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*([a-zA-Z]+)\s*", str(value))
        scale, unit = (float(m.group(1)), m.group(2)) if m else (None, "")
    if not isinstance(scale, float) or str(unit).lower() not in units:
        raise StudyError(f"{path}: unknown {attribute} {value}")
    return scale * units[unit.lower()]


def time_ps(library, path):
    return unit_factor(library, "time_unit", "1ns", TIME_UNITS, path)


def cap_ff(library, path):
    return unit_factor(library, "capacitive_load_unit", (1.0, "pf"), CAP_UNITS, path)


def delay_at(library, table, slew, load, where):
    """Bilinear lookup that extrapolates past the grid, as the timer does.

    Table.value of the package raises outside the grid, where the timer extrapolates.
    """
    template = library.templates.get(table.template)
    if template is None:
        raise StudyError(f"{where}: no template {table.template}")
    if template.variables != DELAY_VARIABLES:
        raise StudyError(f"{where}: unsupported table variables {', '.join(template.variables)}")

    def segment(axis, point):
        if len(axis) == 1:
            return 0, 0, 0.0
        index = max(0, min(len(axis) - 2, sum(1 for a in axis if a <= point) - 1))
        return index, index + 1, (point - axis[index]) / (axis[index + 1] - axis[index])

    i0, i1, u = segment(table.index_1, slew)
    j0, j1, v = segment(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - v) * values[i0][j0] + u * (1 - v) * values[i1][j0]
            + (1 - u) * v * values[i0][j1] + u * v * values[i1][j1])


def pins_by_direction(cell):
    pins = list(cell.pins.values())
    return ([pin for pin in pins if pin.direction == "input"],
            [pin for pin in pins if pin.direction == "output"])


@dataclass
class DelayCell:
    name: str
    area: float
    footprint: str
    input_ff: float
    delay_ps: dict

    @property
    def figure(self):
        """Least delay into the cell's own input capacitance, per um^2."""
        return min(self.delay_ps.values()) / self.area


def delay_cells(path, names, slew_ps):
    """Area, footprint, input capacitance and delay into that capacitance of buffers."""
    library = read_library(path)
    time_scale = time_ps(library, path)
    cap_scale = cap_ff(library, path)
    found = {}
    for cell in library.cells.values():
        if cell.name not in names:
            continue
        where = f"{path}: cell {cell.name}"
        inputs, outputs = pins_by_direction(cell)
        if len(inputs) != 1 or len(outputs) != 1:
            raise StudyError(f"{where}: not a one-input, one-output cell")
        input_ff = present(inputs[0].capacitance, where, "input capacitance") * cap_scale
        if not outputs[0].timings:
            raise StudyError(f"{where}: no timing arc")
        tables = outputs[0].timings[0].tables
        delay = {}
        for edge in ("rise", "fall"):
            if f"cell_{edge}" not in tables:
                raise StudyError(f"{where}: no cell_{edge}")
            delay[edge] = delay_at(library, tables[f"cell_{edge}"], slew_ps[edge] / time_scale,
                                   input_ff / cap_scale, where) * time_scale
        found[cell.name] = DelayCell(cell.name, present(cell.area, where, "area"), cell.footprint,
                                     input_ff, delay)
    missing = sorted(set(names) - set(found))
    if missing:
        raise StudyError(f"{path}: no cell {', '.join(missing)}")
    return found


def footprints_of(path, names):
    """Footprint of the named cells, or of every cell when names is None."""
    return {cell.name: cell.footprint for cell in read_library(path).cells.values()
            if names is None or cell.name in names}


@dataclass(frozen=True)
class Offer:
    footprint: str
    dont_use: bool

    @property
    def open(self):
        """Whether OpenROAD's hold repair may take the cell."""
        return is_delay_footprint(self.footprint) and not self.dont_use


def offers_of(path, names):
    """Footprint and dont_use of the named cells."""
    return {cell.name: Offer(cell.footprint, cell.dont_use)
            for cell in read_library(path).cells.values() if cell.name in names}


def is_delay_footprint(footprint):
    """Whether OpenROAD's hold repair takes a footprint for a delay cell's."""
    return any(mark in footprint for mark in DELAY_MARKS)


def is_plain_buffer(cell):
    inputs, outputs = pins_by_direction(cell)
    return (len(inputs) == 1 and len(outputs) == 1
            and outputs[0].function.strip() == inputs[0].name)


def offered_footprint(name):
    stem = re.sub(r"^fd_|_\d+$", "", name).replace("_", "").upper()
    return f"FD{stem}" if is_delay_footprint(f"FD{stem}") else f"FDDLY{stem}"


def cell_bodies(text, library, path):
    """Text span of each cell's body, from its opening brace to the next cell or the end."""
    headers = list(CELL_HEADER.finditer(text))
    if [header.group(1) for header in headers] != list(library.cells):
        raise StudyError(f"{path}: the cell headers in the text are not the cells read")
    ends = [header.start() for header in headers[1:]] + [len(text)]
    return {header.group(1): (header.end(), end) for header, end in zip(headers, ends)}


def value_span(text, body, attribute, path, cell):
    """Span of the value of a simple attribute that a cell's body holds once."""
    pattern = re.compile(rf"^\s*{attribute}\s*:\s*(\"[^\"]*\"|[^;\s]+)\s*;", re.MULTILINE)
    found = list(pattern.finditer(text, *body))
    if len(found) != 1:
        raise StudyError(f"{path}: cell {cell} holds {attribute} {len(found)} times in its text")
    return found[0].span(1)


def offer_library(source, destination):
    """Copy a Liberty with every X = A cell open to hold repair; return the changes."""
    text = "\n".join(read_lines(source)) + "\n"
    library = reading(liberty.parse, text, str(source))
    bodies = cell_bodies(text, library, source)
    edits, changes = [], []
    for cell in library.cells.values():
        if not is_plain_buffer(cell):
            continue
        body = bodies[cell.name]
        done = []
        if cell.dont_use:
            edits.append((*value_span(text, body, "dont_use", source, cell.name), "false"))
            done.append("dont_use cleared")
        if not is_delay_footprint(cell.footprint):
            new = offered_footprint(cell.name)
            if cell.footprint:
                edits.append((*value_span(text, body, "cell_footprint", source, cell.name),
                              f'"{new}"'))
            else:
                edits.append((body[0], body[0], f'\n    cell_footprint : "{new}";'))
            done.append(f"footprint {cell.footprint or 'none'} made {new}")
        if done:
            changes.append((cell.name, " and ".join(done)))
    # With nothing to change the third run would only repeat the shipped one
    if not changes:
        raise StudyError(f"{source}: every X = A cell is already open to hold repair")

    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]
    summary = ", ".join(f"{name} {change}" for name, change in changes)
    first_line = (f"/* Generated by: study/hold_repair/report.py --offer from "
                  f"{Path(source).name} ({summary}); study copy, never shipped. */")
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(first_line + "\n" + text)
    return changes


def pin_capacitance_ff(path, cell_name, pin_name):
    library = read_library(path)
    cell = library.cells.get(cell_name)
    pin = cell.pins.get(pin_name) if cell is not None else None
    if pin is None:
        raise StudyError(f"{path}: no pin {cell_name}/{pin_name}")
    return present(pin.capacitance, f"{path}: {cell_name}/{pin_name}",
                   "capacitance") * cap_ff(library, path)


def pick_hold_buffer(cells):
    """OpenROAD's choice: the best figure, then the smallest cell within 5 % of it."""
    if not cells:
        raise StudyError("no hold-buffer candidates to rank")
    ranked = sorted(cells, key=lambda cell: cell.figure)
    best = ranked[-1]
    top = best.figure
    for cell in reversed(ranked[:-1]):
        if cell.figure >= CHOICE_MARGIN * top and cell.area < best.area:
            best = cell
    return best


# FIGURES

def endpoint_group(name):
    if name.startswith("fanout_sink"):
        return "fanout"
    m = re.match(r"\\?stage\\?\[(\d+)\\?\]", name)
    if not m:
        raise StudyError(f"endpoint {name} belongs to no path group")
    return "direct" if int(m.group(1)) % 2 else "xor"


def needs(slacks):
    """Hold need in ps of every timed register input with negative hold slack."""
    return {pin: -hold for pin, (hold, _) in slacks.items() if math.isfinite(hold) and hold < 0}


def histogram(values, width=BIN_PS):
    return sorted(Counter(math.floor(value / width) * width for value in values).items())


def outside_need(values):
    return [value for value in values if value < NEED_LOW_PS or value > NEED_HIGH_PS]


def inserted(placed, later):
    return {name: master for name, master in later.items() if name not in placed}


def by_master(instances):
    return Counter(instances.values())


def format_masters(counts):
    if not counts:
        return "none"
    return ", ".join(f"{count} `{master}`" for master, count in sorted(counts.items()))


def area_of(counts, areas):
    missing = sorted(master for master in counts if master not in areas)
    if missing:
        raise StudyError(f"no LEF size of master {', '.join(missing)}")
    return sum(count * areas[master] for master, count in counts.items())


def on_grid(value, origin, step):
    offset = (value - origin) / step
    return abs(offset - round(offset)) < 1e-6


def track_within(low, high, origin, step):
    """Whether a track of the grid lies in the span from low to high."""
    return math.floor((high - origin) / step + 1e-6) * step + origin >= low - 1e-6


def fmt(value, digits=0):
    return f"{value:.{digits}f}"


def cells_list(names):
    quoted = [f"`{name}`" for name in names]
    if not quoted:
        return "none"
    return quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]


# STUDY DATA

@dataclass
class Run:
    name: str
    summary: Summary
    log: RepairLog
    instances: dict
    slacks: dict
    fanout: dict
    buffers: dict

    def kept(self, state="repaired"):
        return inserted(self.instances["placed"], self.instances[state])

    def failing(self, state="repaired"):
        return sorted(pin for pin, (hold, _) in self.slacks[state].items() if hold < 0)

    def inserted_area(self):
        return area_of(by_master(self.kept()), self.summary.master_areas)


def load_run(work, name):
    folder = Path(work) / name
    return Run(name, parse_summary(folder / "summary.txt"), parse_repair_log(folder / "repair.log"),
               {state: parse_instances(folder / f"{state}_instances.txt") for state in STATES},
               {state: parse_slacks(folder / f"{state}_slacks.txt") for state in STATES},
               {state: parse_fanout(folder / f"{state}_fanout.txt") for state in STATES},
               {state: parse_buffers(folder / f"{state}_buffers.txt") for state in STATES})


@dataclass
class View:
    kind: str
    original: str
    copy: Path
    first_line: str
    digest: str


def read_views(work):
    views = []
    for where, fields in split_lines(Path(work) / "views" / "list.txt", 3):
        if fields[0] not in VIEW_NAMES:
            raise StudyError(f"{where}: unknown view kind {fields[0]}")
        copy = Path(fields[2])
        if not copy.is_file():
            raise StudyError(f"{where}: missing view copy {copy}")
        data = copy.read_bytes()
        first = data.decode(errors="replace").splitlines()[0].strip() if data else ""
        views.append(View(fields[0], fields[1], copy, first, hashlib.sha256(data).hexdigest()[:12]))
    return views


def lef_macro_sizes(path):
    """Width and height in um of every macro of a LEF file."""
    sizes = {}
    macro = None
    for index, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if fields[:1] == ["MACRO"] and len(fields) == 2:
            macro = fields[1]
        elif fields[:1] == ["SIZE"]:
            if macro is None or len(fields) != 5 or fields[2] != "BY":
                raise StudyError(f"{path}:{index}: unparsed SIZE line: {line}")
            sizes[macro] = (number(fields[1], f"{path}:{index}"),
                            number(fields[3], f"{path}:{index}"))
    if not sizes:
        raise StudyError(f"{path}: no macro with a SIZE")
    return sizes


def liberty_areas(path, names):
    return {cell.name: present(cell.area, f"{path}: {cell.name}", "area")
            for cell in read_library(path).cells.values() if cell.name in names}


def design_setting(file_name, pattern, what):
    for line in read_lines(STUDY / file_name):
        if m := re.search(pattern, line):
            return m.group(1)
    raise StudyError(f"{file_name}: no {what}")


@dataclass
class Study:
    views: list
    runs: dict
    need: dict
    probes: dict
    times: dict
    route: Summary
    violations: int
    router_warnings: Counter
    kit_library: Path
    our_library: Path
    offered_library: Path
    our_cells: list
    lef_sizes: dict
    users: dict

    def library_of(self, run):
        return self.offered_library if run == "offered" else self.our_library

    def offered_changes(self):
        """Our cells that run offered opens to hold repair, as shipped and as offered."""
        shipped = offers_of(self.our_library, self.our_cells)
        offered = offers_of(self.offered_library, self.our_cells)
        missing = sorted(set(self.our_cells) - set(offered))
        if missing:
            raise StudyError(f"{self.offered_library}: no cell {', '.join(missing)}")
        changes = [(cell, shipped[cell], offered[cell]) for cell in self.our_cells
                   if offered[cell] != shipped[cell]]
        if not changes:
            raise StudyError(f"{self.offered_library}: no footprint or dont_use differs from "
                             "the shipped Liberty")
        return changes


def load_study(work):
    work = Path(work)
    views = read_views(work)
    libraries = {kind: [view.copy for view in views if view.kind == kind] for kind in VIEW_NAMES}
    if any(len(libraries[kind]) != 1 for kind in ("kit_lib", "lib", "offered_lib")) \
            or not libraries["lef"]:
        raise StudyError("views list needs one kit Liberty, one finedelay Liberty, one offered "
                         "copy and a LEF")
    runs = {name: load_run(work, name) for name in RUNS}
    need = needs(runs["kit"].slacks["placed"])
    if not need:
        raise StudyError("the placed block has no hold need")
    for name, run in runs.items():
        if run.instances["placed"] != runs["kit"].instances["placed"]:
            raise StudyError(f"run {name} did not start from the placed database of run kit")
        if needs(run.slacks["placed"]) != need:
            raise StudyError(f"run {name} read another hold need from the same database")
    violations, warnings = parse_route_log(work / "route" / "route.log")
    lef_sizes = {}
    for lef in libraries["lef"]:
        lef_sizes.update(lef_macro_sizes(lef))
    our_library = libraries["lib"][0]
    our_cells = sorted(read_library(our_library).cells)
    return Study(views, runs, need, parse_probes(work / "probe" / "probes.txt"),
                 parse_times(work / "times.txt"), parse_summary(work / "route" / "summary.txt"),
                 violations, warnings, libraries["kit_lib"][0], our_library,
                 libraries["offered_lib"][0], our_cells, lef_sizes,
                 {name: load_user_run(work, name) for name in USER_RUNS})


# USER-LIKE RUNS

@dataclass(frozen=True)
class Change:
    stage: str
    kind: str
    name: str
    before: str
    after: str

    @property
    def master(self):
        """The finedelay master the change is filed under."""
        return self.after if self.after.startswith(OUR_PREFIX) else self.before

    @property
    def by_hold_repair(self):
        return (self.kind == "inserted" and self.stage in HOLD_STAGES
                and HOLD_NAME.fullmatch(self.name) is not None)

    @property
    def stem(self):
        return re.sub(r"\d+$", "", self.name) or self.name


def read_listings(listings):
    """Each (stage, path) of a run as (stage, instances), read once."""
    return [(stage, parse_instances(path)) for stage, path in listings]


def stage_sizes(states):
    """Instances in each state, and how many of them hold repair's names newly put in."""
    sizes, before = {}, {}
    for stage, after in states:
        hold = sum(1 for name in after if name not in before and HOLD_NAME.fullmatch(name))
        sizes[stage] = (len(after), hold)
        before = after
    return sizes


def stage_changes(states):
    """Finedelay cells inserted, swapped or removed between consecutive instance lists.

    states holds (stage, instances) in flow order. The first list is held against an empty
    block, so that cells put in by synthesis count as inserted.
    """
    changes, before = [], {}
    for stage, after in states:
        for name, master in after.items():
            old = before.get(name)
            if old is None:
                if master.startswith(OUR_PREFIX):
                    changes.append(Change(stage, "inserted", name, "", master))
            elif old != master and (old.startswith(OUR_PREFIX) or master.startswith(OUR_PREFIX)):
                changes.append(Change(stage, "swapped", name, old, master))
        for name, master in before.items():
            if name not in after and master.startswith(OUR_PREFIX):
                changes.append(Change(stage, "removed", name, master, ""))
        before = after
    return changes


def stage_label(stage):
    return f"{USER_STAGES.get(stage, stage)} (`{stage}`)"


def misses_of(changes):
    """Finedelay cells that a step put in other than as hold repair's own hold cell."""
    found = {}
    for change in changes:
        if change.kind == "inserted" and change.by_hold_repair:
            if change.after != HOLD_CELL:
                key = (change.stage, f"`{change.after}` inserted by hold repair")
                found.setdefault(key, Counter())[None] += 1
        elif change.kind == "inserted":
            key = (change.stage, f"`{change.after}` inserted, not by hold repair")
            found.setdefault(key, Counter())[change.stem] += 1
        elif change.kind == "swapped" and change.after.startswith(OUR_PREFIX):
            key = (change.stage, f"`{change.before}` swapped to `{change.after}`")
            found.setdefault(key, Counter())[None] += 1
    misses = []
    for (stage, what), stems in found.items():
        named = ", ".join(f"`{stem}` {count}" for stem, count in sorted(stems.items()) if stem)
        misses.append(f"{stage_label(stage)}: {sum(stems.values())} {what}"
                      + (f" (as {named})" if named else ""))
    return misses


def parse_buffer_report(path):
    """Usable buffers by footprint, the buffer list kept and the hold cell, from report_buffers."""
    lines = read_lines(path)
    check_errors(path, lines)
    usable, footprints, kept, chosen = None, {}, [], []
    section = None
    for line in lines:
        if m := re.match(r"There are (\d+) buffers that are not marked as dont-use", line):
            usable = int(m.group(1))
        elif re.match(r"There are \d+ cell footprint types:", line):
            section = "footprints"
        elif line.startswith("Filtered Buffer Report:"):
            section = "kept"
        elif m := re.match(r"(\S+) is the buffer chosen for hold fixing$", line):
            chosen.append(m.group(1))
            section = None
        elif section == "footprints" and (m := re.match(r"\s+(\S+?)\s*:\s*(\d+) \[", line)):
            footprints[m.group(1)] = int(m.group(2))
        elif section == "footprints" and not line.strip():
            section = None
        elif section == "kept" and (m := re.match(r"(\S+)\s+\d+(?:\.\d+)?\s+\S+\s+\S+\s+\d+"
                                                  r"\s+(\S+)", line)):
            kept.append((m.group(1), m.group(2)))
    if usable is None or not footprints or not kept or len(chosen) != 1:
        raise StudyError(f"{path}: no full buffer report (usable count, footprints, filtered "
                         "list and hold choice)")
    if sum(footprints.values()) != usable:
        raise StudyError(f"{path}: footprint counts do not add up to {usable} buffers")
    return usable, footprints, kept, chosen[0]


def parse_metric_slacks(folder):
    """Worst hold and setup slack in ps after CTS and after global route, from ORFS's metrics."""
    unit = None
    floorplan_log = folder / ORFS_LOGS / "2_1_floorplan.log"
    for line in read_lines(floorplan_log):
        if m := re.fullmatch(r"\s*time 1(ns|ps)\s*", line):
            unit = {"ns": 1000.0, "ps": 1.0}[m.group(1)]
    if unit is None:
        raise StudyError(f"{floorplan_log}: no time unit from report_units")
    slacks = {}
    for stage, (prefix, _) in SLACK_STAGES.items():
        path = folder / ORFS_LOGS / f"{stage}.json"
        try:
            metrics = json.loads("\n".join(read_lines(path)))
        except json.JSONDecodeError as error:
            raise StudyError(f"{path}: not JSON: {error.msg}") from None
        for check in ("hold", "setup"):
            key = f"{prefix}__timing__{check}__ws"
            if key not in metrics:
                raise StudyError(f"{path}: no {key}")
            slacks[(stage, check)] = number(str(metrics[key]), f"{path}: {key}") * unit
    return slacks


def parse_repair_commands(folder):
    """The repair commands ORFS logged in each stage, in order."""
    commands = []
    for stage in USER_STAGES:
        # The snapshot before CTS's timing repair is written within the CTS log
        if stage == "4_1_pre_repair_hold_setup":
            continue
        path = folder / ORFS_LOGS / f"{stage}.log"
        lines = read_lines(path)
        check_errors(path, lines)
        for line in lines:
            if m := re.match(r"(repair_design|repair_timing)\b(.*)$", line):
                commands.append((stage, m.group(1), m.group(2).split()))
    return commands


@dataclass
class UserRun:
    name: str
    withheld: list
    changes: list
    buffers: tuple
    slacks: dict
    commands: list
    sizes: dict


def load_user_run(work, name):
    folder = Path(work) / name
    rows = split_lines(folder / "settings.txt", 2)
    settings = {fields[0]: fields[1] for _, fields in rows}
    if "withheld" not in settings:
        raise StudyError(f"{folder / 'settings.txt'}: no withheld line")
    withheld = [] if settings["withheld"] == "none" else settings["withheld"].split(",")
    states = read_listings([(stage, folder / "stages" / f"{stage}.txt") for stage in USER_STAGES])
    return UserRun(name, withheld, stage_changes(states),
                   parse_buffer_report(folder / "buffers.log"), parse_metric_slacks(folder),
                   parse_repair_commands(folder), stage_sizes(states))


# REPORT SECTIONS

def section_design(study):
    lanes = design_setting("holdpipe.v", r"parameter LANES\s*=\s*(\d+)", "LANES")
    stages = int(design_setting("holdpipe.v", r"parameter STAGES\s*=\s*(\d+)", "STAGES"))
    period = design_setting("holdpipe.sdc", r"set clock_period ([\d.]+)", "clock period")
    uncertainty = design_setting("holdpipe.sdc", r"set_clock_uncertainty -hold ([\d.]+)",
                                 "hold uncertainty")
    placed = by_master(study.runs["kit"].instances["placed"])
    return [
        "# Hold repair in OpenROAD with finedelay cells", "",
        "## Design", "",
        "We ask how OpenROAD's `repair_timing -hold` uses finedelay's delay cells beside the "
        "kit's cells, and how much area it spends. The block `holdpipe` "
        f"(`study/hold_repair/holdpipe.v`) has {lanes} lanes of {stages + 1} kit flip-flops. "
        "Odd stages take Q straight to D. Even stages pass it through one `sg13g2_xor2_1` "
        "that also reads the next lane. One more flip-flop, `fanout_source`, drives the D "
        "pins of 8 flip-flops `fanout_sink[0..7]`.", "",
        "ORFS (platform ihp-sg13g2, make target `place`) takes the block through synthesis, "
        "floorplan and placement and writes `3_place.odb` once. The placed database holds "
        f"{format_masters(placed)}. Up to placement ORFS repairs setup only "
        "(`repair_timing -setup` in the floorplan stage) and runs `repair_design`. It "
        "repairs hold in its CTS and global-route stages, which only the user-like runs "
        "below reach.", "",
        f"The clock has a period of {period} ns and stays ideal. A hold uncertainty of "
        f"{uncertainty} ns in the SDC makes the hold need. Hold is judged at the typical "
        "corner only, the one Liberty corner the platform reads.", "",
    ]


def section_views(study):
    out = ["## Views read", "",
           "`make hold-repair` copies the views into `build/hold_repair/views/` when it starts, "
           "so every run reads the same files, and writes the offered copy of our Liberty there "
           "(see Runs). The kit's LEF comes with the placed database.", "",
           "| view | file | first line | sha256, first 12 |", "|---|---|---|---|"]
    for view in study.views:
        shown = view.copy if view.kind == "offered_lib" else view.original
        out.append(f"| {VIEW_NAMES[view.kind]} | `{shown}` | `{view.first_line}` | "
                   f"`{view.digest}` |")
    out.append("")
    out.append("No run reads a GDS of our cells. The user-like runs name them, but ORFS "
               "streams out a layout only in its final stage, which they do not reach. The "
               "table holds each finedelay cell's size from the two views.")
    out += ["", "| cell | LEF size, um | LEF area, um^2 | Liberty area, um^2 |",
            "|---|---|---|---|"]
    areas = liberty_areas(study.our_library, study.our_cells)
    differ = []
    for cell in sorted(set(study.lef_sizes) | set(areas)):
        size = study.lef_sizes.get(cell)
        lef_area = size[0] * size[1] if size else None
        out.append(f"| `{cell}` | {f'{size[0]:.3f} x {size[1]:.3f}' if size else 'no LEF'} | "
                   f"{fmt(lef_area, 2) if size else 'no LEF'} | "
                   f"{fmt(areas[cell], 2) if cell in areas else 'no Liberty'} |")
        if size and cell in areas and abs(lef_area - areas[cell]) > 0.005:
            differ.append(cell)
    out.append("")
    notes = []
    no_lef = [cell for cell in study.our_cells if cell not in study.lef_sizes]
    if no_lef:
        notes.append(f"OpenROAD marks {cells_list(no_lef)} dont-use (ORD-2056), because no "
                     "LEF gives its master.")
    no_liberty = [cell for cell in study.lef_sizes if cell not in study.our_cells]
    if no_liberty:
        notes.append(f"No Liberty times {cells_list(no_liberty)}, so the repair cannot use it.")
    if differ:
        notes.append(f"The LEF and the Liberty of {cells_list(differ)} disagree on the area, so "
                     "they describe different drawings. OpenROAD ranks the cells by the "
                     "Liberty area and places them by the LEF size, and the areas in this "
                     "report are LEF sizes.")
    return out + ([" ".join(notes), ""] if notes else [])


def section_need(study):
    out = ["## Hold need before repair", "",
           f"{len(study.need)} register inputs have a hold need, that is a negative hold slack "
           "in the placed database (read in run **kit**). The inputs fed from ports and the "
           "reset pins are false paths.", "",
           "| path | endpoints | least need, ps | greatest need, ps |", "|---|---|---|---|"]
    groups = {}
    for pin, value in study.need.items():
        groups.setdefault(endpoint_group(pin), []).append(value)
    for group in GROUPS:
        values = groups.get(group, [])
        if values:
            out.append(f"| {GROUPS[group]} | {len(values)} | {fmt(min(values))} | "
                       f"{fmt(max(values))} |")
    out += ["", "| need, ps | endpoints |", "|---|---|"]
    for low, count in histogram(study.need.values()):
        out.append(f"| {low} to {low + BIN_PS} | {count} |")
    out.append("")
    stray = outside_need(study.need.values())
    if stray:
        out.append(f"{len(stray)} endpoints lie outside the intended {fmt(NEED_LOW_PS)} to "
                   f"{fmt(NEED_HIGH_PS)} ps.")
    else:
        out.append(f"Every need lies within the intended {fmt(NEED_LOW_PS)} to "
                   f"{fmt(NEED_HIGH_PS)} ps.")
    return out + [""]


def offer_changes_text(changes):
    """The offered copy's changes in one sentence."""
    cleared = [cell for cell, shipped, offered in changes
               if shipped.dont_use and not offered.dont_use]
    moved = [f"`{cell}` footprint {offered.footprint} in place of {shipped.footprint or 'none'}"
             for cell, shipped, offered in changes if shipped.footprint != offered.footprint]
    parts = ([f"clears the dont_use of {cells_list(cleared)}"] if cleared else []) \
        + ([f"gives {', '.join(moved)}"] if moved else [])
    return "The copy " + " and ".join(parts) + "."


def section_runs(study):
    changes = offer_changes_text(study.offered_changes())
    moved = [cell for cell, _, _ in study.offered_changes()]
    return [
        "## Runs", "",
        "Each run is one OpenROAD process running `study/hold_repair/repair.tcl` on the "
        "placed database, because one process cannot load a second database (ORD-0047).", "",
        "- Run **kit** reads the kit's Liberty only (log `build/hold_repair/kit/repair.log`).",
        "- Run **finedelay** reads the kit's Liberty, finedelay's LEF and finedelay's Liberty "
        "as shipped (log `build/hold_repair/finedelay/repair.log`).",
        "- Run **offered** reads the same views as run **finedelay**, except that our Liberty "
        "is a copy in which every X = A cell is open to hold repair, with no dont_use and "
        f"with a delay-cell footprint (log `build/hold_repair/offered/repair.log`). {changes} "
        "`report.py --offer` writes the copy under "
        "`build/hold_repair/views/`, and it is never committed. This is the run that shows "
        f"why the shipped library keeps {cells_list(moved)} from the tools.",
        "",
        "Every run gives the same commands in this order.", "",
        "1. `repair_timing -hold -setup_margin 0 -hold_margin 0 -max_buffer_percent 100 "
        "-match_cell_footprint -verbose`, and no setup repair. The default buffer cap would "
        "stop the repair at 100 buffers in this block.",
        "2. `detailed_placement`. We call this state *after hold repair*.",
        "3. `repair_design -match_cell_footprint`, the resizing step that ORFS runs after "
        "global routing, then `detailed_placement` and `check_placement`. We call this state "
        "*after resizing*.", "",
        "We count insertions from OpenROAD's debug messages. At level 3, `RSZ repair_hold` "
        "prints one `insert` line for each buffer tried, and `RSZ journal` prints one "
        "`journal restore` for each buffer undone. A buffer is kept when its instance is in "
        "the database after the repair, and tried equals kept plus undone in every run. We "
        "do not use RSZ-0032 (Inserted N hold buffers), because OpenROAD resets that count "
        "to zero at every undo.", "",
    ]


def section_results(study):
    rows = {}
    for name, run in study.runs.items():
        kept = run.kept()
        tried = len(run.log.tried)
        if tried != len(kept) + run.log.undone:
            raise StudyError(f"run {name}: {tried} tried is not {len(kept)} kept plus "
                             f"{run.log.undone} undone")
        counts = by_master(kept)
        rows[name] = [
            f"`{run.log.chosen}`",
            format_masters(counts),
            fmt(run.inserted_area(), 1),
            str(tried), str(len(kept)), str(run.log.undone),
            str(len(run.failing())),
            fmt(run.summary.value("repaired_worst_hold_ps")),
            fmt(run.summary.value("repaired_worst_setup_ps")),
            str(study.violations) if name == ROUTED_RUN else "not routed",
        ]
    labels = ["hold buffer OpenROAD chose", "cells inserted, by master",
              "area of the inserted cells, um^2", "insertions tried", "insertions kept",
              "insertions undone", "endpoints still failing hold", "worst hold slack, ps",
              "worst setup slack, ps", "detailed-router violations"]
    out = ["## Results", "",
           "The figures are after hold repair in each run. Areas are LEF sizes, and the router "
           f"count comes from the routing of run **{ROUTED_RUN}**.", "",
           "| | " + " | ".join(f"{RUN_LABELS[name]} (**{name}**)" for name in RUNS) + " |",
           "|---|" + "---|" * len(RUNS)]
    for index, label in enumerate(labels):
        out.append(f"| {label} | " + " | ".join(rows[name][index] for name in RUNS) + " |")
    out.append("")

    # Against the kit alone
    kit = study.runs["kit"]
    verdicts = []
    for name in RUNS[1:]:
        run = study.runs[name]
        ratio = run.inserted_area() / kit.inserted_area()
        extra = set(run.failing()) - set(kit.failing())
        tail = (" and leaves endpoints failing that run **kit** repairs" if extra
                else " and leaves no endpoint failing that run **kit** repairs")
        verdicts.append(f"Run **{name}** spends {fmt(ratio, 2)} times the area of run "
                        f"**kit**{tail}.")
    out += [" ".join(verdicts), ""]

    # By path group
    out += ["Endpoints still failing hold after repair, by path.", "",
            "| path | endpoints with a need | "
            + " | ".join(f"failing after run {name}" for name in RUNS) + " |",
            "|---|---|" + "---|" * len(RUNS)]
    for group in GROUPS:
        pins = [pin for pin in study.need if endpoint_group(pin) == group]
        if not pins:
            continue
        failing = [sum(1 for pin in pins if study.runs[name].slacks["repaired"][pin][0] < 0)
                   for name in RUNS]
        out.append(f"| {GROUPS[group]} | {len(pins)} | "
                   + " | ".join(str(count) for count in failing) + " |")
    out.append("")

    # Pins per inserted cell
    for name, run in study.runs.items():
        missing = [instance for instance in run.kept() if instance not in run.buffers["repaired"]]
        if missing:
            raise StudyError(f"run {name}: inserted cell {missing[0]} has no load count")
    loads = {name: Counter(run.buffers["repaired"][instance] for instance in run.kept())
             for name, run in study.runs.items()}
    out += ["OpenROAD puts one cell before the failing loads of a driver. A Q pin of an odd "
            "stage drives two XOR inputs, so one cell can serve two endpoints, and the fanout "
            "source's cell serves eight. The table counts the inserted cells by the pins they "
            "drive.", "",
            "| pins driven | " + " | ".join(f"cells in run {name}" for name in RUNS) + " |",
            "|---|" + "---|" * len(RUNS)]
    for count in sorted(set().union(*loads.values())):
        out.append(f"| {count} | " + " | ".join(str(loads[name][count]) for name in RUNS)
                   + " |")
    out.append("")
    for name, run in study.runs.items():
        if run.log.warnings:
            out.append(f"Run **{name}** warned {cells_list(run.log.warnings)}.")
            out.append("")
    return out


def section_choice(study):
    kit_run = study.runs["kit"]
    out = ["## Why OpenROAD chose its cell", "",
           "Once the library has any delay-cell footprint (one holding DEL, DLY or dlygate), "
           "OpenROAD keeps to those cells. It ranks them by the least delay into the cell's "
           "own input capacitance per area, takes the smallest cell within 5 % of the best, "
           "and inserts that one cell everywhere. We recomputed the ranking from the Liberty "
           "tables at the target input transitions that each run printed.", "",
           "| run | target transition rise, ps | target transition fall, ps |", "|---|---|---|"]
    for name, run in study.runs.items():
        out.append(f"| {name} | {fmt(run.summary.value('target_slew_rise_ps'), 1)} | "
                   f"{fmt(run.summary.value('target_slew_fall_ps'), 1)} |")
    out.append("")

    # Ranking in each finedelay run
    ranked = {}
    for name in RUNS[1:]:
        run = study.runs[name]
        cells = run_candidates(study, name)
        ranked[name] = cells
        pick = pick_hold_buffer(list(cells.values()))
        left_out = [cell for cell in study.our_cells if cell not in cells]
        out += [f"Run **{name}** listed {len(cells)} candidates.", "",
                "| cell | footprint | area, um^2 | C_A, fF | delay into C_A, rise / fall, ps "
                "| ps per um^2 | chosen by OpenROAD |", "|---|---|---|---|---|---|---|"]
        for cell in sorted(cells.values(), key=lambda c: -c.figure):
            mark = "yes" if cell.name == run.log.chosen else ""
            out.append(f"| `{cell.name}` | {cell.footprint} | {fmt(cell.area, 2)} | "
                       f"{fmt(cell.input_ff, 2)} | {fmt(cell.delay_ps['rise'])} / "
                       f"{fmt(cell.delay_ps['fall'])} | {fmt(cell.figure, 1)} | {mark} |")
        out.append("")
        if pick.name == run.log.chosen:
            note = f"Our recomputed ranking also picks `{pick.name}`."
        else:
            note = (f"Our recomputed ranking picks `{pick.name}` where OpenROAD chose "
                    f"`{run.log.chosen}`, so these figures miss part of its calculation.")
        if left_out:
            note += " " + withheld_text(offers_of(study.library_of(name), left_out))
        out += [note, ""]

    # Slew probe
    probe_cells = sorted({probe.cell for probe in study.probes})
    out += ["OpenROAD undoes an insertion when the driver's slew grows by more than "
            f"{SLEW_LIMIT} times, or when the worst setup slack falls below the setup margin. "
            "To see the slew test at work, `study/hold_repair/slew_probe.tcl` takes the placed "
            "block and puts each chosen cell, and each finedelay cell that was a candidate, on "
            "every Q pin that drives a load failing hold, one at a time, where the repair would "
            "put it. It reads the Q pin's slew before and after, and the factor is their ratio "
            "(log `build/hold_repair/probe/probe.log`).", "",
            "| path | Q pins | " + " | ".join(
                f"`{cell}` factor, least to greatest | Q pins above {SLEW_LIMIT}"
                for cell in probe_cells) + " |",
            "|---|---|" + "---|---|" * len(probe_cells)]
    for group in GROUPS:
        row = f"| {GROUPS[group]} |"
        for index, cell in enumerate(probe_cells):
            factors = [probe.factor for probe in study.probes
                       if probe.group == group and probe.cell == cell]
            if not factors:
                raise StudyError(f"slew probe: no figure for {cell} on path {group}")
            if index == 0:
                row += f" {len(factors)} |"
            above = sum(1 for factor in factors if factor > SLEW_LIMIT)
            row += f" {fmt(min(factors), 2)} to {fmt(max(factors), 2)} | {above} |"
        out.append(row)
    out.append("")

    # Undone insertions and endpoints left failing
    d_pin = pin_capacitance_ff(study.kit_library, "sg13g2_dfrbpq_1", "D")
    for name in RUNS[1:]:
        run = study.runs[name]
        if run.log.chosen not in study.our_cells:
            out += [f"In run **{name}** OpenROAD picked no finedelay cell, because a kit cell "
                    "ranks first, and it never falls back to a second cell.", ""]
            continue
        out += explain_undone(study, name, ranked[name][run.log.chosen], d_pin)
    for name in RUNS[1:]:
        chosen = study.runs[name].log.chosen
        if chosen in study.our_cells and ranked[name][chosen].input_ff > CA_BOUND_FF:
            out += [f"The C_A of `{chosen}` is above the {fmt(CA_BOUND_FF, 1)} fF that "
                    "\"finedelay — architecture\", §11 (Input capacitance and energy) sets for "
                    "every cell OpenROAD may insert.", ""]
    return out


def withheld_text(offers):
    """Why cells took no part in hold repair, in one or two sentences."""
    dont_use = [cell for cell, offer in offers.items() if offer.dont_use]
    text = []
    if dont_use:
        text.append(f"{cells_list(dont_use)} took no part, being dont_use.")
    for cell, offer in offers.items():
        if not offer.dont_use:
            text.append(f"`{cell}` took no part, since its footprint "
                        f"{offer.footprint or 'none'} names no delay cell.")
    return " ".join(text)


def run_candidates(study, name):
    """Hold-buffer candidates of a run with their figures at the run's target transitions."""
    run = study.runs[name]
    slew = {edge: run.summary.value(f"target_slew_{edge}_ps") for edge in ("rise", "fall")}
    ours = [cell for cell in run.log.candidates if cell in study.our_cells]
    kit = [cell for cell in run.log.candidates if cell not in study.our_cells]
    cells = delay_cells(study.kit_library, kit, slew) if kit else {}
    if ours:
        cells.update(delay_cells(study.library_of(name), ours, slew))
    if run.log.chosen not in cells:
        raise StudyError(f"run {name}: chosen cell {run.log.chosen} is no listed candidate")
    return cells


def explain_undone(study, name, chosen, d_pin):
    run = study.runs[name]
    kept, tried = len(run.kept()), len(run.log.tried)
    failing = set(run.failing())
    if kept == tried and not failing:
        return [f"In run **{name}** OpenROAD kept every insertion of `{chosen.name}` and "
                "left no endpoint failing.", ""]
    if kept == tried:
        return [f"In run **{name}** OpenROAD kept every insertion of `{chosen.name}` and "
                "still left endpoints failing, so the slew test undid nothing there.", ""]

    # Where the undos fell
    drivers = run.log.undone_drivers
    repeats = sorted(set(drivers.values()))
    times = ("twice" if repeats == [2] else "once" if repeats == [1]
             else f"{repeats[0]} times" if len(repeats) == 1
             else f"{repeats[0]} to {repeats[-1]} times")
    fanouts = sorted({run.log.fanouts[driver] for driver in drivers})
    drives = ("has one failing load" if fanouts == [1]
              else f"has {fanouts[0]} to {fanouts[-1]} failing loads")
    loads = {probe.driver: set(probe.loads) for probe in study.probes
             if probe.cell == chosen.name}
    undone_loads = set().union(*(loads.get(driver, set()) for driver in drivers))
    out = [f"In run **{name}** every undone insertion of `{chosen.name}` falls on one of "
           f"{len(drivers)} Q pins, each undone {times}, and each of these Q pins {drives}."]
    if undone_loads == failing:
        out.append("Their loads are exactly the endpoints still failing.")
    else:
        out.append(f"Their loads hold {len(undone_loads & failing)} of the {len(failing)} "
                   "endpoints still failing.")
    earlier = [other for other in RUNS[1:RUNS.index(name)]
               if set(study.runs[other].log.undone_drivers) == set(drivers)]
    if earlier:
        out.append(f"They are the same Q pins as in run **{earlier[0]}**.")
    if run.summary.value("repaired_worst_setup_ps") > 0:
        out.append("The worst setup slack stayed above the margin of 0, so every undo was the "
                   "slew test.")
    else:
        out.append("The worst setup slack fell below the margin of 0, so the setup test may "
                   "have undone some of them.")
    out.append(f"The cell puts {fmt(chosen.input_ff, 2)} fF on the driver in place "
               f"of the pins it takes over, where a flip-flop D pin has {fmt(d_pin, 2)} fF.")

    # Probe factors on those Q pins
    kit_cell = study.runs["kit"].log.chosen
    kit_ff = pin_capacitance_ff(study.kit_library, kit_cell, "A")
    ours = [probe.factor for probe in study.probes
            if probe.cell == chosen.name and probe.driver in drivers]
    repaired = [probe.factor for probe in study.probes
                if probe.cell == chosen.name and probe.driver not in drivers
                and set(probe.loads) & set(study.need)]
    kit = [probe.factor for probe in study.probes
           if probe.cell == kit_cell and probe.driver in drivers]
    if len(ours) != len(drivers):
        out.append(f"The probe read {len(ours)} of these {len(drivers)} Q pins.")
    if ours and repaired:
        out.append(f"With `{chosen.name}` the probe reads factors from {fmt(min(ours), 3)} to "
                   f"{fmt(max(ours), 3)} on these Q pins, and from {fmt(min(repaired), 3)} to "
                   f"{fmt(max(repaired), 3)} on the Q pins whose insertions were kept.")
        if kit:
            out.append(f"With `{kit_cell}` ({fmt(kit_ff, 2)} fF), which run **kit** kept "
                       f"everywhere, the same Q pins read from {fmt(min(kit), 3)} to "
                       f"{fmt(max(kit), 3)}.")
        if max(repaired) <= SLEW_LIMIT < min(ours):
            out.append("The slew test alone decides which endpoints stay failing.")
        else:
            out.append("The two ranges of our cell overlap near the limit, so the probe, "
                       "which places the cell at the cells' centres rather than at the pins, "
                       "does not tell the outcome of every Q pin there.")
    return [" ".join(out), ""]


def section_footprints(study):
    shipped = offers_of(study.our_library, study.our_cells)
    offered = offers_of(study.offered_library, study.our_cells)
    kit = footprints_of(study.kit_library, None)
    out = ["## Footprints and dont_use", "",
           "| cell | footprint as shipped | names a delay cell | dont_use as shipped | kit cells "
           "with that footprint | footprint in run offered | dont_use in run offered |",
           "|---|---|---|---|---|---|---|"]
    for cell in study.our_cells:
        sharing = sorted(name for name, footprint in kit.items()
                         if footprint == shipped[cell].footprint)
        out.append(f"| `{cell}` | {shipped[cell].footprint or 'none'} | "
                   f"{'yes' if is_delay_footprint(shipped[cell].footprint) else 'no'} | "
                   f"{'yes' if shipped[cell].dont_use else 'no'} | {cells_list(sharing)} | "
                   f"{offered[cell].footprint or 'none'} | "
                   f"{'yes' if offered[cell].dont_use else 'no'} |")
    out.append("")

    # What the runs decide
    kit_run, shipped_run, offered_run = (study.runs[name] for name in RUNS)
    open_cells = [cell for cell in study.our_cells if shipped[cell].open]
    withheld = [cell for cell, _, _ in study.offered_changes()]
    text = [f"As shipped, {cells_list(open_cells) if open_cells else 'none of our cells'} "
            f"{'is' if len(open_cells) == 1 else 'are'} open to OpenROAD's hold repair, with a "
            "delay-cell footprint and no dont_use."]
    more_area = offered_run.inserted_area() > shipped_run.inserted_area()
    more_failing = len(offered_run.failing()) > len(shipped_run.failing())
    no_fewer_failing = len(offered_run.failing()) >= len(shipped_run.failing())
    if offered_run.log.chosen in withheld and more_area and no_fewer_failing:
        text.append(f"Run **offered** shows why {cells_list(withheld)} "
                    f"{'is' if len(withheld) == 1 else 'are'} withheld. Offered, "
                    f"`{offered_run.log.chosen}` ranks first and goes in at every endpoint with "
                    "far more delay than any endpoint needs, and the repair spends more area "
                    "than in run **finedelay** and leaves "
                    + ("more endpoints failing." if more_failing
                       else "no fewer endpoints failing."))
        backed = f"The figures back withholding {cells_list(withheld)}."
    elif offered_run.log.chosen in withheld:
        text.append(f"Run **offered** chose `{offered_run.log.chosen}`, and the repair spends "
                    "less area or leaves fewer endpoints failing than in run **finedelay**.")
        backed = f"The figures do not back withholding {cells_list(withheld)}."
    else:
        text.append(f"Run **offered** chose `{offered_run.log.chosen}` as run **finedelay** "
                    f"did, so offering {cells_list(withheld)} changes nothing in this block.")
        backed = f"The figures neither back nor refute withholding {cells_list(withheld)}."
    text.append(backed)
    chosen = shipped_run.log.chosen
    if chosen in study.our_cells:
        cheaper = shipped_run.inserted_area() < kit_run.inserted_area()
        if set(shipped_run.failing()) - set(kit_run.failing()):
            text.append(f"They do not settle `{chosen}`. Run **finedelay** chose it and spends "
                        f"{'less' if cheaper else 'more'} area than run **kit**, but leaves "
                        "endpoints failing that run **kit** repairs, through the slew test "
                        "above, and OpenROAD does not fall back to the kit's cell there.")
        else:
            text.append(f"Run **finedelay** chose `{chosen}` and spends "
                        f"{'less' if cheaper else 'more'} area than run **kit** with no "
                        f"endpoint left failing that run **kit** repairs, which backs its "
                        "delay-cell footprint.")
    out += [" ".join(text), ""]

    # Swaps under -match_cell_footprint
    kit_delay = sorted({footprint for footprint in kit.values() if is_delay_footprint(footprint)})
    ours = {cell: offer.footprint for cell, offer in shipped.items()}
    shared = [cell for cell in study.our_cells if ours[cell] and ours[cell] in kit.values()]
    ours_shared = len(set(ours.values())) < len(ours)
    text = ("A resize with `-match_cell_footprint` may swap a cell only for one of the same "
            f"footprint. The kit's delay cells carry {', '.join(kit_delay)}. ")
    if shared:
        text += (f"{cells_list(shared)} shares a footprint with a kit cell, so with the shipped "
                 "footprints such a resize could put a kit cell in place of ours.")
    else:
        text += ("No kit cell carries one of our footprints"
                 + (" and no two of our cells share one" if not ours_shared else "")
                 + ", so with the shipped footprints such a resize cannot put a kit cell in "
                 "place of ours" + (" or swap our cells for each other." if not ours_shared
                                    else "."))
    return out + [text, ""]


def section_fanout(study):
    run = study.runs[ROUTED_RUN]
    out = ["## Fanout case", "",
           "We count the cells between `fanout_source` and its 8 sinks, and the finedelay "
           f"cells in the whole block, in each state of run **{ROUTED_RUN}**.", "",
           "| state | cells between source and sinks | finedelay cells in the block |",
           "|---|---|---|"]
    for state in STATES:
        between = {name: master for links in run.fanout[state].values() for name, master in links}
        ours = sum(1 for master in run.instances[state].values() if master in study.our_cells)
        out.append(f"| {STATE_NAMES[state]} | {format_masters(by_master(between))} | {ours} |")
    out.append("")
    kept = run.kept()
    in_repair = [name for name, master in kept.items() if master != run.log.chosen]
    resized = [name for name, master in kept.items()
               if run.instances["resized"].get(name) != master]
    if run.log.chosen not in study.our_cells or not kept:
        out.append(f"Run **{ROUTED_RUN}** kept no finedelay cell, so this case cannot show "
                   "whether our cell survives resizing.")
    elif not in_repair and not resized:
        out.append(f"No finedelay cell was resized away. Every kept insertion is still "
                   f"`{run.log.chosen}` after the repair's own resizing and after "
                   "`repair_design`.")
    else:
        out.append(f"Finedelay cells were resized away, {len(in_repair)} within the hold "
                   f"repair and {len(resized)} by `repair_design` or removed.")
    return out + [""]


def section_routing(study):
    route = study.route
    metal1, metal2 = route.tracks.get("Metal1"), route.tracks.get("Metal2")
    if not metal1 or not metal2:
        raise StudyError(f"{route.path}: no Metal1 or Metal2 track grid")
    routed = "was fully routed" if route.value("routed") == 1 else "was not fully routed"
    out = ["## Routing of run finedelay", "",
           "`study/hold_repair/route.tcl` reads the database of run **finedelay** after "
           "resizing and runs `pin_access`, `global_route` and `detailed_route` with a fixed "
           f"seed (log `build/hold_repair/route/route.log`). The block {routed}, and the "
           f"detailed router ended with {study.violations} violations.", ""]
    if study.router_warnings:
        out += ["Router warnings by message are " + ", ".join(
            f"{code} ({count})" for code, count in sorted(study.router_warnings.items())) + ".",
            ""]
    out += [f"ORFS's tracks put Metal2 at x = {metal2[0]} + {metal2[1]} k um and Metal1 at "
            f"y = {metal1[0]} + {metal1[1]} k um. Our pins follow the kit's tech LEF instead, "
            "with Metal1 at a pitch of 0.42 um in y and Metal2 at 0.48 um in x, so whether a "
            "Metal2 track crosses a pin depends on where the cell is placed. The table counts "
            "the Via1 cuts that the router put inside the pins of our cells.", "",
            "| pin | pins | pins crossed by a Metal2 track | pins with a Via1 | Via1 on a "
            "Metal2 track | Via1 between Metal2 tracks | of those, in a pin that a track "
            "crosses | Via1 on a Metal1 track |", "|---|---|---|---|---|---|---|---|"]
    crossed = {pin for pin, (_, low, high) in route.pins.items()
               if track_within(low, high, *metal2)}
    for pin_name in sorted({pin.split("/")[-1] for pin in route.pins}):
        pins = {pin: figures for pin, figures in route.pins.items()
                if pin.endswith("/" + pin_name)}
        landed = [landing for landing in route.landings if landing.pin in pins]
        off = [landing for landing in landed if not on_grid(landing.x, *metal2)]
        off_crossed = sum(1 for landing in off if landing.pin in crossed)
        on_y = sum(1 for landing in landed if on_grid(landing.y, *metal1))
        reached = sum(1 for count, _, _ in pins.values() if count > 0)
        out.append(f"| {pin_name} | {len(pins)} | {sum(1 for pin in pins if pin in crossed)} | "
                   f"{reached} | {len(landed) - len(off)} | {len(off)} | {off_crossed} | {on_y} |")
    out.append("")
    if not route.pins:
        out.append("The routed block holds no finedelay cell, so pin access to our cells was "
                   "not tried.")
    elif all(count > 0 for count, _, _ in route.pins.values()):
        out.append("Pin access worked on every pin of our cells, each reached by a Via1 inside "
                   "it. Where the Via1 sits between Metal2 tracks, the router steps off the "
                   "track grid to reach the pin.")
    else:
        unreached = sorted(pin for pin, (count, _, _) in route.pins.items() if count == 0)
        out.append(f"{len(unreached)} pins of our cells have no Via1 inside them, "
                   f"`{unreached[0]}` first. Such a pin may still be reached on Metal1 alone.")
    return out + [""]


def section_user_runs(study):
    first, second = (study.users[name] for name in USER_RUNS)
    added = [cell for cell in second.withheld if cell not in first.withheld]
    if first.withheld or not added:
        raise StudyError(f"run {USER_RUNS[1]} withholds no kit cell beyond run {USER_RUNS[0]}")
    out = ["## User-like runs", "",
           f"Runs **{first.name}** and **{second.name}** take the block as a user of the "
           "library would. ORFS runs `study/hold_repair/user.mk` from synthesis to global "
           "routing (make target `grt`), with our views added through `ADDITIONAL_LEFS`, "
           "`ADDITIONAL_TYP_LIBS` and `ADDITIONAL_GDS`. The LEF and Liberty are the snapshot "
           "under `build/hold_repair/views/` and the GDS comes from `build/gds/`. The ports "
           "are buffered, the SDC keeps its hold uncertainty, and clock-tree synthesis and "
           "global routing run with the repairs ORFS gives them. Each run has its own "
           "`WORK_HOME`, `build/hold_repair/RUN/orfs`. Run "
           f"**{second.name}** differs only in `DONT_USE_CELLS`, which also names "
           f"{cells_list(added)}.", ""]

    # Departures from plain ORFS
    blocks, hold = first.sizes["4_1_pre_repair_hold_setup"][0], first.sizes["4_1_cts"][1]
    out += ["Two settings depart from a plain ORFS run.", "",
            "- `CTS_SNAPSHOTS = 1` writes the block between clock-tree synthesis and its "
            "timing repair, so that the cells of each can be told apart.",
            "- `study/hold_repair/buffer_cap.tcl`, hooked before CTS and before global "
            "routing, adds `-max_buffer_percent 100` to ORFS's timing repair. In run "
            f"**{first.name}** the hold repair after CTS inserted {hold} cells into a block of "
            f"{blocks} instances. OpenROAD's default cap is 20 % of the instance count, and at "
            "the cap it stops the stage with RSZ-0060.", ""]

    # Buffer lists
    out += ["`study/hold_repair/buffer_list.tcl` reads each run's placed block with the "
            "run's Liberty files and `DONT_USE_CELLS` and prints OpenROAD's `report_buffers "
            "-filtered`. OpenROAD keeps the footprint held by more than half of the usable "
            "buffers, and every buffer when no footprint has that share. Port buffering and "
            "`repair_design` take their buffers from the list it keeps.", "",
            "| run | kit cells dont_use beyond the platform's | usable buffers by footprint | "
            "buffer list kept | hold cell chosen |", "|---|---|---|---|---|"]
    for run in (first, second):
        usable, footprints, kept, chosen = run.buffers
        shares = ", ".join(f"{footprint} {count}" for footprint, count in
                           sorted(footprints.items(), key=lambda item: (-item[1], item[0])))
        out.append(f"| {run.name} | {cells_list(run.withheld)} | {shares} (of {usable}) | "
                   f"{cells_list([cell for cell, _ in kept])} | `{chosen}` |")
    out.append("")

    # Repair commands
    commands = {run.name: [(stage, command, "-match_cell_footprint" in flags)
                           for stage, command, flags in run.commands] for run in (first, second)}
    if not commands[first.name]:
        raise StudyError(f"run {first.name}: no repair command in the ORFS logs")
    unmatched = sorted({stage for stage, _, matched in commands[first.name] if not matched},
                       key=list(USER_STAGES).index)
    out += ["ORFS logs these repair commands. "
            + (f"The repairs of {' and '.join(f'`{stage}`' for stage in unmatched)} run "
               "without `-match_cell_footprint`, so they may swap a cell for one of another "
               "footprint."
               if unmatched else "Every one runs with `-match_cell_footprint`."), "",
            "| step | command | with `-match_cell_footprint` |", "|---|---|---|"]
    for stage, command, matched in commands[first.name]:
        out.append(f"| {stage_label(stage)} | `{command}` | {'yes' if matched else 'no'} |")
    out.append("")
    if commands[second.name] != commands[first.name]:
        out += [f"Run **{second.name}** logged other repair commands than run "
                f"**{first.name}**.", ""]

    # Finedelay cells by step
    out += ["The tables below list every finedelay cell that a step inserted, swapped or "
            "removed. `study/hold_repair/list_instances.tcl` lists the instances of each "
            "database that ORFS wrote, and we compare each list with the one before. Hold "
            "repair names the cells it inserts `hold` and a number, and the other steps use "
            "other names.", ""]
    for run in (first, second):
        out += [f"### Finedelay cells in run {run.name}", ""]
        rows = {}
        for change in run.changes:
            rows.setdefault((change.stage, change.master), []).append(change)
        if not rows:
            out += ["No step inserted, swapped or removed a finedelay cell.", ""]
            continue
        out += ["| step | master | inserted | inserted as | swapped (from -> to) | removed |",
                "|---|---|---|---|---|---|"]
        for stage in USER_STAGES:
            for (row_stage, master), changes in rows.items():
                if row_stage != stage:
                    continue
                inserted = [c for c in changes if c.kind == "inserted"]
                stems = Counter(c.stem for c in inserted)
                swaps = Counter((c.before, c.after) for c in changes if c.kind == "swapped")
                removed = sum(1 for c in changes if c.kind == "removed")
                out.append(
                    f"| {stage_label(stage)} | `{master}` | {len(inserted)} | "
                    + (", ".join(f"`{stem}` {count}" for stem, count in sorted(stems.items()))
                       or "none") + " | "
                    + (", ".join(f"{count} `{old}` -> `{new}`"
                                 for (old, new), count in sorted(swaps.items())) or "none")
                    + f" | {removed} |")
        out.append("")

    # Slack
    out += ["Worst slack from ORFS's metrics of each stage, in ps.", "",
            "| run | " + " | ".join(f"worst {check} {label}"
                                    for _, (_, label) in SLACK_STAGES.items()
                                    for check in ("hold", "setup")) + " |",
            "|---|" + "---|" * (2 * len(SLACK_STAGES))]
    for run in (first, second):
        out.append(f"| {run.name} | " + " | ".join(
            fmt(run.slacks[(stage, check)]) for stage in SLACK_STAGES
            for check in ("hold", "setup")) + " |")
    out.append("")

    # What withholding one kit buffer does
    text = [f"In run **{first.name}** " + buffer_list_text(first, study),
            f"With {cells_list(added)} dont_use, in run **{second.name}**, "
            + buffer_list_text(second, study)]
    second_misses = misses_of(second.changes)
    if second_misses:
        inserted = Counter(change.after for change in second.changes
                           if change.kind == "inserted" and not change.by_hold_repair)
        text.append(f"Run **{second.name}** shows the miss. Outside hold repair its steps "
                    f"inserted {format_masters(inserted) if inserted else 'no finedelay cell'}"
                    ", as the table above gives by step.")
    else:
        text.append(f"Run **{second.name}** shows no miss. No step but hold repair put a "
                    "finedelay cell into the block.")
    return out + [" ".join(text), ""]


def buffer_list_text(run, study):
    usable, footprints, kept, _ = run.buffers
    top = max(footprints.values())
    largest = sorted(footprint for footprint, count in footprints.items() if count == top)
    ours_kept = [cell for cell, _ in kept if cell in study.our_cells]
    text = f"the largest footprint, {' and '.join(largest)}, holds {top} of {usable} usable buffers"
    if 2 * top <= usable:
        return (text + ", not more than half, so OpenROAD keeps every buffer"
                + (f", {cells_list(ours_kept)} among them." if ours_kept else "."))
    return (text + ", more than half, so OpenROAD keeps only that footprint"
            + (f", {cells_list(ours_kept)} among it." if ours_kept else "."))


def section_misses(study):
    out = ["## Misses", "",
           "A miss is a finedelay cell other than `fd_hold_1` inserted by hold repair, or any "
           "finedelay cell inserted or swapped in by another step, such as port buffering, "
           "`repair_design` or the repairs of global routing.", ""]
    misses = [f"- Run **{name}**, {miss}." for name in USER_RUNS
              for miss in misses_of(study.users[name].changes)]
    return out + (misses if misses else ["None in either user-like run."]) + [""]


def section_not_run():
    study_runs = ", ".join(f"**{name}**" for name in RUNS[:-1]) + f" and **{RUNS[-1]}**"
    return ["## Not run", "",
            f"- Clock-tree synthesis in runs {study_runs}. There the clock stays ideal and the "
            "need comes from the SDC.",
            "- Hold at the slow or fast corner, since the platform reads the typical Liberty "
            "only.",
            "- Routing of runs " + " and ".join(f"**{name}**" for name in RUNS
                                                if name != ROUTED_RUN)
            + ", detailed routing of the user-like runs, and the kit's DRC and LVS of the "
            "routed block.",
            f"- Setup repair in runs {study_runs}.", ""]


def section_time(study, threads):
    out = ["## Run time", "",
           f"Wall time of each step of this `{TARGET}`, with {threads} threads for ORFS and "
           f"OpenROAD and {len(os.sched_getaffinity(0))} cores in its CPU affinity.", "",
           "| step | s |", "|---|---|"]
    for step, seconds in study.times.items():
        out.append(f"| {step.replace('_', ' ')} | {seconds} |")
    out.append(f"| all steps above | {sum(study.times.values())} |")
    return out + [""]


def write_report(work, output, threads):
    study = load_study(work)
    lines = [f"<!-- Generated by `{TARGET}` (study/hold_repair/report.py); do not edit. -->", ""]
    lines += section_design(study)
    lines += section_views(study)
    lines += section_need(study)
    lines += section_runs(study)
    lines += section_results(study)
    lines += section_choice(study)
    lines += section_footprints(study)
    lines += section_fanout(study)
    lines += section_routing(study)
    lines += section_user_runs(study)
    lines += section_misses(study)
    lines += section_not_run()
    lines += section_time(study, threads)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text("\n".join(lines))
    temporary.replace(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="report.py")
    parser.add_argument("--offer", nargs=2, metavar=("SOURCE", "DESTINATION"))
    parser.add_argument("--work")
    parser.add_argument("--output")
    parser.add_argument("--threads", type=int)
    options = parser.parse_args(argv)
    if not options.offer and None in (options.work, options.output, options.threads):
        parser.error("either --offer or all of --work, --output and --threads")
    try:
        if options.offer:
            for name, change in offer_library(*options.offer):
                print(f"offered {name}: {change}")
        else:
            write_report(options.work, options.output, options.threads)
    except StudyError as error:
        print(f"hold-repair report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
