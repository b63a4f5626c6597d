from dataclasses import dataclass, field

import numpy as np

from bendiv import measure, spice
from bendiv.decks import (F_TARGET, T_REF, bits, control_sources, divider_ic, in_parallel,
                          integral, pwl_clock, reference_driver, simulate, SPINES)
from bendiv.measure import MeasurementError

V_SEARCH = 0.35                           # vref, where band search holds vctrl
V_MARGIN = 0.30                           # pump compliance from each rail
V_CENTRE = 0.60                           # origin of the fitted tuning polynomial
KVCO_NOMINAL = 150e6                      # the filter's design point
ICP_CODE_NOMINAL = 5                      # gain 0.5 + 0.1 x code = 1.0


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
