import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bendiv.decks import F_REF, T_REF
from bendiv.measure import MeasurementError

WIDTH = 17                                # the modulator's accumulators
MODULUS = 1 << WIDTH

# (integer part, fraction word): offsets of 250 kHz to 2 MHz from 26 and from 26.5, both sides,
# so the tones fall inside, at and beyond the loop's 1.3 MHz bandwidth
FRACTIONS = [(26, 131), (26, 262), (26, 524), (26, 1049), (25, 65536 - 262),
             (26, 32768 + 131), (26, 32768 + 524), (26, 32768 - 262)]

SETTLE_CYCLES = 1 << 12                   # 33 us, over 40 time constants of the loop
RECORD_CYCLES = 1 << 16                   # 524 us, 1.9 kHz bins
GUARD_S = 2e-9                            # a cycle runs from 2 ns before its reference edge
SEARCH_LOW_HZ = 50e3                      # above the window's leakage from the record's mean
SEARCH_HIGH_HZ = F_REF / 2
FLOOR_NEAR_BINS = 8                       # the flat-top main lobe is 5 bins each side
FLOOR_FAR_BINS = 64
TONE_MARGIN_DB = 15.0                     # a periodogram bin of noise passes 15 dB once in 3e9

# five-term flat top: scalloping below 0.02 dB, side lobes below -90 dB
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


# modulator

def mash111_counts(integer_part, fraction_word, cycles):
    """M for each cycle from the release of the MASH 1-1-1 in rtl/mash111.sv, pipeline included:
    y[k] = c1[k-3] + c2[k-2] - c2[k-3] + c3[k-1] - 2 c3[k-2] + c3[k-3], counted from the first
    update."""
    word = 2 * fraction_word + 1
    updates = np.arange(1, cycles + 1, dtype=np.int64)
    first = updates * word
    second = np.cumsum(np.concatenate(([0], first[:-1] % MODULUS)))
    third = np.cumsum(np.concatenate(([0], second[:-1] % MODULUS)))
    carries = [np.diff(np.concatenate(([0], total // MODULUS))) for total in (first, second, third)]

    def late(values, cycles_late):
        return np.concatenate((np.zeros(cycles_late, dtype=np.int64), values[:-cycles_late]))

    c1, c2, c3 = carries
    shaped = (late(c1, 3) + late(c2, 2) - late(c2, 3) + late(c3, 1) - 2 * late(c3, 2)
              + late(c3, 3))
    return integer_part + shaped


def division_ratio(integer_part, fraction_word):
    return integer_part + (2 * fraction_word + 1) / MODULUS


def count_residue_cycles(integer_part, fraction_word, cycles):
    """Sum of M - N.f up to each cycle, in oscillator cycles, formed exactly in integers."""
    counts = mash111_counts(integer_part, fraction_word, cycles)
    excess = np.cumsum(MODULUS * (counts - integer_part) - (2 * fraction_word + 1))
    return excess / MODULUS


# loop

@dataclass
class Pump:
    icp_a: float                          # slope of the charge against the phase error
    ioff_a: float
    offset_gate_s: float
    phases_s: tuple = ()                  # the transistor fit's cycles, empty for a linear pump
    charges_c: tuple = ()

    def __post_init__(self):
        self.low_s, self.high_s = -GUARD_S, T_REF - GUARD_S - self.offset_gate_s
        self.curve = None
        if self.phases_s:
            phases = np.asarray(self.phases_s)
            charges = np.asarray(self.charges_c)
            order = np.argsort(phases)
            phases, charges = phases[order], charges[order]
            if phases.size < 6:
                raise MeasurementError(f"the pump fit has {phases.size} cycles, the curve needs 6")
            # a cubic through the cycles with an up pulse, and below the lowest of them a line
            # with the down pulse's slope, so the kink near zero stays where the transistors
            # put it
            self.joint_s = float(phases[1])
            self.curve = [float(value) for value in np.polyfit(phases[1:], charges[1:], 3)]
            self.down_a = float((charges[1] - charges[0]) / (phases[1] - phases[0]))
            self.low_s, self.high_s = float(phases[0]), float(phases[-1])

    @classmethod
    def from_fit(cls, fit):
        return cls(fit.icp, fit.ioff, fit.offset_gate, tuple(fit.phases), tuple(fit.charges))

    def lock_error_s(self):
        """Phase error at which the cycle's charge is zero, by bisection over the fit's range."""
        low, high = self.low_s, self.high_s
        if not pump_charge_c(low, self) < 0 < pump_charge_c(high, self):
            raise MeasurementError("the pump's charge does not cross zero inside its fit")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if pump_charge_c(middle, self) < 0 else (low, middle)
        return (low + high) / 2


@dataclass
class Filter:
    resistance_ohm: float
    c1_f: float
    c2_f: float                           # with the varactor's load
    kvco_hz_per_v: float

    def __post_init__(self):
        self.total_f = self.c1_f + self.c2_f
        self.tau_s = self.resistance_ohm * self.c1_f * self.c2_f / self.total_f
        self.gain_hz_per_c = self.kvco_hz_per_v / self.total_f


def pump_charge_c(error_s, pump):
    """Charge into vctrl in one reference cycle for t(div) - t(ref) = error_s: the transistor
    fit's curve, or the fitted line for a linear pump."""
    if pump.curve is None:
        return pump.icp_a * error_s - pump.ioff_a * pump.offset_gate_s
    upper = max(error_s, pump.joint_s)
    charge = 0.0
    for coefficient in pump.curve:
        charge = charge * upper + coefficient
    return charge + pump.down_a * min(error_s - pump.joint_s, 0.0)


def pump_pulses(error_s, pump):
    """The cycle's current as (amplitude in A, start in s, stop in s), or (charge in C, time in
    s, None) for an impulse, times from the reference edge. The up or down pulse and the gated
    offset carry the fitted line, and what the curve adds to it comes as an impulse at the end
    of the pulse."""
    line = pump.icp_a * error_s - pump.ioff_a * pump.offset_gate_s
    pulses = [(-pump.ioff_a, 0.0, pump.offset_gate_s)]
    if error_s >= 0:
        pulses.append((pump.icp_a, 0.0, error_s))
    else:
        pulses.append((-pump.icp_a, error_s, 0.0))
    pulses.append((pump_charge_c(error_s, pump) - line, max(error_s, 0.0), None))
    return pulses


def pulses_response(pulses, time_s, loop):
    """Charge (C), v(C2) - v(C1) (V) and oscillator phase (cycles) that the pulses have added at
    time_s from the cycle's start."""
    charge = spread = phase = 0.0
    tau, c1, c2 = loop.tau_s, loop.c1_f, loop.c2_f
    for amplitude, start, stop in pulses:
        start += GUARD_S
        if time_s <= start:
            continue
        if stop is None:
            held = time_s - start
            lost = -math.expm1(-held / tau)
            charge += amplitude
            spread += amplitude / c2 * (1 - lost)
            phase += amplitude * held + c1 * amplitude / c2 * tau * lost
            continue
        for step, begin in ((amplitude, start), (-amplitude, stop + GUARD_S)):
            held = time_s - begin
            if held <= 0:
                continue
            lost = -math.expm1(-held / tau)
            reach = step * tau / c2
            charge += step * held
            spread += reach * lost
            phase += step * held * held / 2 + c1 * reach * (held - tau * lost)
    return charge, spread, phase * loop.gain_hz_per_c


def filter_update(state, pulses, loop):
    """The filter one reference cycle on: charge above lock on C1 + C2 (C) and v(C2) - v(C1)
    (V)."""
    charge_c, spread_v, _ = state
    dq, dd, _ = pulses_response(pulses, T_REF, loop)
    return charge_c + dq, spread_v * math.exp(-T_REF / loop.tau_s) + dd


def oscillator_phase_cycles(state, pulses, time_s, loop):
    """Oscillator phase against an ideal N.f x f_ref clock, in cycles, at time_s from the cycle's
    start: Kvco times the integral of vctrl above its lock value."""
    charge_c, spread_v, phase_cycles = state
    lost = -math.expm1(-time_s / loop.tau_s)
    free = loop.gain_hz_per_c * (charge_c * time_s + loop.c1_f * spread_v * loop.tau_s * lost)
    return phase_cycles + free + pulses_response(pulses, time_s, loop)[2]


def phase_error_s(residue_cycles, phase_cycles, f_out_hz):
    """t(div) - t(ref) from the count's residue and the oscillator phase at the divider edge."""
    return (residue_cycles - phase_cycles) / f_out_hz


def run_loop(word, pump, loop, settle=SETTLE_CYCLES, record=RECORD_CYCLES):
    """The oscillator phase (rad) at each reference edge of the record, and the smallest and
    largest phase errors met in it."""
    cycles = settle + record
    f_out = F_REF * division_ratio(*word)
    error = pump.lock_error_s()
    residue = (count_residue_cycles(*word, cycles) + f_out * error).tolist()

    state = (0.0, 0.0, 0.0)
    phases = []
    lowest, highest = math.inf, -math.inf
    for cycle in range(cycles):
        # the divider edge ends the up pulse, which moves the phase at that edge: three
        # substitutions settle it far below a femtosecond
        for _ in range(3):
            pulses = pump_pulses(error, pump)
            at_edge = oscillator_phase_cycles(state, pulses, GUARD_S + error, loop)
            error = phase_error_s(residue[cycle], at_edge, f_out)
        if not pump.low_s <= error <= pump.high_s:
            raise MeasurementError(f"cycle {cycle}: the phase error of {error * 1e9:.2f} ns left "
                                   f"the pump fit's range ({pump.low_s * 1e9:.2f} to "
                                   f"{pump.high_s * 1e9:.2f} ns)")
        pulses = pump_pulses(error, pump)
        if cycle >= settle:
            phases.append(oscillator_phase_cycles(state, pulses, GUARD_S, loop))
            lowest, highest = min(lowest, error), max(highest, error)
        end = oscillator_phase_cycles(state, pulses, T_REF, loop)
        state = (*filter_update(state, pulses, loop), end)
    return 2 * np.pi * np.array(phases), lowest, highest


# spectrum

def flat_top(size):
    angle = 2 * np.pi * np.arange(size) / size
    return sum(((-1) ** k) * a * np.cos(k * angle) for k, a in enumerate(FLAT_TOP))


def tone_spectrum(phase_rad, f_sample_hz):
    """Frequency and the level in dBc that a phase tone in each bin reads: peak beta rad gives
    20 log10(beta / 2)."""
    record = np.asarray(phase_rad, dtype=float)
    if record.size < 4 * FLOOR_FAR_BINS or not np.all(np.isfinite(record)):
        raise MeasurementError("the phase record is too short or not finite")
    index = np.arange(record.size)
    record = record - np.polyval(np.polyfit(index, record, 1), index)
    window = flat_top(record.size)
    amplitude = 2 * np.abs(np.fft.rfft(record * window)) / window.sum()
    frequency = np.fft.rfftfreq(record.size, 1 / f_sample_hz)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-300) / 2)


def local_floor(levels):
    """Median level of the bins 8 to 64 away on both sides, for each bin."""
    windows = np.lib.stride_tricks.sliding_window_view(levels, 2 * FLOOR_FAR_BINS + 1)
    keep = np.abs(np.arange(-FLOOR_FAR_BINS, FLOOR_FAR_BINS + 1)) >= FLOOR_NEAR_BINS
    floor = np.full(levels.size, np.nan)
    floor[FLOOR_FAR_BINS:levels.size - FLOOR_FAR_BINS] = np.median(windows[:, keep], axis=1)
    return floor


def tones(frequency, levels, low=SEARCH_LOW_HZ, high=SEARCH_HIGH_HZ, margin=TONE_MARGIN_DB):
    """(frequency, dBc, floor) of every local peak between low and high that stands margin dB
    above the local floor, loudest first."""
    floor = local_floor(levels)
    found = []
    span = FLOOR_NEAR_BINS // 2
    for index in np.flatnonzero((frequency >= low) & (frequency <= high)):
        if not np.isfinite(floor[index]) or levels[index] < floor[index] + margin:
            continue
        if levels[index] < levels[max(index - span, 0):index + span + 1].max():
            continue
        found.append((float(frequency[index]), float(levels[index]), float(floor[index])))
    return sorted(found, key=lambda tone: -tone[1])


def spur_offsets_hz(word, harmonics=4):
    """Where the pump's nonlinearity puts the fraction's tones: k times the fractional part of
    N.f, folded into the first Nyquist zone of the reference."""
    fraction = (division_ratio(*word) % 1.0) * np.arange(1, harmonics + 1)
    folded = fraction % 1.0
    return F_REF * np.minimum(folded, 1.0 - folded)


# sweep

@dataclass
class FractionSpur:
    word: tuple
    offset_hz: float                      # fraction's distance from the nearest channel
    readings: list                        # (frequency, dBc, floor) at each expected tone
    tones: list                           # tones that stand above the floor anywhere
    lowest_error_s: float
    highest_error_s: float

    @property
    def name(self):
        return f"spur_{self.word[0]}_{self.word[1]}_dbc"

    @property
    def worst(self):
        return max(self.readings + self.tones, key=lambda tone: tone[1], default=None)


def channel_offset_hz(word):
    ratio = division_ratio(*word)
    return F_REF * abs(ratio - round(ratio * 2) / 2)


def readings_at(frequency, levels, offsets):
    """Highest level within two bins of each expected offset inside the search band."""
    floor = local_floor(levels)
    found = []
    for offset in offsets:
        if not SEARCH_LOW_HZ <= offset <= SEARCH_HIGH_HZ:
            continue
        centre = int(np.argmin(np.abs(frequency - offset)))
        index = centre - 2 + int(np.argmax(levels[centre - 2:centre + 3]))
        if not np.isfinite(floor[index]):
            continue
        found.append((float(frequency[index]), float(levels[index]), float(floor[index])))
    return found


def sweep(pump, loop, words=FRACTIONS, settle=SETTLE_CYCLES, record=RECORD_CYCLES):
    results = []
    for word in words:
        phases, lowest, highest = run_loop(word, pump, loop, settle, record)
        frequency, levels = tone_spectrum(phases, F_REF)
        readings = readings_at(frequency, levels, spur_offsets_hz(word))
        results.append(FractionSpur(word, channel_offset_hz(word), readings,
                                    tones(frequency, levels), lowest, highest))
    return results


def loop_from_fit(fit):
    resistance, c1, c2 = fit.filter_values()
    return Filter(resistance, c1, c2, fit.kvco)


def print_sweep(results):
    for result in results:
        ratio = division_ratio(*result.word)
        print(f"# fraction word {result.word[1]} on {result.word[0]} (N.f {ratio:.6f}, "
              f"{result.offset_hz / 1e3:.0f} kHz from the channel): phase error "
              f"{result.lowest_error_s * 1e9:.3f} to {result.highest_error_s * 1e9:.3f} ns")
        for kind, found in (("expected", result.readings), ("found", result.tones[:3])):
            for frequency, level, floor in found:
                print(f"#   {kind} tone at {frequency / 1e3:.1f} kHz: {level:.2f} dBc, "
                      f"{level - floor:.1f} dB above the floor")
        if result.worst:
            print(f"{result.name} = {result.worst[1]:.2f}")
    measured = [result for result in results if result.worst]
    if not measured:
        print("# fractional spur not measured: no fraction has a tone inside the search band")
        return
    worst = max(measured, key=lambda result: result.worst[1])
    print(f"# worst fractional spur at fraction word {worst.word[1]} on {worst.word[0]}, "
          f"{worst.worst[0] / 1e3:.1f} kHz")
    print(f"frac_spur_dbc = {worst.worst[1]:.2f}")


def run_sweep(fit):
    """The sweep on the model bench's fit, printed. A sweep that stops is the bench's error."""
    start = time.thread_time()
    try:
        results = sweep(Pump.from_fit(fit), loop_from_fit(fit))
    except MeasurementError as error:
        raise MeasurementError(f"fractional-spur sweep: {error}") from None
    print_sweep(results)
    print(f"# fractional-spur sweep: {time.thread_time() - start:.1f} s of CPU")
    return results


# the sweep again from a model bench's run folder, without its simulations

def saved_fit(folder, vdd):
    from types import SimpleNamespace

    from bendiv import measure
    from bendiv.blockfit import PUMP_SAVES, pump_fit_from_wave

    log = Path(folder) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    printed = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier() and name not in printed:
            printed[name] = float(value)
    needed = ["filter_r_kohm", "filter_c1_pf", "filter_c2_pf", "varactor_load_pf",
              "kvco_mhz_per_v"]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise MeasurementError(f"{folder}/command.log lacks {', '.join(missing)}")
    pump = pump_fit_from_wave(measure.read_wrdata(Path(folder) / "pump_fit.txt", PUMP_SAVES), vdd)
    fit = SimpleNamespace(kvco=printed["kvco_mhz_per_v"] * 1e6, **pump._asdict())
    fit.filter_values = lambda: (printed["filter_r_kohm"] * 1e3, printed["filter_c1_pf"] * 1e-12,
                                 (printed["filter_c2_pf"] + printed["varactor_load_pf"]) * 1e-12)
    return fit


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m bendiv.spurs RUN_FOLDER VDD")
    try:
        run_sweep(saved_fit(sys.argv[1], float(sys.argv[2])))
    except MeasurementError as error:
        sys.exit(f"spur sweep failed: {error}")
