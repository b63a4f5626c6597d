import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bendiv import measure, spice
from bendiv.blockfit import oscillator_body
from bendiv.decks import Corner, bits, control_sources, kit_cells, simulate
from bendiv.measure import MeasurementError

F_REF = 125e6
T_REF = 1.0 / F_REF
F_LOW = 10e3
F_HIGH = 62.5e6
GRID = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 241)
BOLTZMANN = 1.380649e-23
PARALLEL_RUNS = 2

SOURCES = ("oscillator", "pump", "bias", "resistor", "modulator", "edges")

KICKS = 20
KICK_SPACING_CYCLES = 6                   # the tank's amplitude transient is gone after about 4
KICK_READ_CYCLES = 2                      # crossings read just before the next kick
KICK_CHARGE = 10e-15                      # under 1 % of the tank's peak charge
KICK_RISE = 1e-12
KICK_FLAT = 3e-12
SETTLE_TIME = 30e-9                       # the varactor's gate bias settles in about 30 ns
ISF_STEP = 3e-12                          # 2 ps moved the oscillator share by 5 % at typ
ISF_HARMONICS = 4
HOLD_INSTANTS = 16

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class LoopPoint:
    band: int
    v_lock: float            # V
    kvco: float              # Hz/V at v_lock
    icp: float               # A, fitted pump current at the chosen icp_code
    icp_code: int
    ioff: float              # A, offset down current
    offset_gate: float       # s, its gate time
    resistance: float        # ohm, loop filter R
    c1: float                # F
    c2: float                # F, varactor load on vctrl included
    division: float          # N.f, 26.6 at fraction 0.6
    f_out: float             # Hz, oscillator frequency in lock


@dataclass
class Source:
    psd: np.ndarray          # one-sided output phase noise, rad^2/Hz on Budget.frequency
    jitter: float            # s rms from F_LOW to F_HIGH


@dataclass
class Budget:
    corner: str
    point: LoopPoint
    frequency: np.ndarray
    sources: dict
    total: Source = None
    details: dict = field(default_factory=dict)


# loop transfer functions

def filter_impedance(frequency, point):
    s = 2j * np.pi * frequency
    return 1 / (s * point.c2 + 1 / (point.resistance + 1 / (s * point.c1)))


def open_loop(frequency, point):
    """G = Icp Kvco Z / (N s), Icp in A and Kvco in Hz/V."""
    s = 2j * np.pi * frequency
    return point.icp * point.kvco * filter_impedance(frequency, point) / (point.division * s)


def closed_loop(frequency, point):
    gain = open_loop(frequency, point)
    return gain / (1 + gain)


def error_transfer(frequency, point):
    return 1 / (1 + open_loop(frequency, point))


def tuning_transfer(frequency, point):
    """Output phase per volt on vctrl inside the closed loop, rad/V."""
    s = 2j * np.pi * frequency
    return 2 * np.pi * point.kvco / s * error_transfer(frequency, point)


def resistor_divider(frequency, point):
    """vctrl per volt of noise in series with R, with the pump as an open circuit."""
    s = 2j * np.pi * frequency
    return (1 / (s * point.c2)) / (point.resistance + 1 / (s * point.c1) + 1 / (s * point.c2))


# output phase noise of each source

def modulator_psd(frequency):
    """MASH 1-1-1 quantisation as phase at the divider in oscillator radians, one-sided.

    The textbook (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 is the two-sided density of the
    divider's phase counted in oscillator radians, so the one-sided density is twice that."""
    shaping = (2 * np.sin(np.pi * frequency / F_REF)) ** 4
    return 2 * (2 * np.pi) ** 2 / (12 * F_REF) * shaping


def modulator_output(frequency, point):
    # oscillator radians already carry the factor N, so only the low-pass remains
    return modulator_psd(frequency) * np.abs(closed_loop(frequency, point)) ** 2


def oscillator_output(frequency, open_psd, point):
    return open_psd * np.abs(error_transfer(frequency, point)) ** 2


def pump_output(frequency, current_psd, point):
    impedance = filter_impedance(frequency, point)
    return current_psd * np.abs(impedance * tuning_transfer(frequency, point)) ** 2


def resistor_output(frequency, point, temperature_k):
    voltage_psd = 4 * BOLTZMANN * temperature_k * point.resistance
    return voltage_psd * np.abs(resistor_divider(frequency, point)
                                * tuning_transfer(frequency, point)) ** 2


def edge_output(frequency, jitter, point):
    """Output phase noise of white edge jitter (s rms) at the detector, once a reference cycle."""
    time_psd = 2 * jitter ** 2 / F_REF
    reference_psd = (2 * np.pi * F_REF) ** 2 * time_psd
    return reference_psd * point.division ** 2 * np.abs(closed_loop(frequency, point)) ** 2


def jitter_s(frequency, psd, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    psd = np.asarray(psd, dtype=float)
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise MeasurementError("phase noise must be positive and finite to be integrated")
    # integrated_jitter_s takes L(f) in dBc/Hz, half the one-sided density
    level = 10 * np.log10(psd / 2)
    return measure.integrated_jitter_s(frequency, level, f_low, f_high, f_carrier)


def gated_psd(frequency, psd, duty, f_ref=F_REF):
    """Mean density of a noise current passed for a share `duty` of each reference cycle.

    Slow noise passes with the gate's mean squared (duty^2). The rest of duty x S, which a white
    source would give, is folded down from the harmonics of f_ref, so it is taken at the density
    between f_ref and f_ref / duty."""
    if not 0 < duty <= 1:
        raise MeasurementError(f"duty {duty} lies outside (0, 1]")
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    band = (frequency >= f_ref) & (frequency <= f_ref / duty)
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"the noise sweep holds no points from {f_ref:.3g} to "
                               f"{f_ref / duty:.3g} Hz")
    folded = float(np.mean(psd[band]))
    return duty ** 2 * psd + (duty - duty ** 2) * folded


def interpolate_psd(frequency, psd, grid):
    """Log-log interpolation of a swept density onto the grid, which it must cover."""
    frequency = np.asarray(frequency, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does "
                               f"not cover {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    psd = np.asarray(psd, dtype=float)
    if np.any(psd <= 0):
        raise MeasurementError("noise sweep holds a zero or negative density")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))


# impulse sensitivity from charge kicks

def kick_times(period, start=SETTLE_TIME, count=KICKS):
    """Kicks spaced a whole number of cycles plus 1/count, so their phases step through a cycle."""
    spacing = (KICK_SPACING_CYCLES + 1.0 / count) * period
    return start + spacing * np.arange(count)


def kick_source(times, charge=KICK_CHARGE):
    amplitude = charge / (KICK_FLAT + KICK_RISE)
    points = ["0 0"]
    for t in times:
        for instant, level in ((t, 0.0), (t + KICK_RISE, amplitude),
                               (t + KICK_RISE + KICK_FLAT, amplitude),
                               (t + 2 * KICK_RISE + KICK_FLAT, 0.0)):
            points.append(f"{instant:.6e} {level:.6e}")
    # current leaves tn and enters tp
    return "ikick tn tp pwl(" + " ".join(points) + ")"


def kick_centre(times):
    return np.asarray(times) + KICK_RISE + KICK_FLAT / 2


def impulse_sensitivity(reference_edges, kicked_edges, centres, charge,
                        read_cycles=KICK_READ_CYCLES):
    """Phase shift per coulomb of each kick against the phase of the cycle it hit.

    Edges are rising zero crossings of v(tp) - v(tn), which define phase 0. The offset of the
    kicked run is read over the last read_cycles crossings before the next kick, so the
    amplitude transient has died and its share of the phase is included."""
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if reference.size < 10 or kicked.size < 10:
        raise MeasurementError("too few oscillator edges to read the kicks")
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1:
        raise MeasurementError(f"the kicked run has {kicked.size} edges and the reference "
                               f"{reference.size}: a kick added or removed a cycle")
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    offset = kicked - reference
    if np.max(np.abs(offset)) > 0.25 * period:
        raise MeasurementError("the kicked run drifted by more than a quarter period")

    spacing = float(np.median(np.diff(centres)))
    bounds = np.concatenate([[centres[0] - spacing], centres, [centres[-1] + spacing]])
    readings = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        window = np.flatnonzero((reference > start) & (reference < end))[-read_cycles:]
        if window.size < read_cycles or reference[window[0]] < start + 2 * period:
            raise MeasurementError(f"no settled edges between {start:.4e} and {end:.4e} s")
        readings.append(float(np.mean(offset[window])))
    # an earlier crossing is a phase advance
    shifts = -2 * np.pi * np.diff(readings) / period

    previous = np.searchsorted(reference, centres) - 1
    if np.any(previous < 0):
        raise MeasurementError("a kick comes before the first oscillator edge")
    phase = 2 * np.pi * (centres - reference[previous]) / period
    order = np.argsort(phase)
    return phase[order], shifts[order] / charge


def fourier_fit(phase, values, harmonics=ISF_HARMONICS):
    if phase.size < 2 * harmonics + 3:
        raise MeasurementError(f"{phase.size} kicks cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for order in range(1, (coefficients.size - 1) // 2 + 1):
        value += (coefficients[2 * order - 1] * np.cos(order * phase)
                  + coefficients[2 * order] * np.sin(order * phase))
    return value


def oscillator_open_psd(frequency, sensitivity, tank_psd, white_psd):
    """Hajimiri's cyclostationary form with the sensitivity h = Gamma / q_max in rad/C.

    tank_psd[j] is the differential noise current density into the tank at instant j of the
    cycle, on the frequency grid, and white_psd[j] the same near the carrier. Near the carrier
    and its harmonics every instant adds its own h^2 S. Slow noise is one source whose size
    follows the cycle, so it adds with the mean of h sqrt(S) and replaces that term of the white
    part."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.mean(sensitivity ** 2 * white_psd)
    white_dc = np.mean(sensitivity * np.sqrt(white_psd)) ** 2
    slow = np.mean(sensitivity[:, None] * np.sqrt(tank_psd), axis=0) ** 2
    return (white - white_dc + slow) / (2 * np.pi * frequency) ** 2


# edge jitter at a switching point

def edge_jitter_s(frequency, voltage_psd, slope, swing):
    """Edge jitter from the output noise at the switching point and the edge's slope in V/s.

    The output spends about swing / slope in its transition. Its noise is read at the frequency
    of that time constant and integrated over a bandwidth of half the inverse time."""
    slope = abs(float(slope))
    if not slope > 0 or not math.isfinite(slope):
        raise MeasurementError(f"an edge slope of {slope} V/s")
    transition = swing / slope
    level = interpolate_psd(frequency, voltage_psd, np.array([1 / (2 * np.pi * transition)]))[0]
    return math.sqrt(level / (2 * transition)) / slope


# reading ngspice output

def read_spectrum(path):
    """Frequency and density (V^2/Hz) from a wrdata file of onoise_spectrum."""
    data = measure.read_wrdata(path, ["onoise_spectrum"])
    frequency, density = data["time"], data["onoise_spectrum"]
    if frequency.size < 10 or np.any(density <= 0):
        raise MeasurementError(f"{path}: not a noise spectrum ({frequency.size} points)")
    return frequency, density ** 2


def read_noise_raw(path):
    """Frequency and every density vector (V/sqrt(Hz)) of an ASCII raw file from a noise run."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasurementError(f"{path}: cannot be read ({exc.strerror})") from None
    if "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise MeasurementError(f"{path}: not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    counts = dict(re.findall(r"^No\. (Variables|Points): (\d+)$", head, re.MULTILINE))
    if set(counts) != {"Variables", "Points"}:
        raise MeasurementError(f"{path}: no variable or point count")
    variables, points = int(counts["Variables"]), int(counts["Points"])
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    if len(names) != variables or names[0] != "frequency":
        raise MeasurementError(f"{path}: {len(names)} variables listed, {variables} announced")
    tokens = values.split()
    if len(tokens) != points * (variables + 1):
        raise MeasurementError(f"{path}: {len(tokens)} values for {points} points of "
                               f"{variables} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    return columns.pop("frequency"), columns


def device_totals(columns):
    """Output noise of each device, leaving out the vectors that split a device by mechanism."""
    names = {name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parts = [index for index, char in enumerate(name) if char == "_"]
        if not any(name[:index] in names for index in parts):
            totals[name[len("onoise_"):]] = columns[name]
    return totals


def grouped_psd(columns, prefixes):
    """Density (V^2/Hz) of each group of devices, the groups named by instance prefix, and the
    check that the groups add up to ngspice's own total."""
    totals = device_totals(columns)
    groups = {group: 0.0 for group in prefixes}
    for device, density in totals.items():
        path = device.split(".", 1)[1] if "." in device else device
        for group, prefix in prefixes.items():
            if path.startswith(prefix):
                groups[group] = groups[group] + density ** 2
                break
        else:
            raise MeasurementError(f"noise of device {device} belongs to no group")
    whole = columns.get("onoise_spectrum")
    if whole is None:
        raise MeasurementError("the noise run wrote no onoise_spectrum")
    summed = sum(groups.values())
    if np.max(np.abs(summed / whole ** 2 - 1)) > 1e-3:
        raise MeasurementError("the devices' noise does not add up to the total")
    for group, density in groups.items():
        if np.isscalar(density):
            raise MeasurementError(f"no device of group {group} in the noise run")
    return groups


# decks

def run_deck(corner, name, body, control, expect=()):
    lines = [f"bendiv noise budget, {name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             kit_cells(corner, body),
             "vdd vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             body,
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *control,
             ".endc",
             ".end"]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return spice.run(deck.name, corner.folder, log_name=f"{name}.log", expect=expect)


def noise_control(output, source, file_name, sweep="dec 10 1e3 1e10", summary=False):
    # every analysis starts from an empty list of plots, so its spectrum is always in noise1
    lines = [f"noise {output} {source} {sweep}{' 1' if summary else ''}", "setplot noise1"]
    if summary:
        lines += ["set filetype=ascii", f"write {file_name}"]
    else:
        lines.append(f"wrdata {file_name} onoise_spectrum")
    return lines + ["destroy all"]


def in_parallel(jobs):
    return spice.in_parallel(jobs, PARALLEL_RUNS)


def corner_temperature_k(name):
    match = re.search(r"_(m?)(\d+)C$", name)
    if match is None:
        raise MeasurementError(f"corner {name} names no temperature")
    celsius = float(match.group(2)) * (-1 if match.group(1) else 1)
    return celsius + 273.15


def differential_edges(wave, required=20):
    swing = wave["v(tp)"] - wave["v(tn)"]
    return measure.crossings(wave["time"], swing, 0.0, "rise", required=required)


def edge_slopes(t, v, level, edge="rise"):
    """dV/dt at each crossing, from the two samples around it."""
    times = measure.crossings(t, v, level, edge, required=1)
    index = np.clip(np.searchsorted(t, times), 1, t.size - 1)
    return (v[index] - v[index - 1]) / (t[index] - t[index - 1])


# oscillator

def oscillator_runs(corner, point):
    period = 1 / point.f_out
    times = kick_times(period)
    spacing = times[1] - times[0]
    stop = times[-1] + spacing + 2 * period
    body = oscillator_body(corner, point.band, point.v_lock)
    reference, kicked = in_parallel([
        lambda: simulate(corner, "isf_reference", body, stop, ISF_STEP,
                         ["v(tp)", "v(tn)", "v(pp)", "v(pn)", "v(pclk)"]),
        lambda: simulate(corner, "isf_kicked", body + "\n" + kick_source(times), stop, ISF_STEP,
                         ["v(tp)", "v(tn)"])])
    return reference, kicked, times


def tank_voltages(reference, first_kick, instants=HOLD_INSTANTS, cycles=4):
    """v(tp) and v(tn) at evenly spaced phases, averaged over the cycles before the first kick."""
    edges = differential_edges(reference)
    edges = edges[edges < first_kick]
    if edges.size < cycles + 1:
        raise MeasurementError("too few settled cycles before the first kick")
    edges = edges[-(cycles + 1):]
    phase = 2 * np.pi * np.arange(instants) / instants
    samples = {"v(tp)": [], "v(tn)": []}
    for start, end in zip(edges[:-1], edges[1:]):
        moments = start + phase / (2 * np.pi) * (end - start)
        for node in samples:
            samples[node].append(np.interp(moments, reference["time"], reference[node]))
    return phase, np.mean(samples["v(tp)"], axis=0), np.mean(samples["v(tn)"], axis=0)


def tank_noise(corner, point, tp, tn):
    """Differential noise current into the tank with its nodes held at each pair of voltages,
    and that of the coil alone, which is left out of the held deck."""
    sources = "\n".join(f"v{name} {name} 0 {corner.vdd * bit:.4f}"
                        for name, bit in zip(("band3", "band2", "band1", "band0"),
                                             bits(point.band, 4)))
    body = "\n".join([
        sources,
        f"vtune vctrl 0 {point.v_lock:.5f}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias",
        "xvco vdd 0 tp tn vctrl band3 band2 band1 band0 nb_vco vco",
        "xbufd vdd 0 tp tn divp divn nb_cml vcobuf",
        "xbufq vdd 0 tp tn qp qn nb_cml vcobuf",
        f"vhp tp 0 dc {tp[0]:.5f} ac 1",
        f"vhn tn 0 dc {tn[0]:.5f}",
        "htank tanknoise 0 poly(2) vhp vhn 0 0.5 -0.5",
        "xcoil coilp coiln 0 coil",
        "vcp coilp 0 dc 0 ac 1",
        "vcn coiln 0 dc 0",
        "hcoil coilnoise 0 poly(2) vcp vcn 0 0.5 -0.5",
    ])
    control = noise_control("v(coilnoise)", "vcp", "tank_coil.txt")
    for index, (high, low) in enumerate(zip(tp, tn)):
        control += [f"alter vhp dc = {high:.5f}", f"alter vhn dc = {low:.5f}"]
        control += noise_control("v(tanknoise)", "vhp", f"tank_{index:02d}.txt")
    run_deck(corner, "tank_noise", body, control)
    coil = read_spectrum(corner.folder / "tank_coil.txt")
    held = [read_spectrum(corner.folder / f"tank_{index:02d}.txt") for index in range(tp.size)]
    return coil, held


def oscillator_source(corner, point, reference, kicked, times):
    phase, sensitivity = impulse_sensitivity(differential_edges(reference),
                                             differential_edges(kicked),
                                             kick_centre(times), KICK_CHARGE)
    coefficients = fourier_fit(phase, sensitivity)
    instants, tp, tn = tank_voltages(reference, times[0])
    (coil_frequency, coil_psd), held = tank_noise(corner, point, tp, tn)

    carrier = np.array([point.f_out])
    coil_white = interpolate_psd(coil_frequency, coil_psd, carrier)[0]
    tank_psd = np.array([interpolate_psd(frequency, psd, GRID) + coil_white
                         for frequency, psd in held])
    white_psd = np.array([interpolate_psd(frequency, psd, carrier)[0] + coil_white
                          for frequency, psd in held])
    at_instants = fourier_value(coefficients, instants)
    open_psd = oscillator_open_psd(GRID, at_instants, tank_psd, white_psd)
    details = {
        "isf_rms_rad_per_fc": float(np.sqrt(np.mean(fourier_value(
            coefficients, np.linspace(0, 2 * np.pi, 256, endpoint=False)) ** 2)) * 1e-15),
        "isf_dc_rad_per_fc": float(coefficients[0] * 1e-15),
        "isf_fit_residual_rad_per_fc": float(np.std(
            sensitivity - fourier_value(coefficients, phase)) * 1e-15),
        "open_loop_1mhz_dbc": float(10 * np.log10(np.interp(1e6, GRID, open_psd) / 2)),
        "coil_share_pct": float(100 * np.mean(at_instants ** 2 * coil_white)
                                / np.mean(at_instants ** 2 * white_psd)),
    }
    return open_psd, details


# pump and bias

def pump_noise(corner, point):
    """Pump output current noise with the up source and a sink switched into vctrl, which is held
    at the lock voltage. The down sinks are copies of the offset sinks, so this is the state of
    the offset gate's time in lock, when the offset current cancels the up pulse's charge."""
    body = "\n".join([
        control_sources(corner.vdd, point.band, point.icp_code),
        "xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "vref ref 0 0",
        "xcp vdd 0 up upb dn dnb ref vctrl hold hold_hi icp3 icp2 icp1 icp0 pb_cp nb_cp "
        "chargepump",
        f"vlock vctrl 0 dc {point.v_lock:.5f} ac 1",
        "hsense sense 0 vlock 1",
    ])
    control = noise_control("v(sense)", "vlock", "pump_noise.raw", summary=True)
    run_deck(corner, "pump_noise", body, control)
    frequency, columns = read_noise_raw(corner.folder / "pump_noise.raw")
    groups = grouped_psd(columns, {"bias": "xbias.", "pump": "xcp."})
    return frequency, groups


# edges

REFERENCE_EDGE_AT = 1.0e-9
EDGE_RUN = 4.0e-9


def detector_load(suffix, reference_node, v_lock):
    return [f"vfdiv{suffix} fdiv{suffix} 0 0",
            f"xpfd{suffix} vdd 0 {reference_node} fdiv{suffix} up{suffix} upb{suffix} "
            f"dn{suffix} dnb{suffix} pfd",
            f"xcp{suffix} vdd 0 up{suffix} upb{suffix} dn{suffix} dnb{suffix} {reference_node} "
            f"vctrl{suffix} hold hold_hi icp3 icp2 icp1 icp0 pb_cp nb_cp chargepump",
            f"vlock{suffix} vctrl{suffix} 0 {v_lock:.5f}"]


def reference_edge(corner, point):
    """Slope of the reference buffer's rising edge from the bench's driver, and the width of the
    pump's offset gate that it starts."""
    edge = REFERENCE_EDGE_AT
    body = "\n".join([
        control_sources(corner.vdd, point.band, point.icp_code),
        "xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias",
        f"vrefsrc refsrc 0 pwl(0 0 {edge - 15e-12:.4e} 0 {edge + 15e-12:.4e} {corner.vdd:.4f})",
        "rrefsrc refsrc refin 50",
        "xrefdrv1 refmid refin vbench 0 sg13g2_inv_2",
        "xrefdrv2 ref refmid vbench 0 sg13g2_inv_4",
        "xbref ref_b ref vdd 0 sg13g2_buf_4",
        *detector_load("t", "ref_b", point.v_lock),
    ])
    control = ["option method=trap",
               f"tran 0.5p {EDGE_RUN:.3e} 0 2p",
               "wrdata edges_tran.txt v(ref_b) v(xcpt.gate)"]
    run_deck(corner, "edges_tran", body, control)
    half = corner.vdd / 2
    transient = measure.read_wrdata(corner.folder / "edges_tran.txt",
                                    ["v(ref_b)", "v(xcpt.gate)"], t_stop=EDGE_RUN * (1 - 1e-6))
    t = transient["time"]
    slope = edge_slopes(t, transient["v(ref_b)"], half)
    if slope.size != 1:
        raise MeasurementError(f"the reference buffer made {slope.size} rising edges, not 1")
    gate_rise = measure.crossings(t, transient["v(xcpt.gate)"], half, "rise", required=1)
    gate_fall = measure.crossings(t, transient["v(xcpt.gate)"], half, "fall", required=1)
    if gate_rise.size != 1 or gate_fall.size != 1 or gate_fall[0] < gate_rise[0]:
        raise MeasurementError("the pump's offset gate did not make one pulse")
    return float(slope[0]), float(gate_fall[0] - gate_rise[0])


def switching_noise(corner, point, common_mode):
    """Output noise of the reference buffer and of cml2cmos, each held at its switching point."""
    body = "\n".join([
        control_sources(corner.vdd, point.band, point.icp_code),
        "xbias vdd 0 en nb_cml pb_cp nb_cp nb_vco bias",
        "vhalf half 0 dc {vdd/2} ac 1",
        "xbrefh ref_bh refh vdd 0 sg13g2_buf_4",
        *detector_load("h", "ref_bh", point.v_lock),
        *switching_loop("refh", "ref_bh", "half", "half", -1, corner.vdd),
        f"vcm cm 0 {common_mode:.4f}",
        "xc2ch vdd 0 cm innh pclkh nb_cml cml2cmos",
        *switching_loop("innh", "pclkh", "cm", "half", 1, corner.vdd),
        "cclkh pclkh 0 10f                              ; counters' clock input, estimate",
    ])
    control = [
        "op",
        "let reference_output = v(ref_bh)",
        "let converter_output = v(pclkh)",
        "print reference_output converter_output",
        "destroy all",
        *noise_control("v(ref_bh)", "vhalf", "edges_reference.txt", "dec 10 1e6 1e11"),
        *noise_control("v(pclkh)", "vhalf", "edges_converter.txt", "dec 10 1e6 1e11"),
    ]
    log = run_deck(corner, "edges_noise", body, control,
                   expect=("reference_output", "converter_output"))
    for name, value in spice.meas_values(log).items():
        if name.endswith("_output") and abs(value - corner.vdd / 2) > 0.02:
            raise MeasurementError(f"{name} sits at {value:.3f} V, not at its switching point")
    return (read_spectrum(corner.folder / "edges_reference.txt"),
            read_spectrum(corner.folder / "edges_converter.txt"))


def switching_loop(stage_input, stage_output, origin, half, sign, vdd):
    """A feedback loop closed below 1 Hz that holds the stage's output at half supply in the
    operating point and leaves the stage open at every frequency of the noise sweep. The input
    moves from origin by 100 times the output's distance from half supply, so the output ends
    within a few millivolts of it."""
    # the input is clamped to the rails, or the operating point can settle with the output at a
    # rail and the input tens of volts outside them (seen at fast)
    name = stage_input
    drive = f"v({origin}) + {100 * sign} * (v({stage_output}) - v({half}))"
    return [f"b{name} {name}fb 0 v = min(max({drive}, 0), {vdd:.4f})",
            f"r{name} {name}fb {stage_input} 1meg",
            f"c{name} {stage_input} 0 1u"]


# the budget

@dataclass
class Measured:
    oscillator_open: np.ndarray           # open-loop one-sided phase noise on GRID, rad^2/Hz
    pump_current: np.ndarray              # mean output current noise on GRID, A^2/Hz
    bias_current: np.ndarray
    edge_jitter: float                    # s rms at the detector, once a reference cycle
    temperature_k: float
    details: dict


def measure_sources(corner, point):
    corner.folder.mkdir(parents=True, exist_ok=True)
    if not point.f_out > 0 or not point.offset_gate > 0:
        raise MeasurementError("the loop point needs f_out and offset_gate")

    reference, kicked, times = oscillator_runs(corner, point)
    common_mode = float(np.mean(reference["v(pp)"] + reference["v(pn)"]) / 2)
    late = reference["time"] > times[0]
    converter_slope = float(np.median(edge_slopes(reference["time"][late],
                                                  reference["v(pclk)"][late], corner.vdd / 2)))

    (oscillator_open, details), (pump_frequency, groups) = in_parallel([
        lambda: oscillator_source(corner, point, reference, kicked, times),
        lambda: pump_noise(corner, point)])
    (reference_slope, offset_gate), ((reference_frequency, reference_psd),
                                     (converter_frequency, converter_psd)) = in_parallel([
        lambda: reference_edge(corner, point),
        lambda: switching_noise(corner, point, common_mode)])

    duty = point.offset_gate / T_REF
    pump, bias = (interpolate_psd(pump_frequency, gated_psd(pump_frequency, groups[name], duty),
                                  GRID) for name in ("pump", "bias"))
    reference_jitter = edge_jitter_s(reference_frequency, reference_psd, reference_slope,
                                     corner.vdd)
    converter_jitter = edge_jitter_s(converter_frequency, converter_psd, converter_slope,
                                     corner.vdd)
    details.update({
        "reference_edge_jitter_fs": reference_jitter * 1e15,
        "converter_edge_jitter_fs": converter_jitter * 1e15,
        "reference_edge_slope_v_per_ns": reference_slope * 1e-9,
        "converter_edge_slope_v_per_ns": converter_slope * 1e-9,
        "pump_duty_pct": duty * 100,
        "offset_gate_here_ns": offset_gate * 1e9,
        "pump_on_noise_10mhz_pa_rthz": float(np.sqrt(np.interp(
            1e7, pump_frequency, groups["pump"] + groups["bias"]))) * 1e12,
    })
    return Measured(oscillator_open, pump, bias, math.hypot(reference_jitter, converter_jitter),
                    corner_temperature_k(corner.name), details)


def assemble(corner_name, point, measured):
    psd = {
        "oscillator": oscillator_output(GRID, measured.oscillator_open, point),
        "pump": pump_output(GRID, measured.pump_current, point),
        "bias": pump_output(GRID, measured.bias_current, point),
        "resistor": resistor_output(GRID, point, measured.temperature_k),
        "modulator": modulator_output(GRID, point),
        "edges": edge_output(GRID, measured.edge_jitter, point),
    }
    sources = {name: Source(psd[name], jitter_s(GRID, psd[name], point.f_out))
               for name in SOURCES}
    total = sum(psd.values())
    return Budget(corner_name, point, GRID, sources,
                  Source(total, jitter_s(GRID, total, point.f_out)), dict(measured.details))


def budget(corner, point):
    return assemble(corner.name, point, measure_sources(corner, point))


def print_figures(budget):
    print(f"jitter_ps = {budget.total.jitter * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {budget.sources[name].jitter * 1e12:.4f}")


def run_label(corner_name):
    """The corner and the commit of the code and netlists that made the figures."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "bendiv", "blocks", "top",
                                  "model"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"noise budget at {corner_name}, schematic, outside a git checkout"
    return f"noise budget at {corner_name}, schematic, {commit}{' with changes' if changed else ''}"


def write_csv(budget, path, label):
    header = ",".join(["frequency_hz", *SOURCES, "total"])
    table = np.column_stack([budget.frequency, *[budget.sources[name].psd for name in SOURCES],
                             budget.total.psd])
    lines = [f"# {label}", f"# one-sided output phase noise, rad^2/Hz; jitter_ps "
             + " ".join(f"{name}={budget.sources[name].jitter * 1e12:.4f}" for name in SOURCES)
             + f" total={budget.total.jitter * 1e12:.4f}", header]
    lines += [",".join(f"{value:.6e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bendiv.noise")
    for name, kind in (("band", int), ("v-lock", float), ("kvco", float), ("icp", float),
                       ("icp-code", int), ("ioff", float), ("offset-gate", float),
                       ("resistance", float), ("c1", float), ("c2", float)):
        parser.add_argument(f"--{name}", type=kind, required=True)
    parser.add_argument("--division", type=float, default=26.6)
    parser.add_argument("--f-out", type=float)
    options = parser.parse_args(argv)
    f_out = options.f_out if options.f_out else options.division * F_REF
    return LoopPoint(options.band, options.v_lock, options.kvco, options.icp, options.icp_code,
                     options.ioff, options.offset_gate, options.resistance, options.c1,
                     options.c2, options.division, f_out)


def main(argv):
    point = arguments(argv)
    corner = Corner.from_environment()
    result = budget(corner, point)
    write_csv(result, corner.folder / "phase_noise.csv", run_label(corner.name))
    print_figures(result)
    for name, value in result.details.items():
        print(f"# {name} {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
