import math
import sys
from dataclasses import dataclass

import numpy as np

from bendiv.measure import read_wrdata, run_post

WAVEFORM_FILE = "count.txt"
VECTORS = ("phase", "pp", "pn", "mc", "vdd", "i(vps)")
T_STOP_S = 170e-9

# An output edge needs the pair to pass -SCHMITT_V and then +SCHMITT_V, so ringing near zero
# is not taken for a period.
SCHMITT_V = 0.1

# mc for a period is read just before the edge that closes it, ahead of the counter clock.
MC_LEAD_S = 20e-12

CYCLE_TOLERANCE = 0.25
PARK_ENTRY_PERIODS = 8


@dataclass(frozen=True)
class Window:
    name: str
    start_s: float
    end_s: float
    input_hz: float
    words: str

    def periods_needed(self):
        return math.floor((self.end_s - self.start_s) * self.input_hz / 5.0) - 1

    def div5_needed(self):
        return 3 if self.words == "wake" else 0

    def div4_run_needed(self):
        # The division in progress when the park word arrives may still swallow, so up to
        # PARK_ENTRY_PERIODS at the start of the window are not held to the run.
        if self.words != "park":
            return 0
        return math.floor((self.end_s - self.start_s) * self.input_hz / 4.0) - PARK_ENTRY_PERIODS


WINDOWS = (
    Window("2p90", 10e-9, 30e-9, 2.9e9, "modulator"),
    Window("3p20", 30e-9, 50e-9, 3.2e9, "modulator"),
    Window("3p36", 50e-9, 70e-9, 3.36e9, "modulator"),
    Window("3p70", 70e-9, 90e-9, 3.7e9, "modulator"),
    Window("4p00", 90e-9, 112e-9, 4.0e9, "modulator"),
    Window("park_4p00", 112e-9, 152e-9, 4.0e9, "park"),
    Window("wake_4p00", 152e-9, 170e-9, 4.0e9, "wake"),
)
CURRENT_WINDOW = "3p36"


def output_edges(time, differential, threshold_v=SCHMITT_V):
    state = np.where(differential > threshold_v, 1, np.where(differential < -threshold_v, -1, 0))
    decided = np.flatnonzero(state)
    if decided.size < 2:
        return np.array([])
    levels = state[decided]
    rising = np.flatnonzero((levels[:-1] == -1) & (levels[1:] == 1))

    edges = []
    for index in rising:
        low, high = decided[index], decided[index + 1]
        segment = differential[low:high + 1]
        last = low + int(np.flatnonzero(segment <= 0.0)[-1])
        v0, v1 = differential[last], differential[last + 1]
        t0, t1 = time[last], time[last + 1]
        edges.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    return np.array(edges)


def longest_run(flags):
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def period_current_a(time, current, edges):
    # time integral of the supply current between consecutive edges
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    at_edges = np.interp(edges, time, charge)
    return np.diff(at_edges) / np.diff(edges)


def judge(wave, windows=WINDOWS):
    time = wave["time"]
    # A stopped prescaler leaves every window short rather than giving no figure.
    edges = output_edges(time, wave["pp"] - wave["pn"])

    # periods in input cycles against mc
    cycles = np.diff(np.interp(edges, time, wave["phase"]))
    threshold_v = 0.5 * np.interp(edges[1:], time, wave["vdd"])
    mc_v = np.interp(edges[1:] - MC_LEAD_S, time, wave["mc"])
    expected = np.where(mc_v > threshold_v, 5, 4)
    wrong = np.abs(cycles - expected) > CYCLE_TOLERANCE
    starts = edges[:-1]
    current_a = period_current_a(time, wave["i(vps)"], edges)

    result = {"windows": {}}
    totals = {"checked": 0, "div4": 0, "div5": 0, "wrong4": 0, "wrong5": 0, "short": 0}
    for window in windows:
        inside = (starts >= window.start_s) & (starts < window.end_s)
        div5 = inside & (expected == 5)
        div4 = inside & (expected == 4)
        run = longest_run(div4[inside]) if np.any(inside) else 0
        short = (max(0, window.periods_needed() - int(np.sum(inside)))
                 + max(0, window.div5_needed() - int(np.sum(div5)))
                 + max(0, window.div4_run_needed() - run))
        figures = {
            "checked": int(np.sum(inside)),
            "div4": int(np.sum(div4)),
            "div5": int(np.sum(div5)),
            "wrong4": int(np.sum(wrong & div4)),
            "wrong5": int(np.sum(wrong & div5)),
            "short": short,
            "div4_run": run,
        }
        result["windows"][window.name] = figures
        for key in totals:
            totals[key] += figures[key]

        durations = np.diff(edges)
        if window.name == CURRENT_WINDOW:
            for modulus, mask in ((5, div5), (4, div4)):
                if np.any(mask):
                    result[f"i_div{modulus}_a"] = float(
                        np.sum(current_a[mask] * durations[mask]) / np.sum(durations[mask]))
        if window.words == "park" and np.any(div4):
            result["i_park_a"] = float(np.sum(current_a[div4] * durations[div4]) / np.sum(durations[div4]))

    result["periods_checked"] = totals["checked"]
    result["periods_div4"] = totals["div4"]
    result["periods_div5"] = totals["div5"]
    result["miscounts_div4"] = totals["wrong4"]
    result["miscounts_div5"] = totals["wrong5"]
    result["periods_short"] = totals["short"]
    result["miscounts"] = totals["wrong4"] + totals["wrong5"] + totals["short"]
    return result


def measure(path):
    wave = read_wrdata(path, VECTORS, t_stop=T_STOP_S)
    return judge(wave)


def report(figures):
    lines = []
    for name, window in figures["windows"].items():
        lines.append(f"periods_{name} = {window['checked']}")
        lines.append(f"miscounts_{name} = {window['wrong4'] + window['wrong5'] + window['short']}")
    park = [window["div4_run"] for name, window in figures["windows"].items() if name.startswith("park")]
    if park:
        lines.append(f"park_div4_run = {max(park)}")
    for name in ("periods_checked", "periods_div4", "periods_div5", "periods_short",
                 "miscounts_div4", "miscounts_div5"):
        lines.append(f"{name} = {figures[name]}")
    for key, name in (("i_div5_a", "i_prescaler_div5_ma"), ("i_div4_a", "i_prescaler_div4_ma"),
                      ("i_park_a", "i_prescaler_park_ma")):
        if key in figures:
            lines.append(f"{name} = {figures[key] * 1e3:.4f}")
    lines.append(f"miscounts = {figures['miscounts']}")
    return lines


def main(arguments):
    return run_post("count", WAVEFORM_FILE, measure, report, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
