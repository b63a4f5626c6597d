import numpy as np
import pytest

from bendiv import calibration, gain_window
from bendiv.logic_loop import TAP_PHASE
from bendiv.measure import MeasurementError

LOG = """table_lock_band = 9
# band  0 at 0.333 V: 2.92216 GHz measured, 2.92213 GHz fitted
# band 12 at 0.142 V: 3.27954 GHz measured, 3.27877 GHz fitted
icp_ua = 34.36
icp_code = 2
filter_r_kohm = 21.85
filter_c1_pf = 28.29
filter_c2_pf = 2.534
varactor_load_pf = 0.599
# gain measurement: 69.88 us
lock_time_us = 86.21
"""


def test_gain_phase_matches_the_logic():
    # the CI run's 69.88 us with 4096-cycle windows, and half the windows
    assert gain_window.gain_phase_us(4096) == pytest.approx(69.88, abs=0.005)
    assert gain_window.gain_phase_us(2048) == pytest.approx(37.11, abs=0.005)


def test_log_points_go_back_on_the_run_grid(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    points, values = gain_window.read_log(path, 1.14)
    assert [point.band for point in points] == [0, 12]
    # vref and the second rail point at 1.14 V, printed to 1 mV
    assert points[0].voltage == pytest.approx(0.35 / 1.2 * 1.14, abs=1e-12)
    assert points[1].voltage == pytest.approx(1.14 / 8, abs=1e-12)
    assert values["lock_time_us"] == 86.21 and values["# gain measurement"] == 69.88


def test_log_without_lock_time_is_refused(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.replace("lock_time_us = 86.21\n", ""))
    with pytest.raises(MeasurementError):
        gain_window.read_log(path, 1.2)


def tap_run(path, t_stop=2 * TAP_PHASE):
    # each tap a Thevenin source into a decaying vctrl: 0.337 V through 7.4 kOhm, then 0.800 V
    t = np.linspace(0.0, t_stop, 2001)
    tap = np.where(t < TAP_PHASE, 0.337, 0.800)
    start = np.where(t < TAP_PHASE, 1.05, 0.337)
    since = np.where(t < TAP_PHASE, t, t - TAP_PHASE)
    v = tap + (start - tap) * np.exp(-since / 0.3e-6)
    current = (tap - v) / 7.4e3
    rows = "\n".join(f"{a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, v, current))
    path.write_text(" time v(vctrl) i(vsense)\n" + rows + "\n")


def test_taps_from_a_known_run(tmp_path):
    path = tmp_path / "hold_taps.txt"
    tap_run(path)
    assert gain_window.read_taps(path) == pytest.approx([0.337, 0.800], abs=1e-6)


def test_short_tap_run_is_refused(tmp_path):
    path = tmp_path / "hold_taps.txt"
    tap_run(path, t_stop=1.5 * TAP_PHASE)
    with pytest.raises(MeasurementError):
        gain_window.read_taps(path)


def test_continuous_product():
    flat = [256] * 8
    assert gain_window.continuous_product(2000.0, 2042.5, 2048, flat) == pytest.approx(42.5 * 256)
    # the lock point at the upper tap takes the last segment's slope
    rising = [100, 200, 300, 400, 500, 600, 700, 800]
    assert gain_window.continuous_product(2000.0, 2040.0, 2048, rising) == pytest.approx(40 * 800)
    # an endless window and the logic's integer arithmetic agree on exact counts
    product = calibration.measured_product(2000, 2064, rising, 2048)
    assert product == pytest.approx(gain_window.continuous_product(2000.0, 2064.0, 2048, rising),
                                    rel=0.01)
