"""Writes the wrdata files in tests/cases that tests/test_measure.py reads.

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


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
