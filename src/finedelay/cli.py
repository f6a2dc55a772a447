"""Build, characterise and report finedelay cells."""
import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import assemble, char, flop_report, kit, lef, report, verilog
from .atomic import write_text_atomic
from .errors import FinedelayError


class _Parser(argparse.ArgumentParser):
    """Bad arguments are bad input too: one line and exit 1, like every other failure."""

    def error(self, message):
        print(f"finedelay: error: {message}", file=sys.stderr)
        sys.exit(1)


def library_cells(root):
    """Every cell that has a recipe under cells/, in name order."""
    return sorted(p.stem for p in (Path(root) / "cells").glob("*.toml"))


def write_gds_atomic(layout, path):
    path = Path(path)
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".tmp.gds",
                                             dir=path.parent)
        os.close(handle)
        layout.write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except (OSError, RuntimeError) as error:
        raise FinedelayError(f"cannot write {path}: {error}") from None
    finally:
        if temporary and os.path.exists(temporary):
            os.unlink(temporary)


def build(cells, root, out, kit_name):
    kit.root(kit_name)
    root, out = Path(root), Path(out)
    if not (root / "cells").is_dir():
        raise FinedelayError(f"no cells/ folder under {root}")
    known = library_cells(root)
    if not known:
        raise FinedelayError(f"no cell recipe in {root / 'cells'}")
    for cell in cells or known:
        if cell not in known:
            raise FinedelayError(f"unknown cell '{cell}': no cells/{cell}.toml")
        schematic = root / "cells" / f"{cell}.spice"
        recipe_path = root / "cells" / f"{cell}.toml"
        if not schematic.is_file():
            raise FinedelayError(f"missing schematic {schematic}")
        layout, info = assemble.build_layout(cell, schematic, recipe_path)
        rec = info["recipe"]
        # The LEF is made before either view is written, so a cell whose LEF cannot be made
        # leaves no GDS either.
        lef_text = lef.render(layout, cell, rec.lef_pins(), f"finedelay build {cell}")
        write_gds_atomic(layout, out / "gds" / f"{cell}.gds")
        write_text_atomic(out / "lef" / f"{cell}.lef", lef_text)
        print(f"{cell}: {info['sites']} sites ({info['width']:.2f} um wide), "
              f"{out / 'gds' / (cell + '.gds')}, {out / 'lef' / (cell + '.lef')}")


def main(argv=None):
    parser = _Parser(prog="finedelay", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    p_build = sub.add_parser("build", help="write build/gds/CELL.gds and build/lef/CELL.lef")
    p_build.add_argument("cells", nargs="*", help="cells to build (default: every recipe)")
    p_build.add_argument("--root", default=".", help="project folder holding cells/")
    p_build.add_argument("--out", default="build", help="folder for the views")
    p_build.add_argument("--kit", default=kit.KIT_NAME, help="process kit (only ihp-sg13g2)")
    p_char = sub.add_parser("char", help="write build/lib/finedelay_CORNER.lib")
    p_char.add_argument("cells", nargs="*", help="cells to characterise (default: every recipe)")
    p_char.add_argument("--corner", required=True, help="typ_1p20V_25C or slow_1p08V_125C")
    p_char.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: every core)")
    p_char.add_argument("--root", default=".", help="project folder holding cells/")
    p_char.add_argument("--out", default="build", help="folder for run folders and the Liberty")
    p_char.add_argument("--extracted", help="folder of CELL.spice (default: OUT/extracted)")
    p_char.add_argument("--max-step-ps", type=float, default=char.spice.MAX_STEP_PS,
                        help="largest ngspice time step in ps")
    p_char.add_argument("--bends", action="store_true",
                        help="also simulate midpoints and print where interpolation misses")
    p_views = sub.add_parser("views", help="write build/verilog/CELL.v from the typical Liberty")
    p_views.add_argument("cells", nargs="*", help="cells (default: every recipe)")
    p_views.add_argument("--root", default=".", help="project folder holding cells/")
    p_views.add_argument("--out", default="build", help="folder for the views")
    p_views.add_argument("--lib",
                         help="Liberty to read (default: OUT/lib/finedelay_typ_1p20V_25C.lib)")
    p_report = sub.add_parser("report", help="write reports/area.md: our cells beside the kit's")
    p_report.add_argument("--root", default=".", help="project folder holding cells/ and lib/")
    p_report.add_argument("--out", help="report to write (default: ROOT/reports/area.md)")
    p_report.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                          help="ngspice runs at once (default: every core)")
    p_report.add_argument("--lib", help="typical Liberty to hold the bench against "
                                        "(default: ROOT/lib/finedelay_typ_1p20V_25C.lib)")
    p_flop = sub.add_parser("flop-report",
                            help="write reports/sequential.md and its T_DQ plot: fd_dfftgk_1's "
                                 "setup, push-out, race margin and zero-slack chain")
    p_flop.add_argument("--root", default=".", help="project folder holding lib/, lef/ and benches/")
    p_flop.add_argument("--out", help="report to write (default: ROOT/reports/sequential.md); "
                                      "the plot goes beside it as NAME_tdq.png")
    p_flop.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: every core)")
    p_flop.add_argument("--extracted", help="folder of CELL.spice (default: ROOT/build/extracted)")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.cells, args.root, args.out, args.kit)
        elif args.command == "char":
            char.characterise(args.cells, args.corner, args.root, args.out, args.extracted,
                              args.jobs, max_step_ps=args.max_step_ps, bends=args.bends)
        elif args.command == "views":
            verilog.views(args.cells, args.root, args.out, args.lib)
        elif args.command == "report":
            for row in report.run(args.root, args.out, args.jobs, args.lib):
                print(f"{row.name}: {row.sites} sites, hold {row.hold_ps:.1f} ps, "
                      f"{row.area_per_ps:.5f} um^2/ps beside {row.nearest.name}'s "
                      f"{row.nearest.area_per_ps:.5f}, C_A {row.figures['cin_ff']:.2f} fF, "
                      f"{len(row.misses)} misses")
        elif args.command == "flop-report":
            for row in flop_report.run(args.root, args.out, args.jobs, extracted=args.extracted):
                print(f"{row.cell}: race margin {row.race_ps:.1f} ps, "
                      f"{row.area_per_ps:.4f} um^2/ps of race margin")
    except FinedelayError as error:
        print(f"finedelay: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
