import sys

import numpy as np

from bendiv.measure import (
    MeasurementError,
    average,
    crossings,
    cycles_between,
    duty_pct,
    first_edges,
    quadrature_error_deg,
    quadrature_phases_deg,
    quadrature_signed_error_deg,
    read_wrdata,
    run_post,
    worst,
)

WAVEFORM_FILE = "quad.txt"
T_STOP_S = 17.0e-9
WINDOW_START_S = 12.0e-9
CYCLES = 6
INPUT_CYCLES_PER_OUTPUT = 2

CLOCKS = ("ck0", "ck90", "ck180", "ck270")
VECTORS = CLOCKS + ("qp", "qn", "vddq", "i(vsupq)")


def divided_cycles(rises, input_rises):
    """Output cycles of ck0, counted back from the end of the run, in which the input makes
    exactly two cycles and every phase rises exactly once. Outputs that stand still at the end,
    while the input runs on, give 0."""
    ck0 = rises["ck0"]
    if ck0.size < 2 or np.count_nonzero(input_rises > ck0[-1]) > INPUT_CYCLES_PER_OUTPUT:
        return 0, None
    count = 0
    for start, end in zip(ck0[-2::-1], ck0[:0:-1]):
        inputs = np.count_nonzero((input_rises >= start) & (input_rises < end))
        phases = [np.count_nonzero((rises[name] >= start) & (rises[name] < end)) for name in CLOCKS]
        if inputs != INPUT_CYCLES_PER_OUTPUT or any(found != 1 for found in phases):
            break
        count += 1
    return count, (ck0[-1 - count] if count else None)


def measure(path):
    wave = read_wrdata(path, VECTORS, t_stop=T_STOP_S)
    time = wave["time"]

    # every edge of the run
    vdd_v = float(np.mean(wave["vddq"]))
    level_v = vdd_v / 2.0
    rises = {name: crossings(time, wave[name], level_v, "rise", required=0) for name in CLOCKS}
    falls = {name: crossings(time, wave[name], level_v, "fall", required=0) for name in CLOCKS}
    input_rises = crossings(time, wave["qp"] - wave["qn"], 0.0, "rise", required=0)

    # division from the end of the run back
    count, start_s = divided_cycles(rises, input_rises)
    supply_w = -average(time, wave["vddq"] * wave["i(vsupq)"], WINDOW_START_S, T_STOP_S)
    figures = {"divided_cycles": count, "p_quad_mw": supply_w * 1e3}
    if start_s is None or start_s > WINDOW_START_S:
        return figures
    figures["start_ns"] = start_s * 1e9

    # phases and duty over the window, once the coupling networks have settled
    window = first_edges(rises["ck0"], WINDOW_START_S, CYCLES + 1)
    cycles = {name: first_edges(rises[name], window[0], CYCLES + 1) for name in CLOCKS}
    counts = cycles_between(input_rises, window)
    if np.any(counts != INPUT_CYCLES_PER_OUTPUT):
        raise MeasurementError(
            f"input cycles per output cycle are {counts.tolist()}, not {INPUT_CYCLES_PER_OUTPUT}")
    period_s = (window[-1] - window[0]) / CYCLES

    # ck0 keeps its closing edge for the ck270 to ck0 spacing, the others stop at six
    spacing_edges = [cycles["ck0"]] + [cycles[name][:CYCLES] for name in CLOCKS[1:]]
    duties_pct = [duty_pct(cycles[name], falls[name]) for name in CLOCKS]

    figures.update({
        "phase_error_deg": quadrature_error_deg(*spacing_edges, period_s),
        "phase_error_signed_deg": quadrature_signed_error_deg(*spacing_edges, period_s),
        "duty_pct": worst(duties_pct, 50.0),
        "f_out_ghz": 1e-9 / period_s,
        "spacings_deg": quadrature_phases_deg(*spacing_edges, period_s),
        "duties_pct": np.array(duties_pct),
    })
    return figures


def report(figures):
    lines = [f"divided_cycles = {figures['divided_cycles']}",
             f"p_quad_mw = {figures['p_quad_mw']:.6g}"]
    if "phase_error_deg" not in figures:
        print(f"quad: the outputs divide for only the last {figures['divided_cycles']} cycles "
              "before the stop time, so phase and duty are not measured", file=sys.stderr)
        return lines
    lines += [
        "spacings_deg " + " ".join(f"{value:.4f}" for value in figures["spacings_deg"]),
        "duties_pct " + " ".join(f"{value:.4f}" for value in figures["duties_pct"]),
    ]
    for name in ("start_ns", "phase_error_deg", "phase_error_signed_deg", "duty_pct", "f_out_ghz"):
        lines.append(f"{name} = {figures[name]:.6g}")
    return lines


def main(arguments):
    return run_post("quad", WAVEFORM_FILE, measure, report, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
