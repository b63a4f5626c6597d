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
T_STOP_S = 15.9e-9
WINDOW_START_S = 9.5e-9
CYCLES = 6
INPUT_CYCLES_PER_OUTPUT = 2
RUNNING_S = (9.5e-9, 13.8e-9)
STATIC_S = (15.0e-9, 15.9e-9)

CLOCKS = ("ck0", "ck90", "ck180", "ck270")
VECTORS = CLOCKS + ("outp", "outn", "vddq", "i(vsupq)")


def measure(path):
    wave = read_wrdata(path, VECTORS, t_stop=T_STOP_S)
    time = wave["time"]

    # levels and supply
    vdd_v = average(time, wave["vddq"], *RUNNING_S)
    level_v = vdd_v / 2.0
    running_a = -average(time, wave["i(vsupq)"], *RUNNING_S)
    static_a = -average(time, wave["i(vsupq)"], *STATIC_S)

    # edges over the window
    rises = {name: crossings(time, wave[name], level_v, "rise") for name in CLOCKS}
    falls = {name: crossings(time, wave[name], level_v, "fall") for name in CLOCKS}
    window = first_edges(rises["ck0"], WINDOW_START_S, CYCLES + 1)
    cycles = {name: first_edges(rises[name], window[0], CYCLES + 1) for name in CLOCKS}

    # division by two
    input_rises = crossings(time, wave["outp"] - wave["outn"], 0.0, "rise")
    counts = cycles_between(input_rises, window)
    if np.any(counts != INPUT_CYCLES_PER_OUTPUT):
        raise MeasurementError(
            f"input cycles per output cycle are {counts.tolist()}, not {INPUT_CYCLES_PER_OUTPUT}")
    period_s = (window[-1] - window[0]) / CYCLES

    # ck0 keeps its closing edge for the ck270 to ck0 spacing, the others stop at six
    spacing_edges = [cycles["ck0"]] + [cycles[name][:CYCLES] for name in CLOCKS[1:]]
    spacings_deg = quadrature_phases_deg(*spacing_edges, period_s)
    duties_pct = [duty_pct(cycles[name], falls[name]) for name in CLOCKS]

    return {
        "phase_error_deg": quadrature_error_deg(*spacing_edges, period_s),
        "phase_error_signed_deg": quadrature_signed_error_deg(*spacing_edges, period_s),
        "duty_pct": worst(duties_pct, 50.0),
        "i_quad_ma": static_a * 1e3,
        "p_drivers_mw": (running_a - static_a) * vdd_v * 1e3,
        "spacings_deg": spacings_deg,
        "duties_pct": np.array(duties_pct),
    }


def report(figures):
    lines = [
        "spacings_deg " + " ".join(f"{value:.4f}" for value in figures["spacings_deg"]),
        "duties_pct " + " ".join(f"{value:.4f}" for value in figures["duties_pct"]),
    ]
    for name in ("phase_error_deg", "phase_error_signed_deg", "duty_pct", "i_quad_ma", "p_drivers_mw"):
        lines.append(f"{name} = {figures[name]:.6g}")
    return lines


def main(arguments):
    return run_post("quad", WAVEFORM_FILE, measure, report, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
