"""A cell's recipe, cells/NAME.toml: function, pins, footprint, dont_use and a flop's state."""
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import FinedelayError

DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}
KEYS = ("cell", "function", "pins", "footprint", "dont_use", "clocked_on", "next_state",
        "notes")


@dataclass
class Recipe:
    cell: str
    function: str
    pins: dict                      # pin name -> 'input' | 'output' | 'power' | 'ground'
    footprint: str = ""
    dont_use: bool = False          # kept from a flow's own buffering and hold repair
    clocked_on: str = ""            # a flip-flop's clock, as Liberty's ff group names it
    next_state: str = ""
    notes: dict = field(default_factory=dict)

    @property
    def sequential(self):
        return bool(self.clocked_on)

    def lef_pins(self):
        return {name: DIRECTIONS[kind] for name, kind in self.pins.items()}

    def supply(self, kind):
        """The pin that is the row's power ('power') or ground ('ground') rail."""
        names = [n for n, k in self.pins.items() if k == kind]
        if len(names) != 1:
            raise FinedelayError(f"{self.cell}: recipe needs exactly one {kind} pin")
        return names[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FinedelayError(f"missing recipe {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FinedelayError(f"{path}: {error}") from None
    if "order" in data:
        raise FinedelayError(f"{path}: a recipe lists no device order; CP-SAT chooses it "
                             "(remove [order])")
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise FinedelayError(f"{path}: unknown recipe key '{unknown[0]}' (known: {', '.join(KEYS)})")
    if not isinstance(data.get("dont_use", False), bool):
        raise FinedelayError(f"{path}: dont_use is {data['dont_use']!r}, not true or false")
    if ("clocked_on" in data) != ("next_state" in data):
        raise FinedelayError(f"{path}: a flip-flop's recipe gives both clocked_on and "
                             "next_state")
    try:
        recipe = Recipe(cell=data["cell"], function=data["function"], pins=dict(data["pins"]),
                        footprint=data.get("footprint", ""), dont_use=data.get("dont_use", False),
                        clocked_on=data.get("clocked_on", ""),
                        next_state=data.get("next_state", ""), notes=data.get("notes", {}))
    except (KeyError, TypeError) as error:
        raise FinedelayError(f"{path}: missing or wrong recipe entry {error}") from None
    if recipe.sequential and recipe.pins.get(recipe.clocked_on) != "input":
        raise FinedelayError(f"{path}: clocked_on '{recipe.clocked_on}' is not an input pin")
    if recipe.cell != path.stem:
        raise FinedelayError(f"{path}: recipe names cell '{recipe.cell}', not '{path.stem}'")
    for name, kind in recipe.pins.items():
        if kind not in DIRECTIONS:
            raise FinedelayError(f"{path}: pin {name} has unknown kind '{kind}'")
    return recipe
