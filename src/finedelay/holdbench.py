"""Single-point hold bench shared by the sizing study and the area report."""
import queue
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from . import kit, spice_run
from .netlist import subckt_ports
from .char.corners import CORNERS, corner
from .lef import macro_size
from .errors import FinedelayError

HERE = Path(__file__).resolve().parent
DECK_TEMPLATE = HERE / "holdbench.sp.in"
MEASURES_TEMPLATE = HERE / "holdbench_measures.sp.in"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# BENCH
SLEW_PS = 96.6                       # kit transition index 0.0966 ns, 20-80 %
LOAD_FF = 5.0
MAX_STEP_PS = 10.0
T_START, T_RISE, T_FALL, T_END = 0.5, 1.0, 11.0, 21.0   # ns
SETTLED = 0.01                       # X within 1 % of a rail at the end of each half
SLEW_TOLERANCE_PS = 0.5

# Bench node of each cell port, by port name
NODES = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "vss"}

MEASURES = ("tpd_rise", "tpd_fall", "tr_rise", "tr_fall", "tr_a",
            "q_a_rise", "q_a_fall", "i_vdd_avg", "v_x_high", "v_x_low")


# NETLIST

def instance_line(ports, subckt, origin="netlist"):
    """The bench's instance of the cell, each port wired to its node by name."""
    upper = [port.upper() for port in ports]
    missing = [name for name in NODES if name not in upper]
    if missing:
        raise FinedelayError(f"{origin}: {subckt} has no port {', '.join(missing)} "
                             f"(ports: {' '.join(ports) or 'none'})")
    extra = [port for port in ports if port.upper() not in NODES]
    if extra or len(set(upper)) != len(upper):
        raise FinedelayError(f"{origin}: {subckt} ports '{' '.join(ports)}' are not "
                             f"{', '.join(NODES)} once each")
    return f"XDUT {' '.join(NODES[port] for port in upper)} {subckt}"


def kit_netlist_text():
    return kit.path(STDCELL_SPICE).read_text()


def kit_cell_size(cell):
    """Width and height (um) of a kit cell from the kit's LEF."""
    return macro_size(kit.path(kit.STDCELL_LEF), cell)


# DECK

def read_template(path):
    if not path.is_file():
        raise FinedelayError(f"missing bench template {path}")
    return Template(path.read_text())


def deck_text(netlist_text, subckt, title, slew_ps=SLEW_PS, load_ff=LOAD_FF,
              corner_name="typ_1p20V_25C", extra="", max_step_ps=MAX_STEP_PS,
              with_measures=True, origin="netlist"):
    """A bench deck with the cell's netlist inline."""
    where = corner(corner_name)
    instance = instance_line(subckt_ports(netlist_text, subckt, origin), subckt, origin)
    ramp_ns = slew_ps / 0.6 / 1000
    times = dict(t_start=f"{T_START:g}", t_rise=f"{T_RISE:g}",
                 t_rise_end=f"{T_RISE + ramp_ns:.5f}", t_fall=f"{T_FALL:g}",
                 t_fall_end=f"{T_FALL + ramp_ns:.5f}", t_end=f"{T_END:g}")
    levels = dict(v_half=f"{0.5 * where.vdd:.4g}", v_low=f"{0.2 * where.vdd:.4g}",
                  v_high=f"{0.8 * where.vdd:.4g}")
    try:
        measures = (read_template(MEASURES_TEMPLATE).substitute(times, **levels)
                    if with_measures else "")
        return read_template(DECK_TEMPLATE).substitute(
            times, title=title, models=kit.path(kit.NGSPICE_MODELS), section=where.section,
            temp=f"{where.temperature:g}", vdd=f"{where.vdd:g}", cell=netlist_text.rstrip(),
            instance=instance, extra=extra, load_ff=f"{load_ff:g}",
            ramp_ps=f"{ramp_ns * 1000:.1f}", slew_ps=f"{slew_ps:g}", t_stop=f"{T_END:g}",
            max_step_ps=f"{max_step_ps:g}", measures=measures)
    except (KeyError, ValueError) as fault:
        raise FinedelayError(f"bench template has an unknown or bad placeholder {fault}")


# FIGURES

def figures(values, deck, corner_name="typ_1p20V_25C", slew_ps=SLEW_PS):
    """Reported figures from one run's measures (ps, fF, fJ)."""
    vdd = corner(corner_name).vdd
    if values["v_x_high"] < (1 - SETTLED) * vdd or values["v_x_low"] > SETTLED * vdd:
        raise FinedelayError(f"deck {deck}: X did not settle within a half period "
                             f"({values['v_x_high']:.3f} V, {values['v_x_low']:.3f} V)")
    if abs(values["tr_a"] * 1e12 - slew_ps) > SLEW_TOLERANCE_PS:
        raise FinedelayError(f"deck {deck}: input transition {values['tr_a'] * 1e12:.1f} ps, "
                             f"not {slew_ps:g} ps")
    cin_rise = -values["q_a_rise"] / vdd * 1e15
    cin_fall = values["q_a_fall"] / vdd * 1e15
    supply = -values["i_vdd_avg"] * (T_END - T_START) * 1e-9 * vdd * 1e15
    # The driver pays for A's charge on the rise and only returns it to ground on the fall.
    return dict(tpd_rise_ps=values["tpd_rise"] * 1e12, tpd_fall_ps=values["tpd_fall"] * 1e12,
                tr_rise_ps=values["tr_rise"] * 1e12, tr_fall_ps=values["tr_fall"] * 1e12,
                cin_rise_ff=cin_rise, cin_fall_ff=cin_fall, cin_ff=(cin_rise + cin_fall) / 2,
                energy_fj=supply + cin_rise * vdd ** 2)


def hold_ps(figures):
    """The lesser of the rise and fall delay."""
    return min(figures["tpd_rise_ps"], figures["tpd_fall_ps"])


def load_energy_fj(load_ff, corner_name="typ_1p20V_25C"):
    """The load's share of the rise-and-fall energy: C V^2."""
    return load_ff * corner(corner_name).vdd ** 2


# RUNS

def measured(corner_name="typ_1p20V_25C", slew_ps=SLEW_PS):
    """A pool action: run the deck, return its figures and the deck's path."""
    def action(deck):
        values = spice_run.measure(deck, MEASURES)
        return dict(figures(values, deck.name, corner_name, slew_ps), deck=str(deck))
    return action


def job(netlist_text, subckt, name, title=None, slew_ps=SLEW_PS, load_ff=LOAD_FF,
        corner_name="typ_1p20V_25C", extra="", origin="netlist"):
    """(name, deck text, action) of one bench run, for Pool.map."""
    text = deck_text(netlist_text, subckt, title or f"{name}: {subckt} from {origin}",
                     slew_ps, load_ff, corner_name, extra, origin=origin)
    return name, text, measured(corner_name, slew_ps)


def measure_cell(netlist_text, subckt, folder, name, slew_ps=SLEW_PS, load_ff=LOAD_FF,
                 corner="typ_1p20V_25C", origin="netlist"):
    """Figures of one cell on the bench, run in folder as NAME.sp."""
    name, text, action = job(netlist_text, subckt, name, slew_ps=slew_ps, load_ff=load_ff,
                             corner_name=corner, origin=origin)
    folder = spice_run.prepare_folder(folder)
    deck = folder / f"{name}.sp"
    spice_run.write_text_atomic(deck, text)
    return action(deck)


class Pool:
    """Workers with a run folder each; one single-thread ngspice per worker."""

    def __init__(self, out, jobs):
        if jobs < 1:
            raise FinedelayError("a pool needs at least one worker")
        self.jobs = jobs
        self.folders = queue.Queue()
        for number in range(jobs):
            self.folders.put(spice_run.prepare_folder(Path(out) / f"worker{number:02d}"))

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


# CROSS-CHECKS

def from_waveform(corner_name="typ_1p20V_25C"):
    """A pool action: the bench's figures from the raw waveform, without .meas."""
    vdd = corner(corner_name).vdd

    def action(deck):
        wave = spice_run.waveforms(deck, ["v(a)", "v(x)", "i(vin)", "i(vdd)"])
        t, a, x = wave["time"], wave["v(a)"], wave["v(x)"]
        cross, integral = spice_run.crossing, spice_run.integral
        a_rise, a_fall = cross(t, a, vdd / 2, "rise"), cross(t, a, vdd / 2, "fall")
        x_fall = cross(t, x, 0.8 * vdd, "fall")
        q_rise = integral(t, wave["i(vin)"], T_START * 1e-9, T_FALL * 1e-9)
        q_fall = integral(t, wave["i(vin)"], T_FALL * 1e-9, T_END * 1e-9)
        q_vdd = integral(t, wave["i(vdd)"], T_START * 1e-9, T_END * 1e-9)
        return dict(
            tpd_rise_ps=(cross(t, x, vdd / 2, "rise", a_rise) - a_rise) * 1e12,
            tpd_fall_ps=(cross(t, x, vdd / 2, "fall", a_fall) - a_fall) * 1e12,
            tr_rise_ps=(cross(t, x, 0.8 * vdd, "rise") - cross(t, x, 0.2 * vdd, "rise")) * 1e12,
            tr_fall_ps=(cross(t, x, 0.2 * vdd, "fall", x_fall) - x_fall) * 1e12,
            cin_ff=(q_fall - q_rise) / 2 / vdd * 1e15,
            energy_fj=(-q_vdd - q_rise) * vdd * 1e15)
    return action


def cross_checks(pool, netlist_text, subckt, name, figures, corner_name="typ_1p20V_25C",
                 origin="netlist"):
    """Each kind of figure against a second simulation; fails on the first miss.

    The 15 fF run is held to 25 % because its slower X edge also lengthens the last
    stage's crowbar current; that still catches a factor of 2 or a wrong sign.
    """
    bench = dict(corner_name=corner_name, origin=origin)
    more = 10.0
    wave_text = deck_text(netlist_text, subckt, f"{name}: 1 ps step, raw waveform",
                          max_step_ps=1, with_measures=False, **bench)
    jobs = [(f"{name}_wave", wave_text, from_waveform(corner_name)),
            job(netlist_text, subckt, f"{name}_cin10", f"{name}: {more:g} fF more on A",
                extra=f"CEXTRA a 0 {more:g}f", **bench),
            job(netlist_text, subckt, f"{name}_load15", f"{name}: {LOAD_FF + more:g} fF on X",
                load_ff=LOAD_FF + more, **bench)]
    wave, more_cin, more_load = pool.map(jobs)
    share = load_energy_fj(more, corner_name)
    checks = []
    for key in ("tpd_rise_ps", "tpd_fall_ps", "tr_rise_ps", "tr_fall_ps"):
        checks.append((key, figures[key], wave[key], max(1.0, 0.02 * figures[key]),
                       f"{name}_wave: 1 ps step, crossings from the raw waveform"))
    for key in ("cin_ff", "energy_fj"):
        checks.append((key, figures[key], wave[key], 0.02 * figures[key],
                       f"{name}_wave: 1 ps step, integrals of the raw waveform"))
    checks.append((f"cin_ff + {more:g} fF", figures["cin_ff"] + more, more_cin["cin_ff"], 0.2,
                   f"{name}_cin10: {more:g} fF added on A"))
    checks.append((f"energy_fj + {share:.1f} fJ", figures["energy_fj"] + share,
                   more_cin["energy_fj"], 0.02 * share,
                   f"{name}_cin10: {more:g} fF added on A"))
    checks.append((f"energy_fj + {share:.1f} fJ", figures["energy_fj"] + share,
                   more_load["energy_fj"], 0.25 * share,
                   f"{name}_load15: {LOAD_FF + more:g} fF on X"))
    for key, expected, got, tolerance, run in checks:
        if abs(got - expected) > tolerance:
            raise FinedelayError(f"cross-check {key} failed: {got:.2f} against {expected:.2f} "
                                 f"(tolerance {tolerance:.2f}) in {run}")
    return checks
