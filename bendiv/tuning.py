import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from bendiv import measure, oscdeck, spice
from bendiv.decks import F_REF, F_TARGET, Corner, integral, simulate
from bendiv.measure import MeasurementError

V_REF_SHARE = 0.35 / 1.2                  # vref is a fixed fraction of vdd
V_CENTRE = 0.6                            # origin of q(v), q(V_CENTRE) = 0
BANDS = 16
SEARCH_START = 8
RAIL_POINTS = 9
DEGREE = 3

# q is a polynomial in s = tanh((v - centre) / width), the varactor's own shape, because a
# polynomial in v itself bends back at the rails, where out-of-range requests park vctrl
CENTRES = np.arange(0.2, 1.0001, 0.02)
WIDTHS = np.arange(0.05, 0.6001, 0.01)

FIT_TIME, FIT_FROM = 36e-9, 28e-9
LOAD_TIME, LOAD_RAMP, LOAD_FROM = 64e-9, 32e-9, 42e-9
LOAD_STEP_V = 0.1
LOAD_VOLTAGE = 0.45
FIT_STEP = 5e-12


@dataclass(frozen=True)
class Point:
    band: int
    voltage: float
    frequency: float


def shape(v, centre, width):
    return np.tanh((np.asarray(v, dtype=float) - centre) / width)


def q_terms(v, centre, width, degree):
    s, s0 = shape(v, centre, width), shape(V_CENTRE, centre, width)
    return [s ** k - s0 ** k for k in range(1, degree + 1)]


@dataclass
class BandTable:
    vdd: float
    p: np.ndarray                         # 1/f^2 = p0 + p1 b + p2 b^2 + q(v), s^2
    q: np.ndarray                         # q(v) = sum q[k-1] (s^k - s0^k), k = 1..degree
    centre: float
    width: float
    points: list
    lock_band: int = -1
    held_out: Point = None
    search_path: list = field(default_factory=list)
    load_capacitance: float = float("nan")    # varactor's load on vctrl, F
    light_scale: float = 1.0              # whole deck over light deck, applied to every point
    scale_point: Point = None             # the whole-deck run that set it

    @property
    def v_ref(self):
        return V_REF_SHARE * self.vdd

    def inverse_square(self, band, v):
        b = np.asarray(band, dtype=float)
        terms = q_terms(v, self.centre, self.width, len(self.q))
        q = sum(c * term for c, term in zip(self.q, terms))
        return self.p[0] + self.p[1] * b + self.p[2] * b * b + q

    def frequency(self, band, v):
        return 1.0 / np.sqrt(self.inverse_square(band, v))

    def kvco(self, band, v):
        s = shape(v, self.centre, self.width)
        slope = sum((k + 1) * c * s ** k for k, c in enumerate(self.q))
        slope = slope * (1 - s * s) / self.width
        return -0.5 * self.frequency(band, v) ** 3 * slope

    def lock_voltage(self, band, f):
        """Tuning voltage at which the band gives f, or None outside 0 to vdd."""
        low, high = 0.0, self.vdd
        if not self.frequency(band, low) <= f <= self.frequency(band, high):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < f:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def search(self, target_hz):
        band = 0
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            if self.frequency(trial, self.v_ref) < target_hz:
                band = trial
        return band

    def worst_error(self, points=None):
        """Largest relative frequency error of the table against measured points."""
        points = self.points if points is None else points
        return max(abs(self.frequency(point.band, point.voltage) / point.frequency - 1)
                   for point in points)

    def verilog_parameters(self):
        names = {"p0": self.p[0], "p1": self.p[1], "p2": self.p[2], "v0": V_CENTRE,
                 "vc": self.centre, "vw": self.width}
        names.update({f"q{k + 1}": value for k, value in enumerate(self.q)})
        return names


def search_path(frequency_at_ref, target_hz):
    """Bands the logic's binary search visits, given f(band) at vref."""
    band, visited = 0, []
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        visited.append(trial)
        if frequency_at_ref(trial) < target_hz:
            band = trial
    return band, visited


def best_shape(values, base, voltages, degree):
    """Least squares of 1/f^2 on the base columns and q(v) for each centre and width on a grid,
    then on a finer one around the best: (worst relative error, centre, width, solution)."""
    def solve(centre, width):
        rows = np.column_stack([*base, *q_terms(voltages, centre, width, degree)])
        scale = np.max(np.abs(rows), axis=0)
        if np.any(scale == 0):
            return None, np.inf
        solution, _, rank, _ = np.linalg.lstsq(rows / scale, values, rcond=None)
        if rank < rows.shape[1]:
            return None, np.inf
        solution = solution / scale
        return solution, np.max(np.abs(np.sqrt(values / (rows @ solution)) - 1))

    best = (np.inf, None, None, None)
    for centres, widths in ((CENTRES, WIDTHS), (None, None)):
        if centres is None:
            _, centre, width, _ = best
            if centre is None:
                break
            centres = centre + np.linspace(-0.02, 0.02, 21)
            widths = width + np.linspace(-0.01, 0.01, 21)
        for centre in centres:
            for width in widths:
                if width <= 0:
                    continue
                solution, error = solve(centre, width)
                if error < best[0]:
                    best = (error, centre, width, solution)
    return best


def rail_to_rail(points, vdd, band, degree):
    on_band = sorted((p for p in points if p.band == band), key=lambda p: p.voltage)
    if len({round(p.voltage, 6) for p in on_band}) < degree + 4:
        return None
    if on_band[0].voltage > 0.05 * vdd or on_band[-1].voltage < 0.95 * vdd:
        return None
    return on_band


def band_curve(table, band, degree=DEGREE):
    """The band's own curve, 1/f^2 = c + q(v), fitted to its points alone, or None when the band
    was not measured from rail to rail. The band terms cannot follow every step of the
    binary-weighted bank, and the band's point at vref is shared with them, so the table's q(v)
    can bend near vref to make up for a neighbour that sits off the quadratic."""
    on_band = rail_to_rail(table.points, table.vdd, band, degree)
    if on_band is None:
        return None
    values = np.array([1.0 / point.frequency ** 2 for point in on_band])
    voltages = np.array([point.voltage for point in on_band])
    error, centre, width, solution = best_shape(values, [np.ones_like(voltages)], voltages,
                                                degree)
    if solution is None:
        raise MeasurementError(f"band {band}: its runs leave its own curve underdetermined")
    curve = BandTable(table.vdd, np.array([solution[0], 0.0, 0.0]), solution[1:],
                      float(centre), float(width), on_band, band,
                      load_capacitance=table.load_capacitance)
    grid = np.linspace(0.0, table.vdd, 241)
    if np.any(np.diff(curve.frequency(band, grid)) <= 0):
        raise MeasurementError(f"band {band}: its own curve is not monotonic from 0 to "
                               f"{table.vdd} V")
    return curve


def fit_table(points, vdd, lock_band, degree=DEGREE):
    """Least-squares fit of 1/f^2 over bands at vref and over voltage on the lock band."""
    if not points:
        raise MeasurementError("band table: no measured points")
    for point in points:
        if not (np.isfinite(point.frequency) and point.frequency > 0):
            raise MeasurementError(f"band table: band {point.band} at {point.voltage:.3f} V "
                                   f"has no frequency ({point.frequency})")
    v_ref = V_REF_SHARE * vdd
    at_ref = sorted((p for p in points if abs(p.voltage - v_ref) < 1e-6), key=lambda p: p.band)
    on_band = sorted((p for p in points if p.band == lock_band), key=lambda p: p.voltage)
    bands = {p.band for p in at_ref}
    if len(bands) < 3 or not {0, BANDS - 1} <= bands:
        raise MeasurementError(f"band table: bands {sorted(bands)} at vref, at least three "
                               f"with both ends needed")
    if len({round(p.voltage, 6) for p in on_band}) < degree + 4:
        raise MeasurementError(f"band table: {len(on_band)} voltages on band {lock_band}, "
                               f"at least {degree + 4} needed")
    if on_band[0].voltage > 0.05 * vdd or on_band[-1].voltage < 0.95 * vdd:
        raise MeasurementError(f"band table: band {lock_band} measured from "
                               f"{on_band[0].voltage:.3f} to {on_band[-1].voltage:.3f} V, "
                               f"not rail to rail")

    # the tank tunes upwards with both the band code and the voltage
    for name, series in (("bands at vref", at_ref), (f"band {lock_band}", on_band)):
        frequencies = np.array([p.frequency for p in series])
        if np.any(np.diff(frequencies) <= 0):
            raise MeasurementError(f"band table: {name} do not tune upwards: "
                                   f"{np.round(frequencies / 1e9, 4).tolist()} GHz")

    values = np.array([1.0 / point.frequency ** 2 for point in points])
    bands = np.array([float(point.band) for point in points])
    voltages = np.array([point.voltage for point in points])
    base = [np.ones_like(bands), bands, bands ** 2]
    error, centre, width, solution = best_shape(values, base, voltages, degree)
    if solution is None:
        raise MeasurementError("band table: the runs leave the fit underdetermined")
    table = BandTable(vdd, solution[:3], solution[3:], float(centre), float(width), list(points),
                      lock_band)

    grid = np.linspace(0.0, vdd, 241)
    for band in range(BANDS):
        curve = table.frequency(band, grid)
        if not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
            raise MeasurementError(f"band table: the fitted curve of band {band} is not "
                                   f"monotonic from 0 to {vdd} V")
    across = table.frequency(np.arange(BANDS), v_ref)
    if np.any(np.diff(across) <= 0):
        raise MeasurementError("band table: the fitted bands do not rise with the code at vref")
    return table


# scaling the light deck to the whole one

def light_scale(whole, light_points):
    """Whole-deck frequency over the light deck's at the whole-deck run's band and voltage."""
    if whole is None:
        raise MeasurementError("band table: the whole-deck run that scales the light deck is "
                               "missing")
    same = [point for point in light_points
            if point.band == whole.band and abs(point.voltage - whole.voltage) < 1e-6]
    if not same:
        raise MeasurementError(f"band table: no light-deck point at band {whole.band} and "
                               f"{whole.voltage:.3f} V to scale by")
    for point in (whole, same[0]):
        if not (np.isfinite(point.frequency) and point.frequency > 0):
            raise MeasurementError(f"band table: band {point.band} at {point.voltage:.3f} V "
                                   f"has no frequency ({point.frequency})")
    return whole.frequency / same[0].frequency


def scaled_table(light_points, whole, vdd, lock_band):
    """Band table on light-deck points, each scaled by one whole-deck run."""
    scale = light_scale(whole, light_points)
    points = [Point(point.band, point.voltage, point.frequency * scale) for point in light_points]
    table = fit_table(points, vdd, lock_band)
    table.light_scale = scale
    table.scale_point = whole
    return table


# runs on transistors

def run_corner(corner, tag):
    folder = corner.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


def oscillator_run(corner, band, vtune, tag, t_stop=FIT_TIME, saves=("v(tp)", "v(tn)"),
                   light=False):
    source = vtune if isinstance(vtune, str) else f"{vtune:.5f}"
    body = (oscdeck.light_body if light else oscdeck.whole_body)(corner, band, source)
    place = run_corner(corner, tag)
    return simulate(place, tag, body, t_stop, FIT_STEP, list(saves))


def cycle_edges(wave, t_from):
    t = wave["time"]
    differential = wave["v(tp)"] - wave["v(tn)"]
    late = t > t_from
    swing = float(np.ptp(differential[late]))
    if swing < 0.2:
        raise MeasurementError(f"no oscillation ({swing:.3f} V differential)")
    return measure.crossings(t[late], differential[late], 0.0, "rise", required=6)


def measure_frequency(corner, band, v, tag, light=False):
    wave = oscillator_run(corner, band, v, tag, light=light)
    try:
        edges = cycle_edges(wave, FIT_FROM)
    except MeasurementError as error:
        deck = "light deck" if light else "whole deck"
        raise MeasurementError(f"band {band} at {v:.3f} V on the {deck}: {error}") from None
    return Point(band, float(v), (edges.size - 1) / (edges[-1] - edges[0]))


def cycle_mean(t, value, edges):
    """Mean of value over the whole oscillator cycles between the first and last edge."""
    inside = (t > edges[0]) & (t < edges[-1])
    grid = np.concatenate([[edges[0]], t[inside], [edges[-1]]])
    return integral(np.interp(grid, t, value), grid) / (edges[-1] - edges[0])


def measure_load(corner, band, v, light=True):
    """Varactor's load on vctrl: current against a slow ramp, after the gate bias settles."""
    v_end = v + LOAD_STEP_V
    ramp = f"pwl(0 {v:.5f} {LOAD_RAMP:.4e} {v:.5f} {LOAD_TIME:.4e} {v_end:.5f})"
    tag = f"load_band{band}" + ("" if light else "_whole")
    wave = oscillator_run(corner, band, ramp, tag, LOAD_TIME, ("v(tp)", "v(tn)", "i(vtune)"),
                          light=light)
    t = wave["time"]
    current = -wave["i(vtune)"]
    edges = cycle_edges(wave, FIT_FROM)
    before = edges[edges < LOAD_RAMP]
    during = edges[edges > LOAD_FROM]
    if before.size < 6 or during.size < 6:
        raise MeasurementError("load run: too few oscillator cycles before or during the ramp")
    slope = LOAD_STEP_V / (LOAD_TIME - LOAD_RAMP)
    capacitance = (cycle_mean(t, current, during) - cycle_mean(t, current, before)) / slope
    if not 0.05e-12 < capacitance < 5e-12:
        raise MeasurementError(f"load run: varactor load of {capacitance * 1e12:.3f} pF "
                               f"is not a capacitance the tank can hold")
    return capacitance


def load_voltage(vdd):
    rail = np.linspace(0.0, vdd, RAIL_POINTS)
    return float(rail[np.argmin(np.abs(rail - LOAD_VOLTAGE))])


def held_out_band(lock_band, used):
    for distance in range(1, BANDS):
        for band in (lock_band + distance, lock_band - distance):
            if 0 <= band < BANDS and band not in used:
                return band
    return None


def band_table(corner, target_hz, workers=spice.PARALLEL_RUNS, load=True, held_out=True):
    """Band table from light-deck runs at the corner, scaled by one whole-deck run of the lock
    band at vref. Without load the varactor's load on vctrl is not measured, and without
    held_out no band is kept back (on the whole deck) to check the table."""
    v_ref = V_REF_SHARE * corner.vdd
    measured = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {}

        def start(band, v, light=True):
            key = (band, round(v, 6), light)
            tag = f"band{band}_{v * 1000:.0f}mv" + ("" if light else "_whole")
            if key not in pending and key not in measured:
                pending[key] = pool.submit(spice.carrying_rank(
                    lambda: measure_frequency(corner, band, v, tag, light)))
            return key

        def result(key):
            if key not in measured:
                measured[key] = pending.pop(key).result()
            return measured[key]

        def at_ref(band, scale=1.0):
            return result(start(band, v_ref)).frequency * scale

        def lock_band_runs(band, visited):
            # the whole-deck runs are the longest, so they go first
            keys = [start(band, v_ref, light=False)]
            used = set(visited) | {0, BANDS - 1}
            spare = held_out_band(band, used) if held_out else None
            if spare is not None:
                keys.append(start(spare, v_ref, light=False))
            load_run = pool.submit(spice.carrying_rank(
                lambda: measure_load(corner, band, load_voltage(corner.vdd)))) if load else None
            keys += [start(band, v) for v in np.linspace(0.0, corner.vdd, RAIL_POINTS)]
            return keys, spare, load_run

        # the binary search runs one band at a time, so the table's ends run beside it
        start(SEARCH_START, v_ref)
        table_ends = [start(0, v_ref), start(BANDS - 1, v_ref)]
        lock_band, visited = search_path(at_ref, target_hz)
        keys, spare, load_run = lock_band_runs(lock_band, visited)

        # The search is decided again on the scaled frequencies, since a target that lies
        # within the scale of a band's frequency at vref takes the other branch there.
        for _ in range(2):
            scale = light_scale(result(keys[0]), [result(start(lock_band, v_ref))])
            again, path = search_path(lambda band: at_ref(band, scale), target_hz)
            if again == lock_band:
                break
            lock_band, visited = again, path
            keys, spare, load_run = lock_band_runs(lock_band, visited)
        else:
            raise MeasurementError(f"band table: the search on the scaled light deck does not "
                                   f"settle, last on band {lock_band}")
        for key in keys + table_ends:
            result(key)
        load_capacitance = load_run.result() if load else float("nan")

    # rail runs of a band that the scaled search left are not the table's
    light_points = [point for (band, voltage, light), point in measured.items()
                    if light and (band == lock_band or voltage == round(v_ref, 6))]
    table = scaled_table(light_points, measured[keys[0]], corner.vdd, lock_band)
    table.search_path = visited
    table.load_capacitance = load_capacitance
    table.held_out = measured.get((spare, round(v_ref, 6), False))
    return table


def report(table, target_hz):
    print(f"table_lock_band = {table.lock_band}")
    print(f"table_search_band = {table.search(target_hz)}")
    print(f"table_fit_error_ppm = {table.worst_error() * 1e6:.1f}")
    print(f"table_light_scale_ppm = {(table.light_scale - 1) * 1e6:.1f}")
    if table.held_out is not None:
        print(f"table_held_out_band = {table.held_out.band}")
        print(f"table_held_out_error_ppm = {table.worst_error([table.held_out]) * 1e6:.1f}")
    if np.isfinite(table.load_capacitance):
        print(f"table_load_pf = {table.load_capacitance * 1e12:.3f}")
    v_lock = table.lock_voltage(table.lock_band, target_hz)
    if v_lock is not None:
        print(f"table_lock_voltage_v = {v_lock:.4f}")
        print(f"table_kvco_mhz_per_v = {table.kvco(table.lock_band, v_lock) / 1e6:.2f}")
    for point in sorted(table.points, key=lambda p: (p.band, p.voltage)):
        print(f"# band {point.band:2d} at {point.voltage:.3f} V: {point.frequency / 1e9:.5f} GHz"
              f" measured, {table.frequency(point.band, point.voltage) / 1e9:.5f} GHz fitted")


def main(arguments):
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    target_hz = F_REF * float(arguments[0]) if arguments else F_TARGET
    report(band_table(corner, target_hz), target_hz)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"band table failed: {error}", file=sys.stderr)
        sys.exit(1)
