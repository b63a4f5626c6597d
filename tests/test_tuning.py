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


# the light deck and its scale

LIGHT_OFFSET_PPM = -110.0                 # whole deck against light deck


def light_frequency(band, v):
    return float(true_frequency(band, v)) / (1 + LIGHT_OFFSET_PPM * 1e-6)


def light_points(lock_band=10):
    return [tuning.Point(p.band, p.voltage, light_frequency(p.band, p.voltage))
            for p in synthetic_points(lock_band)]


def whole_point(band=10, v=V_REF):
    return tuning.Point(band, v, float(true_frequency(band, v)))


def test_a_light_table_scaled_by_a_known_ratio_reads_it_back():
    table = tuning.scaled_table(light_points(), whole_point(), VDD, 10)
    assert (table.light_scale - 1) * 1e6 == pytest.approx(LIGHT_OFFSET_PPM, abs=0.01)
    for band, v in ((10, 0.0), (10, 0.61), (3, V_REF), (14, V_REF)):
        error_ppm = (table.frequency(band, v) / true_frequency(band, v) - 1) * 1e6
        assert error_ppm == pytest.approx(0.0, abs=0.01)
    v_lock = table.lock_voltage(10, true_frequency(10, 0.5))
    assert v_lock * 1e3 == pytest.approx(500.0, abs=0.01)


def test_a_held_out_point_off_by_200_ppm_reads_200_ppm():
    table = tuning.scaled_table(light_points(), whole_point(), VDD, 10)
    held = tuning.Point(6, V_REF, float(true_frequency(6, V_REF)) * (1 + 200e-6))
    assert table.worst_error([held]) * 1e6 == pytest.approx(200.0 / 1.0002, abs=0.05)


def test_a_table_scaled_the_wrong_way_misses_the_held_out_band():
    points = [tuning.Point(p.band, p.voltage, p.frequency * (1 + LIGHT_OFFSET_PPM * 1e-6) ** 2)
              for p in light_points()]
    table = tuning.scaled_table(points, tuning.Point(10, V_REF, light_frequency(10, V_REF)),
                                VDD, 10)
    assert table.worst_error([whole_point(6)]) * 1e6 == pytest.approx(110.0, abs=0.5)


def test_a_missing_whole_deck_run_fails():
    with pytest.raises(MeasurementError, match="whole-deck run"):
        tuning.scaled_table(light_points(), None, VDD, 10)
    with pytest.raises(MeasurementError, match="no light-deck point"):
        tuning.scaled_table(light_points(), whole_point(band=5), VDD, 10)
    failed = tuning.Point(10, V_REF, float("nan"))
    with pytest.raises(MeasurementError, match="no frequency"):
        tuning.scaled_table(light_points(), failed, VDD, 10)


# the table's runs

def fake_runs(monkeypatch):
    requested = []

    def frequency(corner, band, v, tag, light=False):
        requested.append(("light" if light else "whole", band, round(float(v), 6)))
        value = light_frequency(band, v) if light else float(true_frequency(band, v))
        return tuning.Point(band, float(v), value)

    def load(corner, band, v, light=True):
        requested.append(("load", band, round(float(v), 6)))
        return 0.5e-12

    monkeypatch.setattr(tuning, "measure_frequency", frequency)
    monkeypatch.setattr(tuning, "measure_load", load)
    return requested


def test_band_table_runs_each_point_once_with_the_load_and_a_held_out_band(monkeypatch):
    requested = fake_runs(monkeypatch)
    target = float(true_frequency(10, V_REF)) * 1.0002
    table = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=3)
    assert table.lock_band == 10
    assert len(requested) == len(set(requested))
    assert ("load", 10, 0.45) in requested
    assert table.load_capacitance * 1e12 == pytest.approx(0.5, abs=1e-6)
    assert table.held_out is not None and table.held_out.band not in table.search_path
    assert all(point.band != table.held_out.band for point in table.points)
    rail = [key for key in requested if key[:2] == ("light", 10) and key[2] != V_REF]
    assert len(rail) == tuning.RAIL_POINTS
    whole = sorted(key for key in requested if key[0] == "whole")
    assert whole == sorted([("whole", 10, V_REF), ("whole", table.held_out.band, V_REF)])
    assert (table.light_scale - 1) * 1e6 == pytest.approx(LIGHT_OFFSET_PPM, abs=0.01)
    assert table.worst_error([table.held_out]) * 1e6 == pytest.approx(0.0, abs=0.05)


def test_band_table_without_load_or_held_out_band_leaves_both_out(monkeypatch):
    requested = fake_runs(monkeypatch)
    target = float(true_frequency(10, V_REF)) * 1.0002
    full = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=2)
    count = len(requested)
    requested.clear()
    table = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=2, load=False,
                              held_out=False)
    assert len(requested) == count - 2
    assert not any(key[0] == "load" for key in requested)
    assert [key for key in requested if key[0] == "whole"] == [("whole", 10, V_REF)]
    assert table.held_out is None
    assert full.lock_band == table.lock_band == 10


def test_a_target_within_the_scale_of_a_band_is_searched_again(monkeypatch):
    # band 10 at vref lies 100 ppm below the target on the whole deck and 10 ppm above it on
    # the light deck, so the light search alone would stop on band 9
    requested = fake_runs(monkeypatch)
    target = float(true_frequency(10, V_REF)) * 1.0001
    table = tuning.band_table(SimpleNamespace(vdd=VDD), target, workers=3)
    assert table.lock_band == 10 and table.search(target) == 10
    assert ("whole", 9, V_REF) in requested and ("whole", 10, V_REF) in requested
    assert ("load", 10, 0.45) in requested
    assert {point.band for point in table.points if abs(point.voltage - V_REF) > 1e-6} == {10}
    assert table.held_out.band not in table.search_path
    assert (table.light_scale - 1) * 1e6 == pytest.approx(LIGHT_OFFSET_PPM, abs=0.01)
