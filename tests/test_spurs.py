import math
from pathlib import Path

import numpy as np
import pytest

from bendiv import spurs
from bendiv.decks import F_REF, T_REF
from test_mash import RESET_CYCLES, mash111_reference

CASES = Path(__file__).resolve().parent / "cases"
RECORD = 1 << 16


def read_csv(name):
    lines = [line for line in (CASES / name).read_text().splitlines()
             if line and not line.startswith("#")]
    return [line.split(",") for line in lines[1:]]


def typical_loop():
    values = {name: float(value) for name, value in read_csv("spur_loop_typ.csv")}
    loop = spurs.Filter(values["resistance_ohm"], values["c1_f"], values["c2_f"],
                        values["kvco_hz_per_v"])
    points = sorted(int(name.split("_")[1]) for name in values if name.startswith("phase_"))
    phases = tuple(values[f"phase_{k}_s"] for k in points)
    charges = tuple(values[f"charge_{k}_c"] for k in points)
    return loop, values, phases, charges


def planted_record():
    tones = [(float(frequency), float(level)) for frequency, level in read_csv("spur_tones.csv")]
    rng = np.random.default_rng(11)
    time = np.arange(RECORD) / F_REF
    record = 0.003 * rng.standard_normal(RECORD) + 2e3 * time + 0.1 * np.sin(2e3 * np.pi * 3 * time)
    for frequency, level in tones:
        beta = 2 * 10 ** (level / 20)
        record += beta * np.cos(2 * np.pi * frequency * time + 0.7)
    return tones, record


# modulator

@pytest.mark.parametrize("nint,frac", [(26, 131), (25, 65274), (26, 32899), (26, 0),
                                       (26, 39322)])
def test_counts_follow_the_reference_model(nint, frac):
    cycles = 3000
    expected = mash111_reference(nint, frac, cycles + RESET_CYCLES)[RESET_CYCLES:]
    assert spurs.mash111_counts(nint, frac, cycles).tolist() == expected


def test_residue_stays_bounded_and_exact():
    residue = spurs.count_residue_cycles(26, 131, 1 << 16)
    assert -5 < residue.min() and residue.max() < 5
    counts = spurs.mash111_counts(26, 131, 1 << 16)
    assert residue[-1] == pytest.approx(counts.sum() - (1 << 16) * spurs.division_ratio(26, 131),
                                        abs=1e-9)


# spectrum

def test_a_planted_tone_reads_back():
    tones, record = planted_record()
    frequency, levels = spurs.tone_spectrum(record, F_REF)
    found = spurs.tones(frequency, levels)
    bin_hz = F_REF / RECORD
    assert len(found) == len(tones)
    for planted, level in tones:
        nearest = min(found, key=lambda tone: abs(tone[0] - planted))
        assert abs(nearest[0] - planted) <= bin_hz
        assert abs(nearest[1] - level) < 0.5


def test_an_expected_offset_reads_the_planted_level():
    tones, record = planted_record()
    frequency, levels = spurs.tone_spectrum(record, F_REF)
    readings = spurs.readings_at(frequency, levels, [tone[0] for tone in tones])
    assert [round(reading[1] - tone[1], 1) for reading, tone in zip(readings, tones)] == \
        pytest.approx([0.0] * len(tones), abs=0.5)


def test_a_broken_record_is_refused():
    with pytest.raises(spurs.MeasurementError):
        spurs.tone_spectrum(np.full(RECORD, np.nan), F_REF)
    with pytest.raises(spurs.MeasurementError):
        spurs.tone_spectrum(np.zeros(100), F_REF)


def test_expected_offsets_fold():
    offsets = spurs.spur_offsets_hz((26, 32768 + 131), harmonics=2)
    assert offsets[1] / 1e3 == pytest.approx(2 * F_REF * (131 + 0.5) / 65536 / 1e3, abs=1e-6)
    assert spurs.channel_offset_hz((25, 65536 - 262)) / 1e3 == pytest.approx(
        F_REF * 261.5 / 65536 / 1e3, abs=1e-6)


# loop equations

def test_one_cycle_against_a_fine_integration():
    loop, values, _, _ = typical_loop()
    pump = spurs.Pump(values["icp_a"], values["ioff_a"], values["offset_gate_s"])
    state = (3e-15, 2e-3, 0.01)
    error = 1.4e-9
    pulses = spurs.pump_pulses(error, pump)

    # the same cycle by small steps of the filter's equations
    steps = 200000
    dt = T_REF / steps
    charge, spread, phase = state
    for index in range(steps):
        t = (index + 0.5) * dt - spurs.GUARD_S
        current = (values["icp_a"] * (0 <= t < error)
                   - values["ioff_a"] * (0 <= t < values["offset_gate_s"]))
        vctrl = (charge + loop.c1_f * spread) / loop.total_f
        phase += loop.kvco_hz_per_v * vctrl * dt
        charge += current * dt
        spread += (current / loop.c2_f - spread / loop.tau_s) * dt
    exact_charge, exact_spread = spurs.filter_update(state, pulses, loop)
    exact_phase = spurs.oscillator_phase_cycles(state, pulses, T_REF, loop)
    assert exact_charge * 1e15 == pytest.approx(charge * 1e15, abs=1e-3)
    assert exact_spread * 1e3 == pytest.approx(spread * 1e3, abs=1e-3)
    assert exact_phase == pytest.approx(phase, abs=1e-6)


def test_the_curve_follows_the_fit():
    _, values, phases, charges = typical_loop()
    pump = spurs.Pump(values["icp_a"], values["ioff_a"], values["offset_gate_s"], phases, charges)
    misfit = [abs(spurs.pump_charge_c(p, pump) - q) for p, q in zip(phases, charges)]
    assert max(misfit) < 0.2e-15
    assert abs(spurs.pump_charge_c(pump.lock_error_s(), pump)) < 1e-21
    below = spurs.pump_charge_c(pump.joint_s - 1e-15, pump)
    assert below == pytest.approx(spurs.pump_charge_c(pump.joint_s, pump), abs=1e-19)


def test_an_impulse_carries_the_curve():
    _, values, phases, charges = typical_loop()
    pump = spurs.Pump(values["icp_a"], values["ioff_a"], values["offset_gate_s"], phases, charges)
    for error in (0.5e-9, 1.05e-9, 1.6e-9):
        pulses = spurs.pump_pulses(error, pump)
        total = sum(amplitude * (stop - start) if stop is not None else amplitude
                    for amplitude, start, stop in pulses)
        assert total == pytest.approx(spurs.pump_charge_c(error, pump), abs=1e-22)


# the sweep

def test_a_linear_pump_on_an_integer_channel_has_no_spur():
    loop, values, _, _ = typical_loop()
    pump = spurs.Pump(values["icp_a"], values["ioff_a"], values["offset_gate_s"])
    (result,) = spurs.sweep(pump, loop, words=[(26, 0)], record=1 << 14)
    assert result.readings == [] and result.tones == []
    assert result.worst is None


def test_a_kinked_pump_near_an_integer_reads_far_higher():
    # without the offset current the detector crosses zero, where the down side is 20 % weaker
    loop, values, _, _ = typical_loop()
    icp = values["icp_a"]
    linear = spurs.Pump(icp, 0.0, values["offset_gate_s"])
    phases = (-1.5e-9, -0.5e-9, 0.0, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9)
    charges = tuple(icp * phase if phase >= 0 else 0.8 * icp * phase for phase in phases)
    kinked = spurs.Pump(icp, 0.0, values["offset_gate_s"], phases, charges)
    (straight,), (bent,) = [spurs.sweep(pump, loop, words=[(26, 262)], record=1 << 14)
                            for pump in (linear, kinked)]
    assert bent.lowest_error_s < 0 < bent.highest_error_s
    assert bent.worst[1] > straight.worst[1] + 20


def test_a_pump_outside_its_fit_stops_the_sweep():
    loop, values, phases, charges = typical_loop()
    narrow = spurs.Pump(values["icp_a"], values["ioff_a"], values["offset_gate_s"],
                        phases[:1] + tuple(p * 0.3 + 0.7e-9 for p in phases[1:]), charges)
    with pytest.raises(spurs.MeasurementError):
        spurs.run_loop((26, 524), narrow, loop, settle=256, record=256)


def test_a_stopped_sweep_is_an_error_and_prints_no_figure(capsys, monkeypatch):
    def stopped(*arguments, **options):
        raise spurs.MeasurementError("left the fit")

    monkeypatch.setattr(spurs, "sweep", stopped)
    fit = type("Fit", (), {"icp": 1e-5, "ioff": 1e-5, "offset_gate": 1e-9, "phases": (),
                           "charges": (), "kvco": 2e8,
                           "filter_values": lambda self: (2e4, 3e-11, 3e-12)})()
    with pytest.raises(spurs.MeasurementError, match="left the fit"):
        spurs.run_sweep(fit)
    assert "spur" not in capsys.readouterr().out
