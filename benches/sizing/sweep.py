"""Sizing sweep of fd_dly2_1 and fd_dly4_1 for the most hold delay per area."""
import argparse
import csv
import hashlib
import io
import itertools
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from finedelay import assemble, holdbench, lef, netlist, rules
from finedelay import template as row_template
from finedelay.atomic import write_text_atomic
from finedelay.errors import FinedelayError

# CHOICE
CIN_BOUND_FF = 3.0                   # Liberty capacitance on A, every X = A cell
TRANSITION_LIMIT_PS = 329.4          # kit transition index 0.3294 ns
# Held back on the schematic for the extraction, which added 0.61 and 0.79 fF on A and
# up to 4.9 % on the X transitions of the first drawn pair of cells.
CIN_MARGIN_FF = 1.0
TRANSITION_MARGIN = 0.06
DELAY_RATIO_LIMIT = 2.0
MERIT_BAND = 0.06                    # points within 6 % of the best ps/um^2 count as equal
REPAIR_HOLD_PS = 250.0               # one cell per endpoint needing 150 to 250 ps
WIDE_LOAD_FF = 22.0                  # end of an X = A cell's load grid

# ROW
SITE_UM, ROW_HEIGHT_UM = 0.48, 3.78
BAND_N_UM, BAND_P_UM = 0.74, 1.12

# KIT CELLS ON THE SAME BENCH
KIT_CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1",
             "sg13g2_buf_1", "sg13g2_buf_2")
EXTRACTED = Path("build/extracted")


def cin_limit_ff():
    return CIN_BOUND_FF - CIN_MARGIN_FF


def transition_limit_ps():
    return TRANSITION_LIMIT_PS / (1 + TRANSITION_MARGIN)


# SIZING POINTS

@dataclass(frozen=True)
class Stage:
    """k devices in series per side; tied: only the rail-end pair takes the stage input."""
    k: int
    wn: float
    wp: float
    l: float
    tied: bool = False

    @property
    def code(self):
        return (f"k{self.k}{'t' if self.tied else ''}n{self.wn * 1000:.0f}"
                f"p{self.wp * 1000:.0f}l{self.l * 1000:.0f}")


STAGE_CODE = re.compile(r"k(\d+)(t?)n(\d+)p(\d+)l(\d+)")


@dataclass(frozen=True)
class Point:
    stages: tuple

    @property
    def family(self):
        return f"dly{len(self.stages)}"

    @property
    def name(self):
        return f"fd_{self.family}_" + "_".join(stage.code for stage in self.stages)


def check_stage(stage, rule, name):
    """Fail on a stage outside the kit's minima or the row's device bands."""
    if stage.k < 1:
        raise FinedelayError(f"{name}: stack depth must be 1 or more")
    if stage.tied and stage.k < 2:
        raise FinedelayError(f"{name}: a tied-on stack needs at least two devices per side")
    if stage.l < rule["Gat_a"] - 1e-9:
        raise FinedelayError(f"{name}: L {stage.l} um is below Gat.a {rule['Gat_a']} um")
    for device, width, band in (("NMOS", stage.wn, BAND_N_UM), ("PMOS", stage.wp, BAND_P_UM)):
        if width < rule["Act_a"] - 1e-9:
            raise FinedelayError(f"{name}: {device} W {width} um is below Act.a "
                                 f"{rule['Act_a']} um")
        if width > band + 1e-9:
            raise FinedelayError(f"{name}: {device} W {width} um is past the row's "
                                 f"{band} um band")


def rule_values():
    """The kit's rule values used here, by rule name."""
    return {name: rules.value(name) for name in
            ("Act_a", "Act_b", "Gat_a", "Gat_b", "Cnt_a", "Cnt_c", "Cnt_f")}


# AREA

def string_length(stages, rule):
    """Activ of [out] gates [supply contact] gates [out] for one or two stages."""
    joints = sum(stage.k - 1 for stage in stages)
    supplies = len(stages) - 1
    return (2 * (rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"])
            + sum(stage.k * stage.l for stage in stages) + joints * rule["Gat_b"]
            + supplies * (rule["Cnt_a"] + 2 * rule["Cnt_f"]))


def formula_sites(point, rule):
    """Least whole sites around the strings: two stages a string, Act.b between strings."""
    strings = [point.stages[i:i + 2] for i in range(0, len(point.stages), 2)]
    length = sum(string_length(part, rule) for part in strings)
    length += (len(strings) - 1) * rule["Act_b"]
    margin = math.ceil(rule["Act_b"] / 2 / rules.GRID - 1e-9) * rules.GRID
    return math.ceil(round((length + 2 * margin) / SITE_UM, 6))


def area_um2(sites):
    return sites * SITE_UM * ROW_HEIGHT_UM


# NETLIST

def diffusion(width, length, shared):
    """Area (m^2) and perimeter (m) of a source or drain, a shared one split in half."""
    if shared:
        return width * length / 2 * 1e-12, (width + length) * 1e-6
    return width * length * 1e-12, 2 * (width + length) * 1e-6


def stage_devices(index, stage, gate, out, rule):
    """(name, drain, gate, source, bulk, model, w, l, diffusion) of one stage, P then N.

    Letters run from the output end (A) to the rail end; a tied-on stack gives the stage
    input to the rail-end pair and holds the others on.
    """
    end = rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"]
    supply = rule["Cnt_f"] + rule["Cnt_a"] + rule["Cnt_f"]
    joint = rule["Gat_b"]
    devices = []
    for model, rail, on, width, tag, inner in (("sg13_lv_pmos", "VDD", "VSS", stage.wp, "P", "p"),
                                               ("sg13_lv_nmos", "VSS", "VDD", stage.wn, "N", "s")):
        letters = [chr(ord("A") + j) for j in range(stage.k)]
        nodes = [out] + [f"{inner}{index}{letter.lower()}" for letter in letters[:-1]] + [rail]
        for j, letter in enumerate(letters):
            drain, source = nodes[j], nodes[j + 1]
            last = j == stage.k - 1
            a_d, p_d = diffusion(width, end, False) if j == 0 else diffusion(width, joint, True)
            a_s, p_s = diffusion(width, supply if last else joint, True)
            devices.append((f"X{tag}{index}{letter}", drain,
                            gate if (last or not stage.tied) else on, source, rail, model,
                            width, stage.l, (a_d, a_s, p_d, p_s)))
    return devices


def point_devices(point, rule):
    outputs = [f"n{i}" for i in range(1, len(point.stages))] + ["X"]
    inputs = ["A"] + outputs[:-1]
    devices = []
    for index, (stage, gate, out) in enumerate(zip(point.stages, inputs, outputs), start=1):
        check_stage(stage, rule, point.name)
        devices.extend(stage_devices(index, stage, gate, out, rule))
    return devices


def device_line(device, with_diffusion):
    name, drain, gate, source, bulk, model, width, length, (a_d, a_s, p_d, p_s) = device
    line = f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 m=1"
    if with_diffusion:
        line += f" ad={a_d:.4e} as={a_s:.4e} pd={p_d:.4e} ps={p_s:.4e}"
    return line


def bench_netlist(point, rule):
    """The point as a subckt with the planned diffusion areas, for the bench."""
    return "\n".join([f".subckt {point.name} A X VDD VSS",
                      *(device_line(d, True) for d in point_devices(point, rule)),
                      f".ends {point.name}"])


def point_from_stages(codes):
    """The point named by its stage codes, as in k2n300p300l130_k4n300p300l350."""
    stages = []
    for code in codes.split("_"):
        match = STAGE_CODE.fullmatch(code)
        if not match:
            raise FinedelayError(f"stage code '{code}' is not k<depth>[t]n<nm>p<nm>l<nm>")
        k, tied, wn, wp, l = match.groups()
        stages.append(Stage(int(k), int(wn) / 1000, int(wp) / 1000, int(l) / 1000, tied == "t"))
    if len(stages) not in (2, 4):
        raise FinedelayError(f"'{codes}' gives {len(stages)} stages; a cell has 2 or 4")
    return Point(tuple(stages))


def generated_by(point, cell):
    codes = "_".join(stage.code for stage in point.stages)
    return (f"Generated by .venv/bin/python benches/sizing/sweep.py --write-cell {cell} "
            f"--stages {codes}")


def schematic_text(point, cell, rule):
    """cells/CELL.spice: the LVS reference, no diffusion areas."""
    lines = [f"* {generated_by(point, cell)}", f".subckt {cell} A X VDD VSS"]
    for index in range(1, len(point.stages) + 1):
        source = "A" if index == 1 else f"n{index - 1}"
        target = "X" if index == len(point.stages) else f"n{index}"
        lines.append(f"* stage {index}: {source} -> {target}")
        lines.extend(device_line(d, False) for d in point_devices(point, rule)
                     if d[0][2] == str(index))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# OpenROAD's hold repair inserts its one best-ranked delay footprint (DEL, DLY or dlygate)
# at every endpoint and never falls back to another cell, so fd_hold_1, the smallest cell that
# covers a 250 ps hold need, is the one a tool may insert. The stacked cells are for delays
# placed in RTL and are dont_use. Each usable X = A cell counts against the kit's five buffers
# when OpenROAD picks the buffer footprint, and one more would take that majority away.
FOOTPRINTS = {"fd_dly2_1": "FDDLY2", "fd_dly4_1": "FDDLY4", "fd_hold_1": "FDDLYHOLD"}
DONT_USE = ("fd_dly2_1", "fd_dly4_1")
FAMILIES = {"fd_dly2_1": "dly2", "fd_dly4_1": "dly4", "fd_hold_1": "dly2"}
# Trial cells that the sweep draws under other names
TRIAL_FOOTPRINT = "FDTRIAL"


def recipe_text(point, cell, rule):
    return "\n".join([
        f"# {generated_by(point, cell)}",
        f'cell = "{cell}"', 'function = "A"', f'footprint = "{FOOTPRINTS.get(cell, TRIAL_FOOTPRINT)}"',
        *(["dont_use = true"] if cell in DONT_USE else []), "",
        "[pins]", 'A = "input"', 'X = "output"', 'VDD = "power"', 'VSS = "ground"', ""])


def write_cell(cell, codes, root):
    """cells/CELL.spice and cells/CELL.toml for the point."""
    rule = rule_values()
    point = point_from_stages(codes)
    if cell not in FAMILIES:
        raise FinedelayError(f"unknown cell '{cell}' (known: {', '.join(FAMILIES)})")
    if FAMILIES[cell] != point.family:
        raise FinedelayError(f"{codes} is a {point.family} point, not a {FAMILIES[cell]} one "
                             f"as {cell} is")
    for stage in point.stages:
        check_stage(stage, rule, cell)
    write_text_atomic(root / "cells" / f"{cell}.spice", schematic_text(point, cell, rule))
    write_text_atomic(root / "cells" / f"{cell}.toml", recipe_text(point, cell, rule))
    return [f"{cell}: wrote cells/{cell}.spice and cells/{cell}.toml ({point.name})"]


def drawn(point, rule, folder, exact):
    """(sites, '') from the assembler, or (None, its reason) when it cannot draw the point.

    Without exact, the sites are the assembler's strings before pin access, which may add
    up to two; placing the pins takes seconds for a four-stage cell, so it is done only
    for the points that a choice depends on.
    """
    cell = "fd_sizing_t"
    schematic = folder / f"{cell}.spice"
    recipe = folder / f"{cell}.toml"
    write_text_atomic(schematic, schematic_text(point, cell, rule))
    write_text_atomic(recipe, recipe_text(point, cell, rule))
    try:
        if exact:
            return assemble.width_sites(schematic, recipe), ""
        parsed, subckt = assemble.read(cell, schematic, recipe)
        return assemble.Assembly(parsed, subckt, row_template.load()).sites, ""
    except (FinedelayError, ValueError) as error:
        return None, str(error).removeprefix(f"{cell}: ")
    except Exception as error:
        # Keep a crash of the assembler as the point's reason, not as a width.
        return None, f"assembler crashed: {type(error).__name__}: {error}"


def assembler_key():
    """A hash of the assembler's sources, so that a changed assembler draws every point again."""
    package = Path(assemble.__file__).parent
    digest = hashlib.sha1()
    for path in sorted([package / "assemble.py", package / "order.py", package / "tracks.py",
                        package / "template.toml", package / "rules.toml",
                        *(package / "pcells").glob("*.py")]):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def drc_verdicts(points, rule, folder):
    """'' for each point whose drawing passes the kit's DRC in signoff, else the rules it breaks."""
    cells, refused = [], {}
    for index, point in enumerate(points):
        cell = f"fd_drc{index}_t"
        write_text_atomic(folder / "cells" / f"{cell}.spice", schematic_text(point, cell, rule))
        write_text_atomic(folder / "cells" / f"{cell}.toml", recipe_text(point, cell, rule))
        try:
            layout, info = assemble.build_layout(cell, folder / "cells" / f"{cell}.spice",
                                                 folder / "cells" / f"{cell}.toml")
            text = lef.render(layout, cell, info["recipe"].lef_pins(), "sizing DRC trial")
        except FinedelayError as error:
            refused[index] = f"not built: {error}"
            continue
        layout.write(str(folder / f"{cell}.gds"))
        write_text_atomic(folder / f"{cell}.lef", text)
        cells.append(cell)
    if not cells:
        return [refused[index] for index in range(len(points))]
    config = folder / "sizing_drc.toml"
    write_text_atomic(config, "\n".join([
        'include = "signoff/finedelay.limits.toml"', "", "[library]",
        f"cells = [{', '.join(repr(cell) for cell in cells)}]".replace("'", '"'),
        f'layout = "{folder}/{{cell}}.gds"', f'schematic = "{folder}/cells/{{cell}}.spice"',
        f'lef = ["{folder}/{{cell}}.lef"]', 'verilog = "verilog/{cell}.v"', ""]))
    subprocess.run(["signoff", "run", str(config), "--only", "drc"], capture_output=True,
                   text=True, stdin=subprocess.DEVNULL)
    report = Path("build/signoff/sizing_drc/report.json")
    try:
        items = json.loads(report.read_text())["checks"]["drc"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as fault:
        raise FinedelayError(f"no DRC verdict in {report} ({fault})")
    verdicts = []
    for index in range(len(points)):
        if index in refused:
            verdicts.append(refused[index])
            continue
        cell = f"fd_drc{index}_t"
        mine = [item for item in items if item["name"].split("/")[0] == cell]
        if not mine:
            raise FinedelayError(f"{report}: no DRC item for {cell}")
        for item in mine:
            if item["status"] not in ("pass", "fail") or (item["status"] == "fail"
                                                          and "/" not in item["name"]):
                raise FinedelayError(f"{report}: DRC of {cell} did not run: {item['text']}")
        verdicts.append(", ".join(sorted(item["name"].split("/", 1)[1] for item in mine
                                         if item["status"] == "fail")))
    return verdicts


# FIGURES

def hold_ps(row):
    return holdbench.hold_ps(row)


def merit(row):
    """Hold delay per area, ps per um^2."""
    return hold_ps(row) / row["area_um2"]


def rejection(row):
    """Why a row fails the choice's limits, or '' when it passes."""
    try:
        delays = (row["tpd_rise_ps"], row["tpd_fall_ps"])
        transitions = (row["tr_rise_ps"], row["tr_fall_ps"])
        area = row["area_um2"]
        cin = row["cin_ff"]
    except KeyError as fault:
        raise FinedelayError(f"row {row.get('name', '?')}: no figure {fault}")
    if min(delays) <= 0 or min(transitions) <= 0 or area <= 0 or cin <= 0:
        raise FinedelayError(f"row {row.get('name', '?')}: a delay, transition, area or "
                             f"C_A is not positive")
    reasons = []
    if row.get("not_drawable"):
        reasons.append("not drawable")
    if cin > cin_limit_ff() + 1e-9:
        reasons.append(f"C_A {cin:.2f} fF > {cin_limit_ff():.2f}")
    if max(transitions) > transition_limit_ps() + 1e-9:
        reasons.append(f"transition {max(transitions):.1f} ps > {transition_limit_ps():.1f}")
    if max(delays) > DELAY_RATIO_LIMIT * min(delays):
        reasons.append(f"rise/fall {max(delays) / min(delays):.2f} > {DELAY_RATIO_LIMIT:g}")
    return "; ".join(reasons)


def electrical_rejection(row):
    """The limits without drawability, to rank the points the assembler cannot draw yet."""
    return rejection(dict(row, not_drawable=""))


def ranked(rows, test=rejection):
    """Rows that pass, best first: most ps per um^2, then least area, then name."""
    passing = [row for row in rows if not test(row)]
    return sorted(passing, key=lambda row: (-merit(row), row["area_um2"], row["name"]))


def choose(rows, test=rejection):
    """The least C_A among the passing rows within MERIT_BAND of the best ps per um^2."""
    best = ranked(rows, test)
    if not best:
        raise FinedelayError("no sizing meets the drawability, C_A, transition and "
                             "rise/fall limits")
    floor = (1 - MERIT_BAND) * merit(best[0])
    near = [row for row in best if merit(row) >= floor]
    return min(near, key=lambda row: (row["cin_ff"], -merit(row), row["name"]))


def choose_for_repair(rows, test=rejection):
    """The smallest passing cell whose hold delay reaches REPAIR_HOLD_PS, then least C_A."""
    reach = [row for row in rows if not test(row) and hold_ps(row) >= REPAIR_HOLD_PS]
    if not reach:
        raise FinedelayError(f"no passing sizing reaches {REPAIR_HOLD_PS:g} ps of hold delay")
    return min(reach, key=lambda row: (row["area_um2"], row["cin_ff"], -hold_ps(row),
                                       row["name"]))


def best_per(rows, key, test=rejection):
    """The best passing row for each value of key(row), in order of that value."""
    best = {}
    for row in ranked(rows, test):
        best.setdefault(key(row), row)
    return [best[value] for value in sorted(best)]


# SWEEP SPACE

L_FIRST = (0.13, 0.18, 0.25, 0.35)
W_SHARED = ((0.30, 0.30), (0.30, 0.45), (0.30, 0.60), (0.40, 0.60))
W_NARROW = ((0.15, 0.15), (0.15, 0.30))
K_SECOND, L_SECOND = (2, 3, 4), (0.13, 0.25, 0.50)
W_SECOND = ((0.30, 0.30), (0.30, 0.60))
K_MIDDLE, L_MIDDLE = (2, 4), (0.13, 0.25)
K_LAST, L_LAST = (2, 3, 4), (0.13, 0.25)
DLY4_FIRSTS = 12
# Deeper stacks and longer L keep raising ps/um^2, and one cell's delay with them.
K_MAX, L_RANGE = 4, (0.13, 0.50)
REFINE_ROUNDS = 4
DRC_BATCH = 8


def first_stages():
    """Stage 1 candidates: all gates on A, tied-on stacks, W under a contact's 0.30 um."""
    stages = [Stage(k, wn, wp, l) for k, l, (wn, wp)
              in itertools.product((1, 2, 3), L_FIRST, W_SHARED)]
    stages += [Stage(k, wn, wp, l, tied=True) for k, l, (wn, wp)
               in itertools.product((2, 3, 4), L_FIRST, W_SECOND)]
    stages += [Stage(k, wn, wp, l) for k, l, (wn, wp)
               in itertools.product((1, 2, 3), L_FIRST, W_NARROW)]
    return stages


def screen_point(first):
    """Stage 1 before a fixed stage 2, for its C_A alone."""
    return Point((first, Stage(3, 0.30, 0.60, 0.25)))


def shares_width(first):
    return first.wn >= 0.3 and not first.tied


def dly2_points(firsts):
    """A stage 1 that the assembler can draw keeps its W in stage 2; the others try two."""
    points = []
    for first in firsts:
        widths = [(first.wn, first.wp)] if shares_width(first) else W_SECOND
        for k, l, (wn, wp) in itertools.product(K_SECOND, L_SECOND, widths):
            points.append(Point((first, Stage(k, wn, wp, l))))
    return points


def dly4_firsts(dly2_rows):
    """The stage 1 of the best dly2 points, drawable and not."""
    firsts = []
    for test in (rejection, electrical_rejection):
        count = 0
        for row in ranked(dly2_rows, test):
            first = row["point"].stages[0]
            if first not in firsts:
                firsts.append(first)
                count += 1
            if count == DLY4_FIRSTS:
                break
    return firsts


def dly4_points(firsts):
    """Stages 2 and 3 alike; the last stage drives X; one W for the cell."""
    points = []
    for first in firsts:
        wn, wp = (first.wn, first.wp) if shares_width(first) else (0.30, 0.30)
        for km, lm, kl, ll in itertools.product(K_MIDDLE, L_MIDDLE, K_LAST, L_LAST):
            middle = Stage(km, wn, wp, lm)
            points.append(Point((first, middle, middle, Stage(kl, wn, wp, ll))))
    return points


def neighbours(point, rule):
    """Points one step away in one stage's k or L, for refining near the best."""
    out = []
    for index, stage in enumerate(point.stages):
        for change in (dict(k=stage.k - 1), dict(k=stage.k + 1),
                       dict(l=round(stage.l - 0.02, 3)), dict(l=round(stage.l + 0.02, 3)),
                       dict(l=round(stage.l - 0.05, 3)), dict(l=round(stage.l + 0.05, 3))):
            moved = replace(stage, **change)
            stages = list(point.stages)
            stages[index] = moved
            if len(stages) == 4 and index in (1, 2):
                stages[1] = stages[2] = moved
            candidate = Point(tuple(stages))
            if moved.k > K_MAX or not L_RANGE[0] <= moved.l <= L_RANGE[1]:
                continue
            try:
                for each in candidate.stages:
                    check_stage(each, rule, candidate.name)
            except FinedelayError:
                continue
            out.append(candidate)
    return out


# RUNS

def noting_failure(job):
    """The job with its ngspice failure kept as a figure, so one bad point ends no sweep.

    Such a point is listed with its reason and never chosen.
    """
    name, text, action = job

    def action_or_failure(deck):
        try:
            return action(deck)
        except FinedelayError as error:
            return {"failed": str(error)}
    return name, text, action_or_failure


class Sweep:
    def __init__(self, out, jobs):
        self.rule = rule_values()
        self.out = out
        self.pool = holdbench.Pool(out, jobs)
        self.draw_folder = out / "drawn"
        self.draw_folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.cached = 0
        self.done = {}
        self.failed = {}
        self.cache_path = out / "figures.json"
        self.cache = json.loads(self.cache_path.read_text()) if self.cache_path.is_file() else {}
        self.assembler = assembler_key()
        self.drawings_path = out / "drawings.json"
        saved = (json.loads(self.drawings_path.read_text()) if self.drawings_path.is_file()
                 else {})
        self.drawings = ({key: tuple(value) if isinstance(value, list) else value
                          for key, value in saved["points"].items()}
                         if saved.get("assembler") == self.assembler else {})
        self.confirmed = 0
        self.drc_runs = 0

    def run(self, points):
        """Rows of figures for the points, each simulated once; a failed run is no row.

        Figures are kept in OUT/figures.json by the deck's hash, so a second sweep only
        simulates decks it has not seen and draws every point again.
        """
        fresh = [p for p in dict.fromkeys(points)
                 if p.name not in self.done and p.name not in self.failed]
        jobs = [noting_failure(holdbench.job(bench_netlist(p, self.rule), p.name, p.name,
                                             origin=p.name)) for p in fresh]
        keys = [hashlib.sha1(job[1].encode()).hexdigest() for job in jobs]
        missing = [job for job, key in zip(jobs, keys) if key not in self.cache]
        for job, figures in zip(missing, self.pool.map(missing)):
            self.cache[hashlib.sha1(job[1].encode()).hexdigest()] = figures
        self.runs += len(missing)
        self.cached += len(jobs) - len(missing)
        write_text_atomic(self.cache_path, json.dumps(self.cache))
        for point, key in zip(fresh, keys):
            figures = self.cache[key]
            if "failed" in figures:
                self.failed[point.name] = figures["failed"]
            else:
                self.done[point.name] = self.row(point, figures)
        return [self.done[p.name] for p in dict.fromkeys(points) if p.name in self.done]

    def row(self, point, figures):
        sites_formula = formula_sites(point, self.rule)
        sites, reason = self.drawn(point, exact=False)
        row = dict(name=point.name, family=point.family, point=point,
                   stages=" / ".join(s.code for s in point.stages),
                   sites_formula=sites_formula, sites_drawn="", exact=False,
                   sites=sites or sites_formula, not_drawable=reason, **figures)
        row["area_um2"] = area_um2(row["sites"])
        return row

    def drawn(self, point, exact):
        key = f"{point.name} {'exact' if exact else 'strings'}"
        if key not in self.drawings:
            self.drawings[key] = drawn(point, self.rule, self.draw_folder, exact)
        return self.drawings[key]

    def confirm(self, rows):
        """Each row with the assembler's whole width and the kit's DRC on its drawing.

        A point that the assembler refuses, or draws with a DRC error, is not drawable.
        """
        for row in rows:
            if not row["exact"]:
                sites, reason = self.drawn(row["point"], exact=True)
                self.confirmed += 1
                row.update(exact=True, sites_drawn=sites or "", not_drawable=reason,
                           sites=sites or row["sites"])
                row["area_um2"] = area_um2(row["sites"])
        unchecked = [row for row in rows if not row["not_drawable"]
                     and f"{row['name']} drc" not in self.drawings]
        if unchecked:
            verdicts = drc_verdicts([row["point"] for row in unchecked], self.rule,
                                    self.out / "drc")
            self.drc_runs += 1
            for row, verdict in zip(unchecked, verdicts):
                self.drawings[f"{row['name']} drc"] = verdict
            self.save_drawings()
        for row in rows:
            verdict = self.drawings.get(f"{row['name']} drc")
            if verdict is not None:
                row["checked"] = True
                if verdict:
                    row["not_drawable"] = f"kit DRC: {verdict}"
            elif row["not_drawable"]:
                row["checked"] = True

    def save_drawings(self):
        write_text_atomic(self.drawings_path,
                          json.dumps({"assembler": self.assembler, "points": self.drawings}))

    def settle_choice(self, rows):
        """Draws and checks every passing point that could still be chosen.

        A full drawing only adds sites, so merit at the strings' width is an upper bound.
        """
        while True:
            passing = ranked(rows)
            checked = [row for row in passing if row.get("checked")]
            floor = (1 - MERIT_BAND) * merit(checked[0]) if checked else 0.0
            todo = [row for row in passing if not row.get("checked") and merit(row) >= floor]
            if not todo:
                return
            self.confirm(todo[:DRC_BATCH])

    def settle_repair(self, rows):
        while True:
            reach = sorted((row for row in rows
                            if not rejection(row) and hold_ps(row) >= REPAIR_HOLD_PS),
                           key=lambda row: (row["area_um2"], row["cin_ff"], row["name"]))
            todo = [row for row in reach[:DRC_BATCH] if not row.get("checked")]
            if not reach or reach[0].get("checked"):
                return
            self.confirm(todo)

    def settle_widths(self, rows):
        while True:
            todo = [row for row in best_per(rows, lambda r: r["sites"])
                    if not row.get("checked")]
            if not todo:
                return
            self.confirm(todo)

    def extra_runs(self, row, corner_name="typ_1p20V_25C", load_ff=holdbench.LOAD_FF,
                   suffix=""):
        point = row["point"]
        name = f"{point.name}{suffix}"
        [figures] = self.pool.map([holdbench.job(bench_netlist(point, self.rule), point.name,
                                                 name, load_ff=load_ff,
                                                 corner_name=corner_name, origin=name)])
        self.runs += 1
        return figures


def run_kit_cells(pool):
    """The kit's cells from its schematic and, where present, from build/extracted."""
    text = holdbench.kit_netlist_text()
    jobs, names = [], []
    for cell in KIT_CELLS:
        jobs.append(holdbench.job(text, cell, cell, origin="kit schematic"))
        names.append((cell, "kit schematic"))
        extracted = EXTRACTED / f"{cell}.spice"
        if extracted.is_file():
            jobs.append(holdbench.job(extracted.read_text(), cell, f"{cell}_extracted",
                                      origin=str(extracted)))
            names.append((cell, str(extracted)))
    rows = []
    for (cell, source), figures in zip(names, pool.map(jobs)):
        width, height = holdbench.kit_cell_size(cell)
        rows.append(dict(name=cell, source=source, sites=round(width / SITE_UM),
                         area_um2=width * height, **figures))
    return rows


def study(sweep, log):
    """Screen stage 1, sweep both cells coarsely, refine near the best for up to four rounds."""
    firsts = first_stages()
    screen = sweep.run([screen_point(first) for first in firsts])
    log(f"screen: {len(screen)} stage-1 candidates")
    cin = {row["name"]: row["cin_ff"] for row in screen}
    kept = [first for first in firsts
            if cin.get(screen_point(first).name, math.inf) <= cin_limit_ff() * 1.05]
    log(f"screen: {len(kept)} keep C_A within 5 % of {cin_limit_ff():.2f} fF")
    rows = {"dly2": sweep.run(dly2_points(kept))}
    log(f"dly2 coarse: {len(rows['dly2'])} points, {sweep.runs} runs so far")
    rows["dly4"] = sweep.run(dly4_points(dly4_firsts(rows["dly2"])))
    log(f"dly4 coarse: {len(rows['dly4'])} points, {sweep.runs} runs so far")
    for _ in range(REFINE_ROUNDS):
        before = sweep.runs + sweep.cached
        for family in rows:
            seeds = []
            for test in (rejection, electrical_rejection):
                seeds += ranked(rows[family], test)[:6]
            seeds += [choose_for_repair(rows[family], electrical_rejection)]
            for seed in list(dict.fromkeys(r["name"] for r in seeds)):
                point = sweep.done[seed]["point"]
                rows[family] += sweep.run(neighbours(point, sweep.rule))
            rows[family] = list({r["name"]: r for r in rows[family]}.values())
        log(f"refined: {sweep.runs} runs so far")
        if sweep.runs + sweep.cached == before:
            break
    return screen, rows


# OUTPUT

COLUMNS = ("name", "family", "stages", "sites", "sites_formula", "sites_drawn", "exact",
           "area_um2",
           "tpd_rise_ps", "tpd_fall_ps", "tr_rise_ps", "tr_fall_ps", "cin_rise_ff",
           "cin_fall_ff", "cin_ff", "energy_fj", "not_drawable")


def write_csv(path, rows, columns=COLUMNS, judged=True):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(columns + ("hold_ps", "ps_per_um2") + (("rejected",) if judged else ()))
    for row in rows:
        values = [f"{row[key]:.4g}" if isinstance(row.get(key), float) else row.get(key, "")
                  for key in columns]
        values += [f"{hold_ps(row):.4g}", f"{merit(row):.4g}"]
        writer.writerow(values + ([rejection(row)] if judged else []))
    write_text_atomic(path, stream.getvalue())


def table(rows):
    head = ("| point | sites | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ "
            "| hold ps | ps/um^2 | drawable |")
    lines = [head, "|" + "---|" * 11]
    for row in rows:
        lines.append(f"| {row.get('stages', row['name'])} | {row['sites']} "
                     f"| {row['tpd_rise_ps']:.1f} | {row['tpd_fall_ps']:.1f} "
                     f"| {row['tr_rise_ps']:.1f} | {row['tr_fall_ps']:.1f} "
                     f"| {row['cin_ff']:.2f} | {row['energy_fj']:.2f} "
                     f"| {hold_ps(row):.1f} | {merit(row):.2f} "
                     f"| {drawability(row)} |")
    return "\n".join(lines)


def drawability(row):
    if row.get("not_drawable"):
        return "no"
    return "yes" if row.get("checked", True) else "not drawn in full"


def family_tables(family, rows, chosen, repair):
    by_reason = {}
    for row in rows:
        for reason in rejection(row).split("; "):
            if reason:
                word = reason.split(" ")[0] if not reason.startswith("not") else "not drawable"
                by_reason[word] = by_reason.get(word, 0) + 1
    reasons = {}
    for row in rows:
        if row["not_drawable"]:
            reasons[row["not_drawable"]] = reasons.get(row["not_drawable"], 0) + 1
    return [
        f"## {family}", "",
        f"{len(rows)} points; {len(ranked(rows))} pass every limit; misses by limit: "
        + ", ".join(f"{word} {count}" for word, count in sorted(by_reason.items())), "",
        "Assembler refusals:", "",
        *[f"- {count} points: {reason}" for reason, count in sorted(reasons.items(),
                                                                     key=lambda x: -x[1])],
        "", "### Chosen", "", table([chosen]), "",
        f"### Smallest passing cell with hold at least {REPAIR_HOLD_PS:g} ps", "",
        table([repair]), "",
        "### Top 8 drawable", "", table(ranked(rows)[:8]), "",
        "### Best drawable per width in sites", "",
        table(best_per(rows, lambda r: r["sites"])), "",
        "### Top 8 by the electrical limits alone (drawable or not)", "",
        table(ranked(rows, electrical_rejection)[:8]), "",
        "### Best per width in sites by the electrical limits alone", "",
        table(best_per(rows, lambda r: r["sites"], electrical_rejection)), ""]


def main_sweep(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    sweep = Sweep(out, jobs)
    kit_rows = run_kit_cells(sweep.pool)
    sweep.runs += len(kit_rows)
    lines = []
    screen, rows = study(sweep, print)
    text = [f"# Sizing sweep: tables", "",
            f"Made by `.venv/bin/python benches/sizing/sweep.py --jobs {jobs}`. Schematic "
            f"with planned diffusion areas, typical corner unless named.", ""]
    for family, family_rows in rows.items():
        sweep.settle_choice(family_rows)
        sweep.settle_repair(family_rows)
        sweep.settle_widths(family_rows)
        sweep.save_drawings()
        drawn_rows = [row for row in family_rows if row.get("checked")]
        chosen = choose(drawn_rows) if ranked(drawn_rows) else None
        repair = choose_for_repair(drawn_rows) if chosen else None
        if chosen is None:
            chosen = choose(family_rows, electrical_rejection)
            repair = choose_for_repair(family_rows, electrical_rejection)
            lines.append(f"error: {family}: no drawable point passes; best by the "
                         f"electrical limits alone is {chosen['name']}")
        extra = {}
        for label, row in (("chosen", chosen), ("repair", repair)):
            extra[label] = dict(
                wide=sweep.extra_runs(row, load_ff=WIDE_LOAD_FF, suffix="_load22"),
                slow=sweep.extra_runs(row, corner_name="slow_1p08V_125C", suffix="_slow"))
        checks = holdbench.cross_checks(sweep.pool, bench_netlist(chosen["point"], sweep.rule),
                                        chosen["name"], chosen["name"], chosen,
                                        origin=chosen["name"])
        sweep.runs += 3
        write_csv(out / f"results_{family}.csv", family_rows)
        text += family_tables(family, family_rows, chosen, repair)
        text += ["### Chosen and repair points at 22 fF and at the slow corner", "",
                 "| point | run | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF | E fJ |",
                 "|---|---|---|---|---|---|---|---|"]
        for label, row in (("chosen", chosen), ("repair", repair)):
            for run, figures in (("typ, 5 fF", row), ("typ, 22 fF", extra[label]["wide"]),
                                 ("slow, 5 fF", extra[label]["slow"])):
                text.append(f"| {label} {row['stages']} | {run} | {figures['tpd_rise_ps']:.1f} "
                            f"| {figures['tpd_fall_ps']:.1f} | {figures['tr_rise_ps']:.1f} "
                            f"| {figures['tr_fall_ps']:.1f} | {figures['cin_ff']:.2f} "
                            f"| {figures['energy_fj']:.2f} |")
        text += ["", "### Cross-checks at the chosen point", "",
                 "| figure | bench | second simulation | tolerance | run |",
                 "|---|---|---|---|---|",
                 *[f"| {key} | {expected:.2f} | {got:.2f} | {tolerance:.2f} | {run} |"
                   for key, expected, got, tolerance, run in checks], ""]
        lines.append(f"{family}: chosen {chosen['name']} ({chosen['sites']} sites, hold "
                     f"{hold_ps(chosen):.1f} ps, C_A {chosen['cin_ff']:.2f} fF, "
                     f"{merit(chosen):.2f} ps/um^2); repair {repair['name']} "
                     f"({repair['sites']} sites, hold {hold_ps(repair):.1f} ps, "
                     f"C_A {repair['cin_ff']:.2f} fF)")
    write_csv(out / "screen.csv", screen)
    write_csv(out / "kit_cells.csv", kit_rows, ("name", "source", "sites", "area_um2",
                                                 "tpd_rise_ps", "tpd_fall_ps", "tr_rise_ps",
                                                 "tr_fall_ps", "cin_ff", "energy_fj"),
              judged=False)
    text += ["## Kit cells on the same bench", "",
             "| cell | netlist | sites | rise ps | fall ps | tr rise ps | tr fall ps | C_A fF "
             "| E fJ | hold ps | ps/um^2 |", "|" + "---|" * 11,
             *[f"| {r['name']} | {r['source']} | {r['sites']} | {r['tpd_rise_ps']:.1f} "
               f"| {r['tpd_fall_ps']:.1f} | {r['tr_rise_ps']:.1f} | {r['tr_fall_ps']:.1f} "
               f"| {r['cin_ff']:.2f} | {r['energy_fj']:.2f} | {hold_ps(r):.1f} "
               f"| {merit(r):.2f} |" for r in kit_rows], "",
             f"{sweep.confirmed} points drawn in full by the assembler for their width, "
             f"checked by the kit's DRC in {sweep.drc_runs} signoff runs.", "",
             f"{sweep.runs} ngspice runs in all ({sweep.cached} sweep points taken from "
             f"earlier runs of the same deck); {len(sweep.failed)} sweep points failed "
             "in ngspice and were left out:", "",
             *[f"- {name}: {reason}" for name, reason in sorted(sweep.failed.items())], ""]
    write_text_atomic(out / "tables.md", "\n".join(text))
    return lines + [f"{sweep.runs} runs, {len(sweep.failed)} failed in ngspice; "
                    f"tables: {out / 'tables.md'}"]


# NETLISTS GIVEN ON THE COMMAND LINE

def netlist_deck_name(path):
    """A deck name from the file's path: cells/fd_dly2_1.spice -> cell_cells_fd_dly2_1."""
    return "cell_" + re.sub(r"[^A-Za-z0-9]+", "_", str(Path(path).with_suffix(""))).strip("_")


def main_cell_netlists(paths, subckt, out, jobs, corner_name, load_ff, cross_check=False):
    """Every file is read and checked before any run; one line per file."""
    jobs_list, texts = [], []
    for path in paths:
        text = netlist.source_text(Path(path), "cell netlist")
        name = subckt or Path(path).stem
        texts.append((text, name))
        jobs_list.append(holdbench.job(text, name, netlist_deck_name(path), load_ff=load_ff,
                                       corner_name=corner_name, origin=str(path)))
    names = [job[0] for job in jobs_list]
    if len(set(names)) != len(names):
        raise FinedelayError(f"two cell netlists make the same deck name: {', '.join(names)}")
    out.mkdir(parents=True, exist_ok=True)
    pool = holdbench.Pool(out, min(jobs, len(jobs_list)))
    lines, first = [], None
    for path, (text, name), row in zip(paths, texts, pool.map(jobs_list)):
        line = (f"{path}: rise {row['tpd_rise_ps']:.1f} ps, fall {row['tpd_fall_ps']:.1f} ps, "
                f"hold {hold_ps(row):.1f} ps, transitions {row['tr_rise_ps']:.1f}/"
                f"{row['tr_fall_ps']:.1f} ps, C_A {row['cin_ff']:.2f} fF "
                f"(rise {row['cin_rise_ff']:.2f}, fall {row['cin_fall_ff']:.2f}), "
                f"E {row['energy_fj']:.2f} fJ")
        if first is not None:
            line += (f"; against {first[0]}: hold {(hold_ps(row) / hold_ps(first[1]) - 1):+.1%}"
                     f", C_A {(row['cin_ff'] / first[1]['cin_ff'] - 1):+.1%}")
        first = first or (path, row)
        lines.append(f"{line} (deck {row['deck']})")
        if cross_check:
            checks = holdbench.cross_checks(pool, text, name, netlist_deck_name(path), row,
                                            corner_name, str(path))
            lines += [f"  cross-check {key}: {got:.2f} against {expected:.2f} "
                      f"(tolerance {tolerance:.2f}) in {run}"
                      for key, expected, got, tolerance, run in checks]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/sizing"),
                        help="folder for run folders and results (default build/sizing)")
    parser.add_argument("--jobs", type=int, default=3,
                        help="workers, one ngspice thread each (default 3)")
    parser.add_argument("--cell-netlist", type=Path, action="append", metavar="SPICE",
                        help="run the bench on this file's cell instead of the sweep; "
                             "repeatable; runs go to OUT/netlists")
    parser.add_argument("--subckt", help="subckt to bench in every --cell-netlist "
                                         "(default: the file's name)")
    parser.add_argument("--write-cell", metavar="CELL",
                        help="write cells/CELL.spice and cells/CELL.toml for --stages")
    parser.add_argument("--stages", help="stage codes of the point to write, as in the tables")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=holdbench.CORNERS)
    parser.add_argument("--load-ff", type=float, default=holdbench.LOAD_FF)
    parser.add_argument("--cross-check", action="store_true",
                        help="run the bench's cross-checks on each --cell-netlist too")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise FinedelayError("--jobs must be 1 or more")
        if args.write_cell:
            if not args.stages:
                raise FinedelayError("--write-cell needs --stages")
            lines = write_cell(args.write_cell, args.stages, Path("."))
        elif args.cell_netlist:
            lines = main_cell_netlists(args.cell_netlist, args.subckt, args.out / "netlists",
                                       args.jobs, args.corner, args.load_ff, args.cross_check)
        else:
            lines = main_sweep(args.out, args.jobs)
    except FinedelayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    # The tables are written even when a family has no drawable choice, which still fails.
    return 1 if any(line.startswith("error:") for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
