import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bendiv.measure import MeasurementError
from bendiv.quad import measure
from bendiv.spice import meas_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def run_post(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "bendiv.quad", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True)


# known clocks

def test_known_spacing_duty_and_supply():
    figures = measure(CASES / "quad.txt")
    np.testing.assert_allclose(figures["spacings_deg"], [91.0, 92.0, 87.0, 90.0], atol=1e-6)
    np.testing.assert_allclose(figures["duties_pct"], [50.4, 48.7, 50.9, 50.2], atol=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["phase_error_signed_deg"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["duty_pct"] == pytest.approx(48.7, abs=1e-6)
    assert figures["f_out_ghz"] == pytest.approx(1.68, abs=1e-6)
    # 9 mA from 12 ns on; the 12 mA before it stays out
    assert figures["p_quad_mw"] == pytest.approx(9.0 * 1.14, abs=1e-6)


def test_every_cycle_of_a_clean_run_counts():
    # ck0 rises every 0.595 ns from 0.5 ns, 28 rises before 17 ns
    figures = measure(CASES / "quad.txt")
    assert figures["divided_cycles"] == 27
    assert figures["start_ns"] == pytest.approx(0.5, abs=1e-6)


def test_worst_taken_in_either_order():
    figures = measure(CASES / "quad_late.txt")
    np.testing.assert_allclose(figures["spacings_deg"], [93.0, 89.0, 89.0, 89.0], atol=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["phase_error_signed_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["duty_pct"] == pytest.approx(51.6, abs=1e-6)


def test_swapped_i_and_q_read_the_wrong_sign():
    figures = measure(CASES / "quad_swapped.txt")
    np.testing.assert_allclose(figures["spacings_deg"], [-91.0, -90.0, -87.0, -92.0], atol=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(182.0, abs=1e-6)
    assert figures["phase_error_signed_deg"] == pytest.approx(-182.0, abs=1e-6)


# start-up

def test_static_outputs_divide_no_cycle():
    figures = measure(CASES / "quad_static.txt")
    assert figures["divided_cycles"] == 0
    assert figures["p_quad_mw"] == pytest.approx(9.0 * 1.14, abs=1e-6)
    assert "phase_error_deg" not in figures and "duty_pct" not in figures


def test_outputs_that_stop_divide_no_cycle():
    # dividing until 14 ns, then standing while the input runs on
    assert measure(CASES / "quad_stops.txt")["divided_cycles"] == 0


def test_a_late_start_counts_its_cycles_and_gives_no_phase():
    # ck0 rises from 13.0 ns, seven rises before 17 ns, after the phase window opens
    figures = measure(CASES / "quad_late_start.txt")
    assert figures["divided_cycles"] == 6
    assert "phase_error_deg" not in figures


def test_a_cycle_with_an_extra_edge_ends_the_count():
    # ck90 pulses twice in the cycle from 8.83 ns, so the count starts at the next ck0 rise
    figures = measure(CASES / "quad_glitch.txt")
    assert figures["start_ns"] == pytest.approx(0.5 + 15 * 1e9 / 1.68e9, abs=1e-6)
    assert figures["divided_cycles"] == 12
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-6)


def test_division_other_than_two_divides_no_cycle(tmp_path):
    columns = make_cases.quad_waveforms(
        **make_cases.QUAD_CASES["quad.txt"], input_period=make_cases.QUAD_PERIOD / 3)
    make_cases.write_quad(tmp_path / "quad.txt", make_cases.QUAD_NAMES, columns)
    figures = measure(tmp_path / "quad.txt")
    assert figures["divided_cycles"] == 0
    assert "phase_error_deg" not in figures


# broken input

@pytest.mark.parametrize("name, message", [
    ("quad_truncated.txt", "before t_stop"),
    ("quad_missing.txt", "no vector 'ck270'"),
    ("not_there.txt", "cannot be read"),
])
def test_broken_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure(CASES / name)


# as signoff runs it

def test_post_prints_the_figures():
    result = run_post(CASES / "quad.txt")
    assert result.returncode == 0, result.stderr
    values = meas_values(result.stdout)
    assert set(values) == {"divided_cycles", "p_quad_mw", "start_ns", "phase_error_deg",
                           "phase_error_signed_deg", "duty_pct", "f_out_ghz"}
    assert values["phase_error_deg"] == pytest.approx(3.0, abs=1e-5)
    assert values["phase_error_signed_deg"] == pytest.approx(-3.0, abs=1e-5)
    assert values["duty_pct"] == pytest.approx(48.7, abs=1e-5)


def test_post_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "quad_swapped.txt", tmp_path / "quad.txt")
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = meas_values(result.stdout)
    assert values["phase_error_deg"] == pytest.approx(182.0, abs=1e-4)
    assert values["phase_error_signed_deg"] == pytest.approx(-182.0, abs=1e-4)


@pytest.mark.parametrize("name", ["quad_truncated.txt", "quad_missing.txt"])
def test_post_fails_without_figures(name):
    result = run_post(CASES / name)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "quad:" in result.stderr


def test_post_prints_the_count_alone_when_the_outputs_stand():
    result = run_post(CASES / "quad_static.txt")
    assert result.returncode == 0, result.stderr
    assert meas_values(result.stdout) == {"divided_cycles": 0, "p_quad_mw": pytest.approx(10.26)}
    assert "not measured" in result.stderr


def test_post_without_a_file_fails(tmp_path):
    assert run_post().returncode == 2
    assert run_post(folder=tmp_path).returncode == 1
