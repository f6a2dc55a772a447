"""Process, voltage and temperature corners that finedelay characterises."""
from dataclasses import dataclass

from ..errors import FinedelayError

# Kit model file of the 1.2 V core devices; each corner names one of its sections.
MODEL_FILE = "libs.tech/ngspice/models/cornerMOSlv.lib"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


CORNERS = {corner.name: corner for corner in (
    Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
)}

# The corner whose Liberty gives the Verilog delays and the report's figures.
TYPICAL = "typ_1p20V_25C"


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise FinedelayError(f"unknown corner '{name}': finedelay characterises "
                             f"{', '.join(CORNERS)}") from None
