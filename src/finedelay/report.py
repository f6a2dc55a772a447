"""Width, area per ps of hold delay, input capacitance and energy beside the kit's cells."""
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import holdbench, recipe as recipes
from .lef import macro_size
from .atomic import write_text_atomic
from .char import combinational, library_name, liberty
from .char.corners import CORNERS, TYPICAL, corner as find_corner
from .char.spice import TOGGLE_LEAD_NS
from .errors import FinedelayError

RELEASE_CELLS = ("fd_dly2_1", "fd_dly4_1", "fd_pdly2b_1", "fd_pgen_1", "fd_dfftgk_1")
LATER_CELLS = ("fd_dly2_2", "fd_dly4_2", "fd_pdly2b_2", "fd_pulsedlat_1", "fd_hold_1")
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16",
             "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")

# OpenROAD's hold repair refuses an insertion that slows its driver's edge too much, and
# resizes a delay cell away on a fanout net whose load is past its max_capacitance.
INPUT_CAPACITANCE_BOUND_FF = 3.0
MAX_CAPACITANCE_FLOOR_FF = 22.0

# Same tolerance as signoff's arcs check: the larger of 5 % and 2 ps
TOLERANCE_PCT = 5.0
TOLERANCE_PS = 2.0

SLEW_NS = holdbench.SLEW_PS / 1000
LOAD_PF = holdbench.LOAD_FF / 1000
ROW_HEIGHT_UM = 3.78
SITE_UM = 0.48

COMMAND = "finedelay report"


@dataclass
class Row:
    """One cell on the hold bench."""
    name: str
    width_um: float
    height_um: float
    figures: dict
    netlist: str = ""
    kit: bool = False
    nearest: "Row" = None
    misses: list = field(default_factory=list)

    @property
    def area_um2(self):
        return self.width_um * self.height_um

    @property
    def sites(self):
        return round(self.width_um / SITE_UM)

    @property
    def hold_ps(self):
        return holdbench.hold_ps(self.figures)

    @property
    def area_per_ps(self):
        return area_per_ps(self.area_um2, self.hold_ps)


# FIGURES

def area_per_ps(area_um2, hold_ps):
    """um^2 of cell for each ps of hold delay; less is better."""
    if area_um2 <= 0 or hold_ps <= 0:
        raise FinedelayError(f"area {area_um2} um^2 and hold delay {hold_ps} ps must be positive")
    return area_um2 / hold_ps


def nearest_kit_cell(hold_ps, kit_rows):
    """The kit cell whose hold delay is nearest; a tie goes to the smaller cell, then the name."""
    if not kit_rows:
        raise FinedelayError("no kit cell to compare with")
    return min(kit_rows, key=lambda row: (abs(row.hold_ps - hold_ps), row.area_um2, row.name))


def within_tolerance(measured, expected, unit_ps=False):
    """True where measured lies within the arcs tolerance of expected."""
    allowed = abs(expected) * TOLERANCE_PCT / 100
    if unit_ps:
        allowed = max(allowed, TOLERANCE_PS)
    return abs(measured - expected) <= allowed


def insertable(rec):
    """An X = A cell with one input, the kind OpenROAD's hold repair may insert."""
    inputs = [name for name, kind in rec.pins.items() if kind == "input"]
    return combinational.is_buffer(rec.function, inputs)


def misses(row, rec, cell_library):
    """Why a cell misses the kit or a bound; an empty list when it meets them all."""
    found = []
    kit_row = row.nearest
    if row.area_per_ps > kit_row.area_per_ps:
        found.append(f"area per ps {row.area_per_ps:.5f} um^2/ps over {kit_row.name}'s "
                     f"{kit_row.area_per_ps:.5f}")
    if row.figures["energy_fj"] > kit_row.figures["energy_fj"]:
        found.append(f"energy {row.figures['energy_fj']:.2f} fJ over {kit_row.name}'s "
                     f"{kit_row.figures['energy_fj']:.2f} fJ")
    if insertable(rec):
        input_pin = next(name for name, kind in rec.pins.items() if kind == "input")
        output_pin = next(name for name, kind in rec.pins.items() if kind == "output")
        capacitance = _required(cell_library.pin(input_pin).capacitance,
                                f"{row.name} pin {input_pin} capacitance") * 1000
        if capacitance > INPUT_CAPACITANCE_BOUND_FF + 1e-9:
            found.append(f"Liberty capacitance on {input_pin} {capacitance:.2f} fF over the "
                         f"{INPUT_CAPACITANCE_BOUND_FF:g} fF bound")
        max_capacitance = _required(cell_library.pin(output_pin).max_capacitance,
                                    f"{row.name} pin {output_pin} max_capacitance") * 1000
        if max_capacitance < MAX_CAPACITANCE_FLOOR_FF - 1e-9:
            found.append(f"max_capacitance on {output_pin} {max_capacitance:.1f} fF under the "
                         f"{MAX_CAPACITANCE_FLOOR_FF:g} fF floor")
    return found


def _required(value, what):
    if value is None:
        raise FinedelayError(f"Liberty has no {what}")
    return value


# INPUTS

def start_spreads(liberty_path, typical, cells):
    """{(cell, corner): Spread} of each X = A cell in cells, a {name: recipe}, from the
    comment of every corner's Liberty; the other corners' files lie beside the typical one."""
    buffers = [cell for cell, rec in cells.items() if insertable(rec)]
    by_corner = {}
    for name in CORNERS if buffers else ():
        path = liberty_path if name == TYPICAL else (
            liberty_path.parent / f"{library_name(name)}.lib")
        library = typical if name == TYPICAL else liberty.read(path)
        comment = str(library.attributes.get("comment", ""))
        by_corner[name] = (path, combinational.read_spreads(comment, path))
    found = {}
    for cell in buffers:
        for name, (path, spreads) in by_corner.items():
            if cell not in spreads:
                raise FinedelayError(f"{path}: the library comment gives no start spread of "
                                     f"{cell}")
            found[(cell, name)] = spreads[cell]
    return found


def extraction(root, cell):
    path = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise FinedelayError(f"missing extraction {path}: run signoff extract "
                             f"signoff/finedelay.toml {cell}")
    return path


# RUN

def measure(root, cells, jobs, out):
    """Our built cells and the kit's cells on the hold bench in one pool."""
    work = []
    for name, is_kit in [(cell, False) for cell in cells] + [(cell, True) for cell in KIT_CELLS]:
        path = extraction(root, name)
        if is_kit:
            width, height = holdbench.kit_cell_size(name)
        else:
            width, height = macro_size(Path(root) / "lef" / f"{name}.lef", name)
        work.append((name, is_kit, path, width, height))
    pool = holdbench.Pool(out, jobs)
    runs = [holdbench.job(path.read_text(), name, name, origin=str(path))
            for name, _, path, _, _ in work]
    results = pool.map(runs)
    return [Row(name, width, height, figures, netlist=str(path), kit=is_kit)
            for (name, is_kit, path, width, height), figures in zip(work, results)]


def cross_check(row, cell_library, vdd):
    """Hold delay, C_A and energy of the bench against the Liberty at the bench's point."""
    timing = cell_library.pin("X").timing("A")
    power = cell_library.pin("X").power("A")
    pin = cell_library.pin("A")
    rise = timing.table("cell_rise").entry(SLEW_NS, LOAD_PF) * 1000
    fall = timing.table("cell_fall").entry(SLEW_NS, LOAD_PF) * 1000
    internal = (power.table("rise_power").entry(SLEW_NS, LOAD_PF)
                + power.table("fall_power").entry(SLEW_NS, LOAD_PF)) * 1000
    rise_capacitance = _required(pin.rise_capacitance, f"{row.name} A rise_capacitance") * 1000
    capacitance = _required(pin.capacitance, f"{row.name} A capacitance") * 1000
    # The bench counts what the Liberty leaves out: the load's C V^2 and A's charge on its rise.
    energy = internal + (holdbench.LOAD_FF + rise_capacitance) * vdd ** 2
    checks = [("hold delay, ps", row.hold_ps, min(rise, fall), True),
              ("C_A, fF", row.figures["cin_ff"], capacitance, False),
              ("energy of a rise and a fall, fJ", row.figures["energy_fj"], energy, False)]
    results = []
    for what, bench, table, in_ps in checks:
        results.append((row.name, what, bench, table, within_tolerance(bench, table, in_ps)))
    return results


def run(root=".", out=None, jobs=None, liberty_path=None, work=None):
    """Measure, compare and write the report; returns the rows of our cells."""
    root = Path(root)
    out = Path(out) if out else root / "reports" / "area.md"
    work = Path(work) if work else root / "build" / "report"
    jobs = jobs or os.cpu_count() or 1
    liberty_path = Path(liberty_path) if liberty_path else (
        root / "lib" / f"finedelay_{TYPICAL}.lib")
    vdd = find_corner(TYPICAL).vdd
    built = [cell for cell in RELEASE_CELLS + LATER_CELLS
             if (root / "cells" / f"{cell}.toml").is_file()]
    if not built:
        raise FinedelayError(f"no release cell has a recipe under {root / 'cells'}")
    library = liberty.read(liberty_path)
    recipes_by_cell = {cell: recipes.read(root / "cells" / f"{cell}.toml") for cell in built}
    # A flip-flop has no hold delay: its figure is area per ps of race margin
    flops = [cell for cell in built if recipes_by_cell[cell].sequential]
    built = [cell for cell in built if cell not in flops]
    for cell in built:
        library.cell(cell)
    spreads = start_spreads(liberty_path, library, {cell: recipes_by_cell[cell] for cell in built})
    rows = measure(root, built, jobs, work)
    race = None
    if flops:
        # Imported here: the flip-flop report uses this module's tolerance
        from . import flop_report
        if flops != [flop_report.CELL]:
            raise FinedelayError(f"the race-margin bench knows {flop_report.CELL}, not "
                                 f"{', '.join(flops)}")
        race = flop_report.race_rows(root, jobs, work / "flop")
    ours = [row for row in rows if not row.kit]
    kit_rows = [row for row in rows if row.kit]
    checks = []
    for row in ours:
        row.nearest = nearest_kit_cell(row.hold_ps, kit_rows)
        row.misses = misses(row, recipes_by_cell[row.name], library.cell(row.name))
        checks += cross_check(row, library.cell(row.name), vdd)
    failed = [check for check in checks if not check[4]]
    text = render(ours, kit_rows, checks,
                  [c for c in RELEASE_CELLS if c not in built and c not in flops], race,
                  liberty_path.relative_to(root) if liberty_path.is_relative_to(root)
                  else liberty_path, jobs, spreads)
    if failed:
        name, what, bench, table, _ = failed[0]
        raise FinedelayError(f"cross-check failed for {name}: {what} {bench:.2f} on the bench "
                             f"against {table:.2f} in {liberty_path}")
    write_text_atomic(out, text)
    return ours


# WRITER

def _hand_calculation(row):
    return (f"{row.name}: {row.width_um:g} um x {row.height_um:g} um = "
            f"{row.width_um * row.height_um:.3f} um^2, over {row.hold_ps:.1f} ps = "
            f"{row.width_um * row.height_um / row.hold_ps:.5f} um^2/ps")


def race_lines(race):
    """The flip-flop beside the kit's on the race-margin bench, both data edges."""
    lines = ["| cell | sites | area um^2 | reset | t_cCQ ps, D rise / fall | t_h ps, D rise / fall "
             "| race margin ps | area per ps um^2/ps |", "|---|---|---|---|---|---|---|---|"]
    for row in race:
        lines.append(
            f"| {row.cell} | {round(row.area_um2 / ROW_HEIGHT_UM / SITE_UM)} | {row.area_um2:.2f} "
            f"| {row.reset} | {row.t_ccq[True] * 1000:.1f} / {row.t_ccq[False] * 1000:.1f} "
            f"| {row.t_h[True] * 1000:.1f} / {row.t_h[False] * 1000:.1f} | {row.race_ps:.1f} "
            f"| {row.area_per_ps:.5f} |")
    return lines


def render(ours, kit_rows, checks, not_built, race, liberty_path, jobs, spreads):
    corner = find_corner(TYPICAL)
    head = ("| cell | sites | area um^2 | hold ps | rise ps | fall ps | area per ps um^2/ps "
            "| C_A fF | energy fJ |")
    rule = "|---|---|---|---|---|---|---|---|---|"

    def line(row):
        figures = row.figures
        return (f"| {row.name} | {row.sites} | {row.area_um2:.2f} | {row.hold_ps:.1f} "
                f"| {figures['tpd_rise_ps']:.1f} | {figures['tpd_fall_ps']:.1f} "
                f"| {row.area_per_ps:.5f} | {figures['cin_ff']:.2f} "
                f"| {figures['energy_fj']:.2f} |")

    comparison = ["| cell | sites | area per ps um^2/ps | C_A fF | energy fJ | nearest kit cell "
                  "| its hold ps | its area per ps | its C_A fF | its energy fJ |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
    for row in ours:
        kit_row = row.nearest
        comparison.append(
            f"| {row.name} | {row.sites} | {row.area_per_ps:.5f} | {row.figures['cin_ff']:.2f} "
            f"| {row.figures['energy_fj']:.2f} | {kit_row.name} | {kit_row.hold_ps:.1f} "
            f"| {kit_row.area_per_ps:.5f} | {kit_row.figures['cin_ff']:.2f} "
            f"| {kit_row.figures['energy_fj']:.2f} |")
    if race:
        flop, kit_flop = race
        comparison.append(f"| {flop.cell} | race margin, below | {flop.area_per_ps:.5f} | | "
                          f"| {kit_flop.cell} | | {kit_flop.area_per_ps:.5f} | | |")
    for cell in not_built:
        comparison.append(f"| {cell} | not built | | | | | | | | |")
    at_or_under = sum(row.area_per_ps <= row.nearest.area_per_ps for row in ours
                      if row.name in RELEASE_CELLS)
    miss_lines = [f"- {row.name}: {miss}" for row in ours for miss in row.misses]
    if race:
        at_or_under += flop.area_per_ps <= kit_flop.area_per_ps
        if flop.area_per_ps > kit_flop.area_per_ps:
            miss_lines.append(f"- {flop.cell}: area per ps of race margin over "
                              f"{kit_flop.cell}'s")
    miss_lines += [f"- {cell}: not built" for cell in not_built]
    race_section = []
    if race:
        race_section = [
            "## Flip-flop beside sg13g2_dfrbpq_1",
            "",
            f"The flip-flop's figure is area per ps of race margin t_cCQ - t_h (\"Low-Power "
            "Multi-GHz Circuit Techniques for On-chip Clocking\", eq. 2.8) at "
            f"{TYPICAL}, the worse of D rising and falling, with D and CLK slews of "
            f"{SLEW_NS:g} ns and {LOAD_PF:g} pF on Q. Both flip-flops run on the bench of "
            "`finedelay char` in this run. Our t_cCQ and t_h are read from the Liberty that "
            "the same bench wrote, the kit cell's come from its own searches "
            "(`reports/sequential.md` gives the method).",
            "",
            *race_lines(race),
            "",
        ]
    check_lines = ["| cell | figure | bench | Liberty | within 5 % or 2 ps |", "|---|---|---|---|---|"]
    check_lines += [f"| {name} | {what} | {bench:.2f} | {table:.2f} | {'yes' if ok else 'no'} |"
                    for name, what, bench, table, ok in checks]
    spread_lines = ["| cell | corner | rise ps | fall ps |", "|---|---|---|---|"]
    spread_lines += [f"| {cell} | {name} | {spread.rise_ps:.1f} | {spread.fall_ps:.1f} |"
                     for (cell, name), spread in spreads.items()]
    lines = [
        f"<!-- Generated by: {COMMAND}; do not edit. -->",
        "# Area per ps of hold delay beside the kit",
        "",
        f"Made by `{COMMAND}` (`make report`) with {jobs} ngspice workers on the netlists that "
        "`signoff extract signoff/finedelay.toml` writes, ours and the kit's alike, in one run "
        f"on one bench: corner {TYPICAL} ({corner.section}, {corner.vdd:g} V, "
        f"{corner.temperature:g} C), a straight ramp of {holdbench.SLEW_PS:g} ps (20 to 80 %) "
        f"on A, {holdbench.LOAD_FF:g} fF on X. Area is the LEF size.",
        "",
        "- Hold delay is the lesser of the rise and fall delay from A to X at 50 %.",
        "- C_A is the charge into A over the swing, the mean of the rise and the fall.",
        "- Energy is that of one rise and one fall of A: drawn from VDD, plus the charge that the "
        f"driver puts into A on its rise times VDD. It includes the load's "
        f"{holdbench.load_energy_fj(holdbench.LOAD_FF):.1f} fJ.",
        "- The nearest kit cell is the kit buffer or delay gate whose hold delay is nearest.",
        "",
        "## Our cells",
        "",
        head, rule, *[line(row) for row in ours],
        "",
        "## Beside the nearest kit cell",
        "",
        *comparison,
        "",
        f"{at_or_under} of {len(RELEASE_CELLS)} release 0.1 cells are at or under the nearest "
        f"kit cell's area per ps; the target is four of five. Later cells "
        f"({', '.join(LATER_CELLS)}) are listed where built and not counted.",
        "",
        *race_section,
        "## Kit cells on the same bench",
        "",
        head, rule, *[line(row) for row in kit_rows],
        "",
        "## Cross-checks",
        "",
        "Area per ps worked out step by step from the LEF's SIZE and the hold delay above "
        "(`tests/test_report.py` holds the same formula to a written-out figure):",
        "",
        *[f"- {_hand_calculation(row)}" for row in ours],
        "",
        f"The bench against the Liberty `{liberty_path}` at the same point "
        f"({SLEW_NS:g} ns, {LOAD_PF:g} pF), a second simulation by `finedelay char`. The "
        "Liberty's energy is its rise and fall internal energy plus the load's and A's "
        "C V^2, which the bench counts and the Liberty leaves out.",
        "",
        *check_lines,
        "",
        "## Delay after a toggle",
        "",
        "The stacks' inner nodes settle over microseconds, so an edge soon after the input "
        "toggled is faster than one from DC. `finedelay char` measures each edge of an X = A "
        f"cell from the operating point and again {TOGGLE_LEAD_NS:g} ns after an edge the "
        "other way (longer where the output needs more time to settle). Its Liberty holds the "
        "lesser delay at each grid point. The table gives the delay from DC less that after "
        "the toggle where the two differ most on the grid, from each corner's Liberty comment. "
        "Hold needs the least delay, so a positive figure is the optimism that a start from DC "
        "alone would leave in the Liberty.",
        "",
        *spread_lines,
        "",
        "## Misses",
        "",
        "A miss is an area per ps or an energy over the nearest kit cell's, and for a cell that "
        "OpenROAD may insert (one input, X = A) a Liberty capacitance on A over "
        f"{INPUT_CAPACITANCE_BOUND_FF:g} fF or a max_capacitance under "
        f"{MAX_CAPACITANCE_FLOOR_FF:g} fF.",
        "",
        *(miss_lines or ["None."]),
        "",
    ]
    return "\n".join(lines)
