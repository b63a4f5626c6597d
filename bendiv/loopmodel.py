from dataclasses import dataclass

import numpy as np

from bendiv import measure
from bendiv.decks import (BEHAVIOURAL, F_REF, F_TARGET, FRACTION_WORD, INTEGER_PART, PUMP_MODEL,
                          T_REF, integral, modulator, pwl_clock, simulate)
from bendiv.measure import MeasurementError

SETTLE_TIME = 4.0e-6
SETTLE_WINDOW = 1.0e-6
SETTLE_DRIFT_V = 2e-3                     # vctrl mean, first against last quarter of the window
SETTLE_PHASE_S = 50e-12                   # phase offset mean, first against second half
START_ERROR = 0.5e-9                      # reference lag at the start of the settling run

PROBE_TIME = 45e-9
ALIGN_EDGE = 3                            # fdiv edges after the pre-roll before the grid starts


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


# behavioural loop: oscillator, divider, detector and pump fitted here, the filter from the netlist

def pump_line(fit):
    return (f"xpump vdd 0 ref fdiv vctrl pump_model icp={fit.icp:.6e} ioff={fit.ioff:.6e} "
            f"toff={fit.offset_gate:.4e} treset={fit.reset_pulse:.4e}")


def oscillator_parameters(fit):
    """Band-table curve, load and divider delay of vco_divider_quarter. f0 sets only the
    divider's rotation and the fdiv edge, so it is the lock frequency."""
    curve = " ".join(f"{name}={value:.9e}" for name, value in fit.curve().items())
    return (f"f0={fit.f_out:.9e} {curve} cload={fit.c_varactor:.4e} tmax={fit.max_step():.6e} "
            f"integer_part={INTEGER_PART} fraction={FRACTION_WORD} tdiv={fit.divider_delay:.4e}")


def model_body(corner, fit, vctrl, reference):
    return "\n".join([
        f".include {BEHAVIOURAL}",
        f".include {PUMP_MODEL}",
        "vrst rst 0 pwl(0 {vdd} 20p {vdd} 40p 0)",
        reference,
        pump_line(fit),
        "xlf vctrl 0 loopfilter",
        f"xbeh vdd 0 vctrl rst fdiv mn3 mn2 mn1 mn0 ma1 ma0 x y vco_divider_quarter "
        f"{oscillator_parameters(fit)}",
        f".ic v(vctrl)={vctrl:.5f} v(xlf.mid)={vctrl:.5f} v(x)=1 v(y)=0",
    ])


def model_cycles_body(corner, fit, vctrl, reference):
    return "\n".join([
        f".include {BEHAVIOURAL}",
        f".include {PUMP_MODEL}",
        modulator(corner.vdd, separate=False),
        reference,
        pump_line(fit),
        "xlf vctrl 0 loopfilter",
        f"xbeh vdd 0 vctrl rst mashclk fdiv n3 n2 n1 n0 a1 a0 x y vco_divider_quarter_ext "
        f"{oscillator_parameters(fit)} tco={fit.modulator_delay:.4e}",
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
    first = edges[1] - fit.offset_gate + START_ERROR
    reference_edges = first + T_REF * np.arange(int((SETTLE_TIME - first) / T_REF))
    body = model_body(corner, fit, fit.v_lock, model_reference(reference_edges, corner.vdd))
    saves = ["v(vctrl)", "v(ref)", "v(fdiv)"]
    wave = simulate(corner, "settle", body, SETTLE_TIME, fit.max_step(), saves,
                    t_start=SETTLE_TIME - SETTLE_WINDOW, osdi=osdi)
    return settled_state(corner, wave)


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


def open_loop(frequency, icp, kvco, filter_values, division):
    """G = Icp Kvco Z / (N s), with Icp in A, Kvco in Hz/V: the detector gives Icp / 2 pi a
    radian and the oscillator 2 pi Kvco radians a second a volt."""
    resistance, c1, c2 = filter_values
    s = 2j * np.pi * frequency
    impedance = 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))
    return icp * kvco * impedance / (division * s)


def loop_figures(icp, kvco, filter_values, division=F_TARGET / F_REF):
    frequency = np.logspace(3, 9, 6001)
    gain = open_loop(frequency, icp, kvco, filter_values, division)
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
