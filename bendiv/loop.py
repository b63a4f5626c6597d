import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bendiv import measure, spice
from bendiv.measure import MeasurementError

F_REF = 125e6
T_REF = 1.0 / F_REF
INTEGER_PART = 26
FRACTION_WORD = 39322                     # round(0.6 * 65536)
F_TARGET = F_REF * (INTEGER_PART + FRACTION_WORD / 65536.0)

V_SEARCH = 0.35                           # vref, where band search holds vctrl
V_MARGIN = 0.30                           # pump compliance from each rail
V_CENTRE = 0.60                           # origin of the fitted tuning polynomial
KVCO_NOMINAL = 150e6                      # the filter's design point
ICP_CODE_NOMINAL = 5                      # gain 0.5 + 0.1 x code = 1.0

SETTLE_TIME = 4.0e-6
SETTLE_WINDOW = 1.0e-6
SETTLE_DRIFT_V = 2e-3                     # vctrl mean, first against last quarter of the window
SETTLE_PHASE_S = 50e-12                   # phase offset mean, first against second half
START_ERROR = 0.5e-9                      # reference lag at the start of the settling run
DIVIDER_DELAY = 0.35e-9                   # behavioural divider, oscillator edge to fdiv

LOCK_CYCLES = 10
ALIGN_EDGE = 3                            # fdiv edges after the pre-roll before the grid starts
PREROLL_PULSES = 48                       # modulator clocks before the loop runs, past its start-up
PREROLL_PERIOD = 200e-12
PROBE_TIME = 45e-9
PHASE_STEP = 1.0e-9                       # reference delayed from STEP_CYCLE on
STEP_CYCLE = 2
SAMPLE_LEAD = 1.0e-9                      # vctrl is read this long before each reference edge,
SAMPLE_WIDTH = 0.9e-9                     # as its mean over three oscillator periods

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top" / "bendiv.spice"
BEHAVIOURAL = ROOT / "model" / "behav.inc"
PUMP_MODEL = ROOT / "model" / "pump.inc"
MODEL_BUILD = ROOT / "build" / "model"

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise MeasurementError(f"environment variable {missing} is not set") from None


@dataclass
class Fit:
    band: int
    coefficients: np.ndarray              # f(v) = polyval(coefficients, v - V_CENTRE)
    v_lock: float
    kvco: float
    icp_code: int
    search: list = field(default_factory=list)
    voltages: np.ndarray = None
    frequencies: np.ndarray = None
    icp: float = 0.0                      # pump fit, A
    ioff: float = 0.0
    pump_residual: float = 0.0            # largest misfit of the charge per cycle, C

    def max_step(self):
        # the quarter-rate oscillator at 20 steps a cycle, pre-warped for it
        return 40e-12


@dataclass
class Settled:
    vctrl: float
    phase: float                          # mean of t(ref) - t(fdiv) at the detector, s
    drift: float
    phase_drift: float
    slips: int

    @property
    def settled(self):
        return (self.slips == 0 and abs(self.drift) < SETTLE_DRIFT_V
                and abs(self.phase_drift) < SETTLE_PHASE_S)


# deck pieces

def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def control_sources(vdd, band, icp_code):
    levels = {"en": 1, "hold": 0, "hold_hi": 0}
    levels.update(zip(("band3", "band2", "band1", "band0"), bits(band, 4)))
    levels.update(zip(("icp3", "icp2", "icp1", "icp0"), bits(icp_code, 4)))
    return "\n".join(f"v{name} {name} 0 {vdd * level:.4f}" for name, level in levels.items())


def reference_driver(source):
    # a bench driver on its own supply, so the IP's power leaves it out
    return "\n".join([
        f"rrefsrc {source} refin 50",
        "xrefdrv1 refmid refin vbench 0 sg13g2_inv_2",
        "xrefdrv2 ref refmid vbench 0 sg13g2_inv_4",
    ])


def pwl_clock(edges, vdd, edge_time=30e-12):
    points = ["0 0"]
    for edge in edges:
        for t, level in ((edge - edge_time / 2, 0.0), (edge + edge_time / 2, vdd),
                         (edge + T_REF / 2 - edge_time / 2, vdd),
                         (edge + T_REF / 2 + edge_time / 2, 0.0)):
            points.append(f"{t:.6e} {level:.4f}")
    return "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"


def top_text():
    return TOP.read_text()


TOP_PORTS = ("vdd 0 ref en band3 band2 band1 band0 n2 n1 n0 a1 a0 hold hold_hi "
             "icp3 icp2 icp1 icp0 fdiv vctrl ck0 ck90 ck180 ck270")

def divider_ic(vdd, prefix):
    # the prescaler and quadrature rings have a balanced DC solution, so each gets a start state
    return (f".ic v({prefix}xpre.q2p)={vdd - 0.1:.3f} v({prefix}xpre.q2n)={vdd - 0.4:.3f} "
            f"v({prefix}xquad.ip)={vdd:.3f} v({prefix}xquad.in)={vdd - 0.4:.3f}")


# clock spines, one for each phase
SPINES = "\n".join(f"cspine{phase} ck{phase} 0 250f" for phase in (0, 90, 180, 270))


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INSTANCE_CELL = re.compile(r"^x\S*\s[^;\n]*?\s(sg13g2_\w+)\b", re.IGNORECASE | re.MULTILINE)


def kit_cells(corner, body):
    """Kit standard cells that the deck's own lines call and the netlist does not define."""
    defined = {name.lower() for name in SUBCKT.findall(corner.netlist.read_text())}
    wanted = {name.lower() for name in INSTANCE_CELL.findall(body)} - defined
    if not wanted:
        return ""
    library = KIT_CELLS.read_text()
    found = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library,
                             re.IGNORECASE | re.MULTILINE | re.DOTALL):
        if match.group(1).lower() in wanted:
            found.append(match.group(0))
            wanted.discard(match.group(1).lower())
    if wanted:
        raise MeasurementError(f"kit cells not found in {KIT_CELLS}: {', '.join(sorted(wanted))}")
    return "\n".join(found)


def write_deck(corner, name, body, analysis, saves, osdi=()):
    data = corner.folder / f"{name}.txt"
    lines = [f"bendiv loop bench, {name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             kit_cells(corner, body),
             "vdd vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             body,
             ".control",
             *[f"pre_osdi {path}" for path in osdi],
             "set wr_singlescale",
             "set wr_vecnames",
             "option method=trap",
             analysis,
             f"wrdata {data.name} {' '.join(saves)}",
             ".endc",
             ".end"]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, data


def simulate(corner, name, body, t_stop, max_step, saves, t_start=0.0, osdi=()):
    analysis = f"tran {max_step / 4:.4e} {t_stop:.6e} {t_start:.6e} {max_step:.4e}"
    deck, data = write_deck(corner, name, body, analysis, saves, osdi)
    spice.run(deck.name, corner.folder, log_name=f"{name}.log")
    return measure.read_wrdata(data, saves, t_stop=t_stop * (1 - 1e-6))


def model_files(corner):
    osdi = [MODEL_BUILD / "vco.osdi"]
    for path in (MODEL_BUILD / "cosim.inc", MODEL_BUILD / "divider_top.so",
                 MODEL_BUILD / "mash111_top.so", MODEL_BUILD / "divider_quarter_top.so",
                 MODEL_BUILD / "divider_quarter_ext_top.so",
                 BEHAVIOURAL, PUMP_MODEL, *osdi):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing: run 'make model' first")
    return osdi


# oscillator on transistors, with the buffers' own loads

def oscillator_body(corner, band, vtune):
    # prescaler held in divide-by-4 and the quadrature divider running, as in the loop
    sources = "\n".join(f"v{name} {name} 0 {corner.vdd * bit:.4f}"
                        for name, bit in zip(("band3", "band2", "band1", "band0"), bits(band, 4)))
    return "\n".join([
        sources,
        f"vtune vctrl 0 {vtune:.4f}",
        "ven en 0 {vdd}",
        "vmc mc 0 0",
        "vmcb mcb 0 {vdd}",
        "xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias",
        "xvco vdd 0 tp tn vctrl band3 band2 band1 band0 nb_vco vco",
        "xcoil tp tn 0 coil",
        "xbufd vdd 0 tp tn divp divn nb_cml vcobuf",
        "xbufq vdd 0 tp tn qp qn nb_cml vcobuf",
        "xpre vdd 0 divp divn mc mcb pp pn nb_cml prescaler",
        "xc2c vdd 0 pp pn pclk nb_cml cml2cmos",
        "cclk pclk 0 10f                                  ; counters' clock input, estimate",
        "xquad vdd 0 qp qn en nb_cml ck0 ck90 ck180 ck270 quadgen",
        SPINES,
        f".ic v(tp)={corner.vdd / 2 + 0.05:.3f} v(tn)={corner.vdd / 2 - 0.05:.3f}",
        divider_ic(corner.vdd, ""),
    ])


SEARCH_TIME, SEARCH_FROM = 14e-9, 10e-9   # band decisions only
FIT_TIME, FIT_FROM = 36e-9, 28e-9         # the varactor's self-bias settles with about 9 ns
FIT_SPAN = 0.08
FIT_ATTEMPTS = 3
BAND_STEPS = 2


def oscillator_frequency(corner, band, vtune, tag, settled=True):
    saves = ["v(tp)", "v(tn)"]
    t_stop, t_from = (FIT_TIME, FIT_FROM) if settled else (SEARCH_TIME, SEARCH_FROM)
    wave = simulate(corner, f"fit_{tag}", oscillator_body(corner, band, vtune), t_stop, 5e-12,
                    saves)
    t = wave["time"]
    differential = wave["v(tp)"] - wave["v(tn)"]
    late = t > t_from
    swing = float(np.ptp(differential[late]))
    if swing < 0.2:
        raise MeasurementError(f"band {band} at {vtune:.3f} V does not oscillate "
                               f"({swing:.3f} V differential)")
    edges = measure.crossings(t[late], differential[late], 0.0, "rise", required=6)
    return (edges.size - 1) / (edges[-1] - edges[0])


def in_parallel(jobs, workers=5):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def fit_oscillator(corner):
    # binary search from band 8, as the logic runs it: highest band below target at vref
    band = 0
    search = {}
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        search[trial] = oscillator_frequency(corner, trial, V_SEARCH, f"search_band{trial}",
                                             settled=False)
        if search[trial] < F_TARGET:
            band = trial
    # The search runs are short, so the settled band can miss the target by a little. The
    # logic then steps one band in the direction of the error, and so does this fit.
    v_high = corner.vdd - V_MARGIN
    for step in range(BAND_STEPS + 1):
        f_low, f_high = in_parallel([
            lambda: oscillator_frequency(corner, band, V_SEARCH, f"band{band}_low"),
            lambda: oscillator_frequency(corner, band, v_high, f"band{band}_high")], workers=2)
        if f_low <= F_TARGET <= f_high:
            break
        next_band = band - 1 if f_low > F_TARGET else band + 1
        if step == BAND_STEPS or not 0 <= next_band <= 15:
            raise MeasurementError(
                f"band {band} spans {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz from {V_SEARCH} "
                f"to {v_high:.2f} V and cannot reach {F_TARGET / 1e9:.4f} GHz")
        band = next_band

    # the model needs the curve near lock only, so three points around an estimate, moved
    # along the local slope until they hold the target
    estimate = V_SEARCH + (F_TARGET - f_low) / (f_high - f_low) * (v_high - V_SEARCH)
    for attempt in range(FIT_ATTEMPTS):
        centre = float(np.clip(estimate, V_SEARCH + FIT_SPAN, v_high - FIT_SPAN))
        voltages = centre + FIT_SPAN * np.array([-1.0, 0.0, 1.0])
        frequencies = np.array(in_parallel(
            [lambda v=v, index=index: oscillator_frequency(
                corner, band, v, f"band{band}_{attempt}_{index}")
             for index, v in enumerate(voltages)]))
        if np.any(np.diff(frequencies) <= 0):
            raise MeasurementError(f"band {band} does not tune upwards near {centre:.3f} V: "
                                   f"{frequencies / 1e9} GHz")
        if frequencies[0] <= F_TARGET <= frequencies[-1]:
            break
        slope = (frequencies[-1] - frequencies[0]) / (voltages[-1] - voltages[0])
        estimate = centre + (F_TARGET - frequencies[1]) / slope
    else:
        raise MeasurementError(f"band {band}: no three points {FIT_SPAN} V apart hold "
                               f"{F_TARGET / 1e9:.4f} GHz after {FIT_ATTEMPTS} tries")
    quadratic = np.polyfit(voltages - V_CENTRE, frequencies, 2)
    coefficients = np.concatenate([[0.0], quadratic])

    grid = np.linspace(voltages[0], voltages[-1], 2001)
    curve = np.polyval(coefficients, grid - V_CENTRE)
    if np.any(np.diff(curve) <= 0) or not curve[0] <= F_TARGET <= curve[-1]:
        raise MeasurementError(f"band {band}'s curve near {centre:.3f} V does not hold the target")
    v_lock = float(np.interp(F_TARGET, curve, grid))
    kvco = float(np.polyval(np.polyder(coefficients), v_lock - V_CENTRE))
    icp_code = int(np.clip(round((KVCO_NOMINAL / kvco - 0.5) / 0.1), 0, 15))
    return Fit(band, coefficients, v_lock, kvco, icp_code,
               sorted(search.items()) + [(band, f_low, f_high)], voltages, frequencies)


# detector and pump on transistors, with vctrl held at the lock voltage

PUMP_PHASES = np.array([-1.0, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5]) * 1e-9    # t(div) - t(ref)
PUMP_START = 4e-9
OFFSET_GATE = 1.0e-9


def pump_body(corner, fit, reference_edges, divider_edges):
    return "\n".join([
        control_sources(corner.vdd, fit.band, fit.icp_code),
        pwl_clock(reference_edges, corner.vdd),
        reference_driver("refsrc"),
        pwl_clock(divider_edges, corner.vdd).replace("vrefsrc refsrc", "vdivsrc divsrc"),
        "rdivsrc divsrc divin 50",
        "xdivdrv fdiv divin vbench 0 sg13g2_buf_2        ; stands for the counters' output",
        "xbref ref_b ref vdd 0 sg13g2_buf_4",
        "xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias",
        "xpfd vdd 0 ref_b fdiv up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ref_b vctrl hold hold_hi icp3 icp2 icp1 icp0 pb_cp nb_cp "
        "chargepump",
        f"vlock vctrl 0 {fit.v_lock:.5f}",
    ])


def fit_pump(corner, fit):
    """Charge into vctrl per reference cycle against t(div) - t(ref), fitted as a line."""
    reference_edges = PUMP_START + T_REF * np.arange(PUMP_PHASES.size + 1)
    divider_edges = reference_edges[:-1] + PUMP_PHASES
    body = pump_body(corner, fit, reference_edges[:-1], divider_edges)
    t_stop = reference_edges[-1]
    wave = simulate(corner, "pump_fit", body, t_stop, 10e-12, ["v(ref_b)", "v(fdiv)", "i(vlock)"])
    t = wave["time"]
    half = corner.vdd / 2
    reference = measure.crossings(t, wave["v(ref_b)"], half, "rise", required=PUMP_PHASES.size)
    divider = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=PUMP_PHASES.size)
    if reference.size != PUMP_PHASES.size or divider.size != PUMP_PHASES.size:
        raise MeasurementError("pump fit: edges at the detector do not match the sources")
    phases = divider - reference
    charges = []
    for edge in reference:
        span = (t >= edge - 2e-9) & (t <= edge + T_REF - 2e-9)
        charges.append(integral(wave["i(vlock)"][span], t[span]))
    charges = np.array(charges)
    slope, intercept = np.polyfit(phases, charges, 1)
    residual = float(np.max(np.abs(charges - (slope * phases + intercept))))
    if slope <= 0:
        raise MeasurementError(f"pump fit: charge falls as the divider lags ({slope:.3e} A)")
    return slope, -intercept / OFFSET_GATE, residual


# behavioural loop: oscillator, divider, detector and pump fitted here, the filter from the netlist

def model_body(corner, fit, vctrl, reference):
    c3, c2, c1, c0 = fit.coefficients
    return "\n".join([
        f".include {BEHAVIOURAL}",
        f".include {PUMP_MODEL}",
        "vrst rst 0 pwl(0 {vdd} 20p {vdd} 40p 0)",
        reference,
        f"xpump vdd 0 ref fdiv vctrl pump_model icp={fit.icp:.6e} ioff={fit.ioff:.6e} "
        f"toff={OFFSET_GATE:.3e} treset=150p",
        "xlf vctrl 0 loopfilter",
        f"xbeh vdd 0 vctrl rst fdiv mn2 mn1 mn0 ma1 ma0 x y vco_divider_quarter "
        f"f0={c0:.9e} v0={V_CENTRE} k1={c1:.9e} k2={c2:.9e} k3={c3:.9e} "
        f"tmax={fit.max_step():.6e} integer_part={INTEGER_PART} "
        f"fraction={FRACTION_WORD} tdiv={DIVIDER_DELAY:.4e}",
        f".ic v(vctrl)={vctrl:.5f} v(xlf.mid)={vctrl:.5f} v(x)=1 v(y)=0",
    ])


def model_cycles_body(corner, fit, vctrl, reference):
    c3, c2, c1, c0 = fit.coefficients
    return "\n".join([
        f".include {BEHAVIOURAL}",
        f".include {PUMP_MODEL}",
        modulator(corner.vdd, separate=False),
        reference,
        f"xpump vdd 0 ref fdiv vctrl pump_model icp={fit.icp:.6e} ioff={fit.ioff:.6e} "
        f"toff={OFFSET_GATE:.3e} treset=150p",
        "xlf vctrl 0 loopfilter",
        f"xbeh vdd 0 vctrl rst mashclk fdiv n2 n1 n0 a1 a0 x y vco_divider_quarter_ext "
        f"f0={c0:.9e} v0={V_CENTRE} k1={c1:.9e} k2={c2:.9e} k3={c3:.9e} "
        f"tmax={fit.max_step():.6e} integer_part={INTEGER_PART} fraction={FRACTION_WORD} "
        f"tdiv={DIVIDER_DELAY:.4e}",
        f".ic v(vctrl)={vctrl:.5f} v(xlf.mid)={vctrl:.5f} v(x)=1 v(y)=0",
    ])


def model_reference(edges, vdd):
    return pwl_clock(edges, vdd).replace("vrefsrc refsrc", "vrefsrc ref")


def first_model_edges(corner, fit, vctrl, osdi):
    # where the behavioural divider's first edges fall, with the detector idle
    body = model_body(corner, fit, vctrl, "vrefsrc ref 0 0")
    wave = simulate(corner, "model_probe", body, PROBE_TIME, fit.max_step(), ["v(fdiv)"], osdi=osdi)
    return measure.crossings(wave["time"], wave["v(fdiv)"], corner.vdd / 2, "rise",
                             required=ALIGN_EDGE)


def settle(corner, fit, osdi):
    edges = first_model_edges(corner, fit, fit.v_lock, osdi)
    # the offset current makes fdiv lag the reference by about its gate time in lock
    first = edges[1] - OFFSET_GATE + START_ERROR
    reference_edges = first + T_REF * np.arange(int((SETTLE_TIME - first) / T_REF))
    body = model_body(corner, fit, fit.v_lock, model_reference(reference_edges, corner.vdd))
    saves = ["v(vctrl)", "v(ref)", "v(fdiv)"]
    wave = simulate(corner, "settle", body, SETTLE_TIME, fit.max_step(), saves,
                    t_start=SETTLE_TIME - SETTLE_WINDOW, osdi=osdi)
    return settled_state(corner, wave)


def integral(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def window_means(t, v, centres, width):
    """Mean of v over a window of the given width around each centre, so that the oscillator's
    ripple on vctrl does not enter a sample."""
    means = []
    for centre in centres:
        low, high = centre - width / 2, centre + width / 2
        if low < t[0] or high > t[-1]:
            raise MeasurementError(f"window {low:.4e} to {high:.4e} s lies outside the waveform")
        inside = (t > low) & (t < high)
        grid = np.concatenate([[low], t[inside], [high]])
        values = np.interp(grid, t, v)
        means.append(integral(values, grid) / width)
    return np.array(means)


def nearest_offsets(leading, trailing):
    """t(leading) - t(trailing) for each leading edge and its nearest trailing edge."""
    index = np.clip(np.searchsorted(trailing, leading), 1, trailing.size - 1)
    before, after = trailing[index - 1], trailing[index]
    nearest = np.where(np.abs(leading - before) < np.abs(leading - after), before, after)
    return leading - nearest


def settled_state(corner, wave):
    t = wave["time"]
    half = corner.vdd / 2
    required = int((t[-1] - t[0]) / T_REF) - 2
    reference = measure.crossings(t, wave["v(ref)"], half, "rise", required=required)
    fdiv = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=required)

    # whole reference cycles inside the window, each needing one fdiv edge
    reference = reference[(reference > t[0] + T_REF) & (reference < t[-1] - T_REF)]
    counts = np.diff(np.searchsorted(fdiv, reference))
    slips = int(np.count_nonzero(counts != 1))

    offsets = nearest_offsets(reference, fdiv)
    halves = np.array_split(offsets, 2)
    quarters = np.array_split(np.arange(t.size), 4)
    means = [integral(wave["v(vctrl)"][part], t[part]) / (t[part][-1] - t[part][0])
             for part in quarters]
    return Settled(vctrl=float(np.mean(means[2:])), phase=float(np.mean(offsets)),
                   drift=float(means[3] - means[0]),
                   phase_drift=float(np.mean(halves[1]) - np.mean(halves[0])), slips=slips)


# ten reference cycles from lock, on the model and on transistors

@dataclass
class Aligned:
    samples: np.ndarray                   # vctrl before each reference edge, V
    cycles_right: int
    sign_right: bool
    start_error: float
    power: float
    counts: list
    moduli: list


def modulator(vdd, separate=True):
    """The modulator's clock: PREROLL_PULSES pulses first, so that the loop enters the ten
    cycles past the modulator's start-up (it holds M = 26 for several cycles), then fdiv, let
    through from the first falling edge of fdiv after the pre-roll so no clock is split."""
    points = ["0 0"]
    for index in range(PREROLL_PULSES):
        start = 100e-12 + index * PREROLL_PERIOD
        points += [f"{start:.4e} 0", f"{start + 20e-12:.4e} {vdd:.3f}",
                   f"{start + PREROLL_PERIOD / 2:.4e} {vdd:.3f}",
                   f"{start + PREROLL_PERIOD / 2 + 20e-12:.4e} 0"]
    done = 100e-12 + PREROLL_PULSES * PREROLL_PERIOD
    lines = [
        "vrst rst 0 pwl(0 {vdd} 20p {vdd} 40p 0)",
        "vpreroll preroll 0 pwl(" + " ".join(points) + ")",
        f"vprerolled prerolled 0 pwl(0 0 {done:.4e} 0 {done + 20e-12:.4e} {vdd:.3f})",
        "aclockin [fdiv preroll prerolled] [dfdiv dpreroll dprerolled] clock_in",
        ".model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        "afdivfall dfdiv dfdivb clock_not",
        ".model clock_not d_inverter(rise_delay=1p fall_delay=1p)",
        "aenable dprerolled dfdivb null null denable denableb enable_flop",
        ".model enable_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
        "fall_delay=1p)",
        "apass [dfdiv denable] dpass clock_and",
        ".model clock_and d_and(rise_delay=1p fall_delay=1p)",
        "amerge [dpreroll dpass] dmashclk clock_or",
        ".model clock_or d_or(rise_delay=1p fall_delay=1p)",
        "aclockout [dmashclk denable] [mashclk mash_enable] clock_out",
        ".model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
    ]
    if separate:
        lines.append(f"xmash vdd 0 mashclk rst n2 n1 n0 a1 a0 mash111_cosim "
                     f"integer_part={INTEGER_PART} fraction={FRACTION_WORD}")
    return "\n".join(lines)


def transistor_body(corner, fit, vctrl, reference):
    return "\n".join([
        f".include {BEHAVIOURAL}",
        top_text(),
        control_sources(corner.vdd, fit.band, fit.icp_code),
        modulator(corner.vdd),
        reference,
        f"xtop {TOP_PORTS} bendiv",
        SPINES,
        f".ic v(vctrl)={vctrl:.5f} v(xtop.xlf.mid)={vctrl:.5f}",
        f".ic v(xtop.tp)={corner.vdd / 2 + 0.05:.3f} v(xtop.tn)={corner.vdd / 2 - 0.05:.3f}",
        divider_ic(corner.vdd, "xtop."),
    ])


LOAD_ON_FDIV = "rdummy fdiv dummyin 50\nxdummy dummyout dummyin vbench 0 sg13g2_inv_2"


def run_setup(kind, corner, fit, vctrl):
    moduli = ["v(n2)", "v(n1)", "v(n0)", "v(a1)", "v(a0)"]
    if kind == "model":
        make_body = lambda reference: model_cycles_body(corner, fit, vctrl, reference)
        return "v(ref)", make_body, ["v(x)", "v(y)"], moduli, fit.max_step()
    make_body = lambda reference: transistor_body(corner, fit, vctrl, reference)
    return "v(xtop.ref_b)", make_body, ["v(xtop.tp)", "v(xtop.tn)"], moduli, TRANSISTOR_STEP


TRANSISTOR_STEP = 6e-12


def alignment_edges(corner, wave):
    """fdiv edges up to the ALIGN_EDGE-th one that clocks the modulator after its pre-roll, so
    that both loops enter the ten cycles with the modulator in the same state."""
    half = corner.vdd / 2
    t = wave["time"]
    fdiv = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=ALIGN_EDGE)
    enabled = measure.crossings(t, wave["v(mash_enable)"], half, "rise", required=1)[0]
    clocks = measure.crossings(t, wave["v(mashclk)"], half, "rise", required=PREROLL_PULSES)
    passed = np.flatnonzero(fdiv > enabled)
    if passed.size < ALIGN_EDGE:
        raise MeasurementError(f"only {passed.size} fdiv edges after the pre-roll")
    edge = passed[ALIGN_EDGE - 1]
    seen = int(np.count_nonzero(clocks < fdiv[edge] + 1e-9))     # clock follows fdiv by its bridges
    if seen != PREROLL_PULSES + ALIGN_EDGE:
        raise MeasurementError(f"the modulator had {seen} clocks at the alignment edge, "
                               f"not {PREROLL_PULSES + ALIGN_EDGE}")
    return fdiv[:edge + 1]


def probe(kind, corner, fit, vctrl, osdi):
    """First fdiv edges with the reference following fdiv, so the detector sees almost no error,
    and the delay of the reference driver."""
    reference_node, make_body, _, _, max_step = run_setup(kind, corner, fit, vctrl)
    if kind == "model":
        reference = "rfollow fdiv ref 1"
    else:
        reference = reference_driver("fdiv")
    wave = simulate(corner, f"{kind}_probe", make_body(reference), PROBE_TIME, max_step,
                    ["v(fdiv)", "v(mashclk)", "v(mash_enable)", reference_node], osdi=osdi)
    edges = alignment_edges(corner, wave)
    reference_edges = measure.crossings(wave["time"], wave[reference_node], corner.vdd / 2,
                                        "rise", required=ALIGN_EDGE)
    chain = float(np.median(-nearest_offsets(edges, reference_edges)))
    return edges, (chain if kind == "transistor" else 0.0)


def aligned_run(kind, corner, fit, state, first, chain, osdi):
    reference_node, make_body, oscillator, moduli, max_step = run_setup(kind, corner, fit,
                                                                        state.vctrl)
    # reference at the settled phase from the first fdiv edges on, then on its own grid
    grid = first[-1] + state.phase + T_REF * np.arange(LOCK_CYCLES + 1)
    grid[STEP_CYCLE:] += PHASE_STEP
    # an fdiv edge too early for its reference gets one just behind it, to clear the detector
    early = first[:-1] + state.phase
    early = np.where(early > 0.2e-9, early, first[:-1] + 50e-12)
    edges = np.concatenate([early, grid]) - chain
    if kind == "model":
        reference = model_reference(edges, corner.vdd)
    else:
        reference = "\n".join([pwl_clock(edges, corner.vdd), reference_driver("refsrc"),
                               LOAD_ON_FDIV])
    t_stop = grid[-1] + T_REF / 2 + 0.5e-9
    saves = ["v(vctrl)", reference_node, "v(fdiv)", "v(mashclk)", "v(mash_enable)",
             *oscillator, *moduli]
    if kind == "transistor":
        saves.append("i(vdd)")
    wave = simulate(corner, f"{kind}_cycles", make_body(reference), t_stop, max_step, saves,
                    osdi=osdi)
    aligned = alignment_edges(corner, wave)
    if abs(aligned[-1] - first[-1]) > 0.1 * T_REF:
        raise MeasurementError(f"{kind}: the alignment edge moved from {first[-1]:.4e} s in the "
                               f"probe to {aligned[-1]:.4e} s")
    return judge_cycles(corner, kind, wave, reference_node, oscillator, moduli)


def judge_cycles(corner, kind, wave, ref_b, oscillator, moduli):
    t = wave["time"]
    half = corner.vdd / 2
    reference = measure.crossings(t, wave[ref_b], half, "rise", required=LOCK_CYCLES + 1)
    reference = reference[-(LOCK_CYCLES + 1):]
    fdiv = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=LOCK_CYCLES + 1)
    oscillator_edges = oscillator_cycles(t, wave, kind, oscillator)
    boundaries = count_boundaries(fdiv, oscillator_edges)

    # one fdiv edge within half a period of every reference edge
    windows = [fdiv[(fdiv >= edge - T_REF / 2) & (fdiv < edge + T_REF / 2)] for edge in reference]
    counts, modulus_list = [], []
    cycles_right = 0
    for k in range(LOCK_CYCLES):
        if windows[k].size != 1 or windows[k + 1].size != 1:
            counts.append(-1)
            modulus_list.append(-1)
            continue
        start, stop = windows[k][0], windows[k + 1][0]
        low, high = boundaries[np.searchsorted(fdiv, start)], boundaries[np.searchsorted(fdiv, stop)]
        counted = int(np.count_nonzero((oscillator_edges >= low) & (oscillator_edges < high)))
        loaded = modulus_at(t, wave, moduli, start - 20e-12, half)
        counts.append(counted)
        modulus_list.append(loaded)
        if counted == loaded:
            cycles_right += 1

    samples = window_means(t, wave["v(vctrl)"], reference - SAMPLE_LEAD, SAMPLE_WIDTH)
    # a later reference must pull vctrl down, an earlier one up
    correction = samples[-1] - samples[STEP_CYCLE]
    sign_right = bool(np.sign(correction) == -np.sign(PHASE_STEP) and correction != 0.0)

    start_error = float(reference[0] - windows[0][0]) if windows[0].size == 1 else float("nan")
    power = float("nan")
    if "i(vdd)" in wave:
        span = (t >= reference[0]) & (t <= reference[-1])
        current = -integral(wave["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
        power = current * corner.vdd
    return Aligned(samples, cycles_right, sign_right, start_error, power, counts, modulus_list)


def oscillator_cycles(t, wave, kind, oscillator):
    """One time for every oscillator period: rising zero crossings of the tank, or every zero
    crossing of both states of the quarter-rate behavioural oscillator."""
    if kind == "transistor":
        swing = wave[oscillator[0]] - wave[oscillator[1]]
        return measure.crossings(t, swing, 0.0, "rise", required=100)
    quarters = [measure.crossings(t, wave[name], 0.0, "both", required=25) for name in oscillator]
    return np.sort(np.concatenate(quarters))


def count_boundaries(fdiv, oscillator_edges):
    """Counting boundaries half an oscillator period after the edge that each fdiv follows, so
    that an fdiv edge lying close to an oscillator edge cannot make the count ambiguous."""
    index = np.searchsorted(oscillator_edges, fdiv) - 1
    if np.any(index < 0) or np.any(index + 1 >= oscillator_edges.size):
        raise MeasurementError("fdiv edges fall outside the oscillator record")
    period = float(np.median(np.diff(oscillator_edges)))
    lag = np.median(fdiv - oscillator_edges[index])
    return fdiv - lag + period / 2


def modulus_at(t, wave, moduli, instant, half):
    values = [1 if np.interp(instant, t, wave[name]) > half else 0 for name in moduli]
    n = 4 * values[0] + 2 * values[1] + values[2]
    a = 2 * values[3] + values[4]
    return 4 * n + a


# loop transfer function: filter measured on its own at the corner, pump and oscillator fitted

FILTER_FREQUENCIES = np.logspace(4, 9, 51)


def fit_filter(corner):
    """R, C1 and C2 of the loop filter from its impedance in an AC run at this corner."""
    body = "\n".join([
        "itest 0 vctrl dc 0 ac 1",
        "xlf vctrl 0 loopfilter",
    ])
    data = corner.folder / "filter_ac.txt"
    deck = corner.folder / "filter_ac.sp"
    deck.write_text("\n".join([
        "bendiv loop bench, filter_ac",
        f".include {corner.header}",
        f".include {corner.netlist}",
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 1e4 1e9",
        f"wrdata {data.name} real(v(vctrl)) imag(v(vctrl))",
        ".endc",
        ".end"]) + "\n")
    spice.run(deck.name, corner.folder, log_name="filter_ac.log")
    wave = measure.read_wrdata(data, ["real(v(vctrl))", "imag(v(vctrl))"])
    frequency = wave["time"]
    impedance = wave["real(v(vctrl))"] + 1j * wave["imag(v(vctrl))"]
    if frequency.size < 40 or frequency[0] > 1.1e4 or frequency[-1] < 0.9e9:
        raise MeasurementError(f"filter AC run holds {frequency.size} points from "
                               f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance

    # Y = j w C2 + 1 / (R + 1 / (j w C1)): C2 from the top decade, R and C1 from what is left
    top = frequency > 1e8
    c2 = float(np.median(admittance[top].imag / omega[top]))
    branch = 1 / (admittance - 1j * omega * c2)
    resistance = float(np.median(branch.real[(frequency > 1e6) & (frequency < 1e8)]))
    low = frequency < 1e5
    c1 = float(np.median(-1 / (omega[low] * branch[low].imag)))
    model = 1 / (1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1)))
    misfit = float(np.max(np.abs(model - impedance) / np.abs(impedance)))
    if misfit > 0.02:
        raise MeasurementError(f"the filter does not fit R, C1 and C2 within 2 % ({misfit:.3f})")
    return resistance, c1, c2


def open_loop(frequency, icp, kvco, filter_values, division):
    """G = Icp Kvco Z / (N s), with Icp in A, Kvco in Hz/V: the detector gives Icp / 2 pi a
    radian and the oscillator 2 pi Kvco radians a second a volt."""
    resistance, c1, c2 = filter_values
    s = 2j * np.pi * frequency
    impedance = 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))
    return icp * kvco * impedance / (division * s)


def loop_figures(icp, kvco, filter_values):
    frequency = np.logspace(3, 9, 6001)
    gain = open_loop(frequency, icp, kvco, filter_values, F_TARGET / F_REF)
    closed = np.abs(gain / (1 + gain))
    crossing = np.flatnonzero((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))
    if crossing.size != 1:
        raise MeasurementError(f"the open loop crosses unity gain {crossing.size} times")
    index = crossing[0]
    phase_margin = 180.0 + float(np.degrees(np.angle(gain[index])))
    peak = int(np.argmax(closed))
    below = np.flatnonzero(closed[peak:] < closed[0] / np.sqrt(2))
    if below.size == 0:
        raise MeasurementError("the closed loop does not fall 3 dB within 1 GHz")
    bandwidth = float(frequency[peak + below[0]])
    return bandwidth, phase_margin, float(frequency[index])


def model_bench(corner, fit):
    (fit.icp, fit.ioff, fit.pump_residual), filter_values = in_parallel([
        lambda: fit_pump(corner, fit), lambda: fit_filter(corner)], workers=2)
    resistance, c1, c2 = filter_values
    bandwidth, phase_margin, crossover = loop_figures(fit.icp, fit.kvco, filter_values)
    print(f"icp_ua = {fit.icp * 1e6:.2f}")
    print(f"filter_r_kohm = {resistance / 1e3:.2f}")
    print(f"filter_c1_pf = {c1 * 1e12:.2f}")
    print(f"filter_c2_pf = {c2 * 1e12:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin:.2f}")


def main(bench):
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if ".subckt" not in corner.netlist.read_text().lower():
        raise MeasurementError(f"{corner.netlist} holds no subcircuit")
    osdi = model_files(corner)

    fit = fit_oscillator(corner)
    print(f"band = {fit.band}")
    print(f"v_lock_v = {fit.v_lock:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco / 1e6:.2f}")
    print(f"icp_code = {fit.icp_code}")
    if bench == "model":
        model_bench(corner, fit)
        return

    # the transistor probe needs only the codes and the preset voltage
    (fit.icp, fit.ioff, fit.pump_residual), (transistor_first, chain) = in_parallel([
        lambda: fit_pump(corner, fit),
        lambda: probe("transistor", corner, fit, fit.v_lock, osdi)], workers=2)
    print(f"icp_ua = {fit.icp * 1e6:.2f}")
    print(f"ioff_ua = {fit.ioff * 1e6:.2f}")
    print(f"pump_misfit_fc = {fit.pump_residual * 1e15:.2f}")

    state = settle(corner, fit, osdi)
    print(f"settle_vctrl_v = {state.vctrl:.4f}")
    print(f"settle_phase_ps = {state.phase * 1e12:.1f}")
    print(f"settle_drift_mv = {state.drift * 1e3:.3f}")
    print(f"settle_phase_drift_ps = {state.phase_drift * 1e12:.2f}")
    print(f"settle_slips = {state.slips}")

    model_first, _ = probe("model", corner, fit, state.vctrl, osdi)
    model, transistor = in_parallel([
        lambda: aligned_run("model", corner, fit, state, model_first, 0.0, osdi),
        lambda: aligned_run("transistor", corner, fit, state, transistor_first, chain, osdi)],
        workers=2)
    for kind, run in (("model", model), ("transistor", transistor)):
        print(f"# {kind}: counts {run.counts}, moduli {run.moduli}, "
              f"start error {run.start_error * 1e12:.1f} ps, sign right {run.sign_right}")
    print(f"model_cycles_right = {model.cycles_right}")
    lock_cycles = transistor.cycles_right if (state.settled and transistor.sign_right) else 0
    print(f"lock_cycles = {lock_cycles}")
    print(f"power_mw = {transistor.power * 1e3:.3f}")
    print(f"step_mismatch_pct = {measure.step_mismatch_pct(model.samples, transistor.samples):.2f}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["loop"], ["model"]):
        sys.exit("usage: python3 -m bendiv.loop [loop|model]")
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "loop")
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
