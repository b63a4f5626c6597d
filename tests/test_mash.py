import shutil
import subprocess
from pathlib import Path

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
