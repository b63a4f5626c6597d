import math
from pathlib import Path

import numpy as np
import pytest

from bendiv import noise
from bendiv.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
F_OUT = 3.325e9

POINT = noise.LoopPoint(band=10, v_lock=0.4424, kvco=198.3e6, icp=39.04e-6, icp_code=3,
                        ioff=40.5e-6, offset_gate=1.13e-9, resistance=21.85e3, c1=28.29e-12,
                        c2=3.2e-12, division=26.6, f_out=F_OUT)


# impulse sensitivity

def synthetic_kicks(sensitivity, charge=10e-15, period=300e-12, count=24, ring=0.2):
    """Edges of an oscillator and of its kicked copy. Every kick moves the phase by
    sensitivity(phase) x charge, first with a decaying excess as the amplitude recovers."""
    reference = period * np.arange(1, 220)
    centres = 2e-9 + (6 + 1 / count) * period * np.arange(count) + 0.37 * period
    kicked = reference.copy()
    for centre in centres:
        phase = 2 * np.pi * ((centre % period) / period)
        shift = sensitivity(phase) * charge
        later = reference > centre
        cycles = np.arange(np.count_nonzero(later))
        excess = ring * np.exp(-cycles / 1.5)
        kicked[later] -= shift * (1 + excess) * period / (2 * np.pi)
    return reference, kicked, centres


def known_shape(phase):
    return 4e11 * (np.sin(phase + 0.3) + 0.25 * np.cos(2 * phase)) + 0.5e11


def test_impulse_sensitivity_recovers_a_known_shape():
    reference, kicked, centres = synthetic_kicks(known_shape)
    phase, sensitivity = noise.impulse_sensitivity(reference, kicked, centres, 10e-15)
    assert np.all(np.diff(phase) > 0)
    assert phase[0] >= 0 and phase[-1] < 2 * np.pi
    assert np.allclose(sensitivity, known_shape(phase), rtol=0, atol=0.01 * 4e11)
    coefficients = noise.fourier_fit(phase, sensitivity)
    assert coefficients[0] == pytest.approx(0.5e11, abs=0.01 * 4e11)


def test_impulse_sensitivity_sign_follows_the_edges():
    # crossings that come later are a phase delay, so the sensitivity is negative
    reference, kicked, centres = synthetic_kicks(lambda phase: np.full_like(phase, -2e11))
    _, sensitivity = noise.impulse_sensitivity(reference, kicked, centres, 10e-15)
    assert np.allclose(sensitivity, -2e11, rtol=0.02)


def test_impulse_sensitivity_refuses_a_lost_cycle():
    reference, kicked, centres = synthetic_kicks(known_shape)
    with pytest.raises(MeasurementError):
        noise.impulse_sensitivity(reference, kicked[5:], centres, 10e-15)


# integrated jitter

def test_flat_profile_integrates_in_closed_form():
    frequency = np.logspace(4, math.log10(62.5e6), 50)
    level = 1e-13
    expected = math.sqrt(level * (62.5e6 - 1e4)) / (2 * math.pi * F_OUT)
    assert noise.jitter_s(frequency, np.full(50, level), F_OUT) == pytest.approx(expected,
                                                                                 rel=1e-9)


def test_falling_profile_integrates_in_closed_form():
    frequency = np.logspace(4, math.log10(62.5e6), 50)
    psd = 1e-8 * (1e5 / frequency) ** 2
    expected = math.sqrt(1e-8 * 1e10 * (1 / 1e4 - 1 / 62.5e6)) / (2 * math.pi * F_OUT)
    assert noise.jitter_s(frequency, psd, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_jitter_refuses_a_zero_density():
    frequency = np.logspace(4, math.log10(62.5e6), 5)
    with pytest.raises(MeasurementError):
        noise.jitter_s(frequency, np.array([1e-12, 1e-12, 0.0, 1e-12, 1e-12]), F_OUT)


# modulator

def test_quantisation_against_a_hand_value():
    # f = f_ref / 6: 2 sin(pi / 6) = 1, so the two-sided density is (2 pi)^2 / (12 x 125 MHz)
    hand = 39.4784176 / 1.5e9
    assert noise.modulator_psd(np.array([125e6 / 6]))[0] == pytest.approx(2 * hand, rel=1e-6)
    # 1 MHz: (2 sin(pi / 125))^4 = 6.2322e-8
    assert noise.modulator_psd(np.array([1e6]))[0] == pytest.approx(
        2 * 2.6319e-8 * 6.2322e-8, rel=1e-3)


def test_quantisation_rises_at_forty_decibels_a_decade():
    ratio = noise.modulator_psd(np.array([1e5, 1e6]))
    assert 10 * math.log10(ratio[1] / ratio[0]) == pytest.approx(40.0, abs=0.01)


def test_quantisation_through_the_loop_follows_the_pump_current():
    nominal = noise.jitter_s(noise.GRID, noise.modulator_output(noise.GRID, POINT), F_OUT)
    half = noise.LoopPoint(**{**POINT.__dict__, "icp": POINT.icp / 2})
    lower = noise.jitter_s(noise.GRID, noise.modulator_output(noise.GRID, half), F_OUT)
    assert 0.2e-12 < nominal < 1.0e-12
    assert lower < 0.8 * nominal


# loop shaping

def test_loop_shapes_each_source_at_its_ends():
    low, high = np.array([1e3]), np.array([1e9])
    assert abs(noise.closed_loop(low, POINT)[0]) == pytest.approx(1, abs=1e-3)
    assert abs(noise.closed_loop(high, POINT)[0]) < 1e-4
    assert abs(noise.error_transfer(low, POINT)[0]) < 1e-3
    assert abs(noise.error_transfer(high, POINT)[0]) == pytest.approx(1, abs=1e-3)


def test_gated_white_noise_scales_with_duty():
    frequency = np.logspace(3, 10, 71)
    psd = np.full(71, 4e-24)
    assert np.allclose(noise.gated_psd(frequency, psd, 0.125), 0.125 * 4e-24)


def test_gated_slow_noise_scales_with_duty_squared():
    frequency = np.logspace(3, 10, 71)
    white = 1e-24
    psd = white + 1e-18 * (1e3 / frequency)
    gated = noise.gated_psd(frequency, psd, 0.125)
    assert gated[0] == pytest.approx(0.125 ** 2 * psd[0], rel=0.01)


# edges

def test_edge_jitter_of_a_current_into_a_capacitor():
    # white current S_i into C: S_v = S_i / (2 pi f C)^2, so sigma_v^2 = S_i t / (2 C^2)
    capacitance, current_psd, slope, swing = 20e-15, 8e-23, 40e9, 1.2
    frequency = np.logspace(6, 11, 51)
    voltage_psd = current_psd / (2 * np.pi * frequency * capacitance) ** 2
    transition = swing / slope
    expected = math.sqrt(current_psd * transition / 2) / capacitance / slope
    assert noise.edge_jitter_s(frequency, voltage_psd, slope, swing) == pytest.approx(
        expected, rel=1e-6)
    assert noise.edge_jitter_s(frequency, voltage_psd, -slope, swing) == pytest.approx(
        expected, rel=1e-6)


def test_oscillator_form_for_a_constant_source():
    # constant h and S: h^2 S / w^2, whatever the split into slow and fast parts
    frequency = np.array([1e5, 1e6])
    tank = np.full((16, 2), 1e-22)
    white = np.full(16, 1e-22)
    psd = noise.oscillator_open_psd(frequency, np.full(16, 3e11), tank, white)
    assert np.allclose(psd, 9e22 * 1e-22 / (2 * np.pi * frequency) ** 2)


# ngspice output

def test_spectrum_is_read():
    frequency, psd = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == pytest.approx(1e3)
    assert psd[0] == pytest.approx(4e-24, rel=1e-6)


def test_missing_noise_output_fails():
    with pytest.raises(MeasurementError):
        noise.read_spectrum(CASES / "no_such_noise_output.txt")


def test_garbled_noise_output_fails():
    with pytest.raises(MeasurementError):
        noise.read_spectrum(CASES / "noise_spectrum_garbled.txt")


def test_raw_noise_groups_add_up():
    frequency, columns = noise.read_noise_raw(CASES / "noise_devices_raw.txt")
    groups = noise.grouped_psd(columns, {"bias": "xbias.", "pump": "xcp."})
    assert frequency.size == 3
    assert np.allclose(groups["bias"], 9e-24)
    assert np.allclose(groups["pump"], 16e-24)


def test_truncated_raw_noise_fails():
    with pytest.raises(MeasurementError):
        noise.read_noise_raw(CASES / "noise_devices_truncated_raw.txt")


def test_garbled_raw_noise_fails():
    with pytest.raises(MeasurementError):
        noise.read_noise_raw(CASES / "noise_devices_garbled_raw.txt")


def test_groups_that_miss_a_device_fail():
    _, columns = noise.read_noise_raw(CASES / "noise_devices_raw.txt")
    with pytest.raises(MeasurementError):
        noise.grouped_psd(columns, {"pump": "xcp."})


def test_corner_temperature():
    assert noise.corner_temperature_k("fast_1p26V_m40C") == pytest.approx(233.15)
    assert noise.corner_temperature_k("slow_1p14V_125C") == pytest.approx(398.15)
    with pytest.raises(MeasurementError):
        noise.corner_temperature_k("nokit")


# the whole budget from measured parts

def measured_parts():
    grid = noise.GRID
    return noise.Measured(oscillator_open=1e-9 * (1e6 / grid) ** 2,
                          pump_current=np.full(grid.size, 1e-24),
                          bias_current=np.full(grid.size, 2e-24),
                          edge_jitter=50e-15, temperature_k=298.15, details={})


def test_total_is_the_sum_of_the_sources():
    result = noise.assemble("typ_1p20V_25C", POINT, measured_parts())
    shares = sum(result.sources[name].jitter ** 2 for name in noise.SOURCES)
    assert result.total.jitter == pytest.approx(math.sqrt(shares), rel=1e-6)


def test_half_pump_current_moves_the_shares_as_the_loop_does():
    measured = measured_parts()
    nominal = noise.assemble("typ_1p20V_25C", POINT, measured)
    half = noise.assemble("typ_1p20V_25C",
                          noise.LoopPoint(**{**POINT.__dict__, "icp": POINT.icp / 2}), measured)
    # a narrower loop passes less of the modulator and suppresses less of the oscillator
    assert half.sources["modulator"].jitter < 0.85 * nominal.sources["modulator"].jitter
    assert half.sources["oscillator"].jitter > 1.15 * nominal.sources["oscillator"].jitter
    # the same current noise against half the pump gain is larger at the output
    assert half.sources["pump"].jitter > 1.3 * nominal.sources["pump"].jitter


def test_figures_are_printed_once_each(capsys):
    noise.print_figures(noise.assemble("typ_1p20V_25C", POINT, measured_parts()))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("jitter_ps = ")
    assert [line.split(" = ")[0] for line in lines[1:]] == [
        f"jitter_{name}_ps" for name in noise.SOURCES]


def test_symmetric_sensitivity_does_not_raise_slow_noise():
    # h = cos has no mean, so slow noise of the same size at every instant stays out
    phase = 2 * np.pi * np.arange(16) / 16
    frequency = np.array([1e4, 1e6])
    white = np.full(16, 1e-22)
    tank = np.column_stack([np.full(16, 1e-18), np.full(16, 1e-22)])
    psd = noise.oscillator_open_psd(frequency, 3e11 * np.cos(phase), tank, white)
    expected = 0.5 * 9e22 * 1e-22 / (2 * np.pi * frequency) ** 2
    assert np.allclose(psd, expected, rtol=1e-9)


def test_sensitivity_with_a_mean_raises_slow_noise():
    phase = 2 * np.pi * np.arange(16) / 16
    frequency = np.array([1e4])
    white = np.full(16, 1e-22)
    tank = np.full((16, 1), 1e-18)
    sensitivity = 3e11 * (np.cos(phase) + 0.1)
    psd = noise.oscillator_open_psd(frequency, sensitivity, tank, white)
    slow = (0.1 * 3e11) ** 2 * (1e-18 - 1e-22)
    fast = np.mean(sensitivity ** 2) * 1e-22
    assert psd[0] == pytest.approx((fast + slow) / (2 * np.pi * 1e4) ** 2, rel=1e-9)
