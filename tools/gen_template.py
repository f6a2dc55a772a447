"""Write src/finedelay/template.toml from the kit's sg13g2_inv_1."""
import argparse
import sys

from finedelay import template
from finedelay.atomic import write_text_atomic
from finedelay.errors import FinedelayError

HEADER = ("# Generated once by: python tools/gen_template.py "
          "(read from the kit's sg13g2_inv_1 LEF and GDS); frozen, do not edit.")

# What each section is read from, written above it so the file explains itself.
ORIGINS = {
    "row": "MACRO sg13g2_inv_1 SIZE and SITE, SITE CoreSite SIZE (stdcell LEF); um",
    "rails": "full-width Metal1.pin rectangles under the VSS and VDD labels (GDS), "
             "also RECTs of LEF PIN VSS/VDD; um",
    "ties": "full-width Activ strips under each rail (GDS) and the Cont squares in them; um",
    "nwell": "NWell rectangle over the ntap1 strip (GDS); x_ext past each cell edge; um",
    "psd": "pSD rectangles over the ptap1 strip and over the PMOS band (GDS); um",
    "bands": "Activ crossed by GatPoly, outside (NMOS) and inside (PMOS) the NWell; "
             "GatPoly lowest and highest y (GDS); um",
    "pins": "tech LEF: LAYER Metal2 (VERTICAL) PITCH/OFFSET -> x, "
            "LAYER Metal1 (HORIZONTAL) PITCH/OFFSET -> y; um",
    "tap": "the inverter carries its own ptap1 and ntap1 ties",
}


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    return repr(float(value))


def render(values):
    lines = [HEADER]
    for section, keys in template.SCHEMA.items():
        lines += ["", f"# {ORIGINS[section]}", f"[{section}]"]
        lines += [f"{key} = {toml_value(values[section][key])}" for key in keys]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=str(template.TEMPLATE_PATH))
    args = parser.parse_args(argv)
    try:
        text = render(template.read_from_kit())
        template.load_text(text, "generated template")  # the output must load before it is written
        write_text_atomic(args.output, text)
    except FinedelayError as error:
        print(f"gen_template: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
