"""Characterisation of finedelay cells into one Liberty file per corner."""
import shutil
import time
from pathlib import Path

from .. import kit, recipe
from ..lef import macro_size
from ..errors import FinedelayError
from . import combinational, corners, liberty, spice

LIBRARY_PREFIX = "finedelay"


def library_name(corner_name):
    return f"{LIBRARY_PREFIX}_{corner_name}"


def recipe_cells(root):
    return sorted(path.stem for path in (Path(root) / "cells").glob("*.toml"))


def combinational_cells(root, cells, named, report):
    """The cells this characteriser measures: a flip-flop is left out with a line, or refused
    where it is named."""
    chosen = []
    for cell in cells:
        if recipe.read(Path(root) / "cells" / f"{cell}.toml").sequential:
            message = f"{cell}: sequential characterisation is not built yet"
            if named:
                raise FinedelayError(message)
            report(f"{message}; left out of the Liberty")
            continue
        chosen.append(cell)
    return chosen


def lef_area(cell, folders):
    """Width times height of the cell's LEF, from the first folder that holds one."""
    for folder in folders:
        path = Path(folder) / f"{cell}.lef"
        if path.is_file():
            width, height = macro_size(path, cell)
            return round(width * height, 6)
    raise FinedelayError(f"no LEF of {cell} in {', '.join(str(f) for f in folders)}")


def header(corner, max_step_ps):
    """Library attributes in writing order."""
    return {
        "comment": (
            "finedelay cells characterised in ngspice on their extracted netlists. Delays at "
            "50 % of VDD, transitions from 20 to 80 %, straight-ramp inputs, ideal capacitive "
            f"loads, a time step of at most {max_step_ps:g} ps and at most "
            f"1/{spice.RAMP_STEPS} of the input ramp. Pin capacitance is the "
            "charge into the pin over the swing at input transition "
            f"{combinational.REPORT_SLEW_NS:g} ns and load {combinational.REPORT_LOAD_PF:g} pF. "
            "Energy is drawn from VDD over the output edge, less leakage and, on a rising "
            "output, less the load's C V2."),
        "delay_model": "table_lookup",
        "in_place_swap_mode": "match_footprint",
        "time_unit": "1ns",
        "voltage_unit": "1V",
        "current_unit": "1uA",
        "leakage_power_unit": "1pW",
        "pulling_resistance_unit": "1kohm",
        "capacitive_load_unit": (1, "pf"),
        "nom_process": 1,
        "nom_temperature": corner.temperature,
        "nom_voltage": corner.vdd,
        "input_threshold_pct_rise": 50,
        "input_threshold_pct_fall": 50,
        "output_threshold_pct_rise": 50,
        "output_threshold_pct_fall": 50,
        "slew_lower_threshold_pct_rise": 20,
        "slew_lower_threshold_pct_fall": 20,
        "slew_upper_threshold_pct_rise": 80,
        "slew_upper_threshold_pct_fall": 80,
        "slew_derate_from_library": 1,
        "default_operating_conditions": corner.name,
    }


def name_templates(library):
    """One template per distinct grid; tables take its name."""
    names = {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for group, kind, prefix, variables in (
                    (pin.timings, "lu_table_template", "delay",
                     ("input_net_transition", "total_output_net_capacitance")),
                    (pin.powers, "power_lut_template", "energy",
                     ("input_transition_time", "total_output_net_capacitance"))):
                for arc in group:
                    for table in arc.tables.values():
                        key = (kind, table.index_1, table.index_2)
                        if key not in names:
                            base = f"{prefix}_{len(table.index_1)}x{len(table.index_2)}"
                            taken = sum(1 for name in names.values() if name.startswith(base))
                            name = base if not taken else f"{base}_{taken + 1}"
                            names[key] = name
                            library.templates[name] = liberty.Template(
                                kind, variables, table.index_1, table.index_2)
                        table.template = names[key]


def prepare(cell, corner, root, out, extracted, max_step_ps, slews, loads):
    """Everything a cell's runs need, checked before any run starts.

    Returns the bench, the recipe, the input pins, the output pin and the LEF area.
    """
    # netlist and recipe
    netlist = extracted / f"{cell}.spice"
    if not netlist.is_file():
        raise FinedelayError(f"missing extraction {netlist}: run 'signoff extract "
                             f"signoff/finedelay.toml' after 'finedelay build'")
    rec = recipe.read(root / "cells" / f"{cell}.toml")
    ports = spice.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(rec.pins):
        raise FinedelayError(f"{netlist}: {cell} ports {' '.join(ports)} differ from the "
                             f"recipe's pins {' '.join(rec.pins)}")

    # pins
    rec.supply("power")
    rec.supply("ground")
    inputs = [pin for pin, kind in rec.pins.items() if kind == "input"]
    outputs = [pin for pin, kind in rec.pins.items() if kind == "output"]
    if len(outputs) != 1:
        raise FinedelayError(f"{cell}: the recipe's one function needs one output pin, "
                             f"not {len(outputs)}")

    # grid and area
    buffer = len(inputs) == 1 and combinational.parse_function(rec.function) == ("pin", inputs[0])
    combinational.check_grid(cell, slews, loads, buffer)
    area = lef_area(cell, [out / "lef", root / "lef"])
    return (spice.Bench(cell, netlist, ports, dict(rec.pins), corner, max_step_ps), rec,
            inputs, outputs[0], area)


def characterise(cells, corner_name, root=".", out="build", extracted=None, jobs=1,
                 slews=combinational.SLEWS_NS, loads=combinational.LOADS_PF,
                 max_step_ps=spice.MAX_STEP_PS, bends=False, report=print):
    """Characterise cells (default: every recipe) at a corner; write out/lib/finedelay_C.lib."""
    # tools and kit
    corner = corners.corner(corner_name)
    kit.root()
    if shutil.which("ngspice") is None:
        raise FinedelayError("ngspice is not on PATH")

    # every cell checked before any run
    root, out = Path(root), Path(out)
    extracted = Path(extracted) if extracted else out / "extracted"
    known = recipe_cells(root)
    if not known:
        raise FinedelayError(f"no cell recipe in {root / 'cells'}")
    for cell in cells:
        if cell not in known:
            raise FinedelayError(f"unknown cell '{cell}': no cells/{cell}.toml")
    chosen = combinational_cells(root, list(cells) or known, bool(cells), report)
    benches = {cell: prepare(cell, corner, root, out, extracted, max_step_ps, slews, loads)
               for cell in chosen}

    # runs
    pool = spice.Pool(out / "char" / corner.name, jobs)
    library = liberty.Library(library_name(corner.name), header(corner, max_step_ps))
    library.operating_conditions[corner.name] = {
        "process": 1, "temperature": corner.temperature, "voltage": corner.vdd}
    for cell, (cell_bench, rec, inputs, output, area) in benches.items():
        started, runs = time.monotonic(), pool.runs
        library.cells[cell] = combinational.characterise_cell(
            cell_bench, rec.function, inputs, output, slews, loads, pool, area, rec.footprint)
        library.cells[cell].dont_use = rec.dont_use
        report(f"{cell} {corner.name}: {pool.runs - runs} ngspice runs in "
               f"{time.monotonic() - started:.1f} s")
        if bends:
            check_bends(cell_bench, library.cells[cell], rec.function, inputs, output,
                        slews, loads, pool, report)

    # one write, after every cell has passed
    name_templates(library)
    command = f"finedelay char --corner {corner.name}"
    if cells and sorted(cells) != known:
        command += " " + " ".join(cells)
    path = out / "lib" / f"{library.name}.lib"
    liberty.write(path, library, f"Generated by: {command}; do not edit.")
    report(f"{path}: {len(chosen)} cells, {pool.runs} ngspice runs")
    return path


def check_bends(bench, cell, function, inputs, output, slews, loads, pool, report):
    """Print how far interpolation misses simulated points off the grid, against arcs' tolerance."""
    for pin, arcs in combinational.arcs(function, inputs, output).items():
        timing = cell.pin(output).timing(pin)
        for arc in arcs:
            misses = combinational.midpoint_misses(bench, arc, slews, loads, timing.tables, pool)
            label = f"{bench.cell} {bench.corner.name} {pin}{arc.when and ' when ' + arc.when}"

            # worst of each table
            worst = {}
            for miss in misses:
                worst.setdefault(miss.table, miss)
            for name, miss in sorted(worst.items()):
                report(f"{label} {name}: worst {miss.where}, interpolated "
                       f"{miss.interpolated:.4f} ns, simulated {miss.simulated:.4f} ns, "
                       f"{miss.share:.2f} of the arcs tolerance")

            # every miss past the tolerance
            over = [miss for miss in misses if miss.share > 1]
            report(f"{label}: {len(over)} of {len(misses)} figures off the grid miss by more "
                   f"than the arcs tolerance")
            for miss in over:
                report(f"  {miss.table} {miss.where}: interpolated {miss.interpolated:.4f} ns, "
                       f"simulated {miss.simulated:.4f} ns")
