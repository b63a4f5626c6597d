import numpy as np
import pytest

from bendiv import blockfit, comparison, decks, loopmodel, spice, targets, tuning
from bendiv.measure import MeasurementError, crossings, read_wrdata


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
    assert np.allclose(np.diff(times) * 1e12, 1e12 / 3.3e9, rtol=0, atol=0.3)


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
    assert state.drift * 1e3 == pytest.approx(2.25, abs=0.11)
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
    assert (times[1] + times[2]) / 2 * 1e12 == pytest.approx(1000.0, abs=0.01)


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


# per-cycle phase and the model comparison

F_OUT = 3.325e9


def cycles(correction_steps, step=-1e-9, step_cycle=2, lag=1.05e-9):
    """Reference and fdiv edges for ten cycles whose loop takes correction_steps off fdiv's lag
    each cycle, with the modulus sequence of the bench."""
    moduli = np.array([27, 26, 28, 26, 26, 27, 26, 28, 26, 26])
    reference = 40e-9 + decks.T_REF * np.arange(11)
    reference[step_cycle:] += step
    fdiv = np.empty(11)
    fdiv[0] = reference[0] + lag
    for k in range(10):
        fdiv[k + 1] = fdiv[k] + moduli[k] / F_OUT - correction_steps[k]
    return reference, fdiv, moduli


def test_phase_correction_recovers_the_loop_alone():
    steps = np.array([0, 0, 5, 9, 14, 18, 21, 24, 26, 27]) * 1e-12
    reference, fdiv, moduli = cycles(steps)
    correction = comparison.phase_correction(reference, fdiv, moduli, F_OUT)
    assert np.allclose(correction, -np.concatenate([[0.0], np.cumsum(steps)]), atol=1e-15)


def test_phase_correction_sign_follows_the_edges():
    steps = np.full(10, 10e-12)
    reference, fdiv, moduli = cycles(steps)
    forward = comparison.phase_correction(reference, fdiv, moduli, F_OUT)
    assert forward[-1] == pytest.approx(-100e-12, abs=1e-15)
    # a slower fdiv reads the other way
    reference, fdiv, moduli = cycles(-steps)
    assert comparison.phase_correction(reference, fdiv, moduli, F_OUT)[-1] == pytest.approx(
        100e-12, abs=1e-15)


def test_phase_correction_does_not_see_the_reference_step():
    reference, fdiv, moduli = cycles(np.zeros(10), step=-1e-9)
    assert np.allclose(comparison.phase_correction(reference, fdiv, moduli, F_OUT), 0.0,
                       atol=1e-15)


@pytest.mark.parametrize("garble", ["short", "nan", "uncounted"])
def test_phase_correction_refuses_garbled_cycles(garble):
    reference, fdiv, moduli = cycles(np.zeros(10))
    moduli = moduli.astype(float)
    if garble == "short":
        fdiv = fdiv[:-1]
    elif garble == "nan":
        fdiv[4] = np.nan
    else:
        moduli[3] = -1
    with pytest.raises(MeasurementError):
        comparison.phase_correction(reference, fdiv, moduli, F_OUT)


def response(vctrl_scale=1.0, phase_scale=1.0, drift=0.0, dead=False):
    """Per-cycle data of a loop after a 1 ns reference advance at cycle 2: vctrl rising and the
    phase correction growing, scaled as a wrong Icp or Kvco would scale them."""
    k = np.arange(11)
    after = np.clip(k - 2, 0, None)
    rise = 0.012 * after + 0.002 * after ** 1.5
    correction = -4e-12 * after ** 2
    if dead:
        rise, correction = 0.0 * rise, 0.0 * correction
    samples = 0.44 + vctrl_scale * rise + drift * k
    return comparison.Aligned(reference=None, fdiv=None, samples=samples,
                              correction=phase_scale * correction, cycles_right=10,
                              power=0.0, counts=[], moduli=[])


@pytest.mark.parametrize("wrong, expected", [
    (dict(phase_scale=2.0), 100.0),              # Kvco x2
    (dict(phase_scale=0.5), 50.0),               # Kvco x0.5
    (dict(vctrl_scale=0.8, phase_scale=0.8), 20.0),  # Icp x0.8
    (dict(vctrl_scale=-1.0, phase_scale=-1.0), 200.0),  # swapped sign
])
def test_mismatch_sees_gain_errors(wrong, expected):
    model = response()
    mismatch, vctrl_part, phase_part = comparison.response_mismatch_pct(model, response(**wrong))
    assert mismatch == pytest.approx(expected, rel=1e-6)
    assert mismatch == max(vctrl_part, phase_part)
    assert comparison.response_mismatch_pct(model, model)[0] == pytest.approx(0.0, abs=1e-9)


def test_mismatch_takes_the_worse_quantity_in_both_orders():
    kvco_wrong = response(phase_scale=1.5)
    icp_wrong = response(vctrl_scale=0.7, phase_scale=1.0)
    assert comparison.response_mismatch_pct(response(), kvco_wrong)[0] == pytest.approx(50.0)
    assert comparison.response_mismatch_pct(response(), icp_wrong)[0] == pytest.approx(30.0)


def test_mismatch_refuses_missing_phase():
    broken = response()
    broken.correction[5] = np.nan
    with pytest.raises(MeasurementError):
        comparison.response_mismatch_pct(response(), broken)


def test_working_loop_passes_and_dead_loop_fails():
    assert comparison.response_faults(response(), response(vctrl_scale=0.9)) == []
    dead = response(dead=True, drift=-0.15e-3)
    assert len(comparison.response_faults(response(), dead)) >= 1


def test_small_correction_fails():
    assert comparison.response_faults(response(), response(vctrl_scale=0.4))


def test_drift_before_the_step_must_stay_small():
    # 8 mV a cycle before the step gives 64 mV over the eight cycles after it, more than a
    # quarter of the 205 mV that vctrl then moves
    assert comparison.response_faults(response(), response(drift=8e-3))
    assert not comparison.response_faults(response(), response(drift=0.5e-3))


def test_unbounded_phase_fails():
    assert comparison.response_faults(response(), response(phase_scale=2000.0))


def test_model_moving_the_wrong_way_is_an_error():
    with pytest.raises(MeasurementError):
        comparison.response_faults(response(vctrl_scale=-1.0), response())


def test_modulus_with_four_program_bits():
    t = np.array([0.0, 1.0])
    levels = {"n3": 1, "n2": 0, "n1": 0, "n0": 0, "a1": 1, "a0": 0}
    wave = {name: np.full(2, 1.2 * bit) for name, bit in levels.items()}
    assert comparison.modulus_at(t, wave, list(levels), 0.5, 0.6) == 4 * 8 + 2


# block fits from synthetic waveforms

def test_pulse_widths_take_pulses_rising_inside_the_window():
    t = np.linspace(0.0, 20e-9, 200001)
    wave = square(t, [2e-9, 10e-9, 15e-9], 1.5e-9)
    widths = blockfit.pulse_widths(t, wave, 0.6, 5e-9, 20e-9)
    assert np.allclose(widths, [1.5e-9, 1.5e-9], atol=2e-12)
    assert blockfit.pulse_widths(t, wave, 0.6, 0.0, 5e-9) == pytest.approx([1.5e-9], abs=2e-12)


def load_wave(capacitance, step, ripple=2e-3):
    """Current into the tuning source for a step at LOAD_STEP_AT, with a ripple at twice a
    3.3 GHz oscillator and a charge that follows the step with a 1 ns time constant."""
    t = np.linspace(0.0, blockfit.LOAD_TIME, 440001)
    after = np.clip(t - blockfit.LOAD_STEP_AT, 0.0, None)
    charge = capacitance * step * (1 - np.exp(-after / 1e-9))
    current = -np.gradient(charge, t) + ripple * np.sin(2 * np.pi * 6.6e9 * t)
    return {"time": t, "i(vtune)": current}


@pytest.mark.xfail(strict=True, reason="the load is the charge's mean over 2 to 8 ns after the "
                   "steps, which a 1 ns time constant leaves 2.25 % below the final charge")
def test_varactor_load_known_answer():
    up, down = load_wave(0.7e-12, 0.01), load_wave(0.7e-12, -0.01)
    assert blockfit.varactor_load(up, down, 0.02) * 1e15 == pytest.approx(700.0, abs=14.0)
    doubled = load_wave(1.4e-12, 0.01), load_wave(1.4e-12, -0.01)
    assert blockfit.varactor_load(*doubled, 0.02) * 1e15 == pytest.approx(1400.0, abs=28.0)


def test_varactor_load_is_the_mean_charge_over_its_window():
    start, stop = blockfit.LOAD_WINDOW
    share = 1 - 1e-9 * (np.exp(-start / 1e-9) - np.exp(-stop / 1e-9)) / (stop - start)
    up, down = load_wave(0.7e-12, 0.01), load_wave(0.7e-12, -0.01)
    assert blockfit.varactor_load(up, down, 0.02) * 1e15 == pytest.approx(700.0 * share, abs=1.0)
    doubled = load_wave(1.4e-12, 0.01), load_wave(1.4e-12, -0.01)
    assert blockfit.varactor_load(*doubled, 0.02) * 1e15 == pytest.approx(1400.0 * share,
                                                                          abs=2.0)


def test_varactor_load_swapped_steps_fail():
    up, down = load_wave(0.7e-12, 0.01), load_wave(0.7e-12, -0.01)
    with pytest.raises(MeasurementError):
        blockfit.varactor_load(down, up, 0.02)


def test_varactor_load_refuses_a_short_run():
    up, down = load_wave(0.7e-12, 0.01), load_wave(0.7e-12, -0.01)
    cut = up["time"] < blockfit.LOAD_STEP_AT + 1e-9
    short = {name: values[cut] for name, values in up.items()}
    with pytest.raises(MeasurementError):
        blockfit.varactor_load(short, down, 0.02)


def divider_wave(chain, buffer=60e-12):
    """Tank at 3.3 GHz, prescaler output 90 ps after a tank crossing, and fdiv following the
    prescaler by chain, with the kit buffer's output buffer behind fdiv."""
    period = 1 / 3.3e9
    t = np.linspace(0.0, 34e-9, 340001)
    tank = np.sin(2 * np.pi * (t - 0.03e-9) / period)
    prescaler = np.sin(2 * np.pi * (t - 0.03e-9 - 90e-12) / (4 * period))
    clock_edges = 0.03e-9 + 90e-12 + 4 * period * np.arange(30) + 40e-12
    fdiv_edges = clock_edges[2::7] + chain
    return {"time": t, "v(tp)": tank / 2 + 0.6, "v(tn)": 0.6 - tank / 2,
            "v(pp)": prescaler / 2 + 0.6, "v(pn)": 0.6 - prescaler / 2,
            "v(pclk)": square(t, clock_edges, 2 * period),
            "v(fdiv)": square(t, fdiv_edges, 3e-9),
            "v(modout)": square(t, fdiv_edges + buffer, 3e-9)}


def test_divider_delays_known_answer():
    divider, buffer = blockfit.divider_delays(Corner, divider_wave(150e-12))
    assert divider == pytest.approx(90e-12 + 40e-12 + 150e-12, abs=2e-12)
    assert buffer == pytest.approx(60e-12, abs=2e-12)
    longer, _ = blockfit.divider_delays(Corner, divider_wave(300e-12))
    assert longer - divider == pytest.approx(150e-12, abs=2e-12)


def test_divider_delays_refuse_a_dead_divider():
    wave = divider_wave(150e-12)
    wave["v(fdiv)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        blockfit.divider_delays(Corner, wave)


# bandwidth across the range

class Table:
    """Bands 40 MHz apart at vref with a straight tuning curve of the given slope."""

    def __init__(self, slope=200e6):
        self.slope = slope

    def frequency(self, band, v):
        return 3.0e9 + 40e6 * band + self.slope * (v - 0.35)

    def search(self, target):
        below = [band for band in range(16) if self.frequency(band, 0.35) < target]
        return below[-1]

    def lock_voltage(self, band, target):
        return 0.35 + (target - self.frequency(band, 0.35)) / self.slope

    def kvco(self, band, v):
        return self.slope


def point_fit():
    return blockfit.Fit(band=8, table=Table(150e6), v_lock=0.44, kvco=150e6, icp_code=5,
                        icp=50e-6, resistance=21.8e3, c1=28.3e-12, c2=2.53e-12)


def test_trim_code_from_the_local_slope():
    assert blockfit.trim_code(150e6) == 5
    assert blockfit.trim_code(300e6) == 0
    assert blockfit.trim_code(100e6) == 10
    with pytest.raises(MeasurementError):
        blockfit.trim_code(-150e6)


def test_pump_current_scales_with_units():
    assert targets.pump_current(40e-6, 3, 5) * 1e6 == pytest.approx(50.0, abs=1e-6)
    assert targets.pump_current(40e-6, 3, 0) * 1e6 == pytest.approx(25.0, abs=1e-6)


def test_sweep_at_the_design_point_gives_the_plan_figures():
    points = targets.sweep(Table(150e6), point_fit(), 1.2, [3.2e9, 3.325e9],
                           targets.local_slope_trim)
    assert [point.icp_code for point in points] == [5, 5]
    assert points[1].bandwidth == pytest.approx(1.43e6, rel=0.02)
    assert points[1].phase_margin == pytest.approx(58.0, abs=0.5)
    # a smaller division ratio gives the loop more gain
    assert points[0].bandwidth > points[1].bandwidth * 1.02
    assert points[0].band == 4 and points[1].band == 8


def test_sweep_trims_a_doubled_slope_back():
    points = targets.sweep(Table(300e6), point_fit(), 1.2, [3.25e9], targets.local_slope_trim)
    assert points[0].icp_code == 0
    assert points[0].icp * 1e6 == pytest.approx(25.0, abs=1e-6)
    assert points[0].bandwidth == pytest.approx(1.45e6, rel=0.03)


def band_table():
    # bands about 45 MHz apart, a varactor curve in tanh((v - 0.55) / 0.25)
    p = np.array([1 / 3.0e9 ** 2, -2.6e-21, 1e-23])
    q = np.array([-2.2e-21, 1.6e-22, 0.8e-22])
    return tuning.BandTable(1.2, p, q, 0.55, 0.25, [], 9)


def vco_frequency(curve, v):
    """The band-table form of model/vco.va."""
    s = np.tanh((v - curve["vc"]) / curve["vw"])
    s0 = np.tanh((curve["v0"] - curve["vc"]) / curve["vw"])
    inverse = curve["p0"] + sum(curve[f"q{k}"] * (s ** k - s0 ** k) for k in range(1, 6))
    return 1 / np.sqrt(inverse)


def test_fit_from_table_carries_the_curve_rail_to_rail():
    table = band_table()
    fit = blockfit.fit_from_table(table, 1.2, 3.325e9)
    assert fit.band == table.search(3.325e9)
    curve = fit.curve()
    for v in (0.0, 0.3, 0.6, 0.9, 1.2):
        assert vco_frequency(curve, v) == pytest.approx(table.frequency(fit.band, v), rel=1e-12)
    assert vco_frequency(curve, fit.v_lock) == pytest.approx(3.325e9, rel=1e-9)
    slope = (vco_frequency(curve, fit.v_lock + 1e-5) - vco_frequency(curve, fit.v_lock - 1e-5)) / 2e-5
    assert fit.kvco == pytest.approx(slope, rel=1e-4)
    assert 0 <= fit.icp_code <= 15


def test_fit_from_table_refuses_an_unreachable_target():
    with pytest.raises(MeasurementError):
        blockfit.fit_from_table(band_table(), 1.2, 5.0e9)


def test_logic_trim_follows_the_gain():
    table = band_table()
    band = table.search(3.325e9)
    code = blockfit.logic_trim(table, band, 3.325e9, 1.2)
    # a steeper band reads larger counts between the taps and gets less current
    steep = band_table()
    steep.q = 2 * steep.q
    assert blockfit.logic_trim(steep, steep.search(3.325e9), 3.325e9, 1.2) < code


def test_detrended_removes_the_ramp_before_the_step():
    ramp = 7e-12 * np.arange(11)
    assert np.allclose(comparison.detrended(ramp), 0.0, atol=1e-18)
    bent = ramp - 4e-12 * np.clip(np.arange(11) - 2, 0, None) ** 2
    assert np.allclose(comparison.detrended(bent),
                       -4e-12 * np.clip(np.arange(11) - 2, 0, None) ** 2, atol=1e-18)
    with pytest.raises(MeasurementError):
        comparison.detrended([0.0, np.nan, 1e-12, 2e-12])


def test_mismatch_ignores_a_frequency_offset_at_the_start():
    offset = response()
    offset.correction = offset.correction + 7e-12 * np.arange(11)
    assert comparison.response_mismatch_pct(response(), offset)[2] == pytest.approx(0.0, abs=1e-9)
    doubled = response(phase_scale=2.0)
    doubled.correction = doubled.correction - 3e-12 * np.arange(11)
    assert comparison.response_mismatch_pct(response(), doubled)[0] == pytest.approx(100.0)


def test_top_wires_follow_the_top():
    lines = decks.top_wires(["tp", "tn", "pclk"]).splitlines()
    assert len(lines) == 3
    assert all(line.split()[2] == "0" for line in lines)
    assert {line.split()[1] for line in lines} == {"tp", "tn", "pclk"}
    with pytest.raises(MeasurementError):
        decks.top_wires(["nowire"])


def test_loop_point_carries_the_varactor_in_c2():
    fit = point_fit()
    fit.c_varactor = 0.8e-12
    point = fit.point()
    assert set(point) == {"band", "v_lock", "kvco", "icp", "icp_code", "ioff", "offset_gate",
                          "resistance", "c1", "c2", "division", "f_out"}
    assert point["c2"] * 1e15 == pytest.approx(2530.0 + 800.0, abs=1e-6)
    assert fit.filter_values()[2] * 1e15 == pytest.approx(point["c2"] * 1e15, abs=1e-6)
    assert point["division"] * decks.F_REF == pytest.approx(point["f_out"])


def test_divider_delays_refuse_a_stopped_prescaler():
    wave = divider_wave(150e-12)
    wave["v(pp)"] = np.full_like(wave["time"], 0.6)
    wave["v(pn)"] = np.full_like(wave["time"], 0.5)
    with pytest.raises(MeasurementError):
        blockfit.divider_delays(Corner, wave)


def test_drift_that_the_model_shares_is_not_counted():
    # both loops fall 5 mV a cycle in answer to the modulator
    model, transistor = response(drift=-5e-3), response(drift=-5e-3)
    assert comparison.response_faults(model, transistor) == []
    assert comparison.response_faults(response(), transistor)


def test_fit_from_table_takes_the_band_own_curve():
    table = band_table()
    band = table.search(3.325e9)
    voltages = np.linspace(0.0, 1.2, 9)
    # the band runs 0.1 % slower than the table at the top of its range
    table.points = [tuning.Point(band, v, float(table.frequency(band, v)) * (1 - 1e-3 * v / 1.2))
                    for v in voltages]
    fit = blockfit.fit_from_table(table, 1.2, 3.325e9)
    assert fit.own_curve is not None
    assert fit.frequency(fit.v_lock) == pytest.approx(3.325e9, rel=1e-9)
    for point in table.points:
        assert fit.frequency(point.voltage) == pytest.approx(point.frequency, rel=2e-4)
    assert fit.kvco < float(table.kvco(band, fit.v_lock))


# transients that stop and resume

STOPPING_DECK = """stop and resume
vsrc in 0 pwl(0 0 1n 0 1.03n 1.2 3n 1.2 3.03n 0 {hook} 0)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
option method=trap
stop when time > 4n
tran 5p {t_stop} 0 20p
wrdata part.txt v(in) v(out)
{after}
.endc
.end
"""
HOOK = "4.05e-09"


def stopping_deck(folder, t_stop="10n", after=""):
    (folder / "deck.sp").write_text(STOPPING_DECK.format(hook=HOOK, t_stop=t_stop, after=after))
    return "deck.sp"


def test_pause_line_passes_only_where_a_stop_was_asked():
    log = "1 : condition met: stop  when time > 4e-09\ndoAnalyses: pause requested\n"
    assert spice.fatal_lines(log) == ["doAnalyses: pause requested"]
    assert spice.fatal_lines(log, stops=True) == []
    assert spice.pauses(log) == 1
    other = log + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert len(spice.fatal_lines(other, stops=True)) == 1


def test_stale_message_after_a_stop_is_the_pause():
    # the transistor run's log: gmin stepping failed before the operating point converged
    stale = "doAnalyses: Too many iterations without convergence"
    log = (f"Warning: True gmin stepping failed\n1 : condition met: stop  when v(fdiv) < 0.6\n"
           f"{stale}\n\ntran simulation interrupted\n")
    assert spice.fatal_lines(log, stops=True) == []
    assert spice.fatal_lines(log) == [stale]
    assert spice.pauses(log) == 1
    # the same message without a stop before it is a failed run
    alone = f"Warning: True gmin stepping failed\n{stale}\n"
    assert spice.fatal_lines(alone, stops=True) == [stale]
    assert spice.pauses(alone) == 0


def test_stopped_batch_run_needs_its_keyword(tmp_path):
    deck = stopping_deck(tmp_path, after="delete all\nresume\nwrdata whole.txt v(in) v(out)")
    with pytest.raises(spice.SpiceError, match="pause requested"):
        spice.run(deck, tmp_path)
    spice.run(deck, tmp_path, stops=True)
    whole = read_wrdata(tmp_path / "whole.txt", ["v(in)", "v(out)"], t_stop=10e-9)
    assert whole["time"][-1] * 1e9 == pytest.approx(10.0, abs=1e-6)


def test_record_cut_at_the_stop_is_read(tmp_path):
    spice.run(stopping_deck(tmp_path), tmp_path, stops=True)
    part = read_wrdata(tmp_path / "part.txt", ["v(in)", "v(out)"], t_stop=4e-9)
    assert part["time"][-1] * 1e12 == pytest.approx(4000.0, abs=25.0)
    # nothing past the stop, and no padding up to it
    assert np.all(np.diff(part["time"]) > 0)
    with pytest.raises(MeasurementError, match="before t_stop"):
        read_wrdata(tmp_path / "part.txt", ["v(in)", "v(out)"], t_stop=10e-9)


def test_run_that_never_reached_its_stop_is_an_error(tmp_path):
    deck = stopping_deck(tmp_path, t_stop="3.5n")
    session = comparison.Session(tmp_path / deck, tmp_path)
    try:
        printed = session.command()
        with pytest.raises(MeasurementError, match="did not reach its stop"):
            comparison.stop_reached(printed, 4e-9)
        with pytest.raises(MeasurementError, match="before t_stop"):
            read_wrdata(tmp_path / "part.txt", ["v(in)", "v(out)"], t_stop=4e-9)
    finally:
        session.kill()


def test_session_alters_the_source_between_stop_and_resume(tmp_path):
    session = comparison.Session(tmp_path / stopping_deck(tmp_path), tmp_path)
    try:
        comparison.stop_reached(session.command(), 4e-9)
        # the new table repeats the old one up to its hook, so its corners stay breakpoints
        table = f"0 0 1n 0 1.03n 1.2 3n 1.2 3.03n 0 {HOOK} 0 6n 0 6.03n 1.2 8n 1.2 8.03n 0"
        session.command("delete all", f"alter @vsrc[pwl] = [ {table} ]", "resume",
                        "wrdata whole.txt v(in) v(out)")
        log = session.close("deck.log")
    except BaseException:
        session.kill()
        raise
    assert "pause requested" in log
    whole = read_wrdata(tmp_path / "whole.txt", ["v(in)", "v(out)"], t_stop=10e-9)
    rising = crossings(whole["time"], whole["v(in)"], 0.6, "rise")
    assert rising * 1e12 == pytest.approx([1015.0, 6015.0], abs=0.01)
    assert np.any(np.abs(whole["time"] - 6.03e-9) < 1e-16)


def test_session_reports_errors_after_the_stop(tmp_path):
    session = comparison.Session(tmp_path / stopping_deck(tmp_path), tmp_path)
    try:
        session.command()
        with pytest.raises(spice.SpiceError):
            session.command("print v(nowhere)")
    finally:
        session.kill()


# placing the reference from the transistors' own fdiv edges

def test_reference_keeps_its_table_up_to_the_pending_corner():
    reference = comparison.Reference(1.2)
    assert reference.pending(3.02e-9) * 1e12 == pytest.approx(4000.0, abs=1e-6)
    before = reference.table()
    reference.add(7.2e-9, 0.14e-9, 3.02e-9)
    kept = before[:before.index("4.000000e-09 0.0000") + len("4.000000e-09 0.0000")]
    assert reference.table().startswith(kept)
    corners = np.array(reference.corners()) * 1e12
    assert np.all(np.diff(corners) > 0)
    # the pulse follows the pending corner, and hooks fill the gap after its fall
    assert corners[(corners > 4000.001) & (corners < 11100.0)] == pytest.approx(
        [7045.0, 7075.0, 11045.0, 11075.0], abs=1e-3)
    assert reference.pending(12.5e-9) * 1e12 == pytest.approx(13000.0, abs=1e-6)
    assert reference.edges[0] * 1e12 == pytest.approx(7060.0, abs=1e-6)


def test_reference_refuses_edges_in_the_past_or_before_the_pending_corner():
    reference = comparison.Reference(1.2)
    with pytest.raises(MeasurementError, match="before the stop"):
        reference.add(3.1e-9, 0.1e-9, 3.02e-9)
    with pytest.raises(MeasurementError, match="waits for"):
        reference.add(4.0e-9, 0.0, 3.02e-9)
    reference.add(4.1e-9, 0.0, 3.02e-9)
    assert reference.edges[0] * 1e12 == pytest.approx(4100.0, abs=1e-6)


def tank_record(period=1 / 3.3e9, stop=10.3e-9):
    t = np.arange(0.0, stop, 1e-12)
    return {"time": t, "v(xtop.tp)": 0.6 + 0.3 * np.sin(2 * np.pi * t / period),
            "v(xtop.tn)": 0.6 - 0.3 * np.sin(2 * np.pi * t / period)}


def test_tank_period_over_the_last_two_nanoseconds():
    wave = tank_record()
    period = comparison.tank_period(Corner, wave, ["v(xtop.tp)", "v(xtop.tn)"])
    assert period * 1e12 == pytest.approx(1e12 / 3.3e9, abs=0.05)


def test_tank_period_needs_a_running_tank():
    wave = tank_record()
    wave["v(xtop.tp)"] = np.full_like(wave["time"], 0.6)
    wave["v(xtop.tn)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(MeasurementError):
        comparison.tank_period(Corner, wave, ["v(xtop.tp)", "v(xtop.tn)"])


def test_reference_takes_a_whole_grid_at_one_stop():
    reference = comparison.Reference(1.2)
    grid = 32.2e-9 + decks.T_REF * np.arange(11)
    grid[2:] -= 1e-9
    for target in grid:
        reference.add(target, 0.14e-9, 29.6e-9)
    assert np.array(reference.edges) * 1e12 == pytest.approx((grid - 0.14e-9) * 1e12, abs=1e-3)
    corners = np.array(reference.corners()) * 1e12
    assert np.all(np.diff(corners) > 0)
    # hooks up to the pending one at 30 ns, then only the grid's pulses
    assert corners[corners > 29600.0].size == 1 + 4 * 11
