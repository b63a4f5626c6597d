import contextlib
import io
import shutil
from pathlib import Path

import numpy as np
import pytest

from bendiv import measure, plots, tuning
from bendiv.measure import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_oscillator_points_are_read_from_the_bench_log():
    points = plots.osc_points(CASE / "run" / "spec" / "osc" / "typ_1p20V_25C")
    assert points == [tuning.Point(15, 0.9, 3.58971e9)]


def test_a_log_without_oscillator_points_is_an_error():
    with pytest.raises(MeasurementError, match="no oscillator points"):
        plots.osc_points(CASE / "run" / "spec" / "osc" / "slow_1p14V_125C")


def test_a_missing_figure_is_an_error():
    with pytest.raises(MeasurementError, match="no line 'table_lock_band = number'"):
        plots.log_figure("band = 9\n", "table_lock_band", "command.log")


# band table from synthetic oscillator runs

VDD = 1.2
LOCK_BAND = 9
HELD_OUT = 11
TRUE = tuning.BandTable(VDD, np.array([9.8e-20, -2.4e-21, 1.5e-23]),
                        np.array([-3.0e-21, 0.4e-21, 0.2e-21]), 0.45, 0.17, [])


def write_run(folder, band, voltage):
    """An oscillator run as the model bench leaves it: the deck's tuning source and a
    differential sine at the true table's frequency."""
    name = f"band{band}_{voltage * 1000:.0f}mv"
    run = folder / name
    run.mkdir()
    (run / f"{name}.sp").write_text(f"* oscillator\nvtune vctrl 0 {voltage:.5f}\n.end\n")
    frequency = float(TRUE.frequency(band, voltage))
    time = np.arange(26e-9, 36e-9 + 1e-15, 2e-12)
    swing = 0.5 * np.sin(2 * np.pi * frequency * time)
    rows = "\n".join(f" {t:.10e}  {0.7 + s:.10e}  {0.7 - s:.10e}" for t, s in zip(time, swing))
    (run / f"{name}.txt").write_text(" time  v(tp)  v(tn)\n" + rows + "\n")
    return tuning.Point(band, voltage, frequency)


@pytest.fixture
def bench_folder(tmp_path):
    v_ref = tuning.V_REF_SHARE * VDD
    runs = [(band, v_ref) for band in (0, 8, 12, 10, 15, HELD_OUT)]
    runs += [(LOCK_BAND, voltage) for voltage in np.linspace(0, VDD, tuning.RAIL_POINTS)]
    truth = [write_run(tmp_path, band, voltage) for band, voltage in runs]

    # the bench's own report, from the frequencies measured on the waveforms
    points = []
    for point in truth:
        name = f"band{point.band}_{point.voltage * 1000:.0f}mv"
        wave = measure.read_wrdata(tmp_path / name / f"{name}.txt", ["v(tp)", "v(tn)"])
        edges = tuning.cycle_edges(wave, tuning.FIT_FROM)
        points.append(tuning.Point(point.band, point.voltage,
                                   (edges.size - 1) / (edges[-1] - edges[0])))
    held = [point for point in points if point.band == HELD_OUT]
    table = tuning.fit_table([point for point in points if point.band != HELD_OUT], VDD,
                             LOCK_BAND)
    table.held_out = held[0]
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        tuning.report(table, 3.325e9)
    (tmp_path / "command.log").write_text(output.getvalue())
    return tmp_path, truth


def test_band_runs_are_measured_again_at_their_true_frequency(bench_folder):
    folder, truth = bench_folder
    points, held_out = plots.measured_band_points(folder)
    assert held_out == HELD_OUT
    known = {(point.band, round(point.voltage, 5)): point.frequency for point in truth}
    for point in points:
        assert point.frequency == pytest.approx(known[(point.band, round(point.voltage, 5))],
                                                rel=2e-6)


def test_the_refit_agrees_with_the_bench_and_keeps_the_held_out_band_apart(bench_folder):
    folder, _ = bench_folder
    table, fitted, held = plots.refit_table(folder, VDD)
    assert [point.band for point in held] == [HELD_OUT]
    assert HELD_OUT not in {point.band for point in fitted}
    assert table.frequency(HELD_OUT, held[0].voltage) == pytest.approx(held[0].frequency,
                                                                       rel=1e-3)


def test_a_printed_fit_that_the_runs_do_not_give_is_refused(bench_folder):
    folder, _ = bench_folder
    log = folder / "command.log"
    lines = log.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("# band  9"))
    words = lines[index].split()
    words[-3] = f"{float(words[-3]) + 0.001:.5f}"
    lines[index] = " ".join(words[:2]) + "  " + " ".join(words[2:])
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="refits to"):
        plots.refit_table(folder, VDD)


def test_a_missing_band_run_is_refused(bench_folder):
    folder, _ = bench_folder
    shutil.rmtree(folder / "band12_350mv")
    with pytest.raises(MeasurementError, match="fitted points printed"):
        plots.refit_table(folder, VDD)
