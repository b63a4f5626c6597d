import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_post(name, waveform_file, measure, report, arguments):
    """A bench's post step: measure the waveform file given on the command line,
    or the bench's file in the signoff run folder, print the report's lines and
    return the exit status (2 when no file is named, 1 when the measure fails)."""
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / waveform_file
    else:
        print(f"{name}: no waveform file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = measure(path)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(figures)))
    return 0


def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not numeric ({exc})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return array


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: not finite ({number})")
    if positive and number <= 0.0:
        raise MeasurementError(f"{name}: must be positive, got {number}")
    return number


def _increasing(array, name):
    if np.any(np.diff(array) <= 0.0):
        index = int(np.argmax(np.diff(array) <= 0.0))
        raise MeasurementError(
            f"{name}: not strictly increasing at index {index + 1} "
            f"({array[index]:.6e} then {array[index + 1]:.6e})")
    return array


def _waveform(t, v, minimum=2):
    t = _increasing(_array(t, "time", minimum), "time")
    v = _array(v, "signal", minimum)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points but signal has {v.size}")
    return t, v


# waveform files

def _match_column(header, name):
    wanted = name.lower()
    lowered = [column.lower() for column in header]
    if wanted in lowered:
        return lowered.index(wanted)
    if "(" not in wanted and f"v({wanted})" in lowered:
        return lowered.index(f"v({wanted})")
    return None


def read_wrdata(path, names, t_stop=None):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasurementError("read_wrdata: no vector names given")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot be read ({exc.strerror})") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = None
    try:
        [float(field) for field in lines[0]]
    except ValueError:
        header, lines = lines[0], lines[1:]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: {len(lines)} data rows, at least 2 needed")

    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasurementError(f"{path}: NaN or infinite value in data row {row + 1}")

    # layout detection
    # Without wr_singlescale every vector brings its own copy of the scale, so the
    # even columns repeat the time. A header-less file is accepted only in that layout
    # and only when it holds exactly the vectors asked for, in the order given.
    paired = width % 2 == 0 and width >= 2 and all(
        np.array_equal(data[:, 0], data[:, column]) for column in range(2, width, 2))
    if header is not None:
        if len(header) != width:
            raise MeasurementError(f"{path}: header has {len(header)} names for {width} columns")
        if header[0].lower() not in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep"):
            raise MeasurementError(f"{path}: first column is {header[0]!r}, not the scale")
        if paired and width > 2 and all(
                header[column].lower() == header[0].lower() for column in range(2, width, 2)):
            header = [header[0]] + header[1::2]
            data = np.column_stack([data[:, 0], data[:, 1::2]])
    else:
        if not paired or width != 2 * len(names):
            raise MeasurementError(
                f"{path}: no header line and not the paired layout of {len(names)} vectors "
                f"({width} columns); write it with wr_singlescale and wr_vecnames")
        header = ["time"] + names
        data = np.column_stack([data[:, 0], data[:, 1::2]])

    # ngspice can write two points at one printed time around a breakpoint, so the earlier of
    # two equal times is dropped; time that runs backwards is still an error
    repeated = np.flatnonzero(np.diff(data[:, 0]) == 0.0)
    data = np.delete(data, repeated, axis=0)
    time = _increasing(data[:, 0], f"{path}: time")
    if t_stop is not None:
        t_stop = _scalar(t_stop, "t_stop", positive=True)
        if time[-1] < t_stop * (1.0 - 1e-6):
            raise MeasurementError(
                f"{path}: waveform ends at {time[-1]:.6e} s, before t_stop {t_stop:.6e} s")

    result = {"time": time}
    for name in names:
        if name.lower() == "time":
            continue
        column = _match_column(header[1:], name)
        if column is None:
            raise MeasurementError(f"{path}: no vector {name!r} (has {', '.join(header[1:])})")
        result[name] = data[:, column + 1].copy()
    return result


# edges and periods

def crossings(t, v, level, edge="rise", required=1):
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    t, v = _waveform(t, v)
    level = _scalar(level, "level")

    # Samples lying exactly on the level take no side, so a waveform that only
    # touches the level gives no crossing.
    offset = v - level
    signed = np.flatnonzero(offset != 0.0)
    if signed.size < 2:
        found = np.array([])
    else:
        sign = np.sign(offset[signed])
        change = np.flatnonzero(sign[1:] != sign[:-1])
        before = signed[change]
        after = signed[change + 1]
        rising = sign[change + 1] > 0
        if edge == "rise":
            keep = rising
        elif edge == "fall":
            keep = ~rising
        else:
            keep = np.ones_like(rising)
        before, after = before[keep], after[keep]

        adjacent = after == before + 1
        fraction = offset[before] / (offset[before] - offset[after])
        interpolated = t[before] + fraction * (t[after] - t[before])
        found = np.where(adjacent, interpolated, t[np.minimum(before + 1, t.size - 1)])

    if found.size < required:
        raise MeasurementError(
            f"{found.size} {edge} crossings of {level:g}, at least {required} needed")
    return found


def first_edges(edges, t_start, count):
    edges = _increasing(_array(edges, "edges", 1), "edges")
    t_start = _scalar(t_start, "t_start")
    later = edges[edges >= t_start]
    if later.size < count:
        raise MeasurementError(
            f"{later.size} edges at or after {t_start:.6e} s, {count} needed")
    return later[:count]


def periods(edges):
    edges = _increasing(_array(edges, "edges", 2), "edges")
    return np.diff(edges)


def cycles_between(fast_edges, slow_edges):
    fast = _increasing(_array(fast_edges, "fast_edges", 1), "fast_edges")
    slow = _increasing(_array(slow_edges, "slow_edges", 2), "slow_edges")

    # A fast record that starts late or ends early would undercount the end intervals.
    if fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasurementError(
            f"fast edges span {fast[0]:.6e} to {fast[-1]:.6e} s and do not cover "
            f"the slow edges {slow[0]:.6e} to {slow[-1]:.6e} s")
    return np.diff(np.searchsorted(fast, slow, side="left")).astype(int)


# averages

def average(t, v, t_start, t_stop):
    t, v = _waveform(t, v)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasurementError(f"window {t_start:.6e} to {t_stop:.6e} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window {t_start:.6e} to {t_stop:.6e} s lies outside the waveform "
            f"({t[0]:.6e} to {t[-1]:.6e} s)")

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    samples = np.interp(grid, t, v)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (t_stop - t_start))


# spectra

def tone_amplitude(t, v, freq_hz, t_start, cycles, remove_drift=False):
    t, v = _waveform(t, v)
    freq_hz = _scalar(freq_hz, "freq_hz", positive=True)
    t_start = _scalar(t_start, "t_start")
    try:
        whole = int(cycles) == cycles and cycles >= 1
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)

    t_end = t_start + cycles / freq_hz
    slack = 1e-9 * (t_end - t_start)
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasurementError(
            f"window {t_start:.6e} to {t_end:.6e} s lies outside the waveform "
            f"({t[0]:.6e} to {t[-1]:.6e} s)")

    # resample finer than the densest stretch of the solver's own steps
    inside = np.count_nonzero((t >= t_start) & (t <= t_end))
    per_cycle = max(256, 4 * math.ceil(inside / cycles))
    count = per_cycle * cycles
    grid = t_start + np.arange(count) * (t_end - t_start) / count
    samples = np.interp(grid, t, v)

    phase = 2.0 * np.pi * freq_hz * (grid - t_start)
    if remove_drift:
        # Fit offset, slope and the tone together, because a line fitted alone
        # would take part of the tone with it.
        ramp = (grid - t_start) / (t_end - t_start)
        basis = np.column_stack([np.ones(count), ramp, np.cos(phase), np.sin(phase)])
        coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return float(math.hypot(coefficients[2], coefficients[3]))
    return float(2.0 * abs(np.mean(samples * np.exp(-1j * phase))))


def ref_spur_dbc(ripple_peak_v, kvco_hz_per_v, f_ref_hz):
    ripple_peak_v = _scalar(ripple_peak_v, "ripple_peak_v", positive=True)
    kvco_hz_per_v = _scalar(kvco_hz_per_v, "kvco_hz_per_v", positive=True)
    f_ref_hz = _scalar(f_ref_hz, "f_ref_hz", positive=True)
    return 20.0 * math.log10(kvco_hz_per_v * ripple_peak_v / (2.0 * f_ref_hz))


# loop comparison

def step_mismatch_pct(reference, candidate):
    reference = _array(reference, "reference", 2)
    candidate = _array(candidate, "candidate", 2)
    if reference.size != candidate.size:
        raise MeasurementError(
            f"reference has {reference.size} samples but candidate has {candidate.size}")
    reference = reference - reference[0]
    candidate = candidate - candidate[0]
    scale = np.max(np.abs(reference))
    if scale == 0.0:
        raise MeasurementError("reference response is flat, so no step was seen")
    return float(100.0 * np.max(np.abs(reference - candidate)) / scale)


# phase noise

def integrated_jitter_s(offset_hz, l_dbc_hz, f_lo, f_hi, f_carrier_hz):
    offset = _increasing(_array(offset_hz, "offset_hz", 2), "offset_hz")
    level = _array(l_dbc_hz, "l_dbc_hz", 2)
    if offset.size != level.size:
        raise MeasurementError(f"{offset.size} offsets but {level.size} noise levels")
    if offset[0] <= 0.0:
        raise MeasurementError("offset_hz must be positive for log-log interpolation")
    f_lo = _scalar(f_lo, "f_lo", positive=True)
    f_hi = _scalar(f_hi, "f_hi", positive=True)
    f_carrier_hz = _scalar(f_carrier_hz, "f_carrier_hz", positive=True)
    if f_hi <= f_lo:
        raise MeasurementError(f"f_hi {f_hi:g} must lie above f_lo {f_lo:g}")
    if f_lo < offset[0] * (1.0 - 1e-9) or f_hi > offset[-1] * (1.0 + 1e-9):
        raise MeasurementError(
            f"band {f_lo:g} to {f_hi:g} Hz is not covered by the profile "
            f"({offset[0]:g} to {offset[-1]:g} Hz)")

    # Between points L(f) is a straight line on a log axis, so S(f) is a power law
    # and each segment integrates in closed form.
    power = 10.0 ** (level / 10.0)
    total = 0.0
    for index in range(offset.size - 1):
        low = max(offset[index], f_lo)
        high = min(offset[index + 1], f_hi)
        if high <= low:
            continue
        slope = math.log(power[index + 1] / power[index]) / math.log(offset[index + 1] / offset[index])
        anchor = power[index] * offset[index]
        if abs(slope + 1.0) < 1e-12:
            total += anchor * math.log(high / low)
        else:
            exponent = slope + 1.0
            total += anchor / exponent * (
                (high / offset[index]) ** exponent - (low / offset[index]) ** exponent)
    return math.sqrt(2.0 * total) / (2.0 * math.pi * f_carrier_hz)


# clock phases

def _spacing_deg(leading, trailing, period):
    # pair each leading edge with the next trailing edge, then take a circular mean
    index = np.searchsorted(trailing, leading, side="left")
    valid = index < trailing.size
    if not np.any(valid):
        raise MeasurementError("no trailing edge follows any leading edge")
    delay = trailing[index[valid]] - leading[valid]
    angle = 2.0 * np.pi * delay / period
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.5:
        raise MeasurementError("edge spacing wanders by more than a quarter period")
    return float(np.degrees(np.angle(mean)))


def quadrature_phases_deg(edges0, edges90, edges180, edges270, period):
    period = _scalar(period, "period", positive=True)
    clocks = [
        _increasing(_array(edges, name, 1), name)
        for edges, name in zip((edges0, edges90, edges180, edges270),
                               ("edges0", "edges90", "edges180", "edges270"))]
    spacings = [
        _spacing_deg(clocks[index], clocks[(index + 1) % 4], period) for index in range(4)]
    return np.array(spacings)


def quadrature_error_deg(edges0, edges90, edges180, edges270, period):
    spacings = quadrature_phases_deg(edges0, edges90, edges180, edges270, period)
    return float(np.max(np.abs(spacings - 90.0)))


def quadrature_signed_error_deg(edges0, edges90, edges180, edges270, period):
    spacings = quadrature_phases_deg(edges0, edges90, edges180, edges270, period)
    return worst(spacings - 90.0, 0.0)


def duty_pct(rise_edges, fall_edges):
    rise = _increasing(_array(rise_edges, "rise_edges", 2), "rise_edges")
    fall = _increasing(_array(fall_edges, "fall_edges", 1), "fall_edges")

    position = np.searchsorted(fall, rise, side="left")
    falls_per_cycle = np.diff(position)
    if np.any(falls_per_cycle != 1):
        cycle = int(np.argmax(falls_per_cycle != 1))
        raise MeasurementError(
            f"cycle starting at {rise[cycle]:.6e} s holds {falls_per_cycle[cycle]} falling edges, not 1")
    high = fall[position[:-1]] - rise[:-1]
    return float(100.0 * np.mean(high / np.diff(rise)))


def worst(values, target):
    values = _array(values, "values", 1)
    target = _scalar(target, "target")
    return float(values[int(np.argmax(np.abs(values - target)))])
