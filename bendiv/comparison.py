import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bendiv import measure, spice
from bendiv.blockfit import pulse_widths
from bendiv.decks import (BEHAVIOURAL, PREROLL_PULSES, SPINES, T_REF, TOP_PORTS,
                          control_sources, divider_ic, integral, modulator, pwl_clock,
                          reference_driver, simulate, top_text, write_deck)
from bendiv.loopmodel import ALIGN_EDGE, PROBE_TIME, model_cycles_body, model_reference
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
        returncode = spice.reap(self.process)
        return spice.checked(self.deck, self.cwd, returncode, "".join(self.log), log_name, (),
                             stops=True)

    def kill(self, log_name=None):
        if self.process.poll() is None:
            self.process.kill()
        spice.reap(self.process)
        if log_name is not None:
            (self.cwd / log_name).write_text("".join(self.log))


def stop_reached(printed, at):
    """A stage that was asked to stop must have stopped, or its record ends short of the stop."""
    if spice.pauses(printed) != 1:
        where = at if isinstance(at, str) else f"{at:.4e} s"
        raise MeasurementError(f"the transient did not reach its stop at {where}")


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


def model_probe(corner, fit, vctrl, osdi):
    """The model's first fdiv edges with the reference following fdiv, so the detector sees
    almost no error."""
    reference_node, make_body, _, _, max_step = run_setup("model", corner, fit, vctrl)
    wave = simulate(corner, "model_probe", make_body("rfollow fdiv ref 1"), PROBE_TIME, max_step,
                    ["v(fdiv)", "v(mashclk)", "v(mash_enable)", reference_node], osdi=osdi)
    return alignment_edges(corner, wave)


def model_run(corner, fit, state, first, osdi):
    reference_node, make_body, oscillator, moduli, max_step = run_setup("model", corner, fit,
                                                                        state.vctrl)
    # reference at the settled phase from the first fdiv edges on, then on its own grid
    grid = first[-1] + state.phase + T_REF * np.arange(LOCK_CYCLES + 1)
    grid[STEP_CYCLE:] += PHASE_STEP
    # an fdiv edge too early for its reference gets one just behind it, to clear the detector
    early = first[:-1] + state.phase
    early = np.where(early > 0.2e-9, early, first[:-1] + 50e-12)
    reference = model_reference(np.concatenate([early, grid]), corner.vdd)
    t_stop = grid[-1] + T_REF / 2 + 0.5e-9
    saves = ["v(vctrl)", reference_node, "v(fdiv)", "v(mashclk)", "v(mash_enable)",
             *oscillator, *moduli]
    wave = simulate(corner, "model_cycles", make_body(reference), t_stop, max_step, saves,
                    osdi=osdi)
    aligned = alignment_edges(corner, wave)
    if abs(aligned[-1] - first[-1]) > 0.1 * T_REF:
        raise MeasurementError(f"model: the alignment edge moved from {first[-1]:.4e} s in the "
                               f"probe to {aligned[-1]:.4e} s")
    return judge_cycles(corner, "model", wave, reference_node, oscillator, moduli, fit.f_out)


# the ten cycles on transistors as one run, placing each reference edge from the fdiv edges
# that ngspice has made by then

FDIV_LOW_CYCLES = 12                      # the program counter's last three counts, at divide-by-4
STOP_LAG = 0.3e-9                         # a stop this long after the fdiv edge it waits for
FIRST_LOOK = 20e-12                       # the first stop, where fdiv's starting level is read
RUN_BOUND = 150e-9                        # the transient's own end, past its last stop
DRIVER_DELAY = 0.14e-9                    # source to ref_b, until the first edge has measured it
PREDICTION_LIMIT = 30e-12                 # on the alignment edge, which the grid is built on
HOOK_SPACING = 1e-9
HOOKS_UNTIL = 45e-9


class Reference:
    """The reference source's table. After an alter, ngspice takes a table's corners as
    breakpoints only from a corner that matches the breakpoint it was already waiting for. The
    table therefore keeps every corner up to the first one after each stop, and flat corners
    every nanosecond (breakpoints of the modulator's pre-roll up to 9.7 ns) fill every gap
    between pulses, so that a stop always has one to continue from."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.points = {}                  # time: text of a corner
        self.edges = []                   # centres of the source's rising edges, s
        self.hooks = set()
        self.hooks_after(0.0)

    def hooks_after(self, start):
        count = int(np.floor(start / HOOK_SPACING + 1e-6)) + 1
        for index in range(count, int(round(HOOKS_UNTIL / HOOK_SPACING)) + 1):
            text = f"{index * HOOK_SPACING:.6e}"
            self.points[float(text)] = f"{text} 0.0000"
            self.hooks.add(float(text))

    def corners(self):
        return sorted(self.points)

    def pending(self, stop):
        """The table's first corner after the stop, or None."""
        later = [time for time in self.corners() if time > stop]
        return later[0] if later else None

    def add(self, target, delay, stop):
        edge = target - delay
        pending = self.pending(stop)
        if edge - 30e-12 < stop:
            raise MeasurementError(f"a reference edge at {edge:.4e} s would start before the "
                                   f"stop at {stop:.4e} s")
        if pending is not None and edge - 15e-12 <= pending:
            raise MeasurementError(f"a reference edge at {edge:.4e} s would come before the "
                                   f"corner at {pending:.4e} s that the transient waits for")
        if self.edges and edge - T_REF / 2 - 30e-12 < self.edges[-1]:
            raise MeasurementError(f"a reference edge at {edge:.4e} s would overlap the pulse "
                                   f"at {self.edges[-1]:.4e} s")
        for time in [time for time in self.hooks if time > (pending or stop)]:
            del self.points[time]
            self.hooks.discard(time)
        words = pwl_clock([edge], self.vdd).split("pwl(0 0 ", 1)[1].rstrip(")").split()
        for time, level in zip(words[0::2], words[1::2]):
            self.points[float(time)] = f"{time} {level}"
        self.edges.append(edge)
        self.hooks_after(max(self.points) + 0.1e-9)

    def table(self):
        return " ".join(["0 0", *(self.points[time] for time in self.corners())])

    def source(self):
        return f"vrefsrc refsrc 0 pwl({self.table()})"


def tank_period(corner, wave, oscillator):
    """Mean tank period over the last 2 ns of the record."""
    t = wave["time"]
    swing = wave[oscillator[0]] - wave[oscillator[1]]
    tank = measure.crossings(t, swing, 0.0, "rise", required=4)
    recent = tank[tank > t[-1] - 2e-9]
    if recent.size < 4:
        raise MeasurementError(f"{recent.size} tank cycles in the last 2 ns before "
                               f"{t[-1]:.4e} s")
    return (recent[-1] - recent[0]) / (recent.size - 1)


def enabled_edges(corner, wave, fdiv):
    """fdiv edges that clock the modulator after its pre-roll, or None before it ends."""
    enable = measure.crossings(wave["time"], wave["v(mash_enable)"], corner.vdd / 2, "rise",
                               required=0)
    return None if enable.size == 0 else fdiv[fdiv > enable[0]]


def transistor_run(corner, fit, state, osdi):
    """The ten cycles on transistors from the preset state, as one transient. fdiv rises a fixed
    number of tank cycles after it falls, so ngspice stops at every fall up to the alignment
    edge, and the reference edge for the coming rise is placed at the settled phase before the
    run resumes. A stop just after each rise reads whether the modulator has left its pre-roll.
    The grid then starts on the predicted alignment edge. Where the operating point leaves fdiv
    low (ss at -40 C), its first rise comes before the first fall and is passed over; a stop on
    the fall at the initial point itself left ngspice without convergence."""
    _, make_body, oscillator, moduli, max_step = run_setup("transistor", corner, fit,
                                                           state.vctrl)
    name = "transistor_run"
    half = corner.vdd / 2
    reference = Reference(corner.vdd)
    saves = ["v(vctrl)", "v(xtop.ref_b)", "v(fdiv)", "v(mashclk)", "v(mash_enable)",
             *oscillator, *moduli, "i(vdd)", "v(xtop.up)"]
    body = make_body("\n".join([reference.source(), reference_driver("refsrc"), LOAD_ON_FDIV]))
    analysis = "\n".join([f"stop when time > {FIRST_LOOK:.4e}",
                          f"tran {max_step / 4:.4e} {RUN_BOUND:.6e} 0 {max_step:.4e}"])
    deck, data = write_deck(corner, name, body, analysis, saves, osdi)
    write = f"wrdata {data.name} {' '.join(saves)}"

    def resume(stop, altered):
        condition = f"time > {stop:.6e}" if isinstance(stop, float) else stop
        return session.command("delete all",
                               *([f"alter @vrefsrc[pwl] = [ {reference.table()} ]"] * altered),
                               f"stop when {condition}", "resume", write)

    delay, skew = DRIVER_DELAY, 0.0
    predictions, found = [], []
    align_next = False
    with spice.slots.held(spice.current_rank()):
        session = Session(deck, corner.folder)
        try:
            stop_reached(session.command(), FIRST_LOOK)
            lead = 0
            if measure.read_wrdata(data, saves)["v(fdiv)"][-1] < half:
                lead = 1
                stop_reached(session.command("delete all", f"stop when v(fdiv) > {half:.3f}",
                                             "resume", write), "fdiv rising")
            stop = "fdiv falling"
            printed = session.command("delete all", f"stop when v(fdiv) < {half:.3f}", "resume",
                                      write)
            while True:
                # at a fall of fdiv: the coming rise gets its reference edge
                stop_reached(printed, stop)
                wave = measure.read_wrdata(data, saves)
                t = wave["time"]
                rises = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=0)
                falls = measure.crossings(t, wave["v(fdiv)"], half, "fall", required=0)
                if falls.size != len(predictions) + 1 or rises.size != len(predictions) + lead:
                    raise MeasurementError(f"{rises.size} rising and {falls.size} falling fdiv "
                                           f"edges by the stop at {t[-1]:.4e} s, for "
                                           f"{len(predictions)} placed")
                period = tank_period(corner, wave, oscillator)
                upcoming = falls[-1] + FDIV_LOW_CYCLES * period + skew
                if align_next:
                    break
                reference.add(upcoming + state.phase, delay, t[-1])
                predictions.append(upcoming)
                stop = upcoming + STOP_LAG
                printed = resume(stop, True)

                # just after the rise
                stop_reached(printed, stop)
                wave = measure.read_wrdata(data, saves, t_stop=stop)
                t = wave["time"]
                rises = measure.crossings(t, wave["v(fdiv)"], half, "rise", required=0)
                if rises.size != len(predictions) + lead:
                    raise MeasurementError(f"fdiv rose {rises.size} times by {t[-1]:.4e} s, "
                                           f"for {len(predictions)} edges predicted")
                found.append(rises[-1])
                low = (rises[-1] - falls[-1]) / period
                if abs(low - FDIV_LOW_CYCLES) > 0.25:
                    raise MeasurementError(f"fdiv stayed low for {low:.2f} tank cycles, not "
                                           f"{FDIV_LOW_CYCLES}")
                skew = rises[-1] - falls[-1] - FDIV_LOW_CYCLES * period
                passed = measure.crossings(t, wave["v(xtop.ref_b)"], half, "rise", required=0)
                if passed.size:
                    delay = float(passed[-1] - max(edge for edge in reference.edges
                                                   if edge < passed[-1]))
                enabled = enabled_edges(corner, wave, rises)
                count = 0 if enabled is None else enabled.size
                if count >= ALIGN_EDGE:
                    raise MeasurementError(f"{count} fdiv edges after the pre-roll before the "
                                           f"grid was placed")
                align_next = count == ALIGN_EDGE - 1
                stop = "fdiv falling"
                printed = resume(f"v(fdiv) < {half:.3f}", False)

            grid = upcoming + state.phase + T_REF * np.arange(LOCK_CYCLES + 1)
            grid[STEP_CYCLE:] += PHASE_STEP
            for target in grid:
                reference.add(target, delay, t[-1])
            stop = float(grid[-1] + T_REF / 2 + 0.5e-9)
            stop_reached(resume(stop, True), stop)
            session.close(f"{name}.log")
        except BaseException:
            session.kill(f"{name}.log")
            raise

    wave = measure.read_wrdata(data, saves, t_stop=stop)
    aligned = alignment_edges(corner, wave)
    misses = np.array([*found, aligned[-1]]) - np.array([*predictions, upcoming])
    print(f"# transistor: fdiv edges {misses.min() * 1e12:.1f} to {misses.max() * 1e12:.1f} ps "
          f"from their predictions, reference driver {delay * 1e12:.1f} ps")
    if aligned.size != len(predictions) + 1 + lead or abs(misses[-1]) > PREDICTION_LIMIT:
        raise MeasurementError(f"the alignment edge is fdiv edge {aligned.size} and came "
                               f"{misses[-1] * 1e12:.1f} ps from its prediction, against edge "
                               f"{len(predictions) + 1 + lead} within "
                               f"{PREDICTION_LIMIT * 1e12:.0f} ps")
    return judge_cycles(corner, "transistor", wave, "v(xtop.ref_b)", oscillator, moduli,
                        fit.f_out)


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
