"""Liberty files of finedelay: the library model, its writer and a reader."""
import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..atomic import write_text_atomic
from ..errors import FinedelayError

# Attributes written in quotes; every other attribute is a number or a bare word.
QUOTED = {
    "comment", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "function", "when", "sdf_cond", "related_pin",
    "cell_footprint", "date", "revision", "clocked_on", "next_state",
}

# Numeric pin attributes in writing order
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
               "max_transition", "min_pulse_width_high", "min_pulse_width_low")
NUMBER_FORMAT = "{:.6g}"

# Header attributes that name a group, written after the groups they name.
AFTER_GROUPS = ("default_operating_conditions",)


def number(value):
    """A number as finedelay writes it: six significant digits, no trailing zeros."""
    text = NUMBER_FORMAT.format(value)
    return "0" if text == "-0" else text


def _grid_position(axis, value):
    """Index of value on axis, or None between points; raises outside the axis."""
    for position, point in enumerate(axis):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-15):
            return position
    if not axis[0] < value < axis[-1]:
        raise FinedelayError(f"{value:g} lies outside the table's index "
                             f"{number(axis[0])} to {number(axis[-1])}")
    return None


# ---------------------------------------------------------------- MODEL

@dataclass
class Table:
    """A lookup table: rows follow index_1 (input transition), columns index_2 (load)."""
    index_1: tuple
    index_2: tuple
    values: tuple
    template: str = ""

    def entry(self, index_1, index_2):
        """The value at a grid point; any other point raises."""
        row = _grid_position(self.index_1, index_1)
        column = _grid_position(self.index_2, index_2)
        if row is None or column is None:
            raise FinedelayError(f"({index_1:g}, {index_2:g}) is not a grid point of the table")
        return self.values[row][column]

    def value(self, index_1, index_2):
        """The grid value at a grid point, else bilinear interpolation; outside raises."""
        _grid_position(self.index_1, index_1)
        _grid_position(self.index_2, index_2)
        row = min(max(bisect.bisect_right(self.index_1, index_1) - 1, 0), len(self.index_1) - 2)
        column = min(max(bisect.bisect_right(self.index_2, index_2) - 1, 0),
                     len(self.index_2) - 2)
        x0, x1 = self.index_1[row], self.index_1[row + 1]
        y0, y1 = self.index_2[column], self.index_2[column + 1]
        u = (index_1 - x0) / (x1 - x0)
        v = (index_2 - y0) / (y1 - y0)
        corners = (self.values[row][column], self.values[row][column + 1],
                   self.values[row + 1][column], self.values[row + 1][column + 1])
        return ((1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1]
                + u * (1 - v) * corners[2] + u * v * corners[3])


@dataclass
class Timing:
    related_pin: str
    timing_sense: str = ""
    timing_type: str = "combinational"
    when: str = ""
    sdf_cond: str = ""
    tables: dict = field(default_factory=dict)

    def table(self, name):
        try:
            return self.tables[name]
        except KeyError:
            raise FinedelayError(f"timing arc from {self.related_pin} has no {name} table") \
                from None


@dataclass
class InternalPower:
    related_pin: str
    when: str = ""
    tables: dict = field(default_factory=dict)

    def table(self, name):
        try:
            return self.tables[name]
        except KeyError:
            raise FinedelayError(f"internal power from {self.related_pin} has no {name} table") \
                from None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    max_transition: float = None
    clock: bool = False
    min_pulse_width_high: float = None
    min_pulse_width_low: float = None
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)

    def timing(self, related_pin, when="", timing_type=None):
        """The arc from related_pin; a flip-flop's pins also name the timing_type."""
        for timing in self.timings:
            if (timing.related_pin == related_pin and timing.when == when
                    and timing_type in (None, timing.timing_type)):
                return timing
        raise FinedelayError(f"pin {self.name} has no {timing_type or 'timing'} arc from "
                             f"{related_pin}" + (f" when {when}" if when else ""))

    def power(self, related_pin, when=""):
        for power in self.powers:
            if power.related_pin == related_pin and power.when == when:
                return power
        raise FinedelayError(f"pin {self.name} has no internal power from {related_pin}"
                             + (f" when {when}" if when else ""))


@dataclass(frozen=True)
class FlipFlop:
    """A cell's ff group: its state variables and how the clock loads the next state."""
    state: str
    inverted_state: str
    clocked_on: str
    next_state: str


@dataclass
class Cell:
    name: str
    area: float = None
    footprint: str = ""
    dont_use: bool = False
    ff: FlipFlop = None
    leakages: list = field(default_factory=list)      # (when, value)
    cell_leakage_power: float = None
    pins: dict = field(default_factory=dict)

    def pin(self, name):
        try:
            return self.pins[name]
        except KeyError:
            raise FinedelayError(f"cell {self.name} has no pin {name}") from None

    def leakage(self, when):
        for state, value in self.leakages:
            if state == when:
                return value
        raise FinedelayError(f"cell {self.name} has no leakage when {when}")


@dataclass
class Template:
    kind: str                     # lu_table_template or power_lut_template
    variables: tuple
    index_1: tuple
    index_2: tuple


@dataclass
class Library:
    """A library read from a file or made by the characteriser.

        library = liberty.read("lib/finedelay_typ_1p20V_25C.lib")
        table = library.cell("fd_dly2_1").pin("X").timing("A").table("cell_rise")
        table.entry(0.0966, 0.005)      # the grid value; any other point raises
        table.value(0.0966, 0.007)      # bilinear between grid points; outside the grid raises
        library.cell("fd_dly2_1").pin("A").capacitance
        library.cell("fd_dly2_1").leakage("!A")

    Figures are in the library's units: ns, pF, pJ for energy and pW for leakage in
    finedelay's own files. The reader takes the Liberty that finedelay writes and the kit's
    files use (groups, simple and complex attributes, quoted strings, comments, line
    continuations); anything else fails with the file and line.
    """
    name: str
    attributes: dict = field(default_factory=dict)    # header, in writing order
    operating_conditions: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    def cell(self, name):
        try:
            return self.cells[name]
        except KeyError:
            raise FinedelayError(f"library {self.name} has no cell {name}") from None


# ---------------------------------------------------------------- WRITER

def _value_text(name, value):
    if isinstance(value, tuple):
        return "(" + ", ".join(_value_text("", part) for part in value) + ")"
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return number(value)
    if name in QUOTED:
        return f'"{value}"'
    return str(value)


def _attribute(name, value, indent):
    if isinstance(value, tuple):
        return f"{indent}{name} {_value_text(name, value)};"
    return f"{indent}{name} : {_value_text(name, value)};"


def _index(values):
    return '("' + ", ".join(number(value) for value in values) + '")'


def _table_lines(name, table, indent):
    inner = indent + "  "
    lines = [f"{indent}{name} ({table.template}) {{", f"{inner}index_1 {_index(table.index_1)};"]
    if table.index_2:
        lines.append(f"{inner}index_2 {_index(table.index_2)};")
    lines.append(f"{inner}values ( \\")
    rows = ['"' + ", ".join(number(value) for value in row) + '"' for row in table.values]
    lines += [f"{inner}  {row}, \\" for row in rows[:-1]]
    lines += [f"{inner}  {rows[-1]} \\", f"{inner});", f"{indent}}}"]
    return lines


def _optional(lines, name, value, indent):
    if value not in (None, ""):
        lines.append(_attribute(name, value, indent))


def _pin_lines(pin, indent):
    inner = indent + "  "
    lines = [f"{indent}pin ({pin.name}) {{", _attribute("direction", pin.direction, inner)]
    _optional(lines, "function", pin.function, inner)
    if pin.clock:
        lines.append(_attribute("clock", "true", inner))
    for name in PIN_NUMBERS:
        _optional(lines, name, getattr(pin, name), inner)
    deeper = inner + "  "
    for timing in pin.timings:
        lines.append(f"{inner}timing () {{")
        lines.append(_attribute("related_pin", timing.related_pin, deeper))
        _optional(lines, "when", timing.when, deeper)
        _optional(lines, "sdf_cond", timing.sdf_cond, deeper)
        _optional(lines, "timing_sense", timing.timing_sense, deeper)
        _optional(lines, "timing_type", timing.timing_type, deeper)
        for name, table in timing.tables.items():
            lines += _table_lines(name, table, deeper)
        lines.append(f"{inner}}}")
    for power in pin.powers:
        lines.append(f"{inner}internal_power () {{")
        _optional(lines, "related_pin", power.related_pin, deeper)
        _optional(lines, "when", power.when, deeper)
        for name, table in power.tables.items():
            lines += _table_lines(name, table, deeper)
        lines.append(f"{inner}}}")
    lines.append(f"{indent}}}")
    return lines


def _cell_lines(cell, indent):
    inner = indent + "  "
    lines = [f"{indent}cell ({cell.name}) {{"]
    _optional(lines, "area", cell.area, inner)
    _optional(lines, "cell_footprint", cell.footprint, inner)
    if cell.dont_use:
        lines.append(_attribute("dont_use", "true", inner))
    _optional(lines, "cell_leakage_power", cell.cell_leakage_power, inner)
    for when, value in cell.leakages:
        lines += [f"{inner}leakage_power () {{",
                  _attribute("value", value, inner + "  ")]
        _optional(lines, "when", when, inner + "  ")
        lines.append(f"{inner}}}")
    if cell.ff is not None:
        lines += [f"{inner}ff ({cell.ff.state}, {cell.ff.inverted_state}) {{",
                  _attribute("clocked_on", cell.ff.clocked_on, inner + "  "),
                  _attribute("next_state", cell.ff.next_state, inner + "  "),
                  f"{inner}}}"]
    for pin in cell.pins.values():
        lines += _pin_lines(pin, inner)
    lines.append(f"{indent}}}")
    return lines


def render(library, first_line):
    """The library as Liberty text; first_line is a comment naming the command that wrote it."""
    lines = [f"/* {first_line} */", f"library ({library.name}) {{"]
    indent = "  "
    for name, value in library.attributes.items():
        if name not in AFTER_GROUPS:
            lines.append(_attribute(name, value, indent))
    for name, conditions in library.operating_conditions.items():
        lines.append(f"{indent}operating_conditions ({name}) {{")
        for key, value in conditions.items():
            lines.append(_attribute(key, value, indent + "  "))
        lines.append(f"{indent}}}")
    for name in AFTER_GROUPS:
        if name in library.attributes:
            lines.append(_attribute(name, library.attributes[name], indent))
    for name, template in library.templates.items():
        lines.append(f"{indent}{template.kind} ({name}) {{")
        for number_, variable in enumerate(template.variables, start=1):
            lines.append(f"{indent}  variable_{number_} : {variable};")
        lines.append(f"{indent}  index_1 {_index(template.index_1)};")
        if template.index_2:
            lines.append(f"{indent}  index_2 {_index(template.index_2)};")
        lines.append(f"{indent}}}")
    for cell in library.cells.values():
        lines += _cell_lines(cell, indent)
    lines += ["}", ""]
    return "\n".join(lines)


def write(path, library, first_line):
    write_text_atomic(path, render(library, first_line))


# ---------------------------------------------------------------- READER

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
                   re.DOTALL)


@dataclass
class _Group:
    kind: str
    arguments: tuple
    line: int
    attributes: list = field(default_factory=list)   # (name, value, line); complex: tuple
    groups: list = field(default_factory=list)

    def attribute(self, name, default=None):
        for key, value, _ in self.attributes:
            if key == name:
                return value
        return default


class _Parser:
    def __init__(self, text, origin):
        self.origin = origin
        self.tokens = []
        line = 1
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if match is None:
                self.fail(line, f"cannot read '{text[position:position + 20].splitlines()[0]}'")
            token = match.group(0)
            if token.startswith("/*") and not token.endswith("*/"):
                self.fail(line, "comment never closed")
            if not (token.isspace() or token.startswith("/*") or token.startswith("//")
                    or token == "\\\n"):
                self.tokens.append((token, line))
            line += token.count("\n")
            position = match.end()
        self.position = 0
        self.end_line = line

    def fail(self, line, message):
        raise FinedelayError(f"{self.origin}:{line}: {message}")

    def peek(self):
        if self.position >= len(self.tokens):
            return None, self.end_line
        return self.tokens[self.position]

    def take(self, expected=None):
        token, line = self.peek()
        if token is None:
            self.fail(line, f"file ends where '{expected or 'more'}' was expected")
        if expected is not None and token != expected:
            self.fail(line, f"'{expected}' expected, found '{token}'")
        self.position += 1
        return token, line

    def word(self):
        token, line = self.take()
        if token in "(){}:;,":
            self.fail(line, f"name or value expected, found '{token}'")
        if token.startswith('"'):
            if len(token) < 2 or not token.endswith('"'):
                self.fail(line, "string never closed")
            return token[1:-1], line, True
        return token, line, False

    def arguments(self):
        self.take("(")
        values, lines = [], []
        token, _ = self.peek()
        if token == ")":
            self.take(")")
            return _Arguments(values, lines)
        while True:
            value, line, quoted = self.word()
            values.append(value if quoted else _scalar(value))
            lines.append(line)
            token, line = self.take()
            if token == ")":
                return _Arguments(values, lines)
            if token != ",":
                self.fail(line, f"',' or ')' expected, found '{token}'")

    def statement(self, group):
        name, line, quoted = self.word()
        if quoted:
            self.fail(line, f"a name was expected, found the string \"{name}\"")
        token, at = self.peek()
        if token == ":":
            self.take(":")
            value, value_line, value_quoted = self.word()
            self.take(";")
            group.attributes.append((name, value if value_quoted else _scalar(value), line))
        elif token == "(":
            arguments = self.arguments()
            token, at = self.take()
            if token == ";":
                group.attributes.append((name, arguments, line))
            elif token == "{":
                child = _Group(name, arguments, line)
                self.body(child)
                group.groups.append(child)
            else:
                self.fail(at, f"';' or '{{' expected after {name} (...), found '{token}'")
        else:
            self.fail(at, f"':' or '(' expected after '{name}', found '{token}'")

    def body(self, group):
        while True:
            token, line = self.peek()
            if token is None:
                self.fail(line, f"group {group.kind} from line {group.line} is never closed")
            if token == "}":
                self.take("}")
                return
            self.statement(group)

    def library(self):
        token, line = self.peek()
        if token != "library":
            self.fail(line, f"'library' expected, found '{token}'")
        self.take()
        arguments = self.arguments()
        self.take("{")
        group = _Group("library", arguments, line)
        self.body(group)
        token, line = self.peek()
        if token is not None:
            self.fail(line, f"text after the library's closing brace: '{token}'")
        return group


class _Arguments(tuple):
    """The arguments of a complex attribute or a group, with the line of each."""

    def __new__(cls, values, lines):
        arguments = super().__new__(cls, values)
        arguments.lines = tuple(lines)
        return arguments


def _scalar(text):
    """An unquoted word as a float where it is a number, else as it stands."""
    return float(text) if NUMBER.fullmatch(text) else text


class _Builder:
    def __init__(self, origin):
        self.origin = origin
        self.templates = {}

    def fail(self, line, message):
        raise FinedelayError(f"{self.origin}:{line}: {message}")

    def numbers(self, text, line, what):
        try:
            return tuple(float(part) for part in str(text).replace(" ", "").split(",") if part)
        except ValueError:
            self.fail(line, f"{what} holds something that is not a number: '{text}'")

    def number_attribute(self, group, name):
        for key, value, line in group.attributes:
            if key == name:
                if not isinstance(value, float):
                    self.fail(line, f"{name} is not a number: '{value}'")
                return value
        return None

    def flag_attribute(self, group, name):
        for key, value, line in group.attributes:
            if key == name:
                if value not in ("true", "false"):
                    self.fail(line, f"{name} is not true or false: '{value}'")
                return value == "true"
        return False

    def complex_line(self, group, name):
        for key, value, line in group.attributes:
            if key == name:
                return value, line
        return None, group.line

    def template(self, group):
        variables = []
        for number_ in (1, 2, 3):
            variable = group.attribute(f"variable_{number_}")
            if variable is not None:
                variables.append(variable)
        indices = []
        for name in ("index_1", "index_2"):
            value, line = self.complex_line(group, name)
            indices.append(self.numbers(",".join(map(str, value)), line, name) if value else ())
        name = group.arguments[0] if group.arguments else ""
        return str(name), Template(group.kind, tuple(variables), *indices)

    def table(self, group):
        template = str(group.arguments[0]) if group.arguments else ""
        known = self.templates.get(template)
        indices = []
        for name in ("index_1", "index_2"):
            value, line = self.complex_line(group, name)
            if value:
                indices.append(self.numbers(",".join(map(str, value)), line, name))
            elif known is not None:
                indices.append(getattr(known, name))
            else:
                indices.append(())
        rows_text, line = self.complex_line(group, "values")
        if rows_text is None:
            self.fail(group.line, f"table {group.kind} has no values")
        rows = tuple(self.numbers(row, row_line, "values")
                     for row, row_line in zip(rows_text, rows_text.lines))
        index_1, index_2 = indices
        if index_2:
            shape_ok = len(rows) == len(index_1) and all(len(row) == len(index_2) for row in rows)
        else:
            shape_ok = len(rows) == 1 and len(rows[0]) == max(len(index_1), 1)
        if not shape_ok:
            self.fail(line, f"table {group.kind} has {len(rows)} rows of "
                            f"{sorted({len(row) for row in rows})} values for an index of "
                            f"{len(index_1)} by {len(index_2)}")
        for axis, name in ((index_1, "index_1"), (index_2, "index_2")):
            if any(b <= a for a, b in zip(axis, axis[1:])):
                self.fail(group.line, f"table {group.kind}: {name} does not rise")
        return Table(index_1, index_2, rows, template)

    def arc_fields(self, group, own=False):
        """related_pin, when and tables of an arc; own allows a pin's own power, with no pin."""
        related = group.attribute("related_pin", "" if own else None)
        if related is None:
            self.fail(group.line, f"{group.kind} group has no related_pin")
        tables = {child.kind: self.table(child) for child in group.groups
                  if child.attribute("values") is not None}
        return str(related), str(group.attribute("when", "")), tables

    def pin(self, group):
        if len(group.arguments) != 1:
            self.fail(group.line, "pin group needs one name")
        direction = group.attribute("direction")
        if direction is None:
            self.fail(group.line, f"pin {group.arguments[0]} has no direction")
        pin = Pin(str(group.arguments[0]), str(direction),
                  function=str(group.attribute("function", "")),
                  clock=self.flag_attribute(group, "clock"))
        for name in PIN_NUMBERS:
            setattr(pin, name, self.number_attribute(group, name))
        for child in group.groups:
            if child.kind == "timing":
                related, when, tables = self.arc_fields(child)
                pin.timings.append(Timing(
                    related, str(child.attribute("timing_sense", "")),
                    str(child.attribute("timing_type", "combinational")), when,
                    str(child.attribute("sdf_cond", "")), tables))
            elif child.kind == "internal_power":
                related, when, tables = self.arc_fields(child, own=True)
                pin.powers.append(InternalPower(related, when, tables))
        return pin

    def flip_flop(self, group):
        if len(group.arguments) != 2:
            self.fail(group.line, "ff group needs two state names")
        fields = []
        for name in ("clocked_on", "next_state"):
            value = group.attribute(name)
            if value is None:
                self.fail(group.line, f"ff group has no {name}")
            fields.append(str(value))
        return FlipFlop(str(group.arguments[0]), str(group.arguments[1]), *fields)

    def cell(self, group):
        if len(group.arguments) != 1:
            self.fail(group.line, "cell group needs one name")
        cell = Cell(str(group.arguments[0]), area=self.number_attribute(group, "area"),
                    footprint=str(group.attribute("cell_footprint", "")),
                    dont_use=self.flag_attribute(group, "dont_use"),
                    cell_leakage_power=self.number_attribute(group, "cell_leakage_power"))
        for child in group.groups:
            if child.kind == "leakage_power":
                value = self.number_attribute(child, "value")
                if value is None:
                    self.fail(child.line, "leakage_power group has no value")
                cell.leakages.append((str(child.attribute("when", "")), value))
            elif child.kind == "ff":
                cell.ff = self.flip_flop(child)
            elif child.kind == "pin":
                pin = self.pin(child)
                if pin.name in cell.pins:
                    self.fail(child.line, f"pin {pin.name} appears twice in cell {cell.name}")
                cell.pins[pin.name] = pin
        return cell

    def library(self, group):
        if len(group.arguments) != 1:
            self.fail(group.line, "library group needs one name")
        library = Library(str(group.arguments[0]))
        for name, value, _ in group.attributes:
            library.attributes[name] = value
        for child in group.groups:
            if child.kind in ("lu_table_template", "power_lut_template"):
                name, template = self.template(child)
                self.templates[name] = template
                library.templates[name] = template
            elif child.kind == "operating_conditions":
                library.operating_conditions[str(child.arguments[0])] = {
                    key: value for key, value, _ in child.attributes}
            elif child.kind == "cell":
                cell = self.cell(child)
                if cell.name in library.cells:
                    self.fail(child.line, f"cell {cell.name} appears twice")
                library.cells[cell.name] = cell
        return library


def parse(text, origin="<text>"):
    """A Library from Liberty text; origin names the text in error messages."""
    return _Builder(origin).library(_Parser(text, origin).library())


def read(path):
    """A Library from a Liberty file; a garbled file fails with its name and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FinedelayError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FinedelayError(f"{path}: not a text file") from None
    return parse(text, str(path))
