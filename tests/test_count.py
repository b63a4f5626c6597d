import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bendiv import count, count_prelayout
from bendiv.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
STEP_S = 2.5e-12
VDD_V = 1.2
SWING_V = 0.3
MC_DELAY_S = 0.25e-9
CURRENT_DIV5_A = 1.2e-3
CURRENT_DIV4_A = 0.8e-3

MODULATOR_PATTERN = (5, 5, 4, 4, 4, 4, 4, 5, 4, 4, 4, 4)
WAKE_PATTERN = (5, 5, 5, 4, 4, 4, 4)


def input_phase(time):
    bounds = [window.start_s for window in count.WINDOWS] + [count.WINDOWS[-1].end_s]
    rates = [count.WINDOWS[0].input_hz] + [window.input_hz for window in count.WINDOWS]
    phase = np.zeros_like(time)
    for lower, upper, rate in zip([0.0] + bounds, bounds + [np.inf], rates + [rates[-1]]):
        phase += rate * np.clip(time - lower, 0.0, upper - lower)
    return phase


def planned_moduli(start_s, position):
    for window in count.WINDOWS:
        if window.start_s <= start_s < window.end_s:
            if window.words == "park":
                return 4
            if window.words == "wake":
                return WAKE_PATTERN[position % len(WAKE_PATTERN)]
    return MODULATOR_PATTERN[position % len(MODULATOR_PATTERN)]


def synthetic(actual=None, stop_output_s=None, t_stop=count.T_STOP_S, noise_v=0.0, plan=planned_moduli):
    # Edges are placed on the input phase, period by period, and mc carries each period's
    # planned modulus from MC_DELAY_S after its opening edge.
    time = np.arange(0.0, t_stop + STEP_S / 2, STEP_S)
    phase = input_phase(time)

    edge_phase = [0.3]
    planned = []
    position = 0
    while edge_phase[-1] < phase[-1] + 10:
        start_s = np.interp(edge_phase[-1], phase, time)
        modulus = plan(start_s, position)
        planned.append(modulus)
        taken = modulus if actual is None else actual(start_s, modulus, position)
        edge_phase.append(edge_phase[-1] + taken)
        position += 1
    edges = np.interp(edge_phase, phase, time)

    progress = np.interp(time, edges, np.arange(edges.size))
    differential = SWING_V * np.tanh(5.0 * np.sin(2.0 * np.pi * progress))
    if stop_output_s is not None:
        differential[time > stop_output_s] = SWING_V
    differential += noise_v * np.sin(2.0 * np.pi * time / 7e-12)

    index = np.clip(np.searchsorted(edges, time - MC_DELAY_S, side="right") - 1, 0, len(planned) - 1)
    mc = np.where(np.array(planned)[index] == 5, VDD_V, 0.0)
    mc[time < edges[0] + MC_DELAY_S] = 0.0
    index_now = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(planned) - 1)
    current = np.where(np.array(planned)[index_now] == 5, CURRENT_DIV5_A, CURRENT_DIV4_A)

    wave = {
        "time": time, "phase": phase, "pp": 0.9 + differential / 2, "pn": 0.9 - differential / 2,
        "mc": mc, "vdd": np.full_like(time, VDD_V), "i(vps)": current,
    }
    return wave, edges, np.array(planned)


def periods_in(edges, planned, window, modulus=None):
    starts = edges[:-1][:planned.size]
    closed = edges[1:][:planned.size] < count.T_STOP_S - STEP_S
    inside = (starts >= window.start_s) & (starts < window.end_s) & closed
    if modulus is not None:
        inside &= planned[:starts.size] == modulus
    return int(np.sum(inside))


def write_wave(path, wave, columns=count.VECTORS):
    names = ["time"] + [f"v({name})" if "(" not in name else name for name in columns]
    table = np.column_stack([wave["time"]] + [wave[name] for name in columns])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")


# known answers

def test_clean_run_counts_every_period():
    wave, edges, planned = synthetic()
    figures = count.judge(wave)
    assert figures["miscounts"] == 0
    assert figures["periods_short"] == 0
    for window in count.WINDOWS:
        assert figures["windows"][window.name]["checked"] == periods_in(edges, planned, window)
        assert figures["windows"][window.name]["div5"] == periods_in(edges, planned, window, 5)
    total5 = sum(periods_in(edges, planned, window, 5) for window in count.WINDOWS)
    total = sum(periods_in(edges, planned, window) for window in count.WINDOWS)
    assert figures["periods_div5"] == total5
    assert figures["periods_div4"] == total - total5
    assert figures["windows"]["park_4p00"]["div4_run"] == figures["windows"]["park_4p00"]["checked"]
    assert figures["i_div5_a"] == pytest.approx(CURRENT_DIV5_A, rel=0.01)
    assert figures["i_div4_a"] == pytest.approx(CURRENT_DIV4_A, rel=0.01)
    assert figures["i_park_a"] == pytest.approx(CURRENT_DIV4_A, rel=0.01)


@pytest.mark.parametrize("lost_div5, gained_div4", [(1, 2), (2, 1)])
def test_wrong_periods_counted_by_modulus(lost_div5, gained_div4):
    # periods 20 on in 3.36 GHz lose their extra cycle, periods 70 on in 4.0 GHz gain one
    def actual(start_s, modulus, position):
        if 50e-9 <= start_s < 70e-9 and modulus == 5 and actual.lost < lost_div5:
            actual.lost += 1
            return 4
        if 90e-9 <= start_s < 112e-9 and modulus == 4 and actual.gained < gained_div4:
            actual.gained += 1
            return 5
        return modulus
    actual.lost = actual.gained = 0

    figures = count.judge(synthetic(actual)[0])
    assert figures["miscounts_div5"] == lost_div5
    assert figures["miscounts_div4"] == gained_div4
    assert figures["windows"]["3p36"]["wrong5"] == lost_div5
    assert figures["windows"]["4p00"]["wrong4"] == gained_div4
    assert figures["miscounts"] == lost_div5 + gained_div4


def test_third_flip_flop_never_waking_misses_every_div5():
    wave, edges, planned = synthetic(lambda start_s, modulus, position: 4)
    figures = count.judge(wave)
    assert figures["miscounts_div5"] == figures["periods_div5"] > 10
    assert figures["miscounts_div4"] == 0
    assert figures["miscounts"] == figures["periods_div5"]


def test_input_at_twice_the_rate_fails_every_period():
    wave, edges, planned = synthetic()
    wave["phase"] = 2.0 * wave["phase"]
    figures = count.judge(wave)
    assert figures["miscounts_div4"] + figures["miscounts_div5"] == figures["periods_checked"]


def test_ringing_near_zero_is_not_an_edge():
    wave, edges, planned = synthetic(noise_v=0.05)
    assert count.judge(wave)["miscounts"] == 0


# too few periods

def test_stopped_output_fails_through_the_shortfall():
    wave, edges, planned = synthetic(stop_output_s=60e-9)
    figures = count.judge(wave)
    later = [window for window in count.WINDOWS if window.start_s >= 70e-9]
    assert figures["periods_short"] >= sum(window.periods_needed() for window in later)
    assert figures["miscounts"] >= figures["periods_short"] > 0
    assert figures["windows"]["4p00"]["checked"] == 0


def test_park_broken_by_swallowing_fails():
    def plan(start_s, position):
        return MODULATOR_PATTERN[position % len(MODULATOR_PATTERN)]

    figures = count.judge(synthetic(plan=plan)[0])
    park = figures["windows"]["park_4p00"]
    assert park["div4_run"] < count.WINDOWS[5].div4_run_needed()
    assert park["short"] == count.WINDOWS[5].div4_run_needed() - park["div4_run"]
    assert figures["windows"]["wake_4p00"]["short"] == 0
    assert figures["miscounts"] == figures["periods_short"] > 0


def test_wake_without_div5_fails():
    wake = count.WINDOWS[6]

    def plan(start_s, position):
        return 4 if start_s >= wake.start_s - 2e-9 else planned_moduli(start_s, position)

    figures = count.judge(synthetic(plan=plan)[0])
    assert figures["windows"]["wake_4p00"]["div5"] == 0
    assert figures["windows"]["wake_4p00"]["short"] == wake.div5_needed()
    assert figures["miscounts"] == figures["periods_short"] == wake.div5_needed()


# files

def test_file_round_trip_and_post(tmp_path):
    wave, edges, planned = synthetic()
    write_wave(tmp_path / count.WAVEFORM_FILE, wave)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "bendiv.count"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "miscounts = 0" in lines
    assert sum(line.startswith("miscounts = ") for line in lines) == 1
    assert f"periods_checked = {count.measure(tmp_path / count.WAVEFORM_FILE)['periods_checked']}" in lines


def test_truncated_waveform_fails(tmp_path):
    wave, edges, planned = synthetic(t_stop=120e-9)
    write_wave(tmp_path / "count.txt", wave)
    with pytest.raises(MeasurementError, match="before t_stop"):
        count.measure(tmp_path / "count.txt")
    run = subprocess.run([sys.executable, "-m", "bendiv.count", str(tmp_path / "count.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "miscounts" not in run.stdout


def test_missing_vector_and_missing_file_fail(tmp_path):
    wave, edges, planned = synthetic()
    write_wave(tmp_path / "count.txt", wave, columns=[name for name in count.VECTORS if name != "mc"])
    with pytest.raises(MeasurementError, match="no vector 'mc'"):
        count.measure(tmp_path / "count.txt")
    with pytest.raises(MeasurementError, match="cannot be read"):
        count.measure(tmp_path / "absent.txt")


def test_flat_output_fails_every_window():
    wave, edges, planned = synthetic()
    wave["pp"] = wave["pn"] = np.full_like(wave["time"], 0.9)
    figures = count.judge(wave)
    needed = sum(window.periods_needed() + window.div5_needed() + window.div4_run_needed()
                 for window in count.WINDOWS)
    assert figures["periods_checked"] == 0
    assert figures["miscounts"] == figures["periods_short"] == needed


def test_deck_and_schedule_agree():
    deck = (ROOT / "benches" / "count.sp").read_text()
    parameters = {}
    for line in deck.splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                name, value = item.split("=")
                parameters[name] = float(value.replace("n", "e-9"))
    frequencies = sorted({window.input_hz for window in count.WINDOWS})
    assert sorted({parameters[f"f{k}"] for k in range(1, 6)}) == frequencies
    starts = [window.start_s for window in count.WINDOWS[1:]]
    expected = [parameters[name] for name in ("t2", "t3", "t4", "t5", "tpark", "twake")]
    assert starts == pytest.approx(expected)
    assert parameters["tstop"] == pytest.approx(count.T_STOP_S)
    assert count.WINDOWS[-1].end_s == pytest.approx(count.T_STOP_S)


# netlist for the full device capacitance

EXTRACTED = """* prescaler, extracted by Magic
.subckt prescaler vdd vss inp inn mc mcb outp outn nb
X0 q2p vdd vss rppd l=2.4u w=0.5u b=0
X1 xm2_st outp m2n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 q3p l3 vdd vdd sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u
X3 w1s nb t1s vss sg13_lv_nmos ad=1.026p pd=5.78u as=1.026p ps=5.78u
+ w=5.4u l=0.5u pre_layout=0
X4 a b c vss sg13_hv_nmos w=1u l=0.45u pre_layout = 0
Cw0 q2p vss 1.2e-15
.ends prescaler
"""


def test_every_transistor_gets_pre_layout_1():
    text, transistors = count_prelayout.full_device_capacitance(EXTRACTED)
    assert transistors == 4
    assert "pre_layout=0" not in text and "pre_layout = 0" not in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert [line.count("pre_layout=1") for line in devices] == [0, 1, 1, 1, 1]
    assert devices[2].endswith("l=0.13u pre_layout=1")
    assert devices[3].endswith("w=5.4u l=0.5u pre_layout=1")
    assert "X0 q2p vdd vss rppd l=2.4u w=0.5u b=0" in text
    assert "Cw0 q2p vss 1.2e-15" in text


def test_netlist_without_transistor_fails():
    resistors = "\n".join(line for line in EXTRACTED.splitlines() if "mos" not in line and not line.startswith("+"))
    with pytest.raises(MeasurementError, match="no transistor"):
        count_prelayout.full_device_capacitance(resistors)


@pytest.mark.parametrize("line", [
    "X5 a b c vss sg13_lv_nmos w=1u l=0.13u pre_layout=0 pre_layout=0",
    "X5 a b vss rppd l=2u w=0.5u b=0 pre_layout=0",
    "X5 a b c vss sg13_lv_rfnmos w=1u l=0.13u pre_layout=0",
])
def test_pre_layout_off_a_counted_transistor_fails(line):
    netlist = EXTRACTED.replace(".ends prescaler", line + "\n.ends prescaler")
    with pytest.raises(MeasurementError, match="set 5 times on 4 transistors|set 6 times on 5 transistors"):
        count_prelayout.full_device_capacitance(netlist)


def test_deck_body_is_the_count_bench():
    body = count_prelayout.count_body()
    deck = (ROOT / "benches" / "count.sp").read_text().splitlines()
    assert body.splitlines()[-1] == ".end" and len(body.splitlines()) == len(deck) - 1
    included = [line.split()[1] for line in body.splitlines() if line.lower().startswith(".include")]
    assert len(included) == 5
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in included)


def test_bench_without_transistor_exits_before_simulating(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler a b\nR1 a b 1k\n.ends\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    run = subprocess.run([sys.executable, "-m", "bendiv.count_prelayout"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "no transistor" in run.stderr
    assert "miscounts" not in run.stdout
    assert not (tmp_path / "count_prelayout.sp").exists()
