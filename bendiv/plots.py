"""Writes the PNG plots in doc/plots from the run folders of a signoff run (step responses from
the loop bench, spur spectra from the model bench). The plots are committed with this generator."""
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


def corner_vdd(corner):
    # typ_1p20V_25C reads 1.20 V
    return float(corner.split("_")[1].rstrip("V").replace("p", "."))


def spur_spectrum(run_folder, corner, output, word=(26, 131)):
    from bendiv import spurs

    fit = spurs.saved_fit(run_folder, corner_vdd(corner))
    loop = spurs.loop_from_fit(fit)
    pumps = {"pump fit's curve": spurs.Pump.from_fit(fit),
             "its straight line": spurs.Pump(fit.icp, fit.ioff, fit.offset_gate)}
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (label, pump), style in zip(pumps.items(), ("-", "--")):
        phases, _, _ = spurs.run_loop(word, pump, loop)
        frequency, levels = spurs.tone_spectrum(phases, spurs.F_REF)
        band = (frequency >= spurs.SEARCH_LOW_HZ) & (frequency <= 10e6)
        axes.semilogx(frequency[band], levels[band], style, linewidth=0.6, label=label)
        readings = spurs.readings_at(frequency, levels, spurs.spur_offsets_hz(word))
        axes.plot([reading[0] for reading in readings], [reading[1] for reading in readings],
                  "o", markersize=4, fillstyle="none", color=axes.lines[-1].get_color())
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("tone level in a 1.9 kHz bin (dBc)")
    axes.set_title(f"oscillator phase in lock, fraction word {word[1]} on {word[0]}, "
                   f"model fitted at {corner}\n(circles: expected tones)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(spec_folder):
    spec_folder = Path(spec_folder)
    PLOTS.mkdir(parents=True, exist_ok=True)
    for bench, name, plot in (("loop", "transistor_cycles.txt", step_response),
                              ("model", "pump_fit.txt", spur_spectrum)):
        if not (spec_folder / bench).is_dir():
            print(f"no {bench} runs in {spec_folder}, so no plots of them")
            continue
        for run in sorted((spec_folder / bench).iterdir()):
            if (run / name).is_file():
                prefix = "step_response" if bench == "loop" else "spur_spectrum"
                plot(run, run.name, PLOTS / f"{prefix}_{run.name}.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bendiv/spec")
