from pathlib import Path

import pytest

from bendiv import plots, tuning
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
