"""The KLayout PCell library 'finedelay', with the geometry of the draw functions."""
import klayout.db as db

from .. import template as row_template
from .contact_row import draw_contact_row
from .mos_string import draw_mos_string
from .rail import draw_rail
from .shapes import Shapes
from .tgate import BAYS, draw_tgate, least_space

LIBRARY_NAME = "finedelay"


class MosString(db.PCellDeclarationHelper):
    """Shared-diffusion string: gates and contacted, uncontacted, wide or broken joints."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "W (um)", default=0.42)
        self.param("l", self.TypeDouble, "L of each gate (um)", default=0.13)
        self.param("joints", self.TypeString, "joints, one letter per joint (u, c, w, b)",
                   default="u")
        self.param("widths", self.TypeString, "W per gate, comma separated (um; empty: W)",
                   default="")

    def display_text_impl(self):
        return f"mos_string(w={self.w}, l={self.l}, joints={self.joints}, widths={self.widths})"

    def produce_impl(self):
        gates = [self.l] * (len(self.joints) + 1)
        widths = [float(v) for v in self.widths.split(",")] if self.widths.strip() else self.w
        draw_mos_string(Shapes(self.layout, self.cell), 0, 0, widths, gates, self.joints)


class ContactRow(db.PCellDeclarationHelper):
    """A contact row on an Activ strip of the given height."""

    def __init__(self):
        super().__init__()
        self.param("h", self.TypeDouble, "Activ height (um)", default=0.5)

    def display_text_impl(self):
        return f"contact_row(h={self.h})"

    def produce_impl(self):
        from .. import rules
        enc, size = rules.value("Cnt_c"), rules.value("Cnt_a")
        shapes = Shapes(self.layout, self.cell)
        shapes.box("Activ", 0, 0, size + 2 * enc, self.h)
        draw_contact_row(shapes, enc + size / 2, enc, self.h - enc)


class Rail(db.PCellDeclarationHelper):
    """A VSS (ptap1) or VDD (ntap1) rail of the row template, a whole number of sites wide."""

    def __init__(self):
        super().__init__()
        self.param("which", self.TypeString, "VSS or VDD", default="VSS")
        self.param("sites", self.TypeInt, "width in sites", default=3)

    def display_text_impl(self):
        return f"rail({self.which}, {self.sites} sites)"

    def produce_impl(self):
        t = row_template.load()
        draw_rail(Shapes(self.layout, self.cell), t, self.sites * t.row.site, self.which)


class Tgate(db.PCellDeclarationHelper):
    """Transmission gate: an nmos under a pmos, both terminals shared, gate contacts in a bay."""

    def __init__(self):
        super().__init__()
        self.param("w_n", self.TypeDouble, "nmos W (um)", default=0.42)
        self.param("w_p", self.TypeDouble, "pmos W (um)", default=0.64)
        self.param("l", self.TypeDouble, "L of both gates (um)", default=0.13)
        self.param("bay", self.TypeString, "gate contact bay side", default="right",
                   choices=[(side, side) for side in BAYS])
        self.param("space", self.TypeDouble, "nmos Activ to pmos Activ space (um)",
                   default=least_space("side"))

    def display_text_impl(self):
        return (f"tgate(w_n={self.w_n}, w_p={self.w_p}, l={self.l}, bay={self.bay}, "
                f"space={self.space})")

    def produce_impl(self):
        draw_tgate(Shapes(self.layout, self.cell), 0, 0, self.w_n, self.w_p, self.l, self.bay,
                   self.space)


def register():
    """Registers the library with KLayout (once) and returns it.

    Then Layout.create_cell(name, 'finedelay', params) gives a primitive to KLayout users.
    """
    existing = db.Library.library_by_name(LIBRARY_NAME)
    if existing is not None:
        return existing
    library = db.Library()
    library.description = "finedelay primitives for ihp-sg13g2"
    library.layout().register_pcell("mos_string", MosString())
    library.layout().register_pcell("contact_row", ContactRow())
    library.layout().register_pcell("rail", Rail())
    library.layout().register_pcell("tgate", Tgate())
    library.register(LIBRARY_NAME)
    return library
