import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_mash import mash111_reference

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/model"
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$", re.M)


def run_deck(deck, cwd):
    assert shutil.which("ngspice"), "ngspice is required"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                            timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def frequency(vtune, f0, v0, k1, k2, k3):
    detune = vtune - v0
    return f0 + k1 * detune + k2 * detune ** 2 + k3 * detune ** 3


def test_libraries_built():
    for name in ["mash111_top.so", "divider_top.so", "divider_quarter_top.so", "vco.osdi", "cosim.inc"]:
        assert (BUILD / name).is_file(), f"{name} missing, run make model"


@pytest.mark.parametrize("vtune", [0.35, 0.9])
def test_vco_frequency(tmp_path, vtune):
    assert shutil.which("openvaf"), "openvaf is required"
    osdi = tmp_path / "vco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/vco.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    curve = dict(f0=3.28e9, v0=0.6, k1=180e6, k2=-60e6, k3=40e6)
    expected = frequency(vtune, **curve)
    tmax = 1 / (40 * expected)
    deck = tmp_path / "vco.sp"
    deck.write_text(f"""oscillator frequency
vt vtune 0 {vtune}
nosc vtune x y oscillator
.model oscillator bendiv_vco f0={curve['f0']} v0={curve['v0']} k1={curve['k1']} k2={curve['k2']}
+ k3={curve['k3']} tmax={tmax}
.ic v(x)=1 v(y)=0
.control
pre_osdi {osdi}
set num_threads=1
option method=trap
tran 1p 40n 0 {tmax}
meas tran tfirst when v(x)=0 rise=5
meas tran tlast when v(x)=0 rise=105
meas tran swing_first max v(x) from=0 to=1n
meas tran swing_last max v(x) from=39n to=40n
let freq_hz = 100 / (tlast - tfirst)
print freq_hz swing_first swing_last
.endc
.end
""")
    result, figures = run_deck(deck, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "freq_hz" in figures, result.stdout
    assert figures["freq_hz"] == pytest.approx(expected, rel=1e-3)
    assert figures["swing_first"] == pytest.approx(1, abs=0.02)
    assert figures["swing_last"] == pytest.approx(1, abs=0.02)


def test_modulator_cosim(tmp_path):
    deck = tmp_path / "modulator.sp"
    deck.write_text(f"""modulator alone
.param vdd=1.2
.include {ROOT / 'model/behav.inc'}
vsup vdd 0 {{vdd}}
vfdiv fdiv 0 pulse(0 {{vdd}} 4n 50p 50p 3.2n 8n)
vrst rst 0 pwl(0 {{vdd}} 10n {{vdd}} 10.05n 0)
xmod vdd 0 fdiv rst n3 n2 n1 n0 a1 a0 mash111_cosim integer_part=26 fraction=39322 tco=200p
.control
set num_threads=1
tran 10p 530n 0 20p
meas tran tchange when v(n0)=0.6 cross=1
let since_edge = tchange - 4.025n
let tco_ps = (since_edge - 8n * floor(since_edge / 8n)) * 1e12
let m = (32*v(n3) + 16*v(n2) + 8*v(n1) + 4*v(n0) + 2*v(a1) + v(a0)) / 1.2
let k = 0
while k < 64
  let tsample = 11n + k * 8n
  meas tran mcycle find m at=$&tsample
  echo "modulus $&k $&mcycle"
  let k = k + 1
end
print tco_ps
.endc
.end
""")
    result, figures = run_deck(deck, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [int(round(float(v))) for v in re.findall(r"^modulus \d+ (\S+)$", result.stdout, re.M)]
    assert len(values) == 64
    # the first sample follows the edge at 4 ns, still in reset
    assert values[0] == 26
    assert values[1:] == mash111_reference(26, 39322, 63)
    # 200 ps set, 27 ps of bridges, and up to one 20 ps step of sampling
    assert 226 <= figures["tco_ps"] <= 248


@pytest.fixture(scope="module")
def demo():
    result, figures = run_deck(ROOT / "tests/cases/demo_divider.sp", ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, figures


def test_demo_average(demo):
    _, figures = demo
    assert figures["fvco_ghz"] == pytest.approx(3.325, rel=2e-4)
    assert figures["fdiv_mhz"] == pytest.approx(figures["fdiv_expected_mhz"], rel=1e-5)
    assert figures["fdiv_mhz"] == pytest.approx(125.0, rel=1e-3)


def test_demo_periods(demo):
    _, figures = demo
    # one oscillator period off would read 1.0
    assert figures["period_error_max"] < 0.01
    assert figures["delay_error_ps"] < 0.5


def test_demo_sequence(demo):
    stdout, _ = demo
    values = [int(round(float(v))) for v in re.findall(r"^modulus \d+ (\S+)$", stdout, re.M)]
    assert len(values) == 200
    reference = mash111_reference(26, 39322, 240)
    offsets = [k for k in range(40) if reference[k:k + 200] == values]
    assert offsets, "demo modulus sequence differs from the reference"


@pytest.fixture(scope="module")
def quarter():
    result, figures = run_deck(ROOT / "tests/cases/demo_quarter.sp", ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, figures


def test_quarter_average(quarter):
    _, figures = quarter
    # pre-warped for the 46 ps step the deck runs at
    assert abs(figures["fvco_error"]) < 2e-4
    assert figures["fdiv_mhz"] == pytest.approx(figures["fdiv_expected_mhz"], rel=1e-5)
    assert figures["fdiv_mhz"] == pytest.approx(125.0, rel=1e-3)


def test_quarter_periods(quarter):
    _, figures = quarter
    # a missed or extra quarter crossing would read 1.0
    assert figures["period_error_max"] < 0.01
    assert figures["delay_error_ps"] < 0.5
    assert 40 < figures["edge_ps"] < 65


def test_quarter_sequence(quarter):
    stdout, _ = quarter
    values = [int(round(float(v))) for v in re.findall(r"^modulus \d+ (\S+)$", stdout, re.M)]
    assert len(values) == 200
    reference = mash111_reference(26, 39322, 240)
    offsets = [k for k in range(40) if reference[k:k + 200] == values]
    assert offsets, "quarter-rate modulus sequence differs from the reference"


@pytest.mark.parametrize("name", ["demo_divider.sp", "demo_quarter.sp"])
def test_missing_library_fails(tmp_path, name):
    include = tmp_path / "behav.inc"
    text = (ROOT / "model/behav.inc").read_text()
    text = text.replace(".include ../build/model/cosim.inc\n", "")
    include.write_text(text)
    (tmp_path / "cosim.inc").write_text(
        '.model mash111_lib d_cosim(simulation="/nonexistent/mash111_top.so" delay=1p)\n'
        '.model divider_lib d_cosim(simulation="/nonexistent/divider_top.so" delay=1p)\n'
        '.model divider_quarter_lib d_cosim(simulation="/nonexistent/divider_quarter_top.so" delay=1p)\n')
    deck = (ROOT / "tests" / "cases" / name).read_text()
    deck = deck.replace(".include ../../model/behav.inc",
                        f".include {tmp_path / 'cosim.inc'}\n.include {include}")
    deck = deck.replace("../../build/model/vco.osdi", str(BUILD / "vco.osdi"))
    (tmp_path / "demo.sp").write_text(deck)
    result, figures = run_deck(tmp_path / "demo.sp", tmp_path)
    assert result.returncode != 0 or "fdiv_mhz" not in figures
