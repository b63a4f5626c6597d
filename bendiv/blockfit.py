from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from bendiv import calibration, measure, spice, tuning
from bendiv.decks import (F_REF, F_TARGET, T_REF, control_sources, in_parallel, integral,
                          pwl_clock, reference_driver, simulate)
from bendiv.measure import MeasurementError
from bendiv.oscdeck import light_body, whole_body as oscillator_body

KVCO_NOMINAL = 150e6                      # the filter's design point
ICP_CODE_NOMINAL = 5                      # gain 0.5 + 0.1 x code = 1.0


@dataclass
class Fit:
    band: int
    table: object                         # band table, 1/f^2 = p0 + p1 b + p2 b^2 + q(v)
    v_lock: float
    kvco: float
    icp_code: int
    icp: float = 0.0                      # pump fit, A
    ioff: float = 0.0
    pump_residual: float = 0.0            # largest misfit of the charge per cycle, C
    offset_gate: float = 0.0              # s
    reset_pulse: float = 0.0              # s
    phases: tuple = ()                    # the pump fit's cycles, t(div) - t(ref) in s
    charges: tuple = ()                   # and their charge into vctrl, C
    divider_delay: float = 0.0            # last tank crossing to fdiv, s
    modulator_delay: float = 0.0          # fdiv to n and a at the counters, s
    c_varactor: float = 0.0               # oscillator's load on vctrl at v_lock, F
    resistance: float = 0.0               # loop filter, ohm
    c1: float = 0.0
    c2: float = 0.0                       # the filter's own, without the varactor
    division: float = F_TARGET / F_REF
    f_out: float = F_TARGET
    own_curve: object = None              # the band's own curve, where it was run rail to rail

    @property
    def curve_table(self):
        return self.table if self.own_curve is None else self.own_curve

    def frequency(self, v):
        return float(self.curve_table.frequency(self.band, v))

    def curve(self):
        """vco.va's band-table parameters for this band."""
        curve = self.curve_table
        if len(curve.q) > 5:
            raise MeasurementError(f"the tuning curve has {len(curve.q)} terms, the model "
                                   f"takes 5")
        q = list(curve.q) + [0.0] * (5 - len(curve.q))
        centre = tuning.V_CENTRE
        values = dict(p0=float(curve.inverse_square(self.band, centre)), v0=centre,
                      vc=curve.centre, vw=curve.width)
        values.update({f"q{k + 1}": float(value) for k, value in enumerate(q)})
        return values

    def filter_values(self):
        return self.resistance, self.c1, self.c2 + self.c_varactor

    def point(self):
        """The values that the noise budget and the lock-time run take, C2 with the varactor."""
        return dict(band=self.band, v_lock=self.v_lock, kvco=self.kvco, icp=self.icp,
                    icp_code=self.icp_code, ioff=self.ioff, offset_gate=self.offset_gate,
                    resistance=self.resistance, c1=self.c1, c2=self.c2 + self.c_varactor,
                    division=self.division, f_out=self.f_out)

    def max_step(self):
        # the quarter-rate oscillator at 20 steps a cycle, pre-warped for it
        return 40e-12


def fit_from_table(table, vdd, target=F_TARGET):
    """The model's oscillator: the band that the table's search picks, and on it the band's own
    curve where it was run from rail to rail (else the table's), the lock voltage, the local
    Kvco there and the trim that the logic's gain measurement sets."""
    band = table.search(target)
    own = tuning.band_curve(table, band)
    curve = table if own is None else own
    v_lock = curve.lock_voltage(band, target)
    if v_lock is None:
        raise MeasurementError(f"band {band} cannot reach {target / 1e9:.4f} GHz from 0 V to vdd")
    kvco = float(curve.kvco(band, v_lock))
    return Fit(band, table, float(v_lock), kvco, logic_trim(curve, band, target, vdd),
               own_curve=own)


def logic_trim(table, band, target, vdd):
    """icp_trim from the fdiv counts at the two hold taps, as the logic's gain measurement
    reads them on this band. The taps are fixed fractions of vdd."""
    scale = vdd / 1.2
    low = table.frequency(band, calibration.TAP_LOW_V * scale)
    high = table.frequency(band, calibration.TAP_HIGH_V * scale)
    try:
        return calibration.trim_for_target(float(low), float(high), target / F_REF)
    except ValueError as error:
        raise MeasurementError(f"gain measurement on band {band}: {error}") from None


def trim_code(kvco):
    """icp_trim from the local slope at the lock voltage: gain 0.5 + 0.1 code nearest to
    KVCO_NOMINAL / kvco."""
    if not np.isfinite(kvco) or kvco <= 0:
        raise MeasurementError(f"Kvco of {kvco} Hz/V has no trim")
    return int(np.clip(round((KVCO_NOMINAL / kvco - 0.5) / 0.1), 0, 15))


# detector and pump on transistors, with vctrl held at the lock voltage

PUMP_PHASES = np.array([-1.0, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5]) * 1e-9    # t(div) - t(ref)
PUMP_START = 4e-9
PUMP_SAVES = ["v(ref_b)", "v(fdiv)", "i(vlock)", "v(dn)", "v(xcp.gate)"]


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


class PumpFit(NamedTuple):
    icp: float                            # A
    ioff: float
    pump_residual: float                  # C
    offset_gate: float                    # s
    reset_pulse: float
    phases: tuple = ()                    # t(div) - t(ref) of each measured cycle, s
    charges: tuple = ()                   # charge into vctrl in that cycle, C


def fit_pump(corner, fit):
    """Charge into vctrl per reference cycle against t(div) - t(ref), fitted as a line, and the
    detector's reset pulse and the offset gate as the transistors make them."""
    reference_edges = PUMP_START + T_REF * np.arange(PUMP_PHASES.size + 1)
    divider_edges = reference_edges[:-1] + PUMP_PHASES
    body = pump_body(corner, fit, reference_edges[:-1], divider_edges)
    wave = simulate(corner, "pump_fit", body, reference_edges[-1], 10e-12, PUMP_SAVES)
    return pump_fit_from_wave(wave, corner.vdd)


def pump_fit_from_wave(wave, vdd):
    t = wave["time"]
    half = vdd / 2
    reference = measure.crossings(t, wave["v(ref_b)"], half, "rise", required=PUMP_PHASES.size)
    divider = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=PUMP_PHASES.size)
    if reference.size != PUMP_PHASES.size or divider.size != PUMP_PHASES.size:
        raise MeasurementError("pump fit: edges at the detector do not match the sources")
    phases = divider - reference

    # down pulses where fdiv lags by 0.5 ns or more last only for the reset
    lagging = divider[phases >= 0.5e-9]
    resets = [width for edge in lagging
              for width in pulse_widths(t, wave["v(dn)"], half, edge - 0.2e-9, edge + 1e-9)]
    gates = [width for edge in reference
             for width in pulse_widths(t, wave["v(xcp.gate)"], half, edge - 0.2e-9, edge + 3e-9)]
    if len(resets) != lagging.size or len(gates) != reference.size:
        raise MeasurementError(f"pump fit: {len(resets)} reset pulses for {lagging.size} lagging "
                               f"edges, {len(gates)} offset gates for {reference.size} edges")
    reset_pulse, offset_gate = float(np.median(resets)), float(np.median(gates))

    charges = []
    for edge in reference:
        span = (t >= edge - 2e-9) & (t <= edge + T_REF - 2e-9)
        charges.append(integral(wave["i(vlock)"][span], t[span]))
    charges = np.array(charges)
    slope, intercept = np.polyfit(phases, charges, 1)
    residual = float(np.max(np.abs(charges - (slope * phases + intercept))))
    if slope <= 0:
        raise MeasurementError(f"pump fit: charge falls as the divider lags ({slope:.3e} A)")
    return PumpFit(float(slope), float(-intercept / offset_gate), residual, offset_gate,
                   reset_pulse, tuple(map(float, phases)), tuple(map(float, charges)))


def pulse_widths(t, signal, level, start, stop):
    """Widths of the high pulses that rise between start and stop."""
    rises = measure.crossings(t, signal, level, "rise")
    falls = measure.crossings(t, signal, level, "fall")
    widths = []
    for rise in rises[(rises > start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(float(later[0] - rise))
    return widths


# oscillator's load on vctrl and the divider's delay, at the lock voltage

LOAD_STEP = 10e-3                         # each way from v_lock
LOAD_STEP_AT = 34e-9                      # after the varactor's gate bias has settled
LOAD_TIME = 44e-9
LOAD_WINDOW = (2e-9, 8e-9)                # after the step, where the charge is averaged
DELAY_TIME = 34e-9                        # three fdiv edges after 10 ns, each with its buffer
LOGIC_CLOCK_TO_OUT = 200e-12              # the modulator's flops, until the flow reports them


def step_source(v_lock, step):
    ramp = LOAD_STEP_AT + 100e-12
    return (f"pwl(0 {v_lock:.5f} {LOAD_STEP_AT:.4e} {v_lock:.5f} {ramp:.4e} "
            f"{v_lock + step:.5f})")


def divider_body(corner, band, v_lock, step=0.0, quadrature=True):
    # the oscillator deck with the counters closing the divider at M = 26 (n = 6, a = 2)
    levels = {"n3": 0, "n2": 1, "n1": 1, "n0": 0, "a1": 1, "a0": 0}
    lines = [f"v{name}set {name}set 0 {corner.vdd * level:.4f}" for name, level in levels.items()]
    lines += [f"xb{name} {name} {name}set vdd 0 sg13g2_buf_1" for name in levels]
    lines += [
        f"xcnt vdd 0 pclk {' '.join(levels)} mc mcb fdiv counters",
        "cfdiv fdiv 0 10f                                 ; detector and modulator inputs, estimate",
        "xbmod modout fdiv vdd 0 sg13g2_buf_1             ; as the top buffers n and a",
        "cmod modout 0 5f",
    ]
    vtune = step_source(v_lock, step) if step else f"{v_lock:.5f}"
    return oscillator_body(corner, band, vtune, counters="\n".join(lines),
                           quadrature=quadrature)


def load_runs(corner, band, v_lock, light=True, saves=("v(tp)", "v(tn)", "i(vtune)")):
    """vctrl's current for a small step each way, on the light deck or on the whole one with
    the counters closing the divider."""
    def body(step):
        if light:
            return light_body(corner, band, step_source(v_lock, step))
        return divider_body(corner, band, v_lock, step)

    deck = "light" if light else "whole"
    return in_parallel([
        lambda name=name, step=step: simulate(
            corner, f"load_{deck}_{name}", body(step), LOAD_TIME, 5e-12, list(saves))
        for name, step in (("up", LOAD_STEP), ("down", -LOAD_STEP))])


def fit_load_and_delays(corner, fit):
    """vctrl's charge for a small step each way on the light deck, and from one run of the
    divider without the quadrature generator the delays of the divider and of the kit buffers
    that carry the modulator's outputs."""
    saves = ["v(tp)", "v(tn)", "v(pp)", "v(pn)", "v(pclk)", "v(fdiv)", "v(modout)"]
    delay_body = divider_body(corner, fit.band, fit.v_lock, quadrature=False)
    loads, delay_wave = spice.in_parallel([
        lambda: load_runs(corner, fit.band, fit.v_lock),
        lambda: simulate(corner, "divider_delay", delay_body, DELAY_TIME, 5e-12, saves)])
    divider, buffer = divider_delays(corner, delay_wave)
    return dict(c_varactor=varactor_load(*loads, 2 * LOAD_STEP), divider_delay=divider,
                modulator_delay=LOGIC_CLOCK_TO_OUT + buffer)


def varactor_load(up, down, step):
    """Capacitance that the tuning line shows, from the charge that the two steps draw."""
    charges = []
    for wave in (up, down):
        t = wave["time"]
        after = t >= LOAD_STEP_AT
        charge = np.concatenate([[0.0], np.cumsum(
            (wave["i(vtune)"][after][1:] + wave["i(vtune)"][after][:-1]) / 2
            * np.diff(t[after]))])
        window = ((t[after] >= LOAD_STEP_AT + LOAD_WINDOW[0])
                  & (t[after] <= LOAD_STEP_AT + LOAD_WINDOW[1]))
        if np.count_nonzero(window) < 10:
            raise MeasurementError("the load runs end before their charge window")
        charges.append(integral(charge[window], t[after][window])
                       / (t[after][window][-1] - t[after][window][0]))
    # the source's current flows into its positive node, so vctrl draws -i
    capacitance = -(charges[0] - charges[1]) / step
    if not 0.0 < capacitance < 20e-12:
        raise MeasurementError(f"the tuning line reads {capacitance * 1e12:.3f} pF")
    return float(capacitance)


def divider_delays(corner, wave):
    """Last tank zero crossing to fdiv through the prescaler, cml2cmos and counters, and fdiv to
    the kit buffer's output."""
    t = wave["time"]
    half = corner.vdd / 2
    late = t > 10e-9
    tank = measure.crossings(t[late], (wave["v(tp)"] - wave["v(tn)"])[late], 0.0, "both",
                             required=20)
    prescaler = measure.crossings(t[late], (wave["v(pp)"] - wave["v(pn)"])[late], 0.0, "both",
                                  required=4)
    clock = measure.crossings(t[late], wave["v(pclk)"][late], half, "rise", required=4)
    fdiv = measure.crossings(t[late], wave["v(fdiv)"][late], half, "rise", required=2)
    buffered = measure.crossings(t[late], wave["v(modout)"][late], half, "rise", required=2)
    # each fdiv edge needs its buffered edge, at most 1 ns later, inside the record
    fdiv = fdiv[fdiv < min(LOAD_STEP_AT, t[-1] - 1e-9)]
    if fdiv.size < 2:
        raise MeasurementError(f"{fdiv.size} fdiv edges between 10 ns and "
                               f"{min(LOAD_STEP_AT, t[-1] - 1e-9) * 1e9:.1f} ns")
    delays = []
    for edge in fdiv:
        clock_edge = last_before(clock, edge, "counters' clock")
        prescaler_edge = last_before(prescaler, clock_edge, "prescaler output")
        tank_edge = last_before(tank, prescaler_edge, "tank")
        delays.append(edge - tank_edge)
    buffer = nearest_after(buffered, fdiv) - fdiv
    if np.any(buffer <= 0) or np.any(buffer > 1e-9):
        raise MeasurementError(f"kit buffer delays {buffer * 1e12} ps")
    return float(np.median(delays)), float(np.median(buffer))


def last_before(edges, instant, name):
    earlier = edges[edges < instant]
    if earlier.size == 0:
        raise MeasurementError(f"no {name} edge before {instant:.4e} s")
    return earlier[-1]


def nearest_after(later, earlier):
    index = np.searchsorted(later, earlier)
    if np.any(index >= later.size):
        raise MeasurementError("an edge has no edge after it")
    return later[index]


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
