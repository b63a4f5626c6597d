import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bendiv import blockfit, spice
from bendiv.decks import F_TARGET, Corner, simulate
from bendiv.measure import MeasurementError
from bendiv.tuning import (BANDS, FIT_STEP, RAIL_POINTS, V_REF_SHARE, band_curve, band_table,
                           fit_table, load_voltage, measure_frequency, measure_load, report)


def light_check(corner, target_hz=F_TARGET, workers=spice.PARALLEL_RUNS):
    """The scaled light table against whole-deck runs at the lock band from rail to rail and
    at the bands the search visits, and the varactor's load on both decks."""
    table = band_table(corner, target_hz, workers)
    report(table, target_hz)
    lock_band, v_ref = table.lock_band, V_REF_SHARE * corner.vdd
    runs = [(band, v_ref) for band in sorted(set(table.search_path) | {0, BANDS - 1, lock_band})]
    runs += [(lock_band, v) for v in np.linspace(0.0, corner.vdd, RAIL_POINTS)]
    v_load = load_voltage(corner.vdd)
    step_point = fit_from_own_curve(table, target_hz)
    delay_saves = ["v(tp)", "v(tn)", "v(pp)", "v(pn)", "v(pclk)", "v(fdiv)", "v(modout)"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def submit(job):
            return pool.submit(spice.carrying_rank(job))

        ramp_whole = submit(lambda: measure_load(corner, lock_band, v_load, light=False))
        step_whole = submit(lambda: blockfit.load_runs(corner, lock_band, step_point,
                                                       light=False,
                                                       saves=delay_saves + ["i(vtune)"]))
        delay = submit(lambda: simulate(
            corner, "divider_delay", blockfit.divider_body(corner, lock_band, step_point,
                                                           quadrature=False),
            blockfit.DELAY_TIME, FIT_STEP, delay_saves))
        whole = [submit(lambda band=band, v=v: measure_frequency(
            corner, band, v, f"check_band{band}_{v * 1000:.0f}mv", light=False))
            for band, v in runs]
        step_light = submit(lambda: blockfit.load_runs(corner, lock_band, step_point))
        whole = [future.result() for future in whole]
        loads = dict(ramp_light=table.load_capacitance, ramp_whole=ramp_whole.result(),
                     step_light=blockfit.varactor_load(*step_light.result(),
                                                       2 * blockfit.LOAD_STEP),
                     step_whole=blockfit.varactor_load(*step_whole.result(),
                                                       2 * blockfit.LOAD_STEP))
        delays = dict(old=blockfit.divider_delays(corner, step_whole.result()[0])[0],
                      new=blockfit.divider_delays(corner, delay.result())[0])
    whole_table = fit_table(whole, corner.vdd, lock_band)
    return table, whole_table, whole, loads, delays


def fit_from_own_curve(table, target_hz):
    curve = band_curve(table, table.lock_band) or table
    v_lock = curve.lock_voltage(table.lock_band, target_hz)
    if v_lock is None:
        raise MeasurementError(f"band {table.lock_band} cannot reach {target_hz / 1e9:.4f} GHz")
    return float(v_lock)


def compare(table, whole_table, whole, target_hz):
    """Differences of the scaled light table from the whole deck's: each point in ppm, the lock
    voltage in V and Kvco there in Hz/V, on the lock band's own curve and on the table."""
    light = {(point.band, round(point.voltage, 6)): point for point in table.points}
    errors = []
    for point in whole:
        key = (point.band, round(point.voltage, 6))
        if key not in light:
            raise MeasurementError(f"no light-deck point at band {point.band} and "
                                   f"{point.voltage:.3f} V")
        errors.append((point, light[key].frequency / point.frequency - 1))
    figures = {}
    band = table.lock_band
    for name, light_curve, whole_curve in (
            ("curve", band_curve(table, band), band_curve(whole_table, band)),
            ("table", table, whole_table)):
        if light_curve is None or whole_curve is None:
            raise MeasurementError(f"band {band} was not run from rail to rail")
        v_light = light_curve.lock_voltage(band, target_hz)
        v_whole = whole_curve.lock_voltage(band, target_hz)
        if v_light is None or v_whole is None:
            raise MeasurementError(f"band {band} does not reach the target on both decks")
        figures[name] = (v_light - v_whole,
                         light_curve.kvco(band, v_light) - whole_curve.kvco(band, v_whole),
                         v_whole, whole_curve.kvco(band, v_whole))
    return errors, figures


def report_check(table, whole_table, whole, loads, delays, target_hz):
    errors, figures = compare(table, whole_table, whole, target_hz)
    for point, error in sorted(errors, key=lambda item: (item[0].band, item[0].voltage)):
        print(f"# band {point.band:2d} at {point.voltage:.3f} V: whole deck "
              f"{point.frequency / 1e9:.6f} GHz, light scaled {error * 1e6:+.1f} ppm")
    print(f"light_scale_ppm = {(table.light_scale - 1) * 1e6:.1f}")
    if table.held_out is not None:
        print(f"light_held_out_band = {table.held_out.band}")
        print(f"light_held_out_error_ppm = {table.worst_error([table.held_out]) * 1e6:.1f}")
    print(f"light_point_error_max_ppm = {max(abs(error) for _, error in errors) * 1e6:.1f}")
    for name, (v_error, kvco_error, v_whole, kvco_whole) in figures.items():
        print(f"# {name}: whole deck locks at {v_whole:.4f} V with Kvco "
              f"{kvco_whole / 1e6:.2f} MHz/V")
        print(f"light_{name}_v_lock_error_mv = {v_error * 1e3:.2f}")
        print(f"light_{name}_kvco_error_mhz_per_v = {kvco_error / 1e6:.2f}")
    for name, value in loads.items():
        print(f"load_{name}_pf = {value * 1e12:.4f}")
    print(f"load_ramp_error_pf = {(loads['ramp_light'] - loads['ramp_whole']) * 1e12:.4f}")
    print(f"load_step_error_pf = {(loads['step_light'] - loads['step_whole']) * 1e12:.4f}")
    print(f"divider_delay_44ns_quadgen_ps = {delays['old'] * 1e12:.1f}")
    print(f"divider_delay_34ns_ps = {delays['new'] * 1e12:.1f}")


def main():
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    report_check(*light_check(corner), F_TARGET)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"light check failed: {error}", file=sys.stderr)
        sys.exit(1)
