"""The kit's design rules that the cells use, by the kit's rule names."""
import json
import math
import numbers
import re
import tomllib
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_HALF_UP, Decimal
from functools import lru_cache
from pathlib import Path

from .errors import FinedelayError

# The drawing grid of the kit, um. The rules test checks it against the table's "grid".
GRID = 0.005

TABLE_PATH = Path(__file__).with_name("rules.toml")

# The rules the PCells and the z3 placer may use, by the JSON's names. Order is the table's.
# Each keeps its role in the deck's words, so that Cnt_f (Cont on Activ to GatPoly, which sets
# the contacted gate pitch) is not taken for Cnt_e (Cont on GatPoly to Activ).
USED = (
    "grid",
    "Act_a", "Act_b", "Act_c",
    "Gat_a", "Gat_a1", "Gat_a2", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_c1", "Mn_d", "Mn_e",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_g", "pSD_i", "pSD_j",
    "pSD_k",
    "NW_a", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f",
)
# Rules that sg13g2_tech_default.json lacks, whose value is the number the deck states:
# sg13g2_maximal.drc checks the Metal2 endcap enclosure of Via1 as M2.c1.
DECK_VALUES = ("Mn_c1",)

UNITS = ("um", "um2")


@dataclass(frozen=True)
class Rule:
    name: str  # the JSON's spelling, e.g. Cnt_f
    deck_name: str  # the deck's spelling, e.g. Cnt.f (Mn rules on Metal2: Mn.a or M2.c)
    value: float  # um, or um2 for an area rule
    unit: str
    role: str  # the deck's description without its value
    source: str  # deck file the role came from, relative to rule_decks


# ---------------------------------------------------------------- the table


def load(path=None):
    """name -> Rule from rules.toml (the packaged one unless path is given)."""
    path = Path(path) if path is not None else TABLE_PATH
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FinedelayError(f"missing rule table {path}: run tools/gen_rules.py") from None
    except UnicodeDecodeError:
        raise FinedelayError(f"garbled rule table {path}: not UTF-8 text") from None
    return load_text(text, path)


def load_text(text, path):
    """name -> Rule from the text of a rule table; path names it in errors."""
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise FinedelayError(f"garbled rule table {path}: {err}") from None
    if not raw:
        raise FinedelayError(f"rule table {path} holds no rule")
    return {name: _rule_from_toml(path, name, entry) for name, entry in raw.items()}


def _rule_from_toml(path, name, entry):
    where = f"rule table {path}: [{name}]"
    if not isinstance(entry, dict):
        raise FinedelayError(f"{where} is not a table")
    wanted = {"deck_name": str, "value": (int, float), "unit": str, "role": str, "source": str}
    for key, kind in wanted.items():
        if key not in entry:
            raise FinedelayError(f"{where} has no '{key}'")
        if not isinstance(entry[key], kind) or isinstance(entry[key], bool):
            raise FinedelayError(f"{where}: '{key}' has the wrong type")
    if set(entry) - set(wanted):
        raise FinedelayError(f"{where}: unknown key(s) {sorted(set(entry) - set(wanted))}")
    if not entry["role"].strip():
        raise FinedelayError(f"{where}: empty role")
    if entry["unit"] not in UNITS:
        raise FinedelayError(f"{where}: unit '{entry['unit']}' is not one of {UNITS}")
    value = float(entry["value"])
    if not math.isfinite(value) or value < 0:
        raise FinedelayError(f"{where}: value {value} is not a length")
    return Rule(name, entry["deck_name"], value, entry["unit"], entry["role"], entry["source"])


@lru_cache(maxsize=1)
def _packaged():
    return load()


def rule(name):
    """The Rule of that name (JSON spelling, e.g. 'Cnt_f')."""
    table = _packaged()
    if name not in table:
        raise FinedelayError(f"unknown rule '{name}': not in rules.toml")
    return table[name]


def value(name):
    """The rule's value in um (um2 for an area rule)."""
    return rule(name).value


def role(name):
    """The rule's description in the kit deck's words, without its value."""
    return rule(name).role


# ---------------------------------------------------------------- the grid

# Float noise below this (um) is not a grid step: 0.1 + 0.2 must snap up to 0.3, not 0.305.
_NOISE = Decimal("1e-9")


def _steps(x):
    if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
        raise FinedelayError(f"cannot snap {x!r} to the {GRID} um grid: not a finite length")
    # repr gives the shortest decimal of the float, so 0.5125 is 0.5125, not 0.51249999...
    return Decimal(repr(float(x))) / Decimal(repr(GRID))


def _length(steps):
    return round(float(steps * Decimal(repr(GRID))), 3)


def snap(x):
    """x (um) rounded to the nearest grid point, halves away from zero."""
    return _length(_steps(x).quantize(Decimal(1), rounding=ROUND_HALF_UP))


def snap_up(x):
    """The least grid point not below x (um)."""
    steps = _steps(x) - _NOISE / Decimal(repr(GRID))
    return _length(steps.quantize(Decimal(1), rounding=ROUND_CEILING))


# ---------------------------------------------------------------- reading the kit

# "# Rule Cnt.e: Min. Cont on GatPoly space to Activ is 0.14 um" (feol/ and beol/ decks);
# a description may go on in the comment lines that follow.
_COMMENT_RULE = re.compile(r"#\s*Rule\s+([A-Za-z0-9_.]+)\s*:\s*(.*)")
# .output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11") (sg13g2_maximal.drc)
_OUTPUT_RULE = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
# The value at the end of a description: "is 0.14 um", "is 0.16µm.", "= 0.11".
_STATED_VALUE = re.compile(
    r"\s*(?:\bis\b|=)\s*(\d+(?:\.\d+)?)\s*(?:µm²|μm²|µm|μm|um)?\s*\.?\s*$")
# Section numbering at the start: "5.14. "
_NUMBERING = re.compile(r"^\d+(?:\.\d+)*\.?\s+")
# The offgrid deck states the grid in words, not as a "# Rule" comment.
_GRID_TEXT = re.compile(r"All features are on a drawing grid of (\d+) nm")

COMMENT_DECK_FOLDERS = ("feol", "beol")
OUTPUT_DECK = "sg13g2_maximal.drc"
GRID_DECK = "geometry/3_1_offgrid.drc"


@dataclass(frozen=True)
class DeckRule:
    deck_name: str
    role: str
    stated: float  # the value the description ends with
    unit: str
    source: str


def split_description(text):
    """(role, stated value) from a deck description; FinedelayError if it ends in no value."""
    text = " ".join(text.split())
    text = _NUMBERING.sub("", text)
    match = _STATED_VALUE.search(text)
    if not match:
        raise FinedelayError(f"deck description ends in no value: '{text}'")
    role_text = text[: match.start()].strip()
    if not role_text:
        raise FinedelayError(f"deck description has no words before its value: '{text}'")
    return role_text, float(match.group(1))


def _unit(text):
    return "um2" if ("µm²" in text or "μm²" in text) else "um"


def read_comment_deck(text, source):
    """deck name -> DeckRule from the '# Rule' comments of one feol/ or beol/ deck file."""
    found = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped.startswith("#") or not re.match(r"#\s*Rule\b", stripped):
            continue
        match = _COMMENT_RULE.fullmatch(stripped)
        if not match:
            raise FinedelayError(f"{source}:{number + 1}: unparsed rule comment '{stripped}'")
        name, words = match.group(1), [match.group(2)]
        for more in lines[number + 1:]:
            more = more.strip()
            if not more.startswith("#") or re.match(r"#\s*Rule\b", more):
                break
            words.append(more.lstrip("#"))
        description = " ".join(words)
        _add_deck_rule(found, name, description, source, number)
    return found


def read_output_deck(text, source):
    """deck name -> DeckRule from the .output("name", "description") calls of a deck."""
    found = {}
    for number, line in enumerate(text.splitlines()):
        if ".output(" not in line:
            continue
        match = _OUTPUT_RULE.search(line)
        if not match:
            raise FinedelayError(f"{source}:{number + 1}: unparsed .output line")
        name, description = match.groups()
        _add_deck_rule(found, name, description, source, number)
    return found


def _add_deck_rule(found, name, description, source, number):
    if name in found:
        raise FinedelayError(f"{source}:{number + 1}: rule {name} described twice")
    try:
        role_text, stated = split_description(description)
    except FinedelayError:
        # Rules with no number (e.g. "Seal.l: No structures outside ...") carry no value.
        role_text, stated = " ".join(description.split()), None
    found[name] = DeckRule(name, role_text, stated, _unit(description), source)


def read_grid(text, source):
    """The grid's DeckRule from the offgrid deck ('... on a drawing grid of 5 nm')."""
    match = _GRID_TEXT.search(text)
    if not match:
        raise FinedelayError(f"{source}: no 'drawing grid of N nm' statement")
    return DeckRule("Offgrid", "All features are on a drawing grid", int(match.group(1)) / 1000,
                    "um", source)


def read_decks(decks_dir):
    """(comment rules, output rules, grid) from the kit's rule_decks folder."""
    decks_dir = Path(decks_dir)
    if not decks_dir.is_dir():
        raise FinedelayError(f"missing DRC deck folder {decks_dir}")
    comments = {}
    for folder in COMMENT_DECK_FOLDERS:
        files = sorted((decks_dir / folder).glob("*.drc"))
        if not files:
            raise FinedelayError(f"no .drc file in {decks_dir / folder}")
        for deck in files:
            source = deck.relative_to(decks_dir).as_posix()
            for name, entry in read_comment_deck(deck.read_text(encoding="utf-8"), source).items():
                if name in comments:
                    raise FinedelayError(f"rule {name} is described in {comments[name].source} "
                                         f"and {source}")
                comments[name] = entry
    output_path = decks_dir / OUTPUT_DECK
    grid_path = decks_dir / GRID_DECK
    for needed in (output_path, grid_path):
        if not needed.is_file():
            raise FinedelayError(f"missing DRC deck file {needed}")
    outputs = read_output_deck(output_path.read_text(encoding="utf-8"), OUTPUT_DECK)
    grid = read_grid(grid_path.read_text(encoding="utf-8"), GRID_DECK)
    return comments, outputs, grid


def deck_names(name):
    """The deck's spellings of a JSON rule name, most likely first.

    The deck writes Cnt_f as Cnt.f. Rules on Metal2 to Metal5 are Mn_* in the JSON; the
    feol/beol comments call them Mn.a, sg13g2_maximal.drc checks Metal2 as M2.c.
    """
    names = [name.replace("_", ".")]
    if name.startswith("Mn_"):
        names.append("M2." + name[3:].replace("_", "."))
    return names


def describe(name, decks):
    """The DeckRule of a JSON rule name: '# Rule' comments first, then the extra deck."""
    comments, outputs, grid = decks
    if name == "grid":
        return grid
    for spelling in deck_names(name):
        if spelling in comments:
            return comments[spelling]
    for spelling in deck_names(name):
        if spelling in outputs:
            return outputs[spelling]
    raise FinedelayError(f"rule {name} has no description in the DRC deck (looked for "
                         f"{' or '.join(deck_names(name))} in feol/, beol/ and {OUTPUT_DECK})")


def read_values(json_path):
    """name -> number from the kit's rule-value JSON (key 'drc_rules')."""
    json_path = Path(json_path)
    try:
        raw = json.loads(json_path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise FinedelayError(f"missing rule-value file {json_path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise FinedelayError(f"garbled rule-value file {json_path}: {err}") from None
    if not isinstance(raw, dict) or not isinstance(raw.get("drc_rules"), dict):
        raise FinedelayError(f"rule-value file {json_path} has no 'drc_rules' table")
    return raw["drc_rules"]


def kit_rule(name, values, decks):
    """The Rule of a JSON name as the kit gives it: value from the JSON, role from the deck.

    Fails if the JSON lacks it, the deck does not describe it, or the deck's description
    states another value than the JSON.
    """
    if name not in values and name not in DECK_VALUES:
        raise FinedelayError(f"rule {name} is not in the kit's rule values (drc_rules)")
    entry = describe(name, decks)
    if entry.stated is None:
        raise FinedelayError(f"rule {name}: the deck's description of {entry.deck_name} "
                             f"({entry.source}) states no value")
    if name not in values:
        return Rule(name, entry.deck_name, float(entry.stated), entry.unit, entry.role,
                    entry.source)
    number = values[name]
    if isinstance(number, bool) or not isinstance(number, (int, float)):
        raise FinedelayError(f"rule {name}: the kit's value {number!r} is not a number")
    if abs(entry.stated - float(number)) > 1e-9:
        raise FinedelayError(f"rule {name}: the deck ({entry.source}) states {entry.stated}, "
                             f"the rule values give {number}")
    return Rule(name, entry.deck_name, float(number), entry.unit, entry.role, entry.source)
