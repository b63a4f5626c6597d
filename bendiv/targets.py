from dataclasses import dataclass

import numpy as np

from bendiv.blockfit import ICP_CODE_NOMINAL, logic_trim, trim_code
from bendiv.decks import F_REF
from bendiv.loopmodel import loop_figures
from bendiv.measure import MeasurementError

# 11 targets 16 MHz apart, a third of a band step or less, so the lock voltage walks through
# every band that the range needs
TARGETS_HZ = np.linspace(3.20e9, 3.36e9, 11)


@dataclass
class TargetPoint:
    target: float                         # Hz
    band: int
    v_lock: float
    kvco: float
    icp_code: int
    icp: float
    bandwidth: float
    phase_margin: float
    crossover: float


def pump_current(icp_fitted, code_fitted, code):
    """Icp at another trim code: the pump adds one unit current for each code step above five
    units."""
    return icp_fitted * (ICP_CODE_NOMINAL + code) / (ICP_CODE_NOMINAL + code_fitted)


def target_point(table, fit, target, vdd, choose_code=logic_trim):
    band = table.search(target)
    v_lock = table.lock_voltage(band, target)
    if v_lock is None:
        raise MeasurementError(f"band {band} cannot reach {target / 1e9:.4f} GHz from 0 V to vdd")
    kvco = float(table.kvco(band, v_lock))
    code = choose_code(table, band, target, vdd)
    icp = pump_current(fit.icp, fit.icp_code, code)
    bandwidth, phase_margin, crossover = loop_figures(icp, kvco, fit.filter_values(),
                                                      target / F_REF)
    return TargetPoint(target, band, float(v_lock), kvco, code, icp, bandwidth, phase_margin,
                       crossover)


def local_slope_trim(table, band, target, vdd):
    return trim_code(table.kvco(band, table.lock_voltage(band, target)))


def sweep(table, fit, vdd, targets=TARGETS_HZ, choose_code=logic_trim):
    return [target_point(table, fit, target, vdd, choose_code) for target in targets]


def print_sweep(points):
    for point in points:
        print(f"# target {point.target / 1e9:.4f} GHz: band {point.band}, v_lock "
              f"{point.v_lock:.3f} V, Kvco {point.kvco / 1e6:.1f} MHz/V, icp_trim "
              f"{point.icp_code}, Icp {point.icp * 1e6:.1f} uA, crossover "
              f"{point.crossover / 1e6:.3f} MHz")
        print(f"bandwidth_mhz = {point.bandwidth / 1e6:.3f}")
        print(f"phase_margin_deg = {point.phase_margin:.2f}")
