"""Kit layer names to GDS layer and datatype."""
import re
from functools import lru_cache

from . import kit
from .errors import FinedelayError

# The layers the cells use, by the kit's name.purpose.
USED = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "prBoundary": "prBoundary.boundary",
}


def read_layer_properties(text):
    """name.purpose -> (layer, datatype) from the text of a .lyp file."""
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise FinedelayError(f"layer properties: unparsed source '{source}' for {name}")
        table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise FinedelayError("layer properties: no layer found")
    return table


@lru_cache(maxsize=1)
def kit_table():
    return read_layer_properties(kit.path(kit.LAYER_PROPERTIES).read_text())


def gds(name):
    """(layer, datatype) of a kit layer, by short name (USED) or by name.purpose."""
    full = USED.get(name, name)
    table = kit_table()
    if full not in table:
        raise FinedelayError(f"layer '{name}' is not in the kit's layer properties")
    return table[full]
