"""Writes the PNG plots in doc/plots from the run folders of a signoff run (spur spectra from
the model bench among them). The plots are committed with this generator."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

from bendiv import datasheet, logic_loop, measure, plot_noise, tuning
from bendiv.comparison import detrended

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"
LABELS = {"model": "model", "transistor": "transistors"}
STYLES = {"model": "--", "transistor": "-"}
KINDS = ("tuning", "lock", "noise")
WINDOW_EDGE = 0.30
TARGET_HZ = (3.20e9, 3.36e9)
TUNING_SOURCE = re.compile(r"^vtune vctrl 0 (\S+)$", re.MULTILINE)
OSC_POINT = re.compile(r"^band (\d+) vtune (\S+) f_ghz (\S+) .* good (\d)$")
PHASE_COLOURS = ("0.93", "#fde7c8", "#d9ecd0", "#d6e4f4", "#f4d6e8")


def read_cycles(path):
    table = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)
    if table.size == 0:
        raise measure.MeasurementError(f"{path} holds no cycles")
    return {kind: table[table["kind"] == kind] for kind in LABELS}


def step_response(run_folder, corner, output, run_name):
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
    upper.set_title(f"ten reference cycles from lock, reference 1 ns early from cycle 2, {corner}"
                    f"\nloop bench, {run_name}", fontsize=9)
    upper.legend()
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# tuning curves

def log_figure(text, name, path):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise measure.MeasurementError(f"{path}: no line '{name} = number'")
    return float(match.group(1))


def measured_band_points(corner_folder):
    """Every oscillator run of the model bench's band table, measured again from its waveform,
    and the band the bench held out of its fit."""
    log = corner_folder / "command.log"
    text = log.read_text()
    held_out = (int(log_figure(text, "table_held_out_band", log))
                if "table_held_out_band" in text else None)
    # light-deck runs carry the bench's scale, and the held-out band is a whole-deck run
    scale = 1 + (log_figure(text, "table_light_scale_ppm", log) * 1e-6
                 if "table_light_scale_ppm" in text else 0.0)
    points = []
    for deck in sorted(corner_folder.glob("band*_*mv/band*_*mv.sp")):
        points.append(band_point(deck, scale))
    if held_out is not None:
        points += [band_point(deck, 1.0)
                   for deck in corner_folder.glob(f"band{held_out}_*mv_whole/*.sp")]
    if not points:
        raise measure.MeasurementError(f"{corner_folder}: no band runs")
    return points, held_out


def band_point(deck, scale):
    band = int(deck.stem[4:].split("_")[0])
    source = TUNING_SOURCE.search(deck.read_text())
    if not source:
        raise measure.MeasurementError(f"{deck}: no tuning source")
    wave = measure.read_wrdata(deck.with_suffix(".txt"), ["v(tp)", "v(tn)"])
    edges = tuning.cycle_edges(wave, tuning.FIT_FROM)
    return tuning.Point(band, float(source.group(1)),
                        scale * (edges.size - 1) / (edges[-1] - edges[0]))


def refit_table(corner_folder, vdd):
    """The model bench's band table fitted again from its own runs. Its fitted frequencies must
    agree with the ones the bench printed, or the plot would show another table."""
    points, held_out = measured_band_points(corner_folder)
    log = corner_folder / "command.log"
    text = log.read_text()
    lock_band = int(log_figure(text, "table_lock_band", log))
    fitted = [point for point in points if point.band != held_out]
    table = tuning.fit_table(fitted, vdd, lock_band)
    printed = re.findall(r"^# band\s+(\d+) at (\S+) V: (\S+) GHz measured, (\S+) GHz fitted$",
                         text, re.MULTILINE)
    if len(printed) != len(fitted):
        raise measure.MeasurementError(f"{log}: {len(printed)} fitted points printed, "
                                       f"{len(fitted)} runs found")
    # the bench prints its points by band and voltage, the voltage to 1 mV
    ordered = sorted(fitted, key=lambda point: (point.band, point.voltage))
    for point, (band, voltage, _, frequency) in zip(ordered, printed):
        again = table.frequency(point.band, point.voltage) / 1e9
        if (int(band) != point.band or abs(float(voltage) - point.voltage) > 6e-4
                or abs(again - float(frequency)) > 1e-5):
            raise measure.MeasurementError(
                f"{log}: band {band} at {voltage} V refits to {again:.5f} GHz, "
                f"the bench printed {frequency}")
    return table, fitted, [point for point in points if point.band == held_out]


def osc_points(run_folder):
    """Band, tuning voltage and frequency of each good run of the oscillator bench."""
    log = run_folder / "run.log"
    points = []
    for line in log.read_text().splitlines():
        match = OSC_POINT.match(line.strip())
        if match and match.group(4) == "1":
            points.append(tuning.Point(int(match.group(1)), float(match.group(2)),
                                       float(match.group(3)) * 1e9))
    if not points:
        raise measure.MeasurementError(f"{log}: no oscillator points")
    return points


def tuning_curves(spec_folder, corner, output, run_name):
    table, fitted, held = refit_table(spec_folder / "model" / corner.name, corner.vdd)
    figure, axis = plt.subplots(figsize=(6.4, 5.4), dpi=90)
    axis.axvspan(WINDOW_EDGE, corner.vdd - WINDOW_EDGE, color="0.92", zorder=0,
                 label="pump's window")
    for target in TARGET_HZ:
        axis.axhline(target / 1e9, color="0.5", linewidth=0.6, linestyle=":")
    voltage = np.linspace(0.0, corner.vdd, 121)
    colours = plt.cm.viridis(np.linspace(0, 0.95, tuning.BANDS))
    for band in range(tuning.BANDS):
        axis.plot(voltage, table.frequency(band, voltage) / 1e9, color=colours[band],
                  linewidth=0.9)
        axis.annotate(str(band), (corner.vdd, table.frequency(band, corner.vdd) / 1e9),
                      xytext=(2, 0), textcoords="offset points", fontsize=6, va="center")
    groups = [(fitted, "o", "model bench, in the fit"),
              (held, "s", "model bench, held out of the fit")]
    osc_folder = spec_folder / "osc" / corner.name
    if osc_folder.is_dir():
        groups.append((osc_points(osc_folder), "x", "osc bench"))
    for points, marker, label in groups:
        if points:
            axis.plot([p.voltage for p in points], [p.frequency / 1e9 for p in points], marker,
                      color="black", markersize=4, fillstyle="none", linestyle="none",
                      label=label)
    axis.set_xlim(0, corner.vdd * 1.06)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=4,
                frameon=False)
    axis.set_title(f"tuning curves of the 16 bands at {corner.name}, fitted table and measured "
                   f"points\nschematic, model and osc benches, {run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# spur spectrum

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


# lock transient

def lock_record(folder):
    # the run stops at lock, and the record is checked against that stop
    return logic_loop.read_record(folder, "lock_time", logic_loop.LOCK_RUN, True)


def lock_transient(spec_folder, corner, output, run_name):
    record = lock_record(spec_folder / "model" / corner.name / "lock_time")
    phases = logic_loop.lock_phases(record)
    locked = phases[-1][2]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=90, sharex=True,
                                          gridspec_kw={"height_ratios": (3, 2)})
    for axis in (upper, lower):
        for (name, start, stop), colour in zip(phases, PHASE_COLOURS):
            axis.axvspan(start * 1e6, stop * 1e6, color=colour, zorder=0, linewidth=0,
                         label=f"{name}, {(stop - start) * 1e6:.1f} us")
        axis.axvline(locked * 1e6, color="black", linewidth=0.8, linestyle="--")
    upper.plot(record.vctrl_time * 1e6, record.vctrl, linewidth=0.7, color="tab:blue")
    for edge in (WINDOW_EDGE, corner.vdd - WINDOW_EDGE):
        upper.axhline(edge, color="tab:red", linewidth=0.6, linestyle=":")
    upper.set_ylim(0, corner.vdd)
    upper.set_ylabel("vctrl (V)")
    lower.legend(fontsize=6, loc="upper right", ncol=2)

    times = np.unique(np.concatenate([record.signal(f"dband{bit}")[0] for bit in range(4)]))
    bands = [record.word("dband", (3, 2, 1, 0), time) for time in times]
    end = record.t_stop
    lower.step(np.append(times, end) * 1e6, bands + bands[-1:], where="post", color="tab:green")
    lower.set_ylim(-0.5, 19.5)
    lower.set_yticks(range(0, 16, 3))
    lower.set_ylabel("band")
    lower.set_xlabel("time from the start of reset (us)")
    lower.annotate(f"lock at {(locked - logic_loop.RESET_TIME) * 1e6:.2f} us from reset",
                   (locked * 1e6, 0.5), xytext=(-4, 0), textcoords="offset points", ha="right",
                   fontsize=7)
    upper.set_title(f"lock from reset with band search and gain measurement at {corner.name}\n"
                    f"model around the RTL, model bench, {run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bendiv.plots")
    parser.add_argument("folder", nargs="?", default="build/signoff/bendiv",
                        help="a signoff run folder of signoff/bendiv.toml (default: %(default)s)")
    parser.add_argument("--run-name", help="how the titles name the run (default: the commit "
                        "that the model bench's noise budget records)")
    parser.add_argument("--step", action="store_true",
                        help="also the loop bench's step responses")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    spec_folder = folder / "spec"
    if not spec_folder.is_dir():
        raise measure.MeasurementError(f"{folder}: not a signoff run folder (no spec folder)")
    corners, _ = datasheet.read_config("signoff/bendiv.toml")
    run_name = options.run_name
    if not run_name:
        commit = datasheet.run_commit(spec_folder)
        if commit is None:
            raise measure.MeasurementError("the run records no commit: name it with --run-name")
        run_name = f"run of {commit}"

    PLOTS.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        model = spec_folder / "model" / corner.name
        if not model.is_dir():
            raise measure.MeasurementError(f"{model}: no model bench run at {corner.name}")
        for name, plot in (("tuning", tuning_curves), ("lock_transient", lock_transient)):
            output = PLOTS / f"{name}_{corner.name}.png"
            plot(spec_folder, corner, output, run_name)
            written.append(output)
        plot_noise.plot(model / "phase_noise.csv", PLOTS / f"phase_noise_{corner.name}.png")
        written.append(PLOTS / f"phase_noise_{corner.name}.png")
        if (model / "pump_fit.txt").is_file():
            output = PLOTS / f"spur_spectrum_{corner.name}.png"
            spur_spectrum(model, corner.name, output)
            written.append(output)
        loop = spec_folder / "loop" / corner.name
        if options.step and (loop / "transistor_cycles.txt").is_file():
            output = PLOTS / f"step_response_{corner.name}.png"
            step_response(loop, corner.name, output, run_name)
            written.append(output)
    for path in written:
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, datasheet.DatasheetError) as error:
        sys.exit(f"plots failed: {error}")
