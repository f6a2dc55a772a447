"""Paths into the ihp-sg13g2 kit under $PDK_ROOT."""
import os
from pathlib import Path

from .errors import FinedelayError

KIT_NAME = "ihp-sg13g2"

# Kit files the package reads, relative to the kit's root.
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DRC_DECKS = "libs.tech/klayout/tech/drc/rule_decks"
NGSPICE_MODELS = "libs.tech/ngspice/models"
NGSPICE_INIT = "libs.tech/ngspice/.spiceinit"


# $PDK is never read: on this machine it names another kit.
def root(kit=KIT_NAME):
    """The kit's folder; fails for any kit other than ihp-sg13g2 or a missing $PDK_ROOT."""
    if kit != KIT_NAME:
        raise FinedelayError(f"unknown kit '{kit}': finedelay draws for {KIT_NAME} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FinedelayError("PDK_ROOT is not set: it must hold the ihp-sg13g2 kit")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise FinedelayError(f"missing kit folder {path}")
    return path


def path(relative, kit=KIT_NAME):
    """A file of the kit, which must exist."""
    full = root(kit) / relative
    if not full.exists():
        raise FinedelayError(f"missing kit file {full}")
    return full
