import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bendiv.measure import (
    MeasurementError,
    average,
    crossings,
    cycles_between,
    duty_pct,
    first_edges,
    integrated_jitter_s,
    periods,
    quadrature_error_deg,
    quadrature_phases_deg,
    quadrature_signed_error_deg,
    read_wrdata,
    ref_spur_dbc,
    step_mismatch_pct,
    tone_amplitude,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def uneven_time(t_stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5 * step, 1.5 * step, int(2 * t_stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_stop], t_stop)


# read_wrdata

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    for written in sorted(tmp_path.iterdir()):
        assert written.read_bytes() == (CASES / written.name).read_bytes(), written.name


@pytest.mark.parametrize("name", ["single.txt", "paired.txt", "paired_bare.txt"])
def test_read_wrdata_layouts(name):
    data = read_wrdata(CASES / name, ["v(sig)", "v(ramp)"], t_stop=make_cases.T_STOP)
    time = make_cases.time_axis()
    sine, ramp = make_cases.vectors(time)
    assert set(data) == {"time", "v(sig)", "v(ramp)"}
    np.testing.assert_allclose(data["time"], time, rtol=1e-8, atol=1e-20)
    np.testing.assert_allclose(data["v(sig)"], sine, rtol=1e-7)
    np.testing.assert_allclose(data["v(ramp)"], ramp, rtol=1e-7, atol=1e-12)


def test_read_wrdata_column_order_and_bare_node_name():
    data = read_wrdata(CASES / "single.txt", ["ramp", "V(SIG)"])
    assert data["ramp"][-1] == pytest.approx(1.0)
    assert data["ramp"][0] == 0.0
    assert data["V(SIG)"][0] == pytest.approx(0.6 + 0.4 * math.sin(make_cases.PHASE_RAD), rel=1e-7)


def test_read_wrdata_reads_real_edges():
    data = read_wrdata(CASES / "single.txt", ["v(sig)"])
    rises = crossings(data["time"], data["v(sig)"], 0.6, "rise")
    expected = (np.arange(1, 6) - make_cases.PHASE_RAD / (2 * np.pi)) / make_cases.FREQ_HZ
    np.testing.assert_allclose(rises, expected, atol=2e-12)


@pytest.mark.parametrize("name, names, t_stop, message", [
    ("missing.txt", ["v(sig)"], None, "cannot be read"),
    ("empty.txt", ["v(sig)"], None, "empty"),
    ("single.txt", ["v(nothere)"], None, "no vector"),
    ("truncated.txt", ["v(sig)"], make_cases.T_STOP, "before t_stop"),
    ("nan.txt", ["v(sig)"], None, "NaN"),
    ("backwards.txt", ["v(sig)"], None, "not strictly increasing"),
    ("short_line.txt", ["v(sig)"], None, "columns"),
    ("garbled.txt", ["v(sig)"], None, "not numeric"),
    ("single_bare.txt", ["v(sig)", "v(ramp)"], None, "no header"),
    ("paired_bare.txt", ["v(sig)"], None, "no header"),
])
def test_read_wrdata_rejects(name, names, t_stop, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, names, t_stop=t_stop)


def test_read_wrdata_ends_at_999_per_mille_of_t_stop():
    with pytest.raises(MeasurementError, match="before t_stop"):
        read_wrdata(CASES / "ends_early.txt", ["v(sig)"], t_stop=make_cases.T_STOP)
    data = read_wrdata(CASES / "ends_early.txt", ["v(sig)"], t_stop=make_cases.EARLY_STOP)
    assert data["time"][-1] == make_cases.EARLY_STOP


def test_read_wrdata_header_missing_a_name():
    with pytest.raises(MeasurementError, match="header has 2 names for 3 columns"):
        read_wrdata(CASES / "header_short.txt", ["v(sig)"])


def test_read_wrdata_first_column_not_time():
    # the ramp rises steadily, so it would pass for a time axis if the name were not checked
    with pytest.raises(MeasurementError, match="not the scale"):
        read_wrdata(CASES / "not_time.txt", ["v(sig)"])


def test_read_wrdata_truncated_passes_without_t_stop():
    data = read_wrdata(CASES / "truncated.txt", ["v(sig)"])
    assert data["time"][-1] < make_cases.T_STOP / 2 + 1e-10


# crossings, periods, cycles

def test_crossings_of_sine_at_known_phase():
    freq, phase = 1.6e9, 0.7
    time = uneven_time(10e-9, 1 / freq / 200)
    signal = 0.6 + 0.3 * np.sin(2 * np.pi * freq * time + phase)
    start = -phase / (2 * np.pi)
    rises = crossings(time, signal, 0.6, "rise")
    falls = crossings(time, signal, 0.6, "fall")
    both = crossings(time, signal, 0.6, "both")

    expected_rises = (np.arange(1, rises.size + 1) + start) / freq
    expected_falls = (np.arange(falls.size) + 0.5 + start) / freq
    np.testing.assert_allclose(rises, expected_rises, atol=1e-14)
    np.testing.assert_allclose(falls, expected_falls, atol=1e-14)
    assert rises.size == 16 and falls.size == 16
    np.testing.assert_allclose(both, np.sort(np.concatenate([rises, falls])))
    assert falls[0] < rises[0]


def test_crossings_off_centre_level():
    freq = 1e9
    time = uneven_time(5e-9, 1 / freq / 400)
    signal = np.sin(2 * np.pi * freq * time)
    rises = crossings(time, signal, 0.5, "rise")
    np.testing.assert_allclose(rises, (np.arange(5) + 1 / 12) / freq, atol=2e-14)


def test_crossings_sample_on_level_and_touch():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert crossings(time, [-1, 0, 1, 1, 1, 1, 1], 0.0).tolist() == [1.0]
    assert crossings(time, [-1, 0, 0, 1, 1, 1, 1], 0.0).tolist() == [1.0]
    touch = [-1, 0, -1, -1, 0, -1, -1]
    assert crossings(time, touch, 0.0, "both", required=0).size == 0
    with pytest.raises(MeasurementError, match="crossings"):
        crossings(time, touch, 0.0, "both")


def test_crossings_interpolates_linearly():
    rises = crossings([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], 0.25, "rise")
    falls = crossings([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], 0.25, "fall")
    assert rises[0] == pytest.approx(0.25e-9)
    assert falls[0] == pytest.approx(1.75e-9)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_crossings_rejects_bad_input(time, signal):
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.5)


def test_crossings_rejects_bad_edge():
    with pytest.raises(MeasurementError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, edge="up")


def test_periods():
    edges = np.array([1.0, 1.3, 1.7, 2.2]) * 1e-9
    np.testing.assert_allclose(periods(edges), [0.3e-9, 0.4e-9, 0.5e-9])
    for bad in ([1e-9], [], [2e-9, 1e-9], [1e-9, np.inf]):
        with pytest.raises(MeasurementError):
            periods(bad)


def test_cycles_between_counts_modulus():
    moduli = [20, 21, 22, 23, 21, 20]
    fast = (np.arange(200) - 0.5) * 312.5e-12
    slow = np.concatenate([[0.0], np.cumsum(moduli)]) * 312.5e-12 + 0.1e-12
    counts = cycles_between(fast, slow)
    assert counts.dtype.kind == "i"
    assert counts.tolist() == moduli


def test_cycles_between_edge_on_boundary_counts_once():
    fast = np.arange(20) * 1.0
    slow = np.array([0.0, 4.0, 9.0])
    assert cycles_between(fast, slow).tolist() == [4, 5]


def test_cycles_between_edge_at_a_window_end_opens_the_next():
    fast = np.array([0.5, 1.5, 2.5, 3.0, 3.5, 4.5, 5.5])
    slow = np.array([1.0, 3.0, 5.0])
    assert cycles_between(fast, slow).tolist() == [2, 3]


def test_cycles_between_record_ending_on_the_last_slow_edge():
    fast = np.arange(11) * 1.0
    assert cycles_between(fast, [0.0, 5.0, 10.0]).tolist() == [5, 5]
    with pytest.raises(MeasurementError, match="cover"):
        cycles_between(fast[:-1], [0.0, 5.0, 9.0 + 1e-9])
    with pytest.raises(MeasurementError, match="cover"):
        cycles_between(fast[1:], [1.0 - 1e-9, 5.0, 10.0])


def test_first_edges_from_an_edge_on_the_start():
    edges = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    np.testing.assert_array_equal(first_edges(edges, 2e-9, 3), edges[1:4])
    np.testing.assert_array_equal(first_edges(edges, 2e-9 + 1e-18, 3), edges[2:5])
    with pytest.raises(MeasurementError, match="3 edges at or after"):
        first_edges(edges, 2.5e-9, 4)
    with pytest.raises(MeasurementError):
        first_edges(edges[::-1], 0.0, 2)


def test_cycles_between_rejects_short_fast_record():
    fast = np.arange(50) * 1.0
    with pytest.raises(MeasurementError, match="cover"):
        cycles_between(fast, [10.0, 30.0, 60.0])
    with pytest.raises(MeasurementError, match="cover"):
        cycles_between(fast + 15.0, [10.0, 30.0, 40.0])
    with pytest.raises(MeasurementError):
        cycles_between(fast, [10.0])


# tone and spur

def test_tone_planted_at_known_dbc():
    f_carrier, f_spur, spur_dbc = 1e9, 125e6, -52.0
    time = uneven_time(100e-9, 1 / f_carrier / 100, seed=3)
    carrier = 0.45
    spur = carrier * 10 ** (spur_dbc / 20)
    signal = (0.6 + carrier * np.cos(2 * np.pi * f_carrier * time + 0.2)
              + spur * np.sin(2 * np.pi * f_spur * time + 1.1))

    carrier_found = tone_amplitude(time, signal, f_carrier, 10e-9, 80)
    spur_found = tone_amplitude(time, signal, f_spur, 10e-9, 10)
    assert carrier_found == pytest.approx(carrier, rel=2e-3)
    assert spur_found == pytest.approx(spur, rel=1e-2)
    assert 20 * math.log10(spur_found / carrier_found) == pytest.approx(spur_dbc, abs=0.1)


def test_tone_amplitude_drift_removal():
    freq = 125e6
    time = uneven_time(200e-9, 1 / freq / 200, seed=4)
    ripple = 2e-3
    signal = 0.5 + 1e5 * time + ripple * np.sin(2 * np.pi * freq * time)
    plain = tone_amplitude(time, signal, freq, 20e-9, 16)
    fitted = tone_amplitude(time, signal, freq, 20e-9, 16, remove_drift=True)
    assert fitted == pytest.approx(ripple, rel=2e-3)
    assert abs(plain - ripple) > 0.1 * ripple


def test_tone_amplitude_window_checks():
    freq = 100e6
    time = uneven_time(100e-9, 1e-10)
    signal = np.sin(2 * np.pi * freq * time)
    assert tone_amplitude(time, signal, freq, 0.0, 10) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasurementError, match="outside"):
        tone_amplitude(time, signal, freq, 10e-9, 10)
    with pytest.raises(MeasurementError, match="outside"):
        tone_amplitude(time, signal, freq, -1e-9, 2)
    for cycles in (2.5, 0, float("nan"), "ten"):
        with pytest.raises(MeasurementError, match="whole number"):
            tone_amplitude(time, signal, freq, 0.0, cycles)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 0.0, 0.0, 2)
    with pytest.raises(MeasurementError):
        tone_amplitude(time[:-1], signal, freq, 0.0, 2)


def test_tone_amplitude_window_a_hair_past_the_end():
    freq = 100e6
    time = uneven_time(100e-9, 1e-10)
    signal = np.sin(2 * np.pi * freq * time)
    with pytest.raises(MeasurementError, match="outside"):
        tone_amplitude(time[time <= 99.9e-9], signal[time <= 99.9e-9], freq, 0.0, 10)
    with pytest.raises(MeasurementError, match="outside"):
        tone_amplitude(time[time >= 0.1e-9], signal[time >= 0.1e-9], freq, 0.0, 10)


# averages

def test_average_of_a_ramp_on_uneven_steps():
    time = uneven_time(10e-9, 37e-12, seed=6)
    ramp = 2.0 + 0.3e9 * time
    assert average(time, ramp, 1.23e-9, 7.89e-9) == pytest.approx(2.0 + 0.3e9 * 4.56e-9, rel=1e-12)
    assert average(time, ramp, 0.0, 10e-9) == pytest.approx(3.5, rel=1e-12)


def test_average_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 4.0]) * 1e-9
    level = np.array([1.0, 1.0, 3.0, 3.0])
    # 1 ns at 1, 0.1 ns ramp at 2, 2.9 ns at 3
    assert average(time, level, 0.0, 4e-9) == pytest.approx((1.0 + 0.2 + 8.7) / 4.0, rel=1e-12)
    assert average(time, level[::-1], 0.0, 4e-9) == pytest.approx((3.0 + 0.2 + 2.9) / 4.0, rel=1e-12)


def test_average_rejects():
    time = np.linspace(0.0, 10e-9, 11)
    level = np.ones(11)
    assert average(time, level, 9e-9, 10e-9) == pytest.approx(1.0)
    with pytest.raises(MeasurementError, match="outside"):
        average(time, level, 9e-9, 10e-9 * (1 + 1e-9))
    with pytest.raises(MeasurementError, match="outside"):
        average(time, level, -1e-18, 1e-9)
    with pytest.raises(MeasurementError, match="empty"):
        average(time, level, 5e-9, 5e-9)
    with pytest.raises(MeasurementError):
        average(time, level[:-1], 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        average(time, np.append(level[:-1], np.nan), 0.0, 1e-9)


def test_ref_spur_dbc_hand_value():
    # 150 MHz/V x 1 mV / (2 x 125 MHz) = 6e-4, which is -64.437 dB
    assert ref_spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(-64.4370, abs=1e-4)
    assert ref_spur_dbc(2e-3, 150e6, 125e6) - ref_spur_dbc(1e-3, 150e6, 125e6) == pytest.approx(
        20 * math.log10(2))
    for bad in ((0.0, 150e6, 125e6), (1e-3, float("nan"), 125e6), (1e-3, 150e6, -1.0)):
        with pytest.raises(MeasurementError):
            ref_spur_dbc(*bad)


# loop comparison

def step_response(time):
    return 0.55 + 0.04 * (1 - np.exp(-time / 200e-9) * np.cos(2 * np.pi * 2e6 * time))


def test_step_mismatch_known_values():
    time = np.linspace(0, 80e-9, 81)
    reference = step_response(time)
    peak = np.max(np.abs(reference - reference[0]))

    assert step_mismatch_pct(reference, reference + 0.013) == pytest.approx(0.0, abs=1e-9)
    scaled = reference[0] + 0.95 * (reference - reference[0]) + 0.02
    assert step_mismatch_pct(reference, scaled) == pytest.approx(5.0, rel=1e-9)

    for sign in (+1, -1):
        bumped = reference.copy()
        bumped[40] += sign * 0.03 * peak
        assert step_mismatch_pct(reference, bumped) == pytest.approx(3.0, rel=1e-9)

    # the scale is the reference, so swapping the arguments changes the answer
    doubled = reference[0] + 2 * (reference - reference[0])
    assert step_mismatch_pct(reference, doubled) == pytest.approx(100.0)
    assert step_mismatch_pct(doubled, reference) == pytest.approx(50.0)


def test_step_mismatch_rejects():
    with pytest.raises(MeasurementError, match="samples"):
        step_mismatch_pct(np.arange(5.0), np.arange(4.0))
    with pytest.raises(MeasurementError, match="flat"):
        step_mismatch_pct(np.ones(5), np.arange(5.0))
    with pytest.raises(MeasurementError):
        step_mismatch_pct([0.0, np.nan, 1.0], [0.0, 0.5, 1.0])
    with pytest.raises(MeasurementError):
        step_mismatch_pct([], [])


# phase noise

def test_jitter_flat_profile_one_decade():
    offsets = np.array([1e6, 3e6, 10e6])
    expected = math.sqrt(2 * 1e-10 * 9e6) / (2 * math.pi * 3.2e9)
    found = integrated_jitter_s(offsets, [-100.0] * 3, 1e6, 10e6, 3.2e9)
    assert found == pytest.approx(expected, rel=1e-12)
    assert found == pytest.approx(2.1101e-12, rel=1e-4)


def test_jitter_twenty_db_per_decade():
    # L = -60 dBc/Hz at 10 kHz falling 20 dB/dec is S(f) = 100 / f^2
    offsets = np.array([1e4, 1e6, 1e8])
    levels = np.array([-60.0, -100.0, -140.0])
    f_lo, f_hi, f_carrier = 1e4, 62.5e6, 3.2e9
    expected = math.sqrt(2 * 100 * (1 / f_lo - 1 / f_hi)) / (2 * math.pi * f_carrier)
    assert integrated_jitter_s(offsets, levels, f_lo, f_hi, f_carrier) == pytest.approx(
        expected, rel=1e-12)


def test_jitter_ten_db_per_decade_and_partial_band():
    # S(f) = 1e-4 / f integrates to a logarithm
    offsets = np.array([1e4, 1e5, 1e7])
    levels = np.array([-80.0, -90.0, -110.0])
    expected = math.sqrt(2 * 1e-4 * math.log(4e6 / 2e4)) / (2 * math.pi * 1.6e9)
    assert integrated_jitter_s(offsets, levels, 2e4, 4e6, 1.6e9) == pytest.approx(
        expected, rel=1e-12)


def test_jitter_rejects():
    offsets, levels = [1e4, 1e6], [-90.0, -110.0]
    with pytest.raises(MeasurementError, match="covered"):
        integrated_jitter_s(offsets, levels, 1e3, 1e6, 3.2e9)
    with pytest.raises(MeasurementError, match="covered"):
        integrated_jitter_s(offsets, levels, 1e4, 2e6, 3.2e9)
    with pytest.raises(MeasurementError):
        integrated_jitter_s(offsets, levels, 1e6, 1e4, 3.2e9)
    with pytest.raises(MeasurementError):
        integrated_jitter_s([1e6, 1e4], levels, 1e4, 1e6, 3.2e9)
    with pytest.raises(MeasurementError):
        integrated_jitter_s(offsets, [-90.0], 1e4, 1e6, 3.2e9)
    with pytest.raises(MeasurementError):
        integrated_jitter_s(offsets, [-90.0, np.nan], 1e4, 1e6, 3.2e9)


# quadrature and duty

PERIOD = 625e-12


def quadrature_edges(skews=(0.0, 0.0, 0.0, 0.0), cycles=40, jitter=0.0):
    generator = np.random.default_rng(5)
    base = 1e-9 + np.arange(cycles) * PERIOD
    return [
        base + quarter * PERIOD / 4 + skews[quarter] + generator.normal(0.0, jitter, cycles)
        for quarter in range(4)]


def test_quadrature_ideal_and_skewed():
    ideal = quadrature_phases_deg(*quadrature_edges(), PERIOD)
    np.testing.assert_allclose(ideal, [90.0] * 4, atol=1e-9)

    skew = 2e-12 * 360 / PERIOD
    edges = quadrature_edges(skews=(0.0, 2e-12, 0.0, 0.0), jitter=0.2e-12)
    spacings = quadrature_phases_deg(*edges, PERIOD)
    np.testing.assert_allclose(spacings, [90 + skew, 90 - skew, 90.0, 90.0], atol=0.1)
    assert quadrature_error_deg(*edges, PERIOD) == pytest.approx(skew, abs=0.1)


def test_quadrature_swapped_i_and_q_reads_wrong_sign():
    ck0, ck90, ck180, ck270 = quadrature_edges()
    spacings = quadrature_phases_deg(ck0, ck270, ck180, ck90, PERIOD)
    np.testing.assert_allclose(spacings, [-90.0] * 4, atol=1e-9)
    assert quadrature_error_deg(ck0, ck270, ck180, ck90, PERIOD) == pytest.approx(180.0)
    assert quadrature_signed_error_deg(ck0, ck270, ck180, ck90, PERIOD) == pytest.approx(-180.0)


def test_quadrature_error_keeps_the_sign_of_the_worst_in_either_order():
    degree = PERIOD / 360
    leading = quadrature_edges(skews=(0.0, 3.0 * degree, 2.0 * degree, 1.0 * degree))
    trailing = quadrature_edges(skews=(0.0, 1.0 * degree, 3.0 * degree, 0.0))
    np.testing.assert_allclose(quadrature_phases_deg(*leading, PERIOD), [93.0, 89.0, 89.0, 89.0])
    np.testing.assert_allclose(quadrature_phases_deg(*trailing, PERIOD), [91.0, 92.0, 87.0, 90.0])
    assert quadrature_signed_error_deg(*leading, PERIOD) == pytest.approx(3.0, abs=1e-6)
    assert quadrature_signed_error_deg(*trailing, PERIOD) == pytest.approx(-3.0, abs=1e-6)
    assert quadrature_error_deg(*leading, PERIOD) == pytest.approx(3.0, abs=1e-6)
    assert quadrature_error_deg(*trailing, PERIOD) == pytest.approx(3.0, abs=1e-6)


def test_quadrature_error_picks_worst_of_unequal_values_in_either_order():
    degree = PERIOD / 360
    early = quadrature_edges(skews=(0.0, 3.0 * degree, 0.0, -5.0 * degree))
    late = quadrature_edges(skews=(0.0, -5.0 * degree, 0.0, 3.0 * degree))
    np.testing.assert_allclose(quadrature_phases_deg(*early, PERIOD), [93.0, 87.0, 85.0, 95.0])
    np.testing.assert_allclose(quadrature_phases_deg(*late, PERIOD), [85.0, 95.0, 93.0, 87.0])
    assert quadrature_error_deg(*early, PERIOD) == pytest.approx(5.0, abs=1e-6)
    assert quadrature_error_deg(*late, PERIOD) == pytest.approx(5.0, abs=1e-6)


def test_quadrature_records_start_at_different_edges():
    ck0, ck90, ck180, ck270 = quadrature_edges()
    spacings = quadrature_phases_deg(ck0[3:], ck90[:-2], ck180[1:], ck270, PERIOD)
    np.testing.assert_allclose(spacings, [90.0] * 4, atol=1e-9)


def test_quadrature_rejects():
    ck0, ck90, ck180, ck270 = quadrature_edges()
    with pytest.raises(MeasurementError):
        quadrature_phases_deg(ck0, ck90, ck180, [], PERIOD)
    with pytest.raises(MeasurementError):
        quadrature_phases_deg(ck0, ck90, ck180, ck270, 0.0)
    with pytest.raises(MeasurementError, match="no trailing"):
        quadrature_phases_deg(ck0, ck90[:1] - 1e-6, ck180, ck270, PERIOD)
    noisy = np.sort(np.random.default_rng(2).uniform(1e-9, 26e-9, 40))
    with pytest.raises(MeasurementError, match="wanders"):
        quadrature_phases_deg(ck0, noisy, ck180, ck270, PERIOD)


def test_duty_known_and_swapped():
    rises = np.arange(10) * 1e-9
    falls = rises + 0.4e-9
    assert duty_pct(rises, falls) == pytest.approx(40.0)
    assert duty_pct(falls, rises[1:]) == pytest.approx(60.0)
    assert duty_pct(rises, falls - 0.8e-9) == pytest.approx(60.0)


def test_duty_rejects():
    rises = np.arange(10) * 1e-9
    falls = rises + 0.4e-9
    with pytest.raises(MeasurementError, match="falling"):
        duty_pct(rises, np.delete(falls, 4))
    with pytest.raises(MeasurementError, match="falling"):
        duty_pct(rises, np.sort(np.append(falls, 4.7e-9)))
    with pytest.raises(MeasurementError):
        duty_pct(rises[:1], falls)
    with pytest.raises(MeasurementError):
        duty_pct(rises, [])


def test_worst_in_both_orders():
    assert worst([49.0, 52.0], 50.0) == 52.0
    assert worst([52.0, 49.0], 50.0) == 52.0
    assert worst([48.5, 51.0], 50.0) == 48.5
    assert worst([51.0, 48.5], 50.0) == 48.5
    assert worst([-3.0, 1.0, 2.5], 0.0) == -3.0
    assert worst([2.5, 1.0, -3.0], 0.0) == -3.0
    with pytest.raises(MeasurementError):
        worst([], 50.0)
    with pytest.raises(MeasurementError):
        worst([49.0, np.nan], 50.0)


def test_read_wrdata_drops_the_earlier_of_two_equal_times(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(sig)\n 0.0 0.0\n 1.0e-9 0.5\n 1.0e-9 0.7\n 2.0e-9 1.0\n")
    wave = read_wrdata(path, ["v(sig)"], t_stop=2e-9)
    assert list(wave["time"]) == [0.0, 1e-9, 2e-9]
    assert list(wave["v(sig)"]) == [0.0, 0.7, 1.0]
