"""Band search and loop-gain trim as the logic makes them, and the generator of its slope table."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from bendiv import measure, oscdeck, spice
from bendiv.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TABLE_FILE = ROOT / "rtl" / "gain_table.sv"

F_REF_HZ = 125e6
SEARCH_WINDOW = 256
GAIN_WINDOW = 2048
BAND_FIRST = 8
BANDS = 16
SPAN_MAX = 255
SEGMENTS = 8
POSITION_STEPS = 256                      # lock point resolution, in parts of the span
SLOPE_ONE = 256                           # the table's unit slope
COUNT_LIMIT = 2 ** 15
ICP_CODES = 16
ICP_NOMINAL = 5

# design point of the loop filter
KVCO_NOMINAL_HZ_PER_V = 150e6
DIVISION_NOMINAL = 26 + 39322 / 65536
TAP_LOW_V = 0.35
TAP_HIGH_V = 0.80


def icp_gain(code):
    return 0.5 + 0.1 * code


def span_nominal(window=GAIN_WINDOW):
    """fdiv counts between the taps in a gain window at the nominal Kvco and slope."""
    kvco_divided = KVCO_NOMINAL_HZ_PER_V / DIVISION_NOMINAL
    return kvco_divided * (TAP_HIGH_V - TAP_LOW_V) * window / F_REF_HZ


def target_product(window=GAIN_WINDOW):
    """(5 + code) x span x slope at gain 1, in the integer units of the logic."""
    return round(10 * SLOPE_ONE * span_nominal(window))


TARGET_PRODUCT = target_product()


def fdiv_count(f_vco_hz, division, window):
    """fdiv edges in a window of reference cycles, rounded down as a counter starting on an
    edge would read them."""
    if f_vco_hz <= 0 or division <= 0:
        raise ValueError("frequency and division must be positive")
    return int(np.floor(f_vco_hz / division * window / F_REF_HZ))


# band search

def band_search(count_at_band):
    """Binary search from band 8: a trial bit is kept while the count in the search window is
    below the window length. count_at_band(band) gives the count at that band. Returns the
    chosen band and the trials in order."""
    chosen = 0
    trials = []
    bit = BAND_FIRST
    while bit:
        trial = chosen | bit
        count = int(count_at_band(trial))
        if count < 0:
            raise ValueError(f"count {count} at band {trial} is negative")
        trials.append((trial, count))
        if count < SEARCH_WINDOW:
            chosen = trial
        bit >>= 1
    return chosen, trials


def search_for_target(band_frequencies_hz, division):
    """Band the logic chooses for a request, from each band's frequency at the lower tap."""
    if len(band_frequencies_hz) != BANDS:
        raise ValueError(f"{len(band_frequencies_hz)} band frequencies given, {BANDS} needed")
    return band_search(lambda band: fdiv_count(band_frequencies_hz[band], division,
                                               SEARCH_WINDOW))[0]


# gain measurement

def span(count_low, count_high):
    return min(max(count_high - count_low, 0), SPAN_MAX)


def position(count_low, count_high, window=GAIN_WINDOW):
    """Where the window length falls between the two counts, in 256ths of the span, rounded
    down as the logic's divider does."""
    width = span(count_low, count_high)
    below = window - count_low
    if below <= 0:
        return 0
    if below >= width:
        return POSITION_STEPS
    return POSITION_STEPS * below // width


def interpolated_slope(steps, table):
    """Table slope at a lock point given in 256ths of the span, straight between the segment
    centres (16, 48, ... 240) and held beyond the outer two."""
    half = POSITION_STEPS // (2 * SEGMENTS)
    if steps <= half:
        return table[0]
    if steps >= POSITION_STEPS - half:
        return table[-1]
    width = POSITION_STEPS // SEGMENTS
    lower, fraction = divmod(steps - half, width)
    return table[lower] + (table[lower + 1] - table[lower]) * fraction // width


def checked_counts(count_low, count_high):
    for name, count in (("count_low", count_low), ("count_high", count_high)):
        if not isinstance(count, (int, np.integer)) or not 0 <= count < COUNT_LIMIT:
            raise ValueError(f"{name} = {count!r} is not a 15-bit count")


def measured_product(count_low, count_high, table=None, window=GAIN_WINDOW):
    """span x slope, the logic's measure of the local Kvco in its integer units."""
    checked_counts(count_low, count_high)
    slopes = read_table() if table is None else table
    steps = position(count_low, count_high, window)
    return span(count_low, count_high) * interpolated_slope(steps, slopes)


def trim_code(count_low, count_high, table=None, window=GAIN_WINDOW):
    """icp_trim whose (5 + code) x span x slope lies nearest the target, the lower on a tie."""
    product = measured_product(count_low, count_high, table, window)
    target = target_product(window)
    errors = [abs((5 + code) * product - target) for code in range(ICP_CODES)]
    return errors.index(min(errors))


def trim_for_target(f_low_hz, f_high_hz, division, table=None, window=GAIN_WINDOW):
    """icp_trim the logic would choose on a band whose oscillator runs at f_low_hz at the lower
    tap and f_high_hz at the upper tap, for a request of the given division ratio."""
    return trim_code(fdiv_count(f_low_hz, division, window),
                     fdiv_count(f_high_hz, division, window), table, window)


def loop_gain_ratio(code, count_low, count_high, table=None, window=GAIN_WINDOW):
    """Icp x local Kvco over its nominal value, as the counts resolve it."""
    product = measured_product(count_low, count_high, table, window)
    return (5 + code) * product / target_product(window)


# trim check over the range

def curve_slope(fraction, table):
    """Local slope over the mean slope between the taps, at a lock point given as a fraction
    of the tap span in frequency, on the curve that the table describes."""
    centres = (np.arange(SEGMENTS) + 0.5) / SEGMENTS
    return float(np.interp(fraction, centres, np.asarray(table, dtype=float) / SLOPE_ONE))


def true_gain_ratio(code, f_low_hz, f_high_hz, f_target_hz, table):
    """Icp x Kvco / N at the lock point over its nominal value (50 uA, 150 MHz/V, 26.6), for an
    oscillator whose curve between the taps has the table's shape."""
    fraction = (f_target_hz - f_low_hz) / (f_high_hz - f_low_hz)
    mean_slope = (f_high_hz - f_low_hz) / (TAP_HIGH_V - TAP_LOW_V)
    kvco = curve_slope(fraction, table) * mean_slope
    division = f_target_hz / F_REF_HZ
    return icp_gain(code) * kvco / KVCO_NOMINAL_HZ_PER_V * DIVISION_NOMINAL / division


def phased_count(f_vco_hz, division, window, phase):
    """Count of a window that starts a fraction phase of an fdiv period after an edge."""
    return int(np.floor(f_vco_hz / division * window / F_REF_HZ + phase))


def trim_check(table=None, curve=None, f_low_range_hz=(3.10e9, 3.37e9), spacings_hz=None,
               targets_hz=(3.20e9, 3.36e9), target_step_hz=1e6, phases=16, low_step_hz=5e6,
               window=GAIN_WINDOW):
    """Worst Icp x Kvco / N against nominal over bands (lower tap frequency and tap spacing),
    targets between the taps and the count phases of both windows. The logic reads table and
    the oscillator follows curve, both the committed table unless given. Returns the lowest
    and the highest ratio, each with its case."""
    slopes = read_table() if table is None else table
    shape = slopes if curve is None else curve
    if spacings_hz is None:
        spacings_hz = np.arange(45e6, 90.1e6, 2.5e6)
    phase_values = np.arange(phases) / phases
    worst_low = (np.inf, None)
    worst_high = (-np.inf, None)
    for f_low in np.arange(f_low_range_hz[0], f_low_range_hz[1] + 1.0, low_step_hz):
        for spacing in spacings_hz:
            f_high = f_low + spacing
            first = max(targets_hz[0], f_low)
            last = min(targets_hz[1], f_high)
            for f_target in np.arange(first, last + 1.0, target_step_hz):
                division = f_target / F_REF_HZ
                codes = {}
                for phase_low in phase_values:
                    count_low = phased_count(f_low, division, window, phase_low)
                    for phase_high in phase_values:
                        count_high = phased_count(f_high, division, window, phase_high)
                        key = (count_low, count_high)
                        if key not in codes:
                            codes[key] = trim_code(count_low, count_high, slopes, window)
                for (count_low, count_high), code in codes.items():
                    ratio = true_gain_ratio(code, f_low, f_high, f_target, shape)
                    case = (f_low, f_high, f_target, count_low, count_high, code)
                    if ratio < worst_low[0]:
                        worst_low = (ratio, case)
                    if ratio > worst_high[0]:
                        worst_high = (ratio, case)
    if worst_low[1] is None:
        raise ValueError("no target lies between the taps of any band in the check")
    return worst_low, worst_high


# slope table

TABLE_LINE = re.compile(r"^\s*3'd(\d):\s*slope = 10'd(\d+);|^\s*default:\s*slope = 10'd(\d+);",
                        re.MULTILINE)


def read_table(path=TABLE_FILE):
    text = Path(path).read_text()
    slopes = [None] * SEGMENTS
    for match in TABLE_LINE.finditer(text):
        index = SEGMENTS - 1 if match.group(3) else int(match.group(1))
        if index >= SEGMENTS or slopes[index] is not None:
            raise MeasurementError(f"{path}: segment {index} is out of range or repeated")
        slopes[index] = int(match.group(3) or match.group(2))
    if any(value is None for value in slopes):
        raise MeasurementError(f"{path}: slope table incomplete ({slopes})")
    return slopes


def slope_table(voltages_v, frequencies_hz):
    """Local slope over the mean slope between the taps, at the middle of each eighth of the
    frequency span, in units of one. The counts place the lock point by frequency, so the
    segments are equal in frequency, not in voltage. The curve is taken piecewise linear between
    the measured points and its slope from their differences, because the varactor's S-shaped
    curve is not held by a low-order polynomial."""
    voltages_v = np.asarray(voltages_v, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if voltages_v.shape != frequencies_hz.shape or voltages_v.size < 5:
        raise MeasurementError("the slope table needs at least five points of one curve")
    if np.any(np.diff(voltages_v) <= 0) or np.any(np.diff(frequencies_hz) <= 0):
        raise MeasurementError("the tuning curve must rise with voltage")
    if not (np.isclose(voltages_v[0], TAP_LOW_V) and np.isclose(voltages_v[-1], TAP_HIGH_V)):
        raise MeasurementError(f"the points must run from {TAP_LOW_V} to {TAP_HIGH_V} V")
    midpoints = (voltages_v[1:] + voltages_v[:-1]) / 2
    slopes = np.diff(frequencies_hz) / np.diff(voltages_v)
    f_low, f_high = frequencies_hz[0], frequencies_hz[-1]
    mean_slope = (f_high - f_low) / (TAP_HIGH_V - TAP_LOW_V)
    table = []
    for index in range(SEGMENTS):
        f_middle = f_low + (index + 0.5) / SEGMENTS * (f_high - f_low)
        v_middle = float(np.interp(f_middle, frequencies_hz, voltages_v))
        table.append(float(np.interp(v_middle, midpoints, slopes)) / mean_slope)
    return table


def write_table(slopes, source, path=TABLE_FILE):
    codes = [int(round(value * SLOPE_ONE)) for value in slopes]
    if any(not 0 < code < 1024 for code in codes):
        raise MeasurementError(f"slope codes {codes} do not fit 10 bits")
    lines = ["// generated by python3 -m bendiv.calibration table, do not edit",
             f"// {source}",
             "module gain_table (",
             "  input  logic [2:0] segment,",
             "  output logic [9:0] slope",
             ");",
             "",
             "  always_comb begin",
             "    case (segment)"]
    for index, code in enumerate(codes[:-1]):
        lines.append(f"      3'd{index}:    slope = 10'd{code};")
    lines += [f"      default: slope = 10'd{codes[-1]};",
              "    endcase",
              "  end",
              "",
              "endmodule"]
    Path(path).write_text("\n".join(lines) + "\n")
    return codes


# oscillator runs

TABLE_BANDS = (7, 10)
TABLE_POINTS = 10
RUN_TIME = 36e-9
MEASURE_FROM = 28e-9                      # the varactor's gate bias settles in about 9 ns
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TYPICAL_HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
"""
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def kit_inverter():
    text = KIT_CELLS.read_text()
    match = re.search(r"^\.subckt\s+sg13g2_inv_1\b.*?^\.ends.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasurementError(f"sg13g2_inv_1 not found in {KIT_CELLS}")
    return match.group(0)


def oscillator_deck(band, vtune_v, data_name, header, netlist):
    band_sources = "\n".join(f"vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}"
                             for bit in range(4))
    return "\n".join([
        f"oscillator at band {band} and {vtune_v:.3f} V for the gain table",
        header,
        netlist,
        "vdd vdd 0 {vdd}",
        band_sources,
        f"vtn vtune_set 0 {vtune_v:.4f}",
        "xrt vtune_set vtune 0 rppd w=0.5u l=40u b=0",
        "xct vtune 0 cap_cmim w=41.6u l=41.6u",
        oscdeck.light_circuit(control="vtune"),
        oscdeck.tank_start(1.2),
        ".control",
        "option method=trap",
        f"tran 2p {RUN_TIME:.3e} 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_name} v(tp) v(tn)",
        ".endc",
        ".end",
    ])


def oscillator_frequency(folder, band, vtune_v, header, netlist):
    name = f"band{band}_{int(round(vtune_v * 1000))}mv"
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    deck.write_text(oscillator_deck(band, vtune_v, data.name, header, netlist) + "\n")
    spice.run(deck.name, folder, log_name=f"{name}.log")
    wave = measure.read_wrdata(data, ["v(tp)", "v(tn)"], t_stop=RUN_TIME * (1 - 1e-6))
    t = wave["time"]
    late = t > MEASURE_FROM
    differential = wave["v(tp)"][late] - wave["v(tn)"][late]
    if np.ptp(differential) < 0.2:
        raise MeasurementError(f"band {band} at {vtune_v:.3f} V does not oscillate")
    edges = measure.crossings(t[late], differential, 0.0, "rise", required=6)
    return (edges.size - 1) / (edges[-1] - edges[0])


def netlist_text():
    """The blocks from the work tree, or the netlist that signoff hands a command bench."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n" + kit_inverter()
    blocks = [ROOT / "blocks" / f"{name}.spice" for name in ("bias", "vco", "coil", "vcobuf")]
    for path in blocks:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    return "\n".join(path.read_text() for path in blocks) + "\n" + kit_inverter()


def header_text():
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}"
    models = KIT / "libs.tech/ngspice/models"
    if not models.is_dir():
        raise MeasurementError(f"kit models not found under {models}")
    return TYPICAL_HEADER.format(models=models)


def measure_curves(folder, bands=TABLE_BANDS, points=TABLE_POINTS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi"))
    header, netlist = header_text(), netlist_text()
    voltages = np.linspace(TAP_LOW_V, TAP_HIGH_V, points)
    curves = {}
    for band in bands:
        curves[band] = np.array([oscillator_frequency(folder, band, v, header, netlist)
                                 for v in voltages])
        for v, f in zip(voltages, curves[band]):
            print(f"band {band} vtune {v:.3f} V f {f / 1e9:.5f} GHz", flush=True)
    return voltages, curves


def make_table(folder):
    voltages, curves = measure_curves(folder)
    tables = np.array([slope_table(voltages, curves[band]) for band in curves])
    for band, row in zip(curves, tables):
        print(f"band {band} slopes " + " ".join(f"{value:.3f}" for value in row))
    average = tables.mean(axis=0)
    bands = " and ".join(str(band) for band in curves)
    source = (f"oscillator with bias and both buffers at typ_1p20V_25C, bands {bands}, "
              f"{len(voltages)} voltages from {TAP_LOW_V} to {TAP_HIGH_V} V")
    codes = write_table(average, source)
    print("slope codes " + " ".join(str(code) for code in codes))
    return codes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bendiv.calibration")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="measure the varactor curve and write the table")
    table.add_argument("--folder", help="run folder (default: a new temporary one)")
    trim = commands.add_parser("trim", help="icp_trim for two tap frequencies")
    trim.add_argument("f_low_ghz", type=float)
    trim.add_argument("f_high_ghz", type=float)
    trim.add_argument("division", type=float)
    commands.add_parser("check", help="worst Icp x Kvco over bands, targets and count phases")
    options = parser.parse_args(arguments)
    try:
        if options.command == "table":
            folder = options.folder or tempfile.mkdtemp(prefix="gain_table_")
            make_table(folder)
        elif options.command == "check":
            for label, (ratio, case) in zip(("low", "high"), trim_check()):
                f_low, f_high, f_target, count_low, count_high, code = case
                print(f"{label}: ratio {ratio:.3f} at taps {f_low / 1e9:.4f} and "
                      f"{f_high / 1e9:.4f} GHz, target {f_target / 1e9:.4f} GHz, counts "
                      f"{count_low} {count_high}, icp_trim {code}")
        else:
            code = trim_for_target(options.f_low_ghz * 1e9, options.f_high_ghz * 1e9,
                                   options.division)
            print(f"icp_trim = {code}")
    except (MeasurementError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
