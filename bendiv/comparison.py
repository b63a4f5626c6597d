from dataclasses import dataclass

import numpy as np

from bendiv import measure
from bendiv.decks import (BEHAVIOURAL, PREROLL_PULSES, SPINES, T_REF, TOP_PORTS, control_sources,
                          divider_ic, integral, modulator, pwl_clock, reference_driver, simulate,
                          top_text)
from bendiv.loopmodel import (ALIGN_EDGE, PROBE_TIME, model_cycles_body, model_reference,
                              nearest_offsets)
from bendiv.measure import MeasurementError

LOCK_CYCLES = 10
PHASE_STEP = 1.0e-9                       # reference delayed from STEP_CYCLE on
STEP_CYCLE = 2
SAMPLE_LEAD = 1.0e-9                      # vctrl is read this long before each reference edge,
SAMPLE_WIDTH = 0.9e-9                     # as its mean over three oscillator periods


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
