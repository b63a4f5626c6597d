import re
from pathlib import Path

import numpy as np

from bendiv import measure, spice
from bendiv.decks import WRDATA_SETTINGS, bits, control_sources, deck_text, integral, simulate
from bendiv.measure import MeasurementError
from bendiv.noise_equations import Edge, Measured, Spectrum
from bendiv.oscdeck import light_body, whole_body

PARALLEL_RUNS = 2

KICKS = 20
KICK_SPACING_CYCLES = 6                   # the tank's amplitude transient is gone after about 4
KICK_READ_CYCLES = 2                      # crossings read just before the next kick
KICK_CHARGE = 10e-15                      # under 1 % of the tank's peak charge
KICK_RISE = 1e-12
KICK_FLAT = 3e-12
SETTLE_TIME = 30e-9                       # the varactor's gate bias settles in about 30 ns
ISF_STEP = 3e-12                          # 2 ps moved the oscillator share by 5 % at typ
CONVERTER_RUN = 16e-9
CONVERTER_SETTLED = 8e-9
HOLD_INSTANTS = 16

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


# reading ngspice output

def read_spectrum(path):
    """The density (V^2/Hz) in a wrdata file of onoise_spectrum."""
    data = measure.read_wrdata(path, ["onoise_spectrum"])
    frequency, density = data["time"], data["onoise_spectrum"]
    if frequency.size < 10 or np.any(density <= 0):
        raise MeasurementError(f"{path}: not a noise spectrum ({frequency.size} points)")
    return Spectrum(frequency, density ** 2)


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
    deck = corner.folder / f"{name}.sp"
    deck.write_text(deck_text(corner, f"bendiv noise budget, {name}", body,
                             [*WRDATA_SETTINGS, *control]))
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
    """The light deck without and with kicks, at the lock band and voltage."""
    period = 1 / point.f_out
    times = kick_times(period)
    spacing = times[1] - times[0]
    stop = times[-1] + spacing + 2 * period
    body = light_body(corner, point.band, point.v_lock)
    reference, kicked = in_parallel([
        lambda: simulate(corner, "isf_reference", body, stop, ISF_STEP, ["v(tp)", "v(tn)"]),
        lambda: simulate(corner, "isf_kicked", body + "\n" + kick_source(times), stop, ISF_STEP,
                         ["v(tp)", "v(tn)"])])
    return reference, kicked, times


def kicked_sensitivity(reference, kicked, times):
    return impulse_sensitivity(differential_edges(reference), differential_edges(kicked),
                               kick_centre(times), KICK_CHARGE)


def converter_point(corner, point):
    """Common mode of the prescaler's output and the slope of cml2cmos's rising edge, from a
    short run of the whole deck, read over whole converter cycles once it has settled."""
    body = whole_body(corner, point.band, point.v_lock)
    wave = simulate(corner, "converter_edge", body, CONVERTER_RUN, ISF_STEP,
                    ["v(pp)", "v(pn)", "v(pclk)"])
    half = corner.vdd / 2
    time = wave["time"]
    settled = time >= CONVERTER_SETTLED
    rises = measure.crossings(time[settled], wave["v(pclk)"][settled], half, "rise", required=4)
    cycles = (time >= rises[0]) & (time <= rises[-1])
    common_mode = integral((wave["v(pp)"] + wave["v(pn)"])[cycles] / 2,
                           time[cycles]) / (rises[-1] - rises[0])
    slope = float(np.median(edge_slopes(time[settled], wave["v(pclk)"][settled], half)))
    return common_mode, slope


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
        "vtrack vtrk 0 {vdd/2}",
        "xvco vdd 0 tp tn vctrl vtrk band3 band2 band1 band0 nb_vco vco",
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
    return {name: Spectrum(frequency, psd) for name, psd in groups.items()}


# tracking path

def tracking_noise(corner):
    """vtrk's noise with the tracking block integrating vctrl against its reference. A loop
    closed near 10 Hz moves vctrl to hold vtrk at its centre, as the main loop does in lock, so
    the operating point is defined and the block runs open above a few hundred hertz."""
    if not re.search(r"^\.subckt\s+tracking\b", corner.netlist.read_text(),
                     re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"{corner.netlist} holds no tracking block")
    body = "\n".join([
        "ven en 0 {vdd}",
        "vhold hold 0 0",
        "vmid mid 0 dc {vdd/2} ac 1",
        "vcentre centre 0 {vdd/2}",
        "xtrk vdd 0 en vctrl hold vtrk trk_end tracking",
        # The block's own gain is about 1e4 from vctrl to vtrk, so a factor of 10 holds vtrk within
        # 2 mV. With 100 the operating point at fast failed every gmin and source step.
        *switching_loop("vctrl", "vtrk", "mid", "centre", -1, corner.vdd, factor=10),
    ])
    control = ["op", "let tracking_output = v(vtrk)", "print tracking_output", "destroy all",
               *noise_control("v(vtrk)", "vmid", "tracking_noise.raw", summary=True)]
    log = run_deck(corner, "tracking_noise", body, control, expect=("tracking_output",))
    held = spice.meas_values(log)["tracking_output"]
    if abs(held - corner.vdd / 2) > 0.02:
        raise MeasurementError(f"vtrk sits at {held:.3f} V in the noise run, not at its centre")
    frequency, columns = read_noise_raw(corner.folder / "tracking_noise.raw")
    groups = grouped_psd(columns, {"tracking": "xtrk.", "hold loop": "rvctrl"})
    return Spectrum(frequency, groups["tracking"])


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


def switching_loop(stage_input, stage_output, origin, half, sign, vdd, factor=100):
    """A feedback loop closed far below the noise sweep that holds the stage's output at half
    supply in the operating point and leaves the stage open at every frequency of the sweep. The
    input moves from origin by factor times the output's distance from half supply, so the output
    ends within a few millivolts of it."""
    # the input is clamped to the rails, or the operating point can settle with the output at a
    # rail and the input tens of volts outside them (seen at fast)
    name = stage_input
    drive = f"v({origin}) + {factor * sign} * (v({stage_output}) - v({half}))"
    return [f"b{name} {name}fb 0 v = min(max({drive}, 0), {vdd:.4f})",
            f"r{name} {name}fb {stage_input} 1meg",
            f"c{name} {stage_input} 0 1u"]



# every simulated source of one corner

def measure_sources(corner, point):
    corner.folder.mkdir(parents=True, exist_ok=True)
    if not point.f_out > 0 or not point.offset_gate > 0:
        raise MeasurementError("the loop point needs f_out and offset_gate")

    (reference, kicked, times), converter, pump, reference_edge_run = in_parallel([
        lambda: oscillator_runs(corner, point),
        lambda: converter_point(corner, point),
        lambda: pump_noise(corner, point),
        lambda: reference_edge(corner, point)])
    common_mode, converter_slope = converter
    reference_slope, offset_gate = reference_edge_run
    kick_phase, kick_sensitivity = kicked_sensitivity(reference, kicked, times)
    tank_phase, tp, tn = tank_voltages(reference, times[0])

    (coil, held), (reference_noise, converter_noise), tracking = in_parallel([
        lambda: tank_noise(corner, point, tp, tn),
        lambda: switching_noise(corner, point, common_mode),
        lambda: tracking_noise(corner)])

    details = {
        "reference_edge_slope_v_per_ns": reference_slope * 1e-9,
        "converter_edge_slope_v_per_ns": converter_slope * 1e-9,
        "converter_common_mode_v": common_mode,
        "offset_gate_here_ns": offset_gate * 1e9,
        "pump_on_noise_10mhz_pa_rthz": float(np.sqrt(np.interp(
            1e7, pump["pump"].frequency_hz, pump["pump"].psd + pump["bias"].psd))) * 1e12,
    }
    return Measured(
        kick_phase_rad=kick_phase, kick_rad_per_c=kick_sensitivity,
        tank_phase_rad=tank_phase, tank_current=held, coil_current=coil,
        pump_current=pump["pump"], bias_current=pump["bias"],
        reference_edge=Edge(reference_noise, reference_slope, corner.vdd),
        converter_edge=Edge(converter_noise, converter_slope, corner.vdd),
        tracking_voltage=tracking, temperature_k=corner_temperature_k(corner.name), details=details)
