import math

import numpy as np
import pytest

from bendiv.measure import MeasurementError, crossings, read_wrdata
from bendiv import spice
from bendiv.spice import SpiceError, meas_values, run

TAU_S = 1e-9
STEP_AT_S = 1e-9

RC_DECK = """rc step
v1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 5p 8n
wrdata rc.txt v(in) v(out)
meas tran t_cross when v(out)=0.5 rise=1
let t_half = t_cross - 1n
print t_half
echo "threads = $num_threads"
.endc
.end
"""


def write_deck(folder, text, name="deck.sp"):
    (folder / name).write_text(text)
    return name


def rc_variant(old, new):
    assert old in RC_DECK
    return RC_DECK.replace(old, new)


# real runs

def test_rc_step_half_time(tmp_path):
    log = run(write_deck(tmp_path, RC_DECK), tmp_path, log_name="deck.log")
    assert (tmp_path / "deck.log").read_text() == log

    values = meas_values(log)
    expected = TAU_S * math.log(2) + 0.5e-12
    assert values["t_half"] == pytest.approx(expected, rel=2e-3)
    assert values["t_cross"] == pytest.approx(expected + STEP_AT_S, rel=2e-3)
    assert values["threads"] == 1.0


def test_each_run_adds_its_own_cpu_time(tmp_path, capsys):
    runs, seconds = spice.cpu_time.runs, spice.cpu_time.seconds
    long_deck = rc_variant("tran 5p 8n", "tran 1p 2u")
    run(write_deck(tmp_path, long_deck), tmp_path)
    run(write_deck(tmp_path, RC_DECK), tmp_path)
    assert spice.cpu_time.runs == runs + 2
    assert spice.cpu_time.seconds - seconds > 0.05

    spice.print_cpu_time()
    assert "cpu time of this bench's ngspice runs" in capsys.readouterr().out


def test_rc_waveform_agrees_with_meas(tmp_path):
    log = run(write_deck(tmp_path, RC_DECK), tmp_path)
    data = read_wrdata(tmp_path / "rc.txt", ["v(in)", "v(out)"], t_stop=8e-9)
    rise = crossings(data["time"], data["v(out)"], 0.5, "rise")
    assert rise.size == 1
    assert rise[0] == pytest.approx(meas_values(log)["t_cross"], abs=1e-13)

    settled = data["time"] > 6e-9
    expected = 1 - np.exp(-(data["time"][settled] - STEP_AT_S) / TAU_S)
    np.testing.assert_allclose(data["v(out)"][settled], expected, atol=2e-3)


def test_relative_deck_path_is_taken_in_run_folder(tmp_path):
    (tmp_path / "sub").mkdir()
    write_deck(tmp_path / "sub", RC_DECK)
    run("deck.sp", tmp_path / "sub")
    assert (tmp_path / "sub" / "rc.txt").is_file()


def test_expect_names(tmp_path):
    deck = write_deck(tmp_path, RC_DECK)
    run(deck, tmp_path, expect=["t_half", "t_cross"])
    with pytest.raises(SpiceError, match="ripple_mv"):
        run(deck, tmp_path, expect=["t_half", "ripple_mv"])


# failing runs

FAILING = {
    "failed meas": rc_variant("v(out)=0.5 rise=1", "v(out)=1.5 rise=1"),
    "missing vector": rc_variant("print t_half", "print v(nowhere)"),
    "missing model": rc_variant("r1 in out 1k", "r1 in out 1k\nm1 out in 0 0 nomodel w=1u l=1u"),
    "unknown subcircuit": rc_variant("r1 in out 1k", "r1 in out 1k\nx1 in out nosuch"),
    "bad instance": rc_variant("r1 in out 1k", "r1 in out"),
    "missing include": rc_variant("r1 in out 1k", "r1 in out 1k\n.include nothere.lib"),
    "timestep too small": """finite time blow-up
b1 0 x i = 1e-3*v(x)*v(x)
c1 x 0 1p ic=1
.control
tran 1p 3n uic
echo "v_end = 1"
.endc
.end
""",
}


@pytest.mark.parametrize("case", sorted(FAILING))
def test_failing_deck_raises(tmp_path, case):
    with pytest.raises(SpiceError):
        run(write_deck(tmp_path, FAILING[case]), tmp_path, log_name="deck.log")
    assert (tmp_path / "deck.log").stat().st_size > 0


def test_failed_meas_raises_although_exit_code_is_zero(tmp_path):
    with pytest.raises(SpiceError, match="out of interval"):
        run(write_deck(tmp_path, FAILING["failed meas"]), tmp_path)


def test_stopped_transient_raises(tmp_path):
    with pytest.raises(SpiceError, match="Timestep too small"):
        run(write_deck(tmp_path, FAILING["timestep too small"]), tmp_path)


def test_missing_deck_and_folder(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        run("absent.sp", tmp_path)
    with pytest.raises(SpiceError, match="does not exist"):
        run("deck.sp", tmp_path / "absent")


def test_spice_error_is_a_measurement_error():
    assert issubclass(SpiceError, MeasurementError)


# log parsing

def test_meas_values_formats():
    log = "\n".join([
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 2062",
        "v(tp) = 1.2000000000e+00",
        "t_cross             =  1.693864e-09",
        "avgv                =  5.096087e-01 from=  2.000000e-09 to=  1.200500e-08",
        "d                   =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09",
        "mx                  =  9.935882e-01 at=  6.100000e-09",
        "band = 12",
        "offset_mv = -.5",
        "t_cross = 1.69386E-09",
    ])
    assert meas_values(log) == {
        "t_cross": pytest.approx(1.693864e-09),
        "avgv": 0.5096087,
        "d": 6.935673e-10,
        "mx": 0.9935882,
        "band": 12.0,
        "offset_mv": -0.5,
    }


@pytest.mark.parametrize("line", [
    "x = ",
    "x = nan",
    "x = inf",
    "x = 1e999",
    "x = 1.5e-3 V",
    "x = 1.5e-3,2.0e-3",
    "x = 0x10",
    "x = 1.2.3",
    "x = 3e",
    "x = 1.0 from= abc",
])
def test_meas_values_rejects_garbled_value(line):
    with pytest.raises(SpiceError):
        meas_values("No. of Data Rows : 10\n" + line + "\n")


def test_meas_values_rejects_conflicting_repeat():
    with pytest.raises(SpiceError, match="twice"):
        meas_values("x = 1.0\nx = 1.1\n")
    with pytest.raises(SpiceError, match="twice"):
        meas_values("x = 1.1\nx = 1.0\n")
    assert meas_values("x = 1.000000e+00\nx = 1.00000E+00\n") == {"x": 1.0}
