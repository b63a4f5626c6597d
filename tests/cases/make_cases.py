"""Writes the wrdata files in tests/cases that the measurement tests read.

The files copy the column layout and number format of ngspice's wrdata
command. Run it from anywhere, with an optional output folder, and commit
its output together with this script.
"""
import sys
from pathlib import Path

import numpy as np

T_STOP = 20e-9
FREQ_HZ = 250e6
PHASE_RAD = 0.3
EARLY_STOP = 0.999 * T_STOP


def time_axis():
    # uneven steps, as from the transient solver, ending exactly at t_stop
    generator = np.random.default_rng(7)
    steps = generator.uniform(20e-12, 60e-12, 800)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < T_STOP]
    return np.append(time, T_STOP)


def vectors(time):
    sine = 0.6 + 0.4 * np.sin(2 * np.pi * FREQ_HZ * time + PHASE_RAD)
    ramp = time / T_STOP
    return sine, ramp


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def header(names):
    return "".join(f" {name:<15s}" for name in names) + "\n"


def write(path, names, columns):
    lines = [header(names)] if names else []
    lines += [row(values) for values in zip(*columns)]
    path.write_text("".join(lines))


# quadrature bench output, with the clocks of QUAD_CASES as straight-line edges, so that
# linear interpolation between the written points finds every crossing exactly

QUAD_T_STOP = 17.0e-9
QUAD_VDD = 1.14
QUAD_INPUT_PERIOD = 1 / 3.36e9
QUAD_PERIOD = 2 * QUAD_INPUT_PERIOD
QUAD_EDGE = 30e-12
QUAD_FIRST_RISE = 0.5e-9
# supply current before and after 12 ns, so that only the later one reaches p_quad_mw
QUAD_EARLY_A = 12.0e-3
QUAD_RUNNING_A = 9.0e-3
QUAD_CASES = {
    "quad.txt": {"skew_deg": (0.0, 1.0, 3.0, 0.0), "duty_pct": (50.4, 48.7, 50.9, 50.2)},
    "quad_late.txt": {"skew_deg": (0.0, 3.0, 2.0, 1.0), "duty_pct": (51.6, 49.5, 50.3, 50.8)},
    "quad_late_start.txt": {"skew_deg": (0.0, 0.0, 0.0, 0.0), "duty_pct": (50.0, 50.0, 50.0, 50.0),
                            "first_rise": 13.0e-9},
    "quad_stops.txt": {"skew_deg": (0.0, 0.0, 0.0, 0.0), "duty_pct": (50.0, 50.0, 50.0, 50.0),
                       "last_rise": 14.0e-9},
    "quad_glitch.txt": {"skew_deg": (0.0, 1.0, 3.0, 0.0), "duty_pct": (50.4, 48.7, 50.9, 50.2),
                        "extra_pulse": (1, 9.0e-9)},
}
QUAD_NAMES = ["time", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)",
              "v(qp)", "v(qn)", "v(vddq)", "i(vsupq)"]


def quad_header(names):
    return "".join(f" {name:<17s}" for name in names) + "\n"


def quad_row(values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def write_quad(path, names, columns):
    lines = [quad_header(names)] + [quad_row(values) for values in zip(*columns)]
    path.write_text("".join(lines))


def clock(rises, falls, low, high):
    # straight ramps centred on each edge time
    points, levels = [0.0], [low]
    for rise, fall in zip(rises, falls):
        points += [rise - QUAD_EDGE / 2, rise + QUAD_EDGE / 2, fall - QUAD_EDGE / 2, fall + QUAD_EDGE / 2]
        levels += [low, high, high, low]
    points.append(QUAD_T_STOP)
    levels.append(low)
    return np.array(points), np.array(levels)


def quad_waveforms(skew_deg, duty_pct, input_period=QUAD_INPUT_PERIOD, first_rise=QUAD_FIRST_RISE,
                   last_rise=QUAD_T_STOP - QUAD_PERIOD / 2, extra_pulse=None):
    """The four clocks from first_rise to last_rise, the input pair over the whole run, and the
    supply. extra_pulse = (phase, time) adds a 40 ps pulse to one phase."""
    waves = []
    for quarter in range(4):
        first = first_rise + (90 * quarter + skew_deg[quarter]) / 360 * QUAD_PERIOD
        rises = np.arange(first, last_rise, QUAD_PERIOD)
        falls = rises + duty_pct[quarter] / 100 * QUAD_PERIOD
        if extra_pulse is not None and extra_pulse[0] == quarter:
            # inside the low half of a cycle
            after = int(np.searchsorted(rises, extra_pulse[1]))
            pulse = falls[after - 1] + (rises[after] - falls[after - 1]) / 2
            rises = np.insert(rises, after, pulse - 20e-12)
            falls = np.insert(falls, after, pulse + 20e-12)
        waves.append(clock(rises, falls, 0.0, QUAD_VDD))

    input_rises = np.arange(0.35e-9, QUAD_T_STOP - input_period, input_period)
    input_falls = input_rises + input_period / 2
    outp = clock(input_rises, input_falls, 0.84, 1.14)
    waves += [outp, (outp[0], 0.84 + 1.14 - outp[1])]
    waves.append((np.array([0.0, QUAD_T_STOP]), np.array([QUAD_VDD, QUAD_VDD])))
    waves.append((np.array([0.0, 11.9e-9, 11.95e-9, QUAD_T_STOP]),
                  -np.array([QUAD_EARLY_A, QUAD_EARLY_A, QUAD_RUNNING_A, QUAD_RUNNING_A])))

    time = np.unique(np.round(np.concatenate([points for points, _ in waves]), 17))
    return [time] + [np.interp(time, points, levels) for points, levels in waves]


def write_quad_cases(folder):
    for name, case in QUAD_CASES.items():
        write_quad(folder / name, QUAD_NAMES, quad_waveforms(**case))

    columns = quad_waveforms(**QUAD_CASES["quad.txt"])
    swapped = [columns[index] for index in (0, 2, 1, 4, 3, 5, 6, 7, 8)]
    write_quad(folder / "quad_swapped.txt", QUAD_NAMES, swapped)
    kept = columns[0] <= 14e-9
    write_quad(folder / "quad_truncated.txt", QUAD_NAMES, [column[kept] for column in columns])
    write_quad(folder / "quad_missing.txt", QUAD_NAMES[:4] + QUAD_NAMES[5:], columns[:4] + columns[5:])

    # ck0 and ck90 parked low, ck180 and ck270 high, while the input runs
    static = list(columns)
    for index, level in ((1, 0.0), (2, 0.0), (3, QUAD_VDD), (4, QUAD_VDD)):
        static[index] = np.full_like(columns[0], level)
    write_quad(folder / "quad_static.txt", QUAD_NAMES, static)



def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    time = time_axis()
    sine, ramp = vectors(time)

    # good files
    write(folder / "single.txt", ["time", "v(sig)", "v(ramp)"], [time, sine, ramp])
    write(folder / "paired.txt", ["time", "v(sig)", "time", "v(ramp)"], [time, sine, time, ramp])
    write(folder / "paired_bare.txt", None, [time, sine, time, ramp])

    # bad files
    write(folder / "truncated.txt", ["time", "v(sig)", "v(ramp)"],
          [column[: len(time) // 2] for column in (time, sine, ramp)])
    write(folder / "single_bare.txt", None, [time, sine, ramp])

    with_nan = sine.copy()
    with_nan[100] = np.nan
    write(folder / "nan.txt", ["time", "v(sig)", "v(ramp)"], [time, with_nan, ramp])

    backwards = time.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    write(folder / "backwards.txt", ["time", "v(sig)", "v(ramp)"], [backwards, sine, ramp])

    lines = (folder / "single.txt").read_text().splitlines(keepends=True)
    lines[200] = lines[200][:30] + "\n"
    (folder / "short_line.txt").write_text("".join(lines))
    lines = (folder / "single.txt").read_text().splitlines(keepends=True)
    lines[300] = lines[300].replace("e-", "x-", 1)
    (folder / "garbled.txt").write_text("".join(lines))

    (folder / "empty.txt").write_text("")

    # boundary files
    early = time[time < EARLY_STOP]
    early = np.append(early, EARLY_STOP)
    write(folder / "ends_early.txt", ["time", "v(sig)", "v(ramp)"], [early, *vectors(early)])
    write(folder / "header_short.txt", ["time", "v(sig)"], [time, sine, ramp])
    write(folder / "not_time.txt", ["v(ramp)", "v(sig)"], [ramp, sine])

    write_quad_cases(folder)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
