import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/rtl/tb_mash111.sv", ROOT / "rtl/mash111.sv", ROOT / "rtl/synchroniser.sv"]
RESET_CYCLES = 2


def mash111_reference(nint, frac, cycles):
    """Cycle-accurate MASH 1-1-1 with registered stage inputs, M per cycle after release."""
    width = 17
    modulus = 1 << width
    word = 2 * frac + 1
    sums = [0, 0, 0]
    carries = [[0, 0, 0] for _ in range(3)]
    out = []
    for cycle in range(cycles):
        if cycle < RESET_CYCLES:
            out.append(26)
            continue
        first, second, third = carries
        shaped = first[2] + second[1] - second[2] + third[0] - 2 * third[1] + third[2]
        out.append(nint + shaped)
        added = [sums[0] + word, sums[1] + sums[0], sums[2] + sums[1]]
        sums = [value % modulus for value in added]
        for stage in range(3):
            carries[stage] = [added[stage] // modulus] + carries[stage][:2]
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is required"
    image = tmp_path_factory.mktemp("rtl") / "tb_mash111.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
                   + [str(path) for path in SOURCES], check=True)

    def run(nint, frac, cycles):
        result = subprocess.run(["vvp", "-n", str(image), f"+nint={nint}", f"+frac={frac}",
                                 f"+cycles={cycles}"], check=True, capture_output=True, text=True)
        lines = result.stdout.split("\n")
        assert not [line for line in lines if line.startswith("unknown")], "output unknown"
        reset = [line.split()[1:] for line in lines if line.startswith("reset")]
        values = [int(line.split()[1]) for line in lines if line.startswith("m ")]
        assert len(values) == cycles, "bench stopped early"
        return reset, values

    return run


# frac = 0x8000 worked by hand: two cycles in the synchroniser, four through
# the carry pipeline, then all three stages carry on the fourth update
HAND_SEQUENCE = [26, 26, 26, 26, 26, 26, 28, 25]


def first_difference(values, expected):
    """Index of the first cycle where the two sequences part, or None. Comparing long lists with a
    bare assert makes pytest build a full diff under CI, which takes minutes."""
    if len(values) != len(expected):
        return min(len(values), len(expected))
    return next((index for index, (got, want) in enumerate(zip(values, expected)) if got != want),
                None)


def test_reference_model_by_hand():
    assert mash111_reference(26, 0x8000, len(HAND_SEQUENCE)) == HAND_SEQUENCE


def test_known_sequence(bench):
    _, values = bench(26, 0x8000, len(HAND_SEQUENCE))
    assert values == HAND_SEQUENCE
    _, values = bench(26, 39322, 64)
    assert first_difference(values, mash111_reference(26, 39322, 64)) is None


@pytest.mark.parametrize("nint,frac", [(26, 39322), (26, 1), (26, 0), (26, 65535),
                                       (24, 100), (27, 32768), (25, 65000), (23, 20000),
                                       (30, 50000)])
def test_mean(bench, nint, frac):
    cycles = 140000
    _, values = bench(nint, frac, cycles)
    assert first_difference(values, mash111_reference(nint, frac, cycles)) is None
    running = values[RESET_CYCLES:]
    mean = sum(running) / len(running)
    assert abs(mean - (nint + frac / 65536)) < 5e-5


@pytest.mark.parametrize("frac", [39322, 1, 65535, 21000])
def test_range(bench, frac):
    _, values = bench(26, frac, 20000)
    assert 22 <= min(values) and max(values) <= 30


@pytest.mark.parametrize("nint,lowest,highest", [(23, 20, 27), (30, 27, 34)])
def test_range_ends(bench, nint, lowest, highest):
    _, values = bench(nint, 39322, 20000)
    running = values[RESET_CYCLES:]
    assert min(running) == lowest and max(running) == highest


def test_full_swing(bench):
    _, values = bench(26, 39322, 20000)
    assert min(values) == 26 - 3 and max(values) == 26 + 4


def test_reset(bench):
    reset, values = bench(26, 39322, 8)
    assert reset and all(fields == ["0110", "10"] for fields in reset)
    assert values[:RESET_CYCLES] == [26] * RESET_CYCLES


# noise shaping and the count that the divider sees

SPECTRUM_CYCLES = 1 << 18
SPECTRUM_SEGMENT = 1 << 14
PIPELINE_CYCLES = 4                       # outputs after the release that carry no carry yet


def quantisation_error(values, nint, frac):
    running = np.asarray(values[RESET_CYCLES:], dtype=float)
    return running - (nint + frac / 65536 + 2 ** -17)


def error_slope_db_per_decade(error, low=1e-4, high=1e-2, bands=10):
    """Slope of the averaged periodogram of the error between two frequencies given as
    fractions of the modulator clock, fitted to its means in log-spaced bands."""
    count = error.size // SPECTRUM_SEGMENT
    if count < 4:
        raise ValueError("too few cycles for an averaged periodogram")
    segments = error[:count * SPECTRUM_SEGMENT].reshape(count, SPECTRUM_SEGMENT)
    window = np.hanning(SPECTRUM_SEGMENT)
    power = (np.abs(np.fft.rfft(segments * window, axis=1)) ** 2).mean(axis=0)
    frequency = np.fft.rfftfreq(SPECTRUM_SEGMENT)
    edges = np.logspace(np.log10(low), np.log10(high), bands + 1)
    centres, levels = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (frequency >= start) & (frequency < stop)
        if not inside.any():
            raise ValueError(f"no periodogram bin between {start:.2e} and {stop:.2e}")
        centres.append(np.sqrt(start * stop))
        levels.append(10 * np.log10(power[inside].mean()))
    return np.polyfit(np.log10(centres), levels, 1)[0]


def test_slope_of_a_known_spectrum():
    rng = np.random.default_rng(7)
    white = rng.standard_normal(SPECTRUM_CYCLES)
    assert abs(error_slope_db_per_decade(white)) < 3
    # a third difference of white noise rises 60 dB/decade at low frequency
    assert abs(error_slope_db_per_decade(np.diff(white, 3)) - 60) < 3
    with pytest.raises(ValueError):
        error_slope_db_per_decade(white[:SPECTRUM_SEGMENT])


@pytest.mark.parametrize("frac", [39322, 1000, 21000])
def test_error_spectrum_shaped(bench, frac):
    _, values = bench(26, frac, SPECTRUM_CYCLES + RESET_CYCLES)
    assert error_slope_db_per_decade(quantisation_error(values, 26, frac)) >= 50


def count_error_bounds(frac):
    """Range of the summed error after any number of cycles from the release: the first
    accumulator's residue, less the mean over the pipeline's empty cycles, plus the last
    carry of the second stage and the last difference of the third."""
    step = (2 * frac + 1) / 2 ** 17
    return -2 - PIPELINE_CYCLES * step, 2


@pytest.mark.parametrize("nint,frac", [(26, 39322), (26, 1000), (24, 21000), (30, 65000)])
def test_count_of_moduli(bench, nint, frac):
    cycles = 140000
    _, values = bench(nint, frac, cycles + RESET_CYCLES)
    summed = np.cumsum(quantisation_error(values, nint, frac))
    low, high = count_error_bounds(frac)
    assert summed.size == cycles
    assert low < summed.min() and summed.max() <= high
