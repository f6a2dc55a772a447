"""Characterisation of finedelay cells into one Liberty file per corner."""
import shutil
import time
from pathlib import Path

from .. import kit, recipe
from ..lef import macro_size
from ..errors import FinedelayError
from . import combinational, corners, liberty, sequential, spice, zero_slack

LIBRARY_PREFIX = "finedelay"


def library_name(corner_name):
    return f"{LIBRARY_PREFIX}_{corner_name}"


def recipe_cells(root):
    return sorted(path.stem for path in (Path(root) / "cells").glob("*.toml"))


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
            f"1/{spice.RAMP_STEPS} of the input ramp. Every run starts from the operating "
            "point. An X = A cell's run then takes the input back "
            f"{spice.TOGGLE_LEAD_NS:g} ns after the first edge, or once that edge has "
            "settled where it takes longer, so that each edge is measured from DC and after a "
            "toggle. Its tables hold at each grid point the start of lesser delay, with that "
            "run's transition, energy and input charge. Pin capacitance is the "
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


# Table variables by kind of arc
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
ENERGY_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


def name_templates(library):
    """One template per distinct grid and kind; tables take its name."""
    names = {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            groups = []
            for timing in pin.timings:
                if timing.timing_type in CONSTRAINT_TYPES:
                    groups.append(("lu_table_template", "constraint", CONSTRAINT_VARIABLES, timing))
                else:
                    groups.append(("lu_table_template", "delay", DELAY_VARIABLES, timing))
            groups += [("power_lut_template", "energy", ENERGY_VARIABLES, power)
                       for power in pin.powers]
            for kind, prefix, variables, arc in groups:
                for table in arc.tables.values():
                    key = (kind, prefix, table.index_1, table.index_2)
                    if key not in names:
                        size = f"{len(table.index_1)}"
                        if table.index_2:
                            size += f"x{len(table.index_2)}"
                        base = f"{prefix}_{size}"
                        taken = sum(1 for name in names.values() if name.startswith(base))
                        name = base if not taken else f"{base}_{taken + 1}"
                        names[key] = name
                        library.templates[name] = liberty.Template(
                            kind, variables[:2 if table.index_2 else 1], table.index_1,
                            table.index_2)
                    table.template = names[key]


def loop_phase(cell, corner):
    """Half the period at which STA times the flop's Q straight into its own D at zero slack,
    at the report CLK slew, from a cell characterised with long CLK phases (ns)."""
    probe = liberty.Library(f"{cell.name}_settled")
    probe.cells[cell.name] = cell
    name_templates(probe)
    period = zero_slack.period_of(probe, cell.name, sequential.REPORT_SLEW_NS,
                                  f"{cell.name} at {corner.name} with long CLK phases")
    return period.ps / 2000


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
    buffer = combinational.is_buffer(rec.function, inputs)
    combinational.check_grid(cell, slews, loads, buffer)
    area = lef_area(cell, [out / "lef", root / "lef"])
    return (spice.Bench(cell, netlist, ports, dict(rec.pins), corner, max_step_ps), rec,
            inputs, outputs[0], area)


def prepare_flop(cell, rec, corner, out, extracted, root):
    """A flip-flop's bench and LEF area, checked before any run starts."""
    netlist = extracted / f"{cell}.spice"
    if not netlist.is_file():
        raise FinedelayError(f"missing extraction {netlist}: run 'signoff extract "
                             f"signoff/finedelay.toml' after 'finedelay build'")
    ports = spice.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(rec.pins):
        raise FinedelayError(f"{netlist}: {cell} ports {' '.join(ports)} differ from the "
                             f"recipe's pins {' '.join(rec.pins)}")
    outputs = [pin for pin, kind in rec.pins.items() if kind == "output"]
    if outputs != ["Q"] or rec.clocked_on != "CLK" or rec.next_state != "D":
        raise FinedelayError(f"{cell}: the flip-flop bench drives CLK and D and reads Q; the "
                             f"recipe has clocked_on '{rec.clocked_on}', next_state "
                             f"'{rec.next_state}' and outputs {' '.join(outputs)}")
    area = lef_area(cell, [out / "lef", root / "lef"])
    return sequential.Bench(cell, netlist, ports, corner), area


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
    recipes = {cell: recipe.read(root / "cells" / f"{cell}.toml") for cell in cells or known}
    chosen = [cell for cell, rec in recipes.items() if not rec.sequential]
    flops = [cell for cell, rec in recipes.items() if rec.sequential]
    benches = {cell: prepare(cell, corner, root, out, extracted, max_step_ps, slews, loads)
               for cell in chosen}
    flop_benches = {cell: prepare_flop(cell, recipes[cell], corner, out, extracted, root)
                    for cell in flops}

    # runs
    pool = spice.Pool(out / "char" / corner.name, jobs)
    library = liberty.Library(library_name(corner.name), header(corner, max_step_ps))
    library.operating_conditions[corner.name] = {
        "process": 1, "temperature": corner.temperature, "voltage": corner.vdd}
    spreads = {}
    for cell, (cell_bench, rec, inputs, output, area) in benches.items():
        started, runs = time.monotonic(), pool.runs
        library.cells[cell] = combinational.characterise_cell(
            cell_bench, rec.function, inputs, output, slews, loads, pool, area, rec.footprint,
            spreads=spreads)
        library.cells[cell].dont_use = rec.dont_use
        report(f"{cell} {corner.name}: {pool.runs - runs} ngspice runs in "
               f"{time.monotonic() - started:.1f} s")
        if bends:
            check_bends(cell_bench, library.cells[cell], rec.function, inputs, output,
                        slews, loads, pool, report)

    for cell, (flop_bench, area) in flop_benches.items():
        started, runs = time.monotonic(), pool.runs
        rec = recipes[cell]
        measured = sequential.measure(flop_bench, pool, name=cell)
        settled = sequential.build_cell(flop_bench, measured, area, rec.footprint, rec.dont_use,
                                        rec.clocked_on, rec.next_state)
        phase = loop_phase(settled, corner)
        measured = sequential.measure_in_phase(flop_bench, pool, measured, phase, name=cell)
        library.cells[cell] = sequential.build_cell(
            flop_bench, measured, area, rec.footprint, rec.dont_use, rec.clocked_on,
            rec.next_state)
        report(f"{cell} {corner.name}: setup searched with CLK low and high for "
               f"{phase * 1000:.1f} ps around the edge")
        report(f"{cell} {corner.name}: {pool.runs - runs} ngspice points in "
               f"{time.monotonic() - started:.1f} s")

    # one write, after every cell has passed
    name_templates(library)
    library.attributes["comment"] += combinational.spread_comment(spreads)
    command = f"finedelay char --corner {corner.name}"
    if cells and sorted(cells) != known:
        command += " " + " ".join(cells)
    path = out / "lib" / f"{library.name}.lib"
    liberty.write(path, library, f"Generated by: {command}; do not edit.")
    report(f"{path}: {len(chosen) + len(flops)} cells, {pool.runs} ngspice runs")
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
