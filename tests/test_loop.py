import numpy as np
import pytest

from bendiv import comparison, decks, loopmodel
from bendiv.measure import MeasurementError


class Corner:
    vdd = 1.2


def square(t, edges, high_time, vdd=1.2, edge=20e-12):
    wave = np.zeros_like(t)
    for start in edges:
        wave = np.maximum(wave, np.clip((t - start + edge / 2) / edge, 0, 1)
                          * np.clip((start + high_time + edge / 2 - t) / edge, 0, 1))
    return vdd * wave


# edge pairing

def test_nearest_offsets_sign_and_pairing():
    leading = np.array([10.0, 20.0, 30.0])
    trailing = np.array([11.0, 19.5, 30.25, 40.0])
    assert np.allclose(loopmodel.nearest_offsets(leading, trailing), [-1.0, 0.5, -0.25])
    assert np.allclose(loopmodel.nearest_offsets(trailing[:3], leading), [1.0, -0.5, 0.25])


def test_integral_of_a_ramp():
    x = np.linspace(0.0, 2.0, 7)
    assert decks.integral(3.0 * x, x) == pytest.approx(6.0)


# counting oscillator periods between divider edges

def test_count_boundaries_sit_between_oscillator_edges():
    period = 0.3e-9
    oscillator = period * np.arange(200)
    # each fdiv edge lags the oscillator edge it follows by 0.99 of a period, which would make
    # a count from the fdiv edges themselves flip with a few femtoseconds of noise
    fdiv = oscillator[[10, 36, 63, 89]] + 0.99 * period
    boundaries = comparison.count_boundaries(fdiv, oscillator)
    counts = [np.count_nonzero((oscillator >= low) & (oscillator < high))
              for low, high in zip(boundaries[:-1], boundaries[1:])]
    assert counts == [26, 27, 26]
    phase = (boundaries - oscillator[0]) % period
    assert np.allclose(phase, 0.5 * period, atol=1e-15)


def test_count_boundaries_refuse_edges_outside_the_record():
    oscillator = 0.3e-9 * np.arange(50)
    with pytest.raises(MeasurementError):
        comparison.count_boundaries(np.array([-1e-9, 5e-9]), oscillator)


def test_quarter_rate_crossings_give_one_time_a_period():
    t = np.linspace(0.0, 40e-9, 80001)
    rate = 3.3e9 / 4
    wave = {"v(x)": np.cos(2 * np.pi * rate * t), "v(y)": np.sin(2 * np.pi * rate * t)}
    times = comparison.oscillator_cycles(t, wave, "model", ["v(x)", "v(y)"])
    assert np.allclose(np.diff(times), 1 / 3.3e9, rtol=1e-3)


def test_modulus_decoded_from_levels():
    t = np.array([0.0, 1.0])
    levels = {"n2": 1, "n1": 1, "n0": 0, "a1": 0, "a0": 1}
    wave = {name: np.full(2, 1.2 * bit) for name, bit in levels.items()}
    assert comparison.modulus_at(t, wave, list(levels), 0.5, 0.6) == 4 * 6 + 1


# the settling run's judgement

def settle_wave(drift=0.0, slip=False):
    t = np.linspace(0.0, 1e-6, 200001)
    reference = 4e-9 + decks.T_REF * np.arange(124)
    fdiv = reference + 1.0e-9
    if slip:
        fdiv = np.delete(fdiv, 60)
    return {"time": t, "v(ref)": square(t, reference, 4e-9), "v(fdiv)": square(t, fdiv, 4e-9),
            "v(vctrl)": 0.55 + drift * t / t[-1]}


def test_settled_state_reads_phase_and_drift():
    state = loopmodel.settled_state(Corner, settle_wave(drift=3e-3))
    assert state.phase == pytest.approx(-1.0e-9, abs=2e-12)
    assert state.drift == pytest.approx(2.25e-3, rel=0.05)
    assert state.slips == 0
    assert not state.settled
    assert loopmodel.settled_state(Corner, settle_wave()).settled


def test_settled_state_counts_a_missing_edge():
    state = loopmodel.settled_state(Corner, settle_wave(slip=True))
    assert state.slips > 0
    assert not state.settled


def test_settled_state_fails_on_a_flat_reference():
    wave = settle_wave()
    wave["v(ref)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        loopmodel.settled_state(Corner, wave)


# deck text

def test_pwl_clock_edges_are_centred_and_increasing():
    text = decks.pwl_clock([1e-9, 9e-9], 1.2)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times = values[0::2]
    assert all(b > a for a, b in zip(times[1:], times[2:]))
    assert (times[1] + times[2]) / 2 == pytest.approx(1e-9)


def test_control_sources_set_band_and_trim_bits():
    text = decks.control_sources(1.2, band=10, icp_code=3)
    assert "vband3 band3 0 1.2000" in text and "vband2 band2 0 0.0000" in text
    assert "vicp1 icp1 0 1.2000" in text and "vicp3 icp3 0 0.0000" in text


def test_window_means_remove_a_whole_number_of_ripple_periods():
    t = np.linspace(0.0, 10e-9, 100001)
    ripple = 0.007 * np.sin(2 * np.pi * 3.3e9 * t)
    v = 0.5 + 1e6 * t + ripple
    means = comparison.window_means(t, v, np.array([2e-9, 6e-9]), 3 / 3.3e9)
    assert np.allclose(means, [0.502, 0.506], atol=2e-5)
    with pytest.raises(MeasurementError):
        comparison.window_means(t, v, np.array([9.9e-9]), 1e-9)


# loop transfer function

PLAN_FILTER = (21.8e3, 28.3e-12, 2.53e-12)


def test_plan_operating_point_gives_the_plan_bandwidth_and_margin():
    bandwidth, margin, crossover = loopmodel.loop_figures(50e-6, 150e6, PLAN_FILTER)
    assert bandwidth == pytest.approx(1.43e6, rel=0.02)
    assert margin == pytest.approx(58.0, abs=0.5)
    assert crossover == pytest.approx(0.90e6, rel=0.02)


def test_more_loop_gain_widens_the_loop():
    low = loopmodel.loop_figures(25e-6, 150e6, PLAN_FILTER)[0]
    high = loopmodel.loop_figures(100e-6, 150e6, PLAN_FILTER)[0]
    assert low < 1.0e6 < 2.0e6 < high


def test_open_loop_of_a_pure_capacitor_has_its_closed_form_crossover():
    capacitance = 30e-12
    division = decks.F_TARGET / decks.F_REF
    frequency = np.sqrt(50e-6 * 150e6 / (division * capacitance)) / (2 * np.pi)
    halves = (0.0, capacitance / 2, capacitance / 2)
    gain = loopmodel.open_loop(np.array([frequency]), 50e-6, 150e6, halves, division)
    assert abs(gain[0]) == pytest.approx(1.0, rel=1e-9)
    assert abs(np.degrees(np.angle(gain[0]))) == pytest.approx(180.0, abs=1e-6)


def test_a_loop_that_never_crosses_unity_fails():
    with pytest.raises(MeasurementError):
        loopmodel.loop_figures(1e-15, 1.0, PLAN_FILTER)
