import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bendiv import measure, spice
from bendiv.blockfit import pulse_widths
from bendiv.decks import (BEHAVIOURAL, COUNTERS_SHUNT, PREROLL_PULSES, SPINES, T_REF, TOP_PORTS,
                          control_sources, divider_ic, integral, modulator, pwl_clock,
                          reference_driver, simulate, top_text)
from bendiv.loopmodel import (ALIGN_EDGE, PROBE_TIME, model_cycles_body, model_reference,
                              nearest_offsets)
from bendiv.measure import MeasurementError

LOCK_CYCLES = 10
PHASE_STEP = -1.0e-9                      # reference advanced from STEP_CYCLE on
STEP_CYCLE = 2
CORRECTION_SHARE = 0.5                    # of the model's vctrl change after the step
DRIFT_FACTOR = 4.0                        # against the drift before the step, over as many cycles
PHASE_BOUND = 0.5                         # largest phase correction, in steps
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


# ngspice between stops

READY = "bendiv-ready"


class Session:
    """ngspice in pipe mode on a deck whose control block ends at its first stop. Every call of
    command() returns what ngspice printed for those commands, checked for errors."""

    def __init__(self, deck, cwd):
        self.deck = Path(deck)
        self.cwd = Path(cwd)
        self.log = []
        self.marks = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-D", "num_threads=1", "-p", self.deck.name], cwd=self.cwd,
                env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, errors="replace")
        except FileNotFoundError:
            raise spice.SpiceError("ngspice is not on the PATH") from None

    def command(self, *lines):
        self.marks += 1
        mark = f"{READY}-{self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SpiceError(f"ngspice ended early on {self.deck}") from None
        printed = []
        for line in self.process.stdout:
            printed.append(line)
            if line.strip() == mark:
                break
        else:
            self.log += printed
            raise spice.SpiceError(f"ngspice ended early on {self.deck}:\n"
                                   + "".join(printed[-20:]))
        self.log += printed
        text = "".join(printed)
        fatal = spice.fatal_lines(text, stops=True)
        if fatal:
            raise spice.SpiceError(f"ngspice reported errors on {self.deck}:\n"
                                   + "\n".join(fatal[:20]))
        return text

    def close(self, log_name):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            self.log.append(self.process.stdout.read())
        except BrokenPipeError:
            pass
        returncode = self.process.wait()
        return spice.checked(self.deck, self.cwd, returncode, "".join(self.log), log_name, (),
                             stops=True)

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()


def stop_reached(printed, at):
    """A stage that was asked to stop must have stopped, or its record ends short of the stop."""
    if spice.PAUSE_LINE not in printed:
        raise MeasurementError(f"the transient did not reach its stop at {at:.4e} s")


# ten reference cycles from lock, on the model and on transistors

@dataclass
class Aligned:
    reference: np.ndarray                 # reference edges at the detector, s
    fdiv: np.ndarray                      # the fdiv edge of each reference cycle, s
    samples: np.ndarray                   # vctrl before each reference edge, V
    correction: np.ndarray                # loop's own phase correction, s
    cycles_right: int
    power: float
    counts: list
    moduli: list
    up_pulses: np.ndarray = None          # transistor detector's up pulses after the step, s


def phase_correction(reference, fdiv, moduli, f_out):
    """The part of fdiv's lag behind each reference edge that the loop itself made, s: the lag's
    change from the first cycle less what the modulus sequence at f_out and the reference's own
    spacing, step included, would give with the loop open."""
    reference = measure._array(reference, "reference", 2)
    fdiv = measure._array(fdiv, "fdiv", 2)
    moduli = measure._array(moduli, "moduli", 1)
    if fdiv.size != reference.size or moduli.size != reference.size - 1:
        raise MeasurementError(f"{reference.size} reference edges, {fdiv.size} fdiv edges and "
                               f"{moduli.size} moduli do not make whole cycles")
    if np.any(moduli < 1):
        raise MeasurementError(f"moduli {moduli.tolist()} hold a cycle that was not counted")
    lag = fdiv - reference
    walk = np.concatenate([[0.0], np.cumsum(moduli / f_out - np.diff(reference))])
    return lag - lag[0] - walk


def transistor_body(corner, fit, vctrl, reference):
    return "\n".join([
        f".include {BEHAVIOURAL}",
        top_text(),
        control_sources(corner.vdd, fit.band, fit.icp_code),
        modulator(corner.vdd),
        reference,
        f"xtop {TOP_PORTS} bendiv",
        SPINES,
        COUNTERS_SHUNT,
        f".ic v(vctrl)={vctrl:.5f} v(xtop.xlf.mid)={vctrl:.5f}",
        f".ic v(xtop.tp)={corner.vdd / 2 + 0.05:.3f} v(xtop.tn)={corner.vdd / 2 - 0.05:.3f}",
        divider_ic(corner.vdd, "xtop."),
    ])


LOAD_ON_FDIV = "rdummy fdiv dummyin 50\nxdummy dummyout dummyin vbench 0 sg13g2_inv_2"


def run_setup(kind, corner, fit, vctrl):
    moduli = ["v(n3)", "v(n2)", "v(n1)", "v(n0)", "v(a1)", "v(a0)"]
    if kind == "model":
        make_body = lambda reference: model_cycles_body(corner, fit, vctrl, reference)
        return "v(ref)", make_body, ["v(x)", "v(y)"], moduli, fit.max_step()
    make_body = lambda reference: transistor_body(corner, fit, vctrl, reference)
    return "v(xtop.ref_b)", make_body, ["v(xtop.tp)", "v(xtop.tn)"], moduli, TRANSISTOR_STEP


TRANSISTOR_STEP = 6e-12

# The alignment edge falls at 33.1 to 33.3 ns at the three corners. Cut from 45 ns, the probe at
# typ gave the same time points and edges to the last digit.
TRANSISTOR_PROBE_TIME = 38e-9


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
    t_stop = TRANSISTOR_PROBE_TIME if kind == "transistor" else PROBE_TIME
    wave = simulate(corner, f"{kind}_probe", make_body(reference), t_stop, max_step,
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
        saves += ["i(vdd)", "v(xtop.up)"]
    wave = simulate(corner, f"{kind}_cycles", make_body(reference), t_stop, max_step, saves,
                    osdi=osdi)
    aligned = alignment_edges(corner, wave)
    if abs(aligned[-1] - first[-1]) > 0.1 * T_REF:
        raise MeasurementError(f"{kind}: the alignment edge moved from {first[-1]:.4e} s in the "
                               f"probe to {aligned[-1]:.4e} s")
    return judge_cycles(corner, kind, wave, reference_node, oscillator, moduli, fit.f_out)


def judge_cycles(corner, kind, wave, ref_b, oscillator, moduli, f_out):
    t = wave["time"]
    half = corner.vdd / 2
    reference = measure.crossings(t, wave[ref_b], half, "rise", required=LOCK_CYCLES + 1)
    reference = reference[-(LOCK_CYCLES + 1):]
    fdiv = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=LOCK_CYCLES + 1)
    oscillator_edges = oscillator_cycles(t, wave, kind, oscillator)
    boundaries = count_boundaries(fdiv, oscillator_edges)

    # one fdiv edge within half a period of every reference edge
    windows = [fdiv[(fdiv >= edge - T_REF / 2) & (fdiv < edge + T_REF / 2)] for edge in reference]
    paired = np.array([window[0] if window.size == 1 else np.nan for window in windows])
    counts, modulus_list = [], []
    cycles_right = 0
    for k in range(LOCK_CYCLES):
        if np.isnan(paired[k]) or np.isnan(paired[k + 1]):
            counts.append(-1)
            modulus_list.append(-1)
            continue
        start, stop = paired[k], paired[k + 1]
        low, high = boundaries[np.searchsorted(fdiv, start)], boundaries[np.searchsorted(fdiv, stop)]
        counted = int(np.count_nonzero((oscillator_edges >= low) & (oscillator_edges < high)))
        loaded = modulus_at(t, wave, moduli, start - 20e-12, half)
        counts.append(counted)
        modulus_list.append(loaded)
        if counted == loaded:
            cycles_right += 1

    samples = window_means(t, wave["v(vctrl)"], reference - SAMPLE_LEAD, SAMPLE_WIDTH)
    if np.any(np.isnan(paired)) or min(modulus_list) < 1:
        correction = np.full(reference.size, np.nan)
    else:
        correction = phase_correction(reference, paired, modulus_list, f_out)

    power = float("nan")
    if "i(vdd)" in wave:
        span = (t >= reference[0]) & (t <= reference[-1])
        current = -integral(wave["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
        power = current * corner.vdd
    up_pulses = None
    if "v(xtop.up)" in wave:
        up_pulses = np.array(pulse_widths(t, wave["v(xtop.up)"], half,
                                          reference[STEP_CYCLE] - 0.2e-9, t[-1]))
    return Aligned(reference, paired, samples, correction, cycles_right, power, counts,
                   modulus_list, up_pulses)


def detrended(correction, step_cycle=None):
    """The phase correction less the line through its cycles before the step. A small frequency
    offset left from the start would otherwise add a ramp that no loop gain makes."""
    step_cycle = STEP_CYCLE if step_cycle is None else step_cycle
    correction = measure._array(correction, "correction", step_cycle + 1)
    rate = (correction[step_cycle] - correction[0]) / step_cycle
    return correction - correction[0] - rate * np.arange(correction.size)


def response_mismatch_pct(model, transistor):
    """Largest difference between the two loops' responses to the step, as a share of the
    model's own, for vctrl and for the per-cycle phase correction, %."""
    vctrl = measure.step_mismatch_pct(model.samples, transistor.samples)
    phase = measure.step_mismatch_pct(detrended(model.correction),
                                      detrended(transistor.correction))
    return max(vctrl, phase), vctrl, phase


def response_faults(model, transistor):
    """Reasons why the transistor loop's response to the step does not show a working loop."""
    faults = []
    expected = model.samples[-1] - model.samples[STEP_CYCLE]
    correction = transistor.samples[-1] - transistor.samples[STEP_CYCLE]
    if np.sign(expected) != -np.sign(PHASE_STEP):
        raise MeasurementError(f"the model's vctrl moved {expected * 1e3:.2f} mV after an "
                               f"earlier reference")
    if correction < CORRECTION_SHARE * expected:
        faults.append(f"vctrl moved {correction * 1e3:.2f} mV after the step against "
                      f"{expected * 1e3:.2f} mV on the model")
    # the model makes the same moves before the step in answer to the modulator, so only the
    # transistors' own part counts as drift
    cycles_after = LOCK_CYCLES - STEP_CYCLE
    before = ((transistor.samples[STEP_CYCLE] - transistor.samples[0])
              - (model.samples[STEP_CYCLE] - model.samples[0]))
    drift = before / STEP_CYCLE * cycles_after
    if abs(correction) < DRIFT_FACTOR * abs(drift):
        faults.append(f"vctrl moved {correction * 1e3:.2f} mV after the step, under "
                      f"{DRIFT_FACTOR} times the {drift * 1e3:.2f} mV that its drift before "
                      f"the step would give")
    if not np.all(np.abs(transistor.correction) <= PHASE_BOUND * abs(PHASE_STEP)):
        faults.append(f"the phase correction reached "
                      f"{np.nanmax(np.abs(transistor.correction)) * 1e12:.0f} ps, or a cycle "
                      f"had no single fdiv edge")
    return faults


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
    """M = 4 n + a from the levels of n (most significant bit first) and the two bits of a."""
    value = 0
    for name in moduli:
        value = 2 * value + (1 if np.interp(instant, t, wave[name]) > half else 0)
    return value
