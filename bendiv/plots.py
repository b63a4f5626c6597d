"""Writes the PNG plots in doc/plots from the run folders of a signoff run. The plots are
committed with this generator."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

from bendiv import measure
from bendiv.comparison import detrended

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"
LABELS = {"model": "model", "transistor": "transistors"}
STYLES = {"model": "--", "transistor": "-"}


def read_cycles(path):
    table = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)
    if table.size == 0:
        raise measure.MeasurementError(f"{path} holds no cycles")
    return {kind: table[table["kind"] == kind] for kind in LABELS}


def step_response(run_folder, corner, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.4), dpi=100, sharex=True)
    cycles = read_cycles(run_folder / "cycles.csv")
    for kind in LABELS:
        wave = measure.read_wrdata(run_folder / f"{kind}_cycles.txt", ["v(vctrl)"])
        upper.plot(wave["time"] * 1e9, wave["v(vctrl)"] * 1e3, STYLES[kind], linewidth=0.8,
                   label=LABELS[kind])
        correction = detrended(cycles[kind]["correction_s"])
        lower.plot(cycles[kind]["reference_s"] * 1e9, correction * 1e12,
                   STYLES[kind], marker="o", markersize=3, linewidth=0.8, label=LABELS[kind])
    upper.set_ylabel("vctrl (mV)")
    lower.set_ylabel("phase correction,\nramp before the step removed (ps)", fontsize=9)
    lower.set_xlabel("time (ns)")
    upper.set_title(f"ten reference cycles from lock, reference 1 ns early from cycle 2, {corner}",
                    fontsize=9)
    upper.legend()
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(spec_folder):
    spec_folder = Path(spec_folder)
    PLOTS.mkdir(parents=True, exist_ok=True)
    for run in sorted((spec_folder / "loop").iterdir()):
        if (run / "transistor_cycles.txt").is_file():
            step_response(run, run.name, PLOTS / f"step_response_{run.name}.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bendiv/spec")
