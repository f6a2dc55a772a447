"""Sizing sweep of fd_dly2_1: stack depth, W and L for the most hold delay per area.

fd_dly2_1 is two stacked-device inverters, X = A. Stage i has k_i PMOS in series from VDD
to its output and k_i NMOS in series from its output to VSS, all gates on the stage input.
Each point is simulated on the area-per-ps bench (finedelay architecture section 11):
typical corner, A a straight ramp of 96.6 ps (20-80 %), X loaded by 5 fF. Schematic
devices only; diffusion areas follow the planned string, no wiring is extracted.

Run:  .venv/bin/python benches/sizing/sweep.py
Out:  build/sizing/results.csv, build/sizing/tables.md, one run folder per worker.

The drawn cell on the same bench, instead of the sweep:
      .venv/bin/python benches/sizing/sweep.py --cell-netlist cells/fd_dly2_1.spice \
          --cell-netlist build/extracted/fd_dly2_1.spice
Each file must hold one fd_dly2_1 subckt with the ports A X VDD VSS. One line per file;
runs in build/sizing/netlists/.
"""
import argparse
import csv
import io
import itertools
import json
import math
import os
import queue
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

from finedelay import kit, netlist, spice_run
from finedelay.errors import FinedelayError

HERE = Path(__file__).resolve().parent
DECK_TEMPLATE = HERE / "dly2.sp.in"
MEASURES_TEMPLATE = HERE / "measures.sp.in"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Bench (finedelay architecture section 11).
VDD = 1.2
SLEW_20_80_PS = 96.6                 # kit transition index 0.0966 ns
RAMP_PS = SLEW_20_80_PS / 0.6        # 0-100 % of a straight ramp
LOAD_FF = 5.0
MAX_STEP_PS = 10.0
T_START, T_RISE, T_FALL, T_END = 0.5, 1.0, 11.0, 21.0   # ns
SETTLED = 0.01                       # X within 1 % of a rail at the end of each half

# Choice.
TRANSITION_LIMIT_PS = 329.4          # kit transition index 0.3294 ns
DELAY_RATIO_LIMIT = 2.0
MERIT_BAND = 0.06                     # points within 6 % of the best ps/um^2 count as equal

# Row: site and height of the kit's core row; device bands of sg13g2_inv_1.
SITE_UM, ROW_HEIGHT_UM = 0.48, 3.78
EDGE_MARGIN_UM = 0.24                # 0.12 um from Activ to each cell edge
BAND_N_UM, BAND_P_UM = 0.74, 1.12

# Sweep.
STACKS = sorted({(k, k) for k in range(1, 5)} | {(k1, k2) for k1 in range(1, 5) for k2 in (1, 2)})
WN_UM = (0.15, 0.30, 0.50, 0.74)
P_TO_N = (1.0, 1.5, 2.0)
L_UM = (0.13, 0.18, 0.25, 0.35)

# Kit cells run on the same bench for context: their LEF width gives their area.
KIT_CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_buf_1")

MEASURES = ("tpd_rise", "tpd_fall", "tr_rise", "tr_fall", "tr_a",
            "q_a_rise", "q_a_fall", "i_vdd_avg", "v_x_high", "v_x_low")


def rules():
    """The kit's rule values used by the area formula, by rule name."""
    path = kit.path(kit.RULE_VALUES)
    try:
        table = json.loads(path.read_text())["drc_rules"]
        return {name: float(table[name]) for name in
                ("Act_a", "Gat_a", "Gat_b", "Cnt_a", "Cnt_c", "Cnt_f")}
    except (ValueError, KeyError, TypeError) as fault:
        raise FinedelayError(f"{path}: no rule value {fault}")


@dataclass(frozen=True)
class Point:
    """One sizing: stack depths, widths and length (um), the same W and L in both stages."""
    k1: int
    k2: int
    wn: float
    wp: float
    l: float

    @property
    def name(self):
        return (f"fd_dly2_k{self.k1}{self.k2}_n{self.wn * 1000:.0f}"
                f"_p{self.wp * 1000:.0f}_l{self.l * 1000:.0f}")


def check_point(point, rule):
    """Fail on a sizing outside the kit's minima or the row's device bands."""
    if point.k1 < 1 or point.k2 < 1:
        raise FinedelayError(f"{point.name}: stack depth must be 1 or more")
    if point.l < rule["Gat_a"] - 1e-9:
        raise FinedelayError(f"{point.name}: L {point.l} um is below Gat.a {rule['Gat_a']} um")
    for device, width, band in (("NMOS", point.wn, BAND_N_UM), ("PMOS", point.wp, BAND_P_UM)):
        if width < rule["Act_a"] - 1e-9:
            raise FinedelayError(f"{point.name}: {device} W {width} um is below Act.a "
                                 f"{rule['Act_a']} um")
        if width > band + 1e-9:
            raise FinedelayError(f"{point.name}: {device} W {width} um is past the row's "
                                 f"{band} um band")


def activ_length(k1, k2, l, rule):
    """Length of the string [out1 contact] k1 gates [supply contact] k2 gates [X contact]."""
    return (2 * rule["Cnt_c"] + 3 * rule["Cnt_a"] + 4 * rule["Cnt_f"]
            + (k1 + k2) * l + (k1 - 1 + k2 - 1) * rule["Gat_b"])


def width_sites(k1, k2, l, rule):
    # round first so that an exact multiple of the site is not pushed up by float error
    return math.ceil(round((activ_length(k1, k2, l, rule) + EDGE_MARGIN_UM) / SITE_UM, 6))


def area_um2(sites):
    return sites * SITE_UM * ROW_HEIGHT_UM


def sweep_points():
    points = []
    for (k1, k2), wn, ratio, l in itertools.product(STACKS, WN_UM, P_TO_N, L_UM):
        wp = round(wn * ratio / 0.005) * 0.005   # on the 0.005 um grid
        if wp <= BAND_P_UM + 1e-9:
            points.append(Point(k1, k2, wn, round(wp, 3), l))
    return points


def diffusion(width, length, shared):
    """Area (m^2) and perimeter (m) of a device's source or drain, as the kit counts them.

    A region shared by two devices is split in half between them (the kit's ng=2 rule).
    """
    if shared:
        return width * length / 2 * 1e-12, (width + length) * 1e-6
    return width * length * 1e-12, 2 * (width + length) * 1e-6


def stage_lines(stage, k, gate, out, point, rule):
    """k PMOS in series VDD->out and k NMOS in series out->VSS, gates on `gate`."""
    end = rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"]        # contacted string end
    supply = rule["Cnt_f"] + rule["Cnt_a"] + rule["Cnt_f"]     # shared with the other stage
    joint = rule["Gat_b"]                                       # uncontacted, between gates
    lines = []
    for model, rail, width, tag in (("sg13_lv_pmos", "VDD", point.wp, "P"),
                                    ("sg13_lv_nmos", "VSS", point.wn, "N")):
        nodes = [rail] + [f"s{stage}{tag.lower()}{j}" for j in range(1, k)] + [out]
        for j in range(1, k + 1):
            source, drain = nodes[j - 1], nodes[j]
            a_s, p_s = diffusion(width, supply if j == 1 else joint, True)
            a_d, p_d = (diffusion(width, end, False) if j == k
                        else diffusion(width, joint, True))
            lines.append(f"XM{tag}{stage}{j} {drain} {gate} {source} {rail} {model} "
                         f"w={width:.3f}u l={point.l:.3f}u ng=1 m=1 "
                         f"ad={a_d:.4e} as={a_s:.4e} pd={p_d:.4e} ps={p_s:.4e}")
    return lines


def cell_netlist(point, rule):
    check_point(point, rule)
    return "\n".join([f".subckt {point.name} X A VDD VSS",
                      *stage_lines(1, point.k1, "A", "inner", point, rule),
                      *stage_lines(2, point.k2, "inner", "X", point, rule),
                      ".ends"])


def read_template(path):
    if not path.is_file():
        raise FinedelayError(f"missing bench template {path}")
    return Template(path.read_text())


def deck_text(title, subckt, cell="", include="", extra="", load_ff=LOAD_FF,
              max_step_ps=MAX_STEP_PS, with_measures=True):
    times = dict(t_start=f"{T_START:g}", t_rise=f"{T_RISE:g}",
                 t_rise_end=f"{T_RISE + RAMP_PS / 1000:.4f}", t_fall=f"{T_FALL:g}",
                 t_fall_end=f"{T_FALL + RAMP_PS / 1000:.4f}", t_end=f"{T_END:g}")
    try:
        measures = read_template(MEASURES_TEMPLATE).substitute(times) if with_measures else ""
        return read_template(DECK_TEMPLATE).substitute(
            times, title=title, models=kit.path(kit.NGSPICE_MODELS), include=include,
            cell=cell, subckt=subckt, extra=extra, load_ff=f"{load_ff:g}",
            ramp_ps=f"{RAMP_PS:.1f}", t_stop=f"{T_END:g}", max_step_ps=f"{max_step_ps:g}",
            measures=measures)
    except (KeyError, ValueError) as fault:
        raise FinedelayError(f"bench template has an unknown or bad placeholder {fault}")


def figures(values, deck):
    """Reported figures from one run's measures (ps, fF, fJ)."""
    if values["v_x_high"] < (1 - SETTLED) * VDD or values["v_x_low"] > SETTLED * VDD:
        raise FinedelayError(f"deck {deck}: X did not settle within a half period "
                             f"({values['v_x_high']:.3f} V, {values['v_x_low']:.3f} V)")
    if abs(values["tr_a"] * 1e12 - SLEW_20_80_PS) > 0.5:
        raise FinedelayError(f"deck {deck}: input transition {values['tr_a'] * 1e12:.1f} ps, "
                             f"not {SLEW_20_80_PS} ps")
    cin_rise = -values["q_a_rise"] / VDD * 1e15
    cin_fall = values["q_a_fall"] / VDD * 1e15
    # energy from VDD over one rise and one fall, halved: per transition
    energy = -values["i_vdd_avg"] * (T_END - T_START) * 1e-9 * VDD / 2 * 1e15
    return dict(tpd_rise_ps=values["tpd_rise"] * 1e12, tpd_fall_ps=values["tpd_fall"] * 1e12,
                tr_rise_ps=values["tr_rise"] * 1e12, tr_fall_ps=values["tr_fall"] * 1e12,
                cin_rise_ff=cin_rise, cin_fall_ff=cin_fall, cin_ff=(cin_rise + cin_fall) / 2,
                energy_fj=energy)


def hold_ps(row):
    return min(row["tpd_rise_ps"], row["tpd_fall_ps"])


def merit(row):
    """Hold delay per area, ps per um^2."""
    return hold_ps(row) / row["area_um2"]


def rejection(row):
    """Why a row fails the constraints, or '' when it passes."""
    try:
        delays = (row["tpd_rise_ps"], row["tpd_fall_ps"])
        transitions = (row["tr_rise_ps"], row["tr_fall_ps"])
        area = row["area_um2"]
    except KeyError as fault:
        raise FinedelayError(f"row {row.get('name', '?')}: no figure {fault}")
    if min(delays) <= 0 or min(transitions) <= 0 or area <= 0:
        raise FinedelayError(f"row {row.get('name', '?')}: a delay, transition or area "
                             f"is not positive")
    reasons = []
    if max(transitions) > TRANSITION_LIMIT_PS:
        reasons.append(f"transition {max(transitions):.1f} ps > {TRANSITION_LIMIT_PS}")
    if max(delays) > DELAY_RATIO_LIMIT * min(delays):
        reasons.append(f"rise/fall {max(delays) / min(delays):.2f} > {DELAY_RATIO_LIMIT:g}")
    return "; ".join(reasons)


def ranked(rows):
    """Rows that pass, best first: most ps per um^2, then least area, then name."""
    passing = [row for row in rows if not rejection(row)]
    return sorted(passing, key=lambda row: (-merit(row), row["area_um2"], row["name"]))


def choose(rows):
    """The least input capacitance among the passing rows within MERIT_BAND of the best.

    Points that close in ps per um^2 are not told apart by the schematic (extraction moves
    them by more), while the input capacitance is a load on the driver of every net that
    the cell is put on.
    """
    best = ranked(rows)
    if not best:
        raise FinedelayError("no sizing meets the transition and rise/fall limits")
    floor = (1 - MERIT_BAND) * merit(best[0])
    for row in best:
        if "cin_ff" not in row or row["cin_ff"] <= 0:
            raise FinedelayError(f"row {row.get('name', '?')}: no positive input capacitance")
    near = [row for row in best if merit(row) >= floor]
    return min(near, key=lambda row: (row["cin_ff"], -merit(row), row["name"]))


def best_per(rows, key):
    """The best passing row for each value of key(row), in order of that value."""
    best = {}
    for row in ranked(rows):
        best.setdefault(key(row), row)
    return [best[value] for value in sorted(best)]


class Pool:
    """A pool of workers, each with its own run folder; one ngspice (one thread) each."""

    def __init__(self, out, jobs):
        self.jobs = jobs
        self.folders = queue.Queue()
        for number in range(jobs):
            self.folders.put(spice_run.prepare_folder(out / f"worker{number:02d}"))

    def _run(self, job):
        name, text, action = job
        folder = self.folders.get()
        try:
            deck = folder / f"{name}.sp"
            spice_run.write_text_atomic(deck, text)
            return action(deck)
        finally:
            self.folders.put(folder)

    def map(self, jobs):
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            return list(executor.map(self._run, jobs))


def measured(deck):
    return figures(spice_run.measure(deck, MEASURES), deck.name)


def kit_cell_width(cell):
    """Width and height (um) of a kit cell from the kit's LEF."""
    path = kit.path(kit.STDCELL_LEF)
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SIZE"] and len(fields) >= 4:
            return float(fields[1]), float(fields[3])
        elif inside and fields[:2] == ["END", cell]:
            break
    raise FinedelayError(f"{path}: no SIZE for MACRO {cell}")


def run_kit_cells(pool):
    include = f".include {kit.path(STDCELL_SPICE)}"
    jobs = [(cell, deck_text(f"{cell}, kit schematic", cell, include=include), measured)
            for cell in KIT_CELLS]
    rows = []
    for cell, result in zip(KIT_CELLS, pool.map(jobs)):
        width, height = kit_cell_width(cell)
        rows.append(dict(name=cell, sites=round(width / SITE_UM), area_um2=width * height,
                         **result))
    return rows


def run_sweep(pool, rule):
    points = sweep_points()
    jobs = [(p.name, deck_text(p.name, p.name, cell=cell_netlist(p, rule)), measured)
            for p in points]
    rows = []
    for point, result in zip(points, pool.map(jobs)):
        sites = width_sites(point.k1, point.k2, point.l, rule)
        rows.append(dict(name=point.name, k1=point.k1, k2=point.k2, wn=point.wn, wp=point.wp,
                         l=point.l, sites=sites, area_um2=area_um2(sites), **result))
    return rows


def cross_checks(pool, best, rule):
    """Each kind of figure of the chosen point against a second simulation.

    - delays, transitions, input capacitance and energy: a run at 1 ps maximum step,
      measured here from its raw waveform (crossings and trapezoid integrals), not by .meas;
    - input capacitance: a run with 10 fF more on A must read 10 fF more;
    - energy: a run with 10 fF more on X must read about 0.5 * 10 fF * (1.2 V)^2 = 7.2 fJ
      more per transition (the load's share of C V^2 per rise-and-fall pair). The slower
      X edge also lengthens stage 2's crowbar current, so this one is held to 25 %: enough
      to catch a factor of 2 or a sign.
    """
    point = Point(best["k1"], best["k2"], best["wn"], best["wp"], best["l"])
    cell = cell_netlist(point, rule)

    def from_waveform(deck):
        wave = spice_run.waveforms(deck, ["v(a)", "v(x)", "i(vin)", "i(vdd)"])
        t, a, x = wave["time"], wave["v(a)"], wave["v(x)"]
        cross, integral = spice_run.crossing, spice_run.integral
        a_rise, a_fall = cross(t, a, VDD / 2, "rise"), cross(t, a, VDD / 2, "fall")
        x_fall = cross(t, x, 0.8 * VDD, "fall")
        q_rise = integral(t, wave["i(vin)"], T_START * 1e-9, T_FALL * 1e-9)
        q_fall = integral(t, wave["i(vin)"], T_FALL * 1e-9, T_END * 1e-9)
        q_vdd = integral(t, wave["i(vdd)"], T_START * 1e-9, T_END * 1e-9)
        return dict(
            tpd_rise_ps=(cross(t, x, VDD / 2, "rise", a_rise) - a_rise) * 1e12,
            tpd_fall_ps=(cross(t, x, VDD / 2, "fall", a_fall) - a_fall) * 1e12,
            tr_rise_ps=(cross(t, x, 0.8 * VDD, "rise") - cross(t, x, 0.2 * VDD, "rise")) * 1e12,
            tr_fall_ps=(cross(t, x, 0.2 * VDD, "fall", x_fall) - x_fall) * 1e12,
            cin_ff=(q_fall - q_rise) / 2 / VDD * 1e15,
            energy_fj=-q_vdd * VDD / 2 * 1e15)

    jobs = [(f"{point.name}_wave", deck_text(f"{point.name}, 1 ps step, raw waveform",
                                             point.name, cell=cell, max_step_ps=1,
                                             with_measures=False), from_waveform),
            (f"{point.name}_cin10", deck_text(f"{point.name}, 10 fF more on A", point.name,
                                              cell=cell, extra="CEXTRA a 0 10f"), measured),
            (f"{point.name}_load15", deck_text(f"{point.name}, 15 fF on X", point.name,
                                               cell=cell, load_ff=LOAD_FF + 10), measured)]
    wave, more_cin, more_load = pool.map(jobs)
    checks = []
    for key in ("tpd_rise_ps", "tpd_fall_ps", "tr_rise_ps", "tr_fall_ps"):
        checks.append((key, best[key], wave[key], max(1.0, 0.02 * best[key]),
                       f"{point.name}_wave: 1 ps step, crossings from the raw waveform"))
    for key in ("cin_ff", "energy_fj"):
        checks.append((key, best[key], wave[key], 0.02 * best[key],
                       f"{point.name}_wave: 1 ps step, integrals of the raw waveform"))
    checks.append(("cin_ff + 10 fF", best["cin_ff"] + 10, more_cin["cin_ff"], 0.2,
                   f"{point.name}_cin10: 10 fF added on A"))
    load_share = 0.5 * 10 * VDD ** 2
    checks.append((f"energy_fj + {load_share:.1f} fJ", best["energy_fj"] + load_share,
                   more_load["energy_fj"], 0.25 * load_share,
                   f"{point.name}_load15: 15 fF on X"))
    for key, expected, got, tolerance, deck in checks:
        if abs(got - expected) > tolerance:
            raise FinedelayError(f"cross-check {key} failed: {got:.2f} against {expected:.2f} "
                                 f"(tolerance {tolerance:.2f}) in {deck}")
    return checks


COLUMNS = ("name", "k1", "k2", "wn", "wp", "l", "sites", "area_um2", "tpd_rise_ps",
           "tpd_fall_ps", "tr_rise_ps", "tr_fall_ps", "cin_rise_ff", "cin_fall_ff", "cin_ff",
           "energy_fj")


def write_csv(path, rows):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS + ("hold_ps", "ps_per_um2", "rejected"))
    for row in rows:
        writer.writerow([row.get(key, "") if not isinstance(row.get(key), float)
                         else f"{row[key]:.4g}" for key in COLUMNS]
                        + [f"{hold_ps(row):.4g}", f"{merit(row):.4g}", rejection(row)])
    spice_run.write_text_atomic(path, stream.getvalue())


def table(rows):
    head = ("| cell | k1 | k2 | W_n um | W_p um | L um | sites | area um^2 | rise ps | fall ps "
            "| tr rise ps | tr fall ps | C_A fF | E fJ | hold ps | ps/um^2 |")
    lines = [head, "|" + "---|" * 16]
    for row in rows:
        size = " | ".join(str(row[key]) if key in row else "-"
                          for key in ("k1", "k2", "wn", "wp", "l"))
        lines.append(f"| {row['name']} | {size} | {row['sites']} | {row['area_um2']:.2f} "
                     f"| {row['tpd_rise_ps']:.1f} | {row['tpd_fall_ps']:.1f} "
                     f"| {row['tr_rise_ps']:.1f} | {row['tr_fall_ps']:.1f} "
                     f"| {row['cin_ff']:.2f} | {row['energy_fj']:.2f} "
                     f"| {hold_ps(row):.1f} | {merit(row):.2f} |")
    return "\n".join(lines)


def write_tables(path, rows, kit_rows, checks, jobs):
    best = choose(rows)
    passing = ranked(rows)
    rejected = [row for row in rows if rejection(row)]
    by_transition = sum("transition" in rejection(row) for row in rejected)
    by_ratio = sum("rise/fall" in rejection(row) for row in rejected)
    text = [
        "# fd_dly2_1 sizing sweep: tables",
        "",
        f"Made by `.venv/bin/python benches/sizing/sweep.py` ({len(rows)} sizings, "
        f"{jobs} workers, one ngspice thread each). Schematic, typical corner only.",
        f"{len(passing)} pass; {len(rejected)} rejected ({by_transition} on transition, "
        f"{by_ratio} on rise/fall ratio; a row may fail both).",
        "",
        "## Chosen", "", table([best]), "",
        "## Top 10", "", table(passing[:10]), "",
        "## Best per width in sites", "", table(best_per(rows, lambda r: r["sites"])), "",
        f"## Top 5 with C_A at most the {LOAD_FF:g} fF load (context: the driver's load)", "",
        table([row for row in passing if row["cin_ff"] <= LOAD_FF][:5]), "",
        "## Best per stack depth (k1, k2)", "",
        table(best_per(rows, lambda r: (r["k1"], r["k2"]))), "",
        "## Kit cells on the same bench (kit schematic, no parasitics; width from the kit LEF)",
        "", table(kit_rows), "",
        "## Cross-checks at the chosen point", "",
        "| figure | sweep | second simulation | tolerance | run |", "|---|---|---|---|---|",
        *[f"| {key} | {expected:.2f} | {got:.2f} | {tolerance:.2f} | {deck} |"
          for key, expected, got, tolerance, deck in checks],
        "",
    ]
    spice_run.write_text_atomic(path, "\n".join(text))


# The drawn cell (--cell-netlist): its subckt name and ports, in the schematic's order.
CELL_NAME = "fd_dly2_1"
CELL_PORTS = ("A", "X", "VDD", "VSS")
# The bench instantiates X A VDD VSS; this maps that order onto the cell's by name.
CELL_WRAPPER = (f".subckt {CELL_NAME}_bench X A VDD VSS\n"
                f"XCELL {' '.join(CELL_PORTS)} {CELL_NAME}\n"
                f".ends {CELL_NAME}_bench")


def spice_cards(text):
    """(line number, words) of each card of a SPICE text, `+` lines joined, comments out."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and cards:
            cards[-1][1].extend(raw.strip()[1:].split())
        else:
            cards.append((number, words))
    return cards


def read_cell_netlist(path):
    """The text of a SPICE file that holds one closed fd_dly2_1 subckt, ports A X VDD VSS.

    Names are compared as ngspice compares them, without case.
    """
    path = Path(path)
    text = netlist.source_text(path, "cell netlist")
    names, found, closed = [], [], False
    for number, words in spice_cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            names.append(words[1])
            if words[1].lower() == CELL_NAME:
                found.append((number, words[2:]))
                closed = False
        elif keyword == ".ends" and found:
            closed = True
    if not found:
        raise FinedelayError(f"{path}: no {CELL_NAME} subckt "
                             f"(subckts: {', '.join(names) or 'none'})")
    if len(found) > 1:
        raise FinedelayError(f"{path}: {len(found)} {CELL_NAME} subckts, one wanted")
    number, ports = found[0]
    if tuple(port.upper() for port in ports) != CELL_PORTS:
        raise FinedelayError(f"{path}:{number}: {CELL_NAME} ports are '{' '.join(ports)}', "
                             f"not '{' '.join(CELL_PORTS)}'")
    if not closed:
        raise FinedelayError(f"{path}:{number}: {CELL_NAME} subckt has no .ends")
    return text


def netlist_deck_name(path):
    """A deck name from the file's path: cells/fd_dly2_1.spice -> cell_cells_fd_dly2_1."""
    return "cell_" + re.sub(r"[^A-Za-z0-9]+", "_", str(Path(path).with_suffix(""))).strip("_")


def run_cell_netlists(pool, texts):
    """The bench on each given netlist: {path: figures}, in the order given."""
    def measured_with_deck(deck):
        return dict(measured(deck), deck=str(deck))

    # The template's header speaks of the sweep's schematic devices; say what this deck holds.
    jobs = [(netlist_deck_name(path),
             deck_text(f"{CELL_NAME} from {path}", f"{CELL_NAME}_bench",
                       cell=f"* Cell under test: {path} as given, with whatever devices and "
                            f"parasitics it holds.\n{text}\n{CELL_WRAPPER}"),
             measured_with_deck)
            for path, text in texts.items()]
    return dict(zip(texts, pool.map(jobs)))


def netlist_line(path, row, first=None):
    """One line of figures for one netlist; after the first, its change against the first."""
    line = (f"{path}: rise {row['tpd_rise_ps']:.1f} ps, fall {row['tpd_fall_ps']:.1f} ps, "
            f"hold {hold_ps(row):.1f} ps, transitions {row['tr_rise_ps']:.1f}/"
            f"{row['tr_fall_ps']:.1f} ps, C_A {row['cin_ff']:.2f} fF, "
            f"E {row['energy_fj']:.2f} fJ")
    if first is not None:
        path0, row0 = first

        def change(now, then):
            return f"{(now / then - 1) * 100:+.1f} %"
        line += (f"; against {path0}: hold {change(hold_ps(row), hold_ps(row0))}, "
                 f"rise {change(row['tpd_rise_ps'], row0['tpd_rise_ps'])}, "
                 f"fall {change(row['tpd_fall_ps'], row0['tpd_fall_ps'])}, "
                 f"C_A {change(row['cin_ff'], row0['cin_ff'])}")
    return f"{line} (deck {row['deck']})"


def main_cell_netlists(paths, out, jobs):
    """--cell-netlist: every file is read and checked before any run."""
    texts = {}
    for path in paths:
        if str(path) in texts:
            raise FinedelayError(f"cell netlist {path} given twice")
        texts[str(path)] = read_cell_netlist(path)
    names = [netlist_deck_name(path) for path in texts]
    if len(set(names)) != len(names):
        raise FinedelayError(f"two cell netlists make the same deck name: {', '.join(names)}")
    out.mkdir(parents=True, exist_ok=True)
    results = run_cell_netlists(Pool(out, min(jobs, len(texts))), texts)
    first = None
    lines = []
    for path, row in results.items():
        lines.append(netlist_line(path, row, first))
        first = first or (path, row)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/sizing"),
                        help="folder for run folders and results (default build/sizing)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="workers, one ngspice thread each (default: nproc)")
    parser.add_argument("--cell-netlist", type=Path, action="append", metavar="SPICE",
                        help=f"run the bench on the {CELL_NAME} subckt of this file instead "
                             f"of the sweep (ports {' '.join(CELL_PORTS)}); repeatable; "
                             f"runs go to OUT/netlists")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise FinedelayError("--jobs must be 1 or more")
        if args.cell_netlist:
            for line in main_cell_netlists(args.cell_netlist, args.out / "netlists", args.jobs):
                print(line)
            return 0
        rule = rules()
        args.out.mkdir(parents=True, exist_ok=True)
        pool = Pool(args.out, args.jobs)
        kit_rows = run_kit_cells(pool)
        rows = run_sweep(pool, rule)
        best = choose(rows)
        checks = cross_checks(pool, best, rule)
        write_csv(args.out / "results.csv", rows)
        write_csv(args.out / "kit_cells.csv", kit_rows)
        write_tables(args.out / "tables.md", rows, kit_rows, checks, args.jobs)
    except FinedelayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"chosen {best['name']}: k1={best['k1']} k2={best['k2']} W_n={best['wn']} um "
          f"W_p={best['wp']} um L={best['l']} um, rise {best['tpd_rise_ps']:.1f} ps, "
          f"fall {best['tpd_fall_ps']:.1f} ps, transitions {best['tr_rise_ps']:.1f}/"
          f"{best['tr_fall_ps']:.1f} ps, C_A {best['cin_ff']:.2f} fF, "
          f"{best['sites']} sites, {best['area_um2']:.2f} um^2, {merit(best):.2f} ps/um^2")
    print(f"tables: {args.out / 'tables.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
