import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, oscdeck, spice, tracking_loop
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
KIT_CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ("bias", "vco", "coil", "vcobuf")

WINDOW_CYCLES = 256
V_REF_FRACTION = 0.35 / 1.2         # hold tap, a fixed fraction of vdd
V_MARGIN = 0.30                     # pump compliance from each rail
COLD_C, HOT_C = -40.0, 125.0
TARGET_STEP_HZ = 10e6

# one transient a band, vtune stepped through these levels
START_TIME_S = 30e-9
LEVEL_TIME_S = 18e-9
READ_TIME_S = 5e-9
TIME_STEP_S = 5e-12


@dataclass(frozen=True)
class Case:
    process: str
    vdd: float
    passives: str

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}V_{self.passives}".replace(".", "p")

    @property
    def v_ref(self):
        return V_REF_FRACTION * self.vdd

    @property
    def window(self):
        return V_MARGIN, self.vdd - V_MARGIN


def levels(case):
    # both window edges are levels, so an edge check needs no interpolation
    low, high = case.window
    return np.concatenate([[low, case.v_ref], np.linspace(case.v_ref + 0.1, high, 4)])


def header(case, temp_c):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{case.process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{case.process}",
        f".lib {MODELS}/cornerRES.lib res_{case.passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{case.passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{case.passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{case.process}",
        f".temp {temp_c:g}",
        f".param vdd={case.vdd:g}",
    ])


def kit_cell(name):
    library = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends.*?$", library,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasurementError(f"kit cell {name} not found in {KIT_CELLS}")
    return match.group(0)


def stair(case):
    points = []
    time = 0.0
    for index, level in enumerate(levels(case)):
        length = START_TIME_S if index == 0 else LEVEL_TIME_S
        points += [(time + 0.5e-9 if index else 0.0, level), (time + length, level)]
        time += length
    return points, time


def oscillator_lines(case):
    circuit = oscdeck.light_circuit(control="vtune", tracking="vtrk")
    vco = [line for line in circuit.splitlines() if line.lower().startswith("xvco ")]
    if len(vco) != 1 or "vtrk" not in vco[0].split():
        raise MeasurementError("the light deck's oscillator has no vtrk port")
    return circuit


def band_deck(case, temp_c, band, data_name, vtrk=None):
    """vtune stepped through the levels with vtrk at its centre, or with vtrk given, one run
    with vtrk held there and vtune at the mid-window reference. A step of vtrk by 0.4 V had
    not settled within 18 ns, so each vtrk level starts a run of its own."""
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    tracking = vtrk is not None
    points, t_stop = ([(0.0, vtrk), (START_TIME_S, vtrk)], START_TIME_S) if tracking \
        else stair(case)
    pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    middle = tracking_loop.mid_reference(case.vdd)
    sources = ([f"vtrks vtrk 0 {vtrk:.4f}", f"vtune vtune 0 {middle:.4f}"] if tracking else [
        # tuning node driven through 1 kohm onto the filter's c2 so each step settles fast
        f"vset vset 0 pwl({pwl})",
        "xrt vset vtune 0 rppd w=0.5u l=2u b=0",
        "xct vtune 0 cap_cmim w=41.6u l=41.6u",
        f"vtrkc vtrk 0 {case.vdd / 2:.4f}"])
    body = [
        f"oscillator {'tracking' if tracking else 'tuning'} stair, band {band}, {case.name} "
        f"at {temp_c:g} C",
        header(case, temp_c),
        kit_cell("sg13g2_inv_1"),
        *[f".include {ROOT / 'blocks' / (block + '.spice')}" for block in BLOCKS],
        "vdd vdd 0 {vdd}",
        *sources,
        *[f"vb{bit} band{bit} 0 {value * case.vdd:g}" for bit, value in zip((3, 2, 1, 0), bits)],
        oscillator_lines(case),
        oscdeck.tank_start(case.vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {TIME_STEP_S / 4:.3e} {t_stop:.4e} 0 {TIME_STEP_S:.3e}",
        f"wrdata {data_name} v(tp) v(tn) v(vtune) v(xvco.vgate)",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n", t_stop


def read_levels(case, wave, stepped=None):
    time = wave["time"]
    differential = wave["v(tp)"] - wave["v(tn)"]
    frequencies, amplitudes = [], []
    end = START_TIME_S
    for index, level in enumerate(levels(case) if stepped is None else stepped):
        if index:
            end += LEVEL_TIME_S
        window = (time > end - READ_TIME_S) & (time <= end)
        edges = measure.crossings(time[window], differential[window], 0.0, "rise", required=8)
        amplitude = float(np.ptp(differential[window])) / 2
        if amplitude < 0.15:
            raise MeasurementError(f"{amplitude:.3f} V amplitude at level {level:.3f} V")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        amplitudes.append(amplitude)
    return np.array(frequencies), np.array(amplitudes)


def spice_init():
    osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def tuning_table(case, temp_c, folder, bands=range(16), workers=2):
    folder = Path(folder) / f"{case.name}_{temp_c:g}C".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())

    def one(band, vtrk=None):
        name = f"band{band}" if vtrk is None else f"track{band}_{vtrk * 1e3:.0f}mv"
        deck, t_stop = band_deck(case, temp_c, band, f"{name}.txt", vtrk)
        (folder / f"{name}.sp").write_text(deck)
        spice.run(f"{name}.sp", folder, log_name=f"{name}.log")
        wave = measure.read_wrdata(folder / f"{name}.txt", ["v(tp)", "v(tn)", "v(vtune)"],
                                   t_stop=t_stop * (1 - 1e-6))
        return read_levels(case, wave, None if vtrk is None else [vtrk])

    vtrk_levels = tracking_loop.tracking_levels(case.vdd)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        tuning = list(pool.map(one, bands))
        reach = [list(pool.map(lambda level: one(band, level)[0][0], vtrk_levels))
                 for band in bands]
    return {band: (*result, np.array(track)) for band, result, track in zip(bands, tuning, reach)}


# band search and lock voltage

def count_hz(target_hz):
    return target_hz / WINDOW_CYCLES


def search(table, case, target_hz, count_fraction):
    """Binary search from band 8 at vref. The fdiv count resolves one count (target / 256) and
    the last decision uses two, so a band within count_fraction of a count below the target
    already reads as fast."""
    index = int(np.argmin(np.abs(levels(case) - case.v_ref)))
    threshold = target_hz - count_fraction * count_hz(target_hz)
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if table[trial][0][index] < threshold:
            band = trial
    return band


def lock_voltage(table, case, band, target_hz):
    """Tuning voltage where the band reaches the target, or +-inf beyond the measured levels."""
    voltages = levels(case)
    frequencies = table[band][0]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"band {band} does not tune upwards: {frequencies / 1e9} GHz")
    if target_hz < frequencies[0]:
        return -np.inf
    if target_hz > frequencies[-1]:
        return np.inf
    return float(np.interp(target_hz, frequencies, voltages))


def targets_hz():
    return np.arange(3.20e9, 3.36e9 + 1.0, TARGET_STEP_HZ)


def landing_extremes_hz(table, case, target_low_hz, target_high_hz):
    """Targets at both ends of each band's landing range, inside the requested span. The lowest
    target a band takes lies just above its own frequency at vref, the highest two counts above
    the next band's."""
    index = int(np.argmin(np.abs(levels(case) - case.v_ref)))
    at_vref = np.array([table[band][0][index] for band in range(16)])
    found = []
    for band in range(16):
        lowest = at_vref[band] * (1 + 1e-7)
        highest = (at_vref[band + 1] + 2 * count_hz(at_vref[band + 1])) * (1 - 1e-7) \
            if band < 15 else None
        for target, fraction in ((lowest, 0.0), (highest, 2.0)):
            if target is not None and target_low_hz <= target <= target_high_hz:
                found.append((target, fraction))
    return found


VOLTAGES = ("v_lock_search", "v_lock_other", "v_word_up_search", "v_word_up_other",
            "v_word_down_search", "v_word_down_other")


def band_curves(case, table, band, temp_c):
    frequencies, _, tracking = table[band]
    return tracking_loop.Curves(temp_c, levels(case), frequencies,
                                tracking_loop.tracking_levels(case.vdd), tracking)


def band_step_hz(table, case, band):
    index = int(np.argmin(np.abs(levels(case) - case.v_ref)))
    other = band + 1 if band < 15 else band - 1
    return abs(table[other][0][index] - table[band][0][index])


def drift_rows(case, tables):
    """Every landing of a fresh search, with vtrk held at its centre, and the vctrl that the
    settled tracking path leaves at the other temperature limit; then the same after a word
    step of one band step either way, followed in the band at the search temperature."""
    rows = []
    for search_c, other_c in ((HOT_C, COLD_C), (COLD_C, HOT_C)):
        grid = [(target, fraction) for target in targets_hz() for fraction in (0.0, 2.0)]
        edges = landing_extremes_hz(tables[search_c], case, targets_hz()[0], targets_hz()[-1])
        for kind, targets in (("grid", grid), ("edge", edges)):
            for target, fraction in targets:
                band = search(tables[search_c], case, target, fraction)
                here = band_curves(case, tables[search_c], band, search_c)
                there = band_curves(case, tables[other_c], band, other_c)
                step = band_step_hz(tables[search_c], case, band)
                row = {"case": case.name, "kind": kind, "search_c": search_c,
                       "target_ghz": target / 1e9, "count_fraction": fraction, "band": band,
                       "v_lock_search": lock_voltage(tables[search_c], case, band, target),
                       "step_mhz": step / 1e6, "beyond_reach": 0}
                settled = [("v_lock_other", there, target)]
                for name, word in (("up", target + step), ("down", target - step)):
                    settled += [(f"v_word_{name}_search", here, word),
                                (f"v_word_{name}_other", there, word)]
                for key, curves, word in settled:
                    row[key], needed = tracking_loop.settled_vctrl(curves, word, case.vdd)
                    low, high = curves.reach_hz
                    row["beyond_reach"] += int(not low <= needed <= high)
                rows.append(row)
    return rows


def summary(case, rows):
    low, high = case.window
    locks = np.array([[row[name] for name in VOLTAGES] for row in rows])
    landings = locks[:, 0]
    return {
        "case": case.name,
        "window_low_v": low,
        "window_high_v": high,
        "landing_min_v": float(np.min(landings)),
        "landing_max_v": float(np.max(landings)),
        "v_lock_min_v": float(np.min(locks)),
        "v_lock_max_v": float(np.max(locks)),
        "margin_low_v": float(np.min(locks)) - low,
        "margin_high_v": high - float(np.max(locks)),
        "out_of_window": int(np.sum(np.any((locks < low) | (locks > high), axis=1))),
        "beyond_reach": int(sum(row["beyond_reach"] for row in rows)),
    }


CASES = {
    "tt": [Case("tt", 1.14, "typ"), Case("tt", 1.26, "typ")],
    "ss": [Case("ss", 1.14, "wcs"), Case("ss", 1.26, "wcs")],
    "ff": [Case("ff", 1.14, "bcs"), Case("ff", 1.26, "bcs")],
}


def run_drift(arguments):
    failures = 0
    results = []
    for process in arguments.processes:
        for case in CASES[process]:
            if arguments.vdd and not any(abs(case.vdd - v) < 1e-6 for v in arguments.vdd):
                continue
            try:
                tables = {temp: tuning_table(case, temp, arguments.folder,
                                             workers=arguments.workers)
                          for temp in (COLD_C, HOT_C)}
                rows = drift_rows(case, tables)
            except MeasurementError as error:
                print(f"error: {case.name}: {error}")
                failures += 1
                continue
            result = summary(case, rows)
            results.append({"summary": result, "rows": rows, "tables": {
                str(temp): {str(band): [list(f), list(a), list(t)]
                            for band, (f, a, t) in table.items()}
                for temp, table in tables.items()}})
            print_case(case, tables, rows, result)
            if result["out_of_window"]:
                failures += 1

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drift.json").write_text(json.dumps(results, indent=1, default=float))
    return 1 if failures else 0


# the osc bench at corners outside the locked set

CROSSINGS = [
    ("slow and cold", Case("ss", 1.14, "wcs"), -40.0),
    ("fast and hot, low supply", Case("ff", 1.14, "bcs"), 125.0),
    ("slow devices, fast passives", Case("ss", 1.14, "bcs"), 125.0),
    ("fast devices, slow passives", Case("ff", 1.26, "wcs"), -40.0),
]
CROSSING_FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "kvco_min_mhz_per_v",
                    "kvco_max_mhz_per_v", "swing_min_v", "i_vco_ma", "settle_ppm_max")


def osc_deck(case, temp_c):
    bench = (ROOT / "benches" / "osc.sp").read_text().splitlines()
    return "\n".join([
        bench[0],
        header(case, temp_c),
        kit_cell("sg13g2_inv_1"),
        *[f".include {ROOT / 'blocks' / (block + '.spice')}" for block in BLOCKS],
        *bench[1:],
    ]) + "\n"


def run_crossing(case, temp_c, folder):
    folder = Path(folder) / f"{case.name}_{temp_c:g}C".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    (folder / "osc.sp").write_text(osc_deck(case, temp_c))
    log = spice.run("osc.sp", folder, log_name="osc.log", expect=CROSSING_FIGURES)
    return spice.meas_values(log)


def run_crossings(arguments):
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = [pool.submit(run_crossing, case, temp, arguments.folder)
                for _, case, temp in CROSSINGS]
        failures = 0
        for (label, case, temp), job in zip(CROSSINGS, jobs):
            try:
                values = job.result()
            except MeasurementError as error:
                print(f"error: {label}: {error}")
                failures += 1
                continue
            print(f"{label}: {case.process} {case.passives} {case.vdd:g} V {temp:g} C: "
                  + ", ".join(f"{name} = {values[name]:.4g}" for name in CROSSING_FIGURES))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bendiv.drift")
    parser.add_argument("--crossings", action="store_true",
                        help="run the osc bench at the crossed corners instead")
    parser.add_argument("processes", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, action="append")
    parser.add_argument("--folder", default=str(ROOT / "build" / "drift"))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    unknown = [process for process in arguments.processes if process not in CASES]
    if unknown:
        parser.error(f"unknown process {', '.join(unknown)}; choose from {', '.join(CASES)}")
    if arguments.crossings:
        return run_crossings(arguments)
    return run_drift(arguments)


def print_case(case, tables, rows, result):
    print(f"case {case.name}: window {case.window[0]:.2f} to {case.window[1]:.2f} V, "
          f"vref {case.v_ref:.3f} V")
    for temp, table in tables.items():
        print(f"  tuning at {temp:g} C, GHz at " + " ".join(f"{v:.3f}" for v in levels(case)))
        for band, (frequencies, amplitudes, tracking) in table.items():
            print(f"    band {band:2d} " + " ".join(f"{f / 1e9:.4f}" for f in frequencies)
                  + f"  amplitude {amplitudes.min():.3f} to {amplitudes.max():.3f} V, vtrk "
                  f"reach {(tracking[0] - tracking[1]) / 1e6:+.1f} to "
                  f"{(tracking[2] - tracking[1]) / 1e6:+.1f} MHz")
    for row in rows:
        print(f"  {row['kind']} search {row['search_c']:g} C target {row['target_ghz']:.3f} GHz "
              f"count {row['count_fraction']:g}: band {row['band']:2d}, lands at "
              f"{row['v_lock_search']:.3f} V, {row['v_lock_other']:.3f} V at the other end; "
              f"word +-{row['step_mhz']:.1f} MHz: {row['v_word_up_search']:.3f} and "
              f"{row['v_word_down_search']:.3f} V there, {row['v_word_up_other']:.3f} and "
              f"{row['v_word_down_other']:.3f} V at the other end")
    for name in ("landing_min_v", "landing_max_v", "v_lock_min_v", "v_lock_max_v",
                 "margin_low_v", "margin_high_v", "out_of_window", "beyond_reach"):
        print(f"{case.name}_{name} = {result[name]:.4g}")


if __name__ == "__main__":
    sys.exit(main())
