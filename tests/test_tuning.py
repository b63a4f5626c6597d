from types import SimpleNamespace

import numpy as np
import pytest

from bendiv import tuning
from bendiv.measure import MeasurementError

VDD = 1.2
V_REF = 0.35

# a tank near the measured one: 2.9 GHz at band 0 to 3.6 GHz at band 15, about 200 MHz/V
P_TRUE = np.array([1.0 / 3.05e9 ** 2, -2.3e-21, 1.5e-23])
Q_TRUE = np.array([-2.6e-21, 2.0e-22, 3.0e-22])
CENTRE, WIDTH = 0.57, 0.205


def true_frequency(band, v):
    s = np.tanh((v - CENTRE) / WIDTH)
    s0 = np.tanh((tuning.V_CENTRE - CENTRE) / WIDTH)
    inverse = P_TRUE[0] + P_TRUE[1] * band + P_TRUE[2] * band ** 2
    inverse += sum(c * (s ** (k + 1) - s0 ** (k + 1)) for k, c in enumerate(Q_TRUE))
    return 1.0 / np.sqrt(inverse)


def synthetic_points(lock_band=10, bands=(8, 12, 10, 11, 0, 15), rail=tuning.RAIL_POINTS):
    points = [tuning.Point(b, V_REF, true_frequency(b, V_REF)) for b in bands]
    points += [tuning.Point(lock_band, v, true_frequency(lock_band, v))
               for v in np.linspace(0.0, VDD, rail)]
    return points


def test_synthetic_tank_is_recovered():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    assert table.centre == pytest.approx(CENTRE, abs=1e-6)
    assert table.width == pytest.approx(WIDTH, abs=1e-6)
    assert table.p == pytest.approx(P_TRUE, rel=1e-5)
    assert table.q == pytest.approx(Q_TRUE, rel=1e-4)
    assert table.worst_error() < 1e-9
    for band in (3, 7, 14):
        for v in (0.1, 0.5, 1.1):
            assert table.frequency(band, v) == pytest.approx(true_frequency(band, v), rel=1e-9)


def test_kvco_is_the_slope_of_the_curve():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    for v in (0.2, 0.45, 0.9):
        step = 1e-5
        slope = (true_frequency(10, v + step) - true_frequency(10, v - step)) / (2 * step)
        assert table.kvco(10, v) == pytest.approx(slope, rel=1e-4)
    assert table.kvco(10, 0.45) > 0


def test_lock_voltage_inverts_the_curve():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    target = true_frequency(10, 0.47)
    assert table.lock_voltage(10, target) == pytest.approx(0.47, abs=1e-9)
    assert table.lock_voltage(10, true_frequency(10, VDD) * 1.001) is None
    assert table.lock_voltage(10, true_frequency(10, 0.0) * 0.999) is None


def test_search_ends_on_the_highest_band_below_target_at_vref():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    at_ref = [true_frequency(b, V_REF) for b in range(16)]
    for band in (0, 5, 10, 14):
        # just above one band and just below the next
        target = at_ref[band] * 1.0001
        assert table.search(target) == band
        assert table.search(at_ref[band + 1] * 0.9999) == band
    assert table.search(at_ref[15] * 1.05) == 15
    assert table.search(at_ref[0] * 0.95) == 0


def test_search_path_visits_the_bands_of_a_binary_search():
    at_ref = [true_frequency(b, V_REF) for b in range(16)]
    band, visited = tuning.search_path(lambda b: at_ref[b], at_ref[10] * 1.0001)
    assert band == 10
    assert visited == [8, 12, 10, 11]
    band, visited = tuning.search_path(lambda b: at_ref[b], at_ref[0] * 0.9)
    assert (band, visited) == (0, [8, 4, 2, 1])


def test_a_band_left_out_is_predicted():
    points = synthetic_points()
    table = tuning.fit_table(points, VDD, 10)
    held = tuning.Point(6, V_REF, true_frequency(6, V_REF))
    assert table.worst_error([held]) < 1e-9
    wrong = tuning.Point(6, V_REF, true_frequency(6, V_REF) * 1.002)
    assert table.worst_error([wrong]) == pytest.approx(0.002 / 1.002, rel=1e-3)


def test_worst_error_takes_the_larger_in_either_order():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    small = tuning.Point(6, V_REF, true_frequency(6, V_REF) * 1.001)
    large = tuning.Point(7, V_REF, true_frequency(7, V_REF) * 0.996)
    assert table.worst_error([small, large]) == pytest.approx(table.worst_error([large, small]))
    assert table.worst_error([small, large]) == pytest.approx(0.004 / 0.996, rel=1e-3)


def test_a_curve_that_does_not_tune_upwards_fails():
    points = synthetic_points()
    index = next(i for i, p in enumerate(points) if p.band == 10 and p.voltage > 0.5)
    bent = points[index]
    points[index] = tuning.Point(bent.band, bent.voltage, bent.frequency * 0.97)
    with pytest.raises(MeasurementError, match="tune upwards"):
        tuning.fit_table(points, VDD, 10)


def test_bands_out_of_order_fail():
    points = synthetic_points()
    points = [tuning.Point(p.band, p.voltage, true_frequency(15 - p.band, V_REF))
              if p.voltage == V_REF and p.band != 10 else p for p in points]
    with pytest.raises(MeasurementError):
        tuning.fit_table(points, VDD, 10)


def test_a_missing_end_of_the_table_fails():
    points = [p for p in synthetic_points() if p.band != 15]
    with pytest.raises(MeasurementError, match="both ends"):
        tuning.fit_table(points, VDD, 10)


def test_a_missing_rail_run_fails():
    points = [p for p in synthetic_points() if not (p.band == 10 and p.voltage > 1.1)]
    with pytest.raises(MeasurementError, match="rail to rail"):
        tuning.fit_table(points, VDD, 10)


def test_too_few_voltages_fail():
    with pytest.raises(MeasurementError, match="voltages"):
        tuning.fit_table(synthetic_points(rail=5), VDD, 10)


def test_a_failed_run_fails():
    points = synthetic_points()
    points[3] = tuning.Point(points[3].band, points[3].voltage, float("nan"))
    with pytest.raises(MeasurementError, match="no frequency"):
        tuning.fit_table(points, VDD, 10)
    with pytest.raises(MeasurementError):
        tuning.fit_table([], VDD, 10)


def test_held_out_band_is_next_to_the_lock_band():
    assert tuning.held_out_band(10, {8, 12, 10, 11, 0, 15}) == 9
    assert tuning.held_out_band(15, {8, 12, 14, 15, 0}) == 13
    assert tuning.held_out_band(0, {8, 4, 2, 1, 0, 15}) == 3


def test_verilog_parameters_carry_the_fit():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    parameters = table.verilog_parameters()
    assert parameters["p1"] == table.p[1]
    assert parameters["q3"] == table.q[2]
    assert parameters["vc"] == table.centre
    assert parameters["v0"] == tuning.V_CENTRE


# the table's runs

def fake_runs(monkeypatch):
    requested = []

    def frequency(corner, band, v, tag):
        requested.append((band, round(float(v), 6)))
        return tuning.Point(band, float(v), float(true_frequency(band, v)))

    def load(corner, band, v):
        requested.append(("load", band, round(float(v), 6)))
        return 0.5e-12

    monkeypatch.setattr(tuning, "measure_frequency", frequency)
    monkeypatch.setattr(tuning, "measure_load", load)
    return requested


def test_band_table_runs_each_point_once_with_the_load_and_a_held_out_band(monkeypatch):
    requested = fake_runs(monkeypatch)
    target = float(true_frequency(10, V_REF)) * 1.0001
    table = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=3)
    assert table.lock_band == 10
    assert len(requested) == len(set(requested))
    assert ("load", 10, 0.45) in requested
    assert table.load_capacitance == pytest.approx(0.5e-12)
    assert table.held_out is not None and table.held_out.band not in table.search_path
    assert all(point.band != table.held_out.band for point in table.points)
    rail = [key for key in requested if key[0] == 10 and key[1] != V_REF]
    assert len(rail) == tuning.RAIL_POINTS


def test_band_table_without_load_or_held_out_band_leaves_both_out(monkeypatch):
    requested = fake_runs(monkeypatch)
    target = float(true_frequency(10, V_REF)) * 1.0001
    full = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=2)
    count = len(requested)
    requested.clear()
    table = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=2, load=False,
                              held_out=False)
    assert len(requested) == count - 2
    assert not any(key[0] == "load" for key in requested)
    assert table.held_out is None
    assert np.isnan(table.load_capacitance)
    assert table.p == pytest.approx(full.p, rel=1e-12)
    assert table.q == pytest.approx(full.q, rel=1e-12)


# the band's own curve

def test_band_curve_follows_the_band_where_a_neighbour_sits_off_the_quadratic():
    points = synthetic_points()
    points = [tuning.Point(p.band, p.voltage, p.frequency * (1 + 800e-6 * (p.band == 11)))
              for p in points]
    table = tuning.fit_table(points, VDD, 10)
    curve = tuning.band_curve(table, 10)
    step = 1e-5
    slope = (true_frequency(10, 0.45 + step) - true_frequency(10, 0.45 - step)) / (2 * step)
    assert abs(table.kvco(10, 0.45) / slope - 1) > 0.03
    assert curve.kvco(10, 0.45) == pytest.approx(slope, rel=0.01)
    assert curve.worst_error() < 2e-5
    assert all(point.band == 10 for point in curve.points)


def test_band_curve_needs_the_band_from_rail_to_rail():
    table = tuning.fit_table(synthetic_points(), VDD, 10)
    assert tuning.band_curve(table, 11) is None
    short = [p for p in synthetic_points() if not (p.band == 10 and p.voltage > 1.0)]
    short += [tuning.Point(8, v, true_frequency(8, v)) for v in np.linspace(0.0, VDD, 9)]
    table = tuning.fit_table(short, VDD, 8)
    assert tuning.band_curve(table, 10) is None
    assert tuning.band_curve(table, 8) is not None
