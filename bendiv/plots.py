"""Writes the PNG plots in doc/plots from the run folders of a signoff run. The plots are
committed with this generator."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

from bendiv import measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"


def step_response(run_folder, corner, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for kind, style in (("model", "--"), ("transistor", "-")):
        wave = measure.read_wrdata(run_folder / f"{kind}_cycles.txt", ["v(vctrl)"])
        axis.plot(wave["time"] * 1e9, wave["v(vctrl)"] * 1e3, style, linewidth=0.8,
                  label="model" if kind == "model" else "transistors")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vctrl (mV)")
    axis.set_title(f"ten reference cycles from lock, 1 ns reference step, {corner}", fontsize=9)
    axis.legend()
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
