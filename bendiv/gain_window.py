"""Gain window length against Kvco resolution and lock time, from a model bench's band tables."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from bendiv import calibration
from bendiv.logic_loop import TAP_PHASE, TAP_SETTLE
from bendiv.loopmodel import loop_figures
from bendiv.measure import MeasurementError
from bendiv.targets import pump_current
from bendiv.tuning import RAIL_POINTS, V_REF_SHARE, Point, fit_table

WINDOWS = (512, 1024, 1280, 1536, 2048, 4096)
CORNERS = ("typ_1p20V_25C", "slow_1p14V_125C", "fast_1p26V_m40C")
TARGETS_HZ = np.arange(3.20e9, 3.36e9 + 1.0, 1e6)
PHASES = 16
T_REF_US = 1e6 / calibration.F_REF_HZ
TAP_SETTLE_CYCLES = 256
TRIM_CYCLES = 31                          # divider, load and 21 steps, from the CI phase times

POINT_LINE = re.compile(r"^# band\s+(\d+) at ([\d.]+) V: ([\d.]+) GHz measured", re.M)


def corner_vdd(corner):
    match = re.search(r"_(\d)p(\d+)V_", corner)
    if match is None:
        raise MeasurementError(f"no supply in the corner name {corner}")
    return float(f"{match.group(1)}.{match.group(2)}")


def snapped(volts, vdd):
    """The log prints voltages to 1 mV, so each is put back on the grid that the table's runs
    used (vref and the rail points), which the fit tells apart by exact value."""
    grid = np.append(np.linspace(0.0, vdd, RAIL_POINTS), V_REF_SHARE * vdd)
    nearest = grid[np.argmin(np.abs(grid - volts))]
    return float(nearest) if abs(nearest - volts) < 0.6e-3 else volts


def read_log(path, vdd):
    """Measured band points, and the lock band, pump, filter and lock-time phases that a model
    bench printed."""
    text = Path(path).read_text()
    points = [Point(int(band), snapped(float(volts), vdd), float(ghz) * 1e9)
              for band, volts, ghz in POINT_LINE.findall(text)]
    names = ("table_lock_band", "lock_time_us", "# gain measurement", "icp_ua", "icp_code",
             "filter_r_kohm", "filter_c1_pf", "filter_c2_pf", "varactor_load_pf")
    values = {}
    for name in names:
        match = re.search(rf"^{name}(?: =|:) ([\d.]+)(?: us)?$", text, re.M)
        if match is None:
            raise MeasurementError(f"{path}: no {name}")
        values[name] = float(match.group(1))
    if not points:
        raise MeasurementError(f"{path}: no band points")
    return points, values


def read_taps(path):
    """Open-circuit voltages of the lower and upper hold taps, fitted as the logic loop fits
    them from the same run."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or data[-1, 0] < 2 * TAP_PHASE * 0.999:
        raise MeasurementError(f"{path}: the hold-tap run is missing or ends early")
    t, v, current = data.T
    taps = []
    for low, high in ((TAP_SETTLE, TAP_PHASE), (TAP_PHASE + TAP_SETTLE, 2 * TAP_PHASE)):
        span = (t > low) & (t < high)
        slope, intercept = np.polyfit(v[span], current[span], 1)
        if slope >= 0:
            raise MeasurementError(f"{path}: a tap does not pull vctrl towards it")
        taps.append(-intercept / slope)
    return taps


def gain_phase_us(window):
    return (2 * (TAP_SETTLE_CYCLES + window) + TRIM_CYCLES) * T_REF_US


def continuous_product(x_low, x_high, window, slopes):
    """span x slope with exact counts and lock point, the limit of an endless window."""
    width = x_high - x_low
    fraction = min(max((window - x_low) / width, 0.0), 1.0)
    return width * calibration.curve_slope(fraction, slopes) * calibration.SLOPE_ONE


def corner_trade(folder, corner, slopes, windows=WINDOWS, targets=TARGETS_HZ, phases=PHASES):
    vdd = corner_vdd(corner)
    points, values = read_log(folder / corner / "command.log", vdd)
    lock_time, gain_phase = values["lock_time_us"], values["# gain measurement"]
    table = fit_table(points, vdd, int(values["table_lock_band"]))
    filter_values = (values["filter_r_kohm"] * 1e3, values["filter_c1_pf"] * 1e-12,
                     (values["filter_c2_pf"] + values["varactor_load_pf"]) * 1e-12)
    figures = {}

    def loop_at(target, kvco, code):
        if (target, code) not in figures:
            icp = pump_current(values["icp_ua"] * 1e-6, int(values["icp_code"]), code)
            figures[target, code] = loop_figures(icp, kvco, filter_values,
                                                 target / calibration.F_REF_HZ)[:2]
        return figures[target, code]

    tap_low, tap_high = read_taps(folder / corner / "hold_taps" / "hold_taps.txt")
    phase_values = np.arange(phases) / phases
    at_vref = [float(table.frequency(band, tap_low)) for band in range(calibration.BANDS)]
    rows = []
    for window in windows:
        spans, resolution, gains, best, loops = [], [], [], [], []
        for target in targets:
            division = target / calibration.F_REF_HZ
            band = calibration.search_for_target(at_vref, division)
            v_lock = table.lock_voltage(band, target)
            if v_lock is None:
                raise MeasurementError(f"{corner}: band {band} cannot reach {target / 1e9:.4f} GHz")
            f_low = float(table.frequency(band, tap_low))
            f_high = float(table.frequency(band, tap_high))
            kvco = float(table.kvco(band, v_lock))
            kvco_share = kvco / calibration.KVCO_NOMINAL_HZ_PER_V
            share = kvco_share * calibration.DIVISION_NOMINAL / division
            best.append(min((calibration.icp_gain(code) * share for code in
                             range(calibration.ICP_CODES)), key=lambda ratio: abs(ratio - 1)))
            x_low = f_low / division * window / calibration.F_REF_HZ
            x_high = f_high / division * window / calibration.F_REF_HZ
            exact = continuous_product(x_low, x_high, window, slopes)
            spans.append(x_high - x_low)
            for phase_low in phase_values:
                count_low = calibration.phased_count(f_low, division, window, phase_low)
                for phase_high in phase_values:
                    count_high = calibration.phased_count(f_high, division, window, phase_high)
                    product = calibration.measured_product(count_low, count_high, slopes, window)
                    code = calibration.trim_code(count_low, count_high, slopes, window)
                    resolution.append(product / exact - 1)
                    gains.append(calibration.icp_gain(code) * share)
                    loops.append(loop_at(target, kvco, code))
        rows.append({"window": window, "span": (min(spans), max(spans)),
                     "resolution": (min(resolution), max(resolution)),
                     "gain": (min(gains), max(gains)), "best": (min(best), max(best)),
                     "bandwidth": (min(loop[0] for loop in loops) / 1e6,
                                   max(loop[0] for loop in loops) / 1e6),
                     "phase_margin": min(loop[1] for loop in loops),
                     "lock_time": lock_time - gain_phase + gain_phase_us(window)})
    run_window = round((gain_phase / T_REF_US - TRIM_CYCLES) / 2 - TAP_SETTLE_CYCLES)
    return {"corner": corner, "taps": (tap_low, tap_high), "lock_time": lock_time,
            "run_window": run_window, "rows": rows}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bendiv.gain_window")
    parser.add_argument("model_folder", help="a model bench's run folder, holding one folder a "
                        "corner with command.log and hold_taps")
    parser.add_argument("--windows", type=int, nargs="+", default=list(WINDOWS))
    options = parser.parse_args(arguments)
    folder = Path(options.model_folder)
    slopes = calibration.read_table()
    try:
        for corner in CORNERS:
            result = corner_trade(folder, corner, slopes, options.windows)
            tap_low, tap_high = result["taps"]
            print(f"{corner}: taps {tap_low:.3f} and {tap_high:.3f} V, lock_time_us "
                  f"{result['lock_time']:.2f} with {result['run_window']}-cycle windows")
            for row in result["rows"]:
                print(f"  window {row['window']:5d}: span {row['span'][0]:6.1f} to "
                      f"{row['span'][1]:6.1f} counts, Kvco read {100 * row['resolution'][0]:+6.1f}"
                      f" to {100 * row['resolution'][1]:+6.1f} %, Icp x Kvco / N "
                      f"{row['gain'][0]:.3f} to {row['gain'][1]:.3f} (best code "
                      f"{row['best'][0]:.3f} to {row['best'][1]:.3f}), bandwidth "
                      f"{row['bandwidth'][0]:.2f} to {row['bandwidth'][1]:.2f} MHz, phase margin "
                      f"from {row['phase_margin']:.1f} deg, lock time {row['lock_time']:.1f} us")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"gain_window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
