import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from bendiv import logic_loop, loop, spice
from bendiv.loopmodel import loop_figures
from bendiv.measure import MeasurementError

US = 1e-6
PAUSE_LOG = ("1 : condition met: stop  when v(lock_a) > 0.5\n"
             "doAnalyses: pause requested\n\ntran simulation interrupted\n")


def write_run(folder, name, end_us, changes=(), log="", step_us=0.01):
    """A run folder as the lock run leaves it: the VCD, vctrl at the output step up to end_us,
    and the log. changes are (time in us, signal, value)."""
    codes = {node: chr(33 + index) for index, node in enumerate(logic_loop.MONITORED)}
    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {node} $end" for node, code in codes.items()]
    lines += ["$enddefinitions $end", "#0"] + [f"0{code}" for code in codes.values()]
    for time, node, value in sorted(changes):
        lines += [f"#{round(time * 1e6)}", f"{value}{codes[node]}"]
    (folder / f"{name}.vcd").write_text("\n".join(lines) + "\n")

    time = np.arange(0.0, end_us + step_us / 2, step_us) * US
    rows = ["time vctrl"] + [f"{t:.8e} {0.3 + 0.1 * t / US / end_us:.6f}" for t in time]
    (folder / f"{name}_vctrl.txt").write_text("\n".join(rows) + "\n")
    (folder / f"{name}.log").write_text(log)


# the pause line

def test_the_pause_line_passes_only_where_a_stop_was_asked():
    assert spice.fatal_lines(PAUSE_LOG) == ["doAnalyses: pause requested"]
    assert spice.fatal_lines(PAUSE_LOG, stops=True) == []
    with pytest.raises(spice.SpiceError, match="pause requested"):
        spice.checked("lock.sp", ".", 0, PAUSE_LOG, None, ())
    assert spice.checked("lock.sp", ".", 0, PAUSE_LOG, None, (), stops=True) == PAUSE_LOG


def test_a_stop_excuses_nothing_beside_the_pause_line():
    for log in ("doAnalyses: iteration limit reached\n", "doAnalyses: pause requested again\n",
                PAUSE_LOG + "Error: v(lock_a): no such node\n"):
        assert spice.fatal_lines(log, stops=True)
    assert spice.paused(PAUSE_LOG) and not spice.paused("doAnalyses: pause\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")
def test_ngspice_stops_where_the_flag_rises(tmp_path):
    deck = tmp_path / "stop.sp"
    deck.write_text("\n".join([
        "stop at a bridged flag",
        "vramp ramp 0 pwl(0 0 10u 1)",
        "aflag [ramp] [dflag] flag_in",
        ".model flag_in adc_bridge(in_low=0.3 in_high=0.3 rise_delay=1n fall_delay=1n)",
        "abridge [dflag] [flag_a] flag_out",
        ".model flag_out dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)",
        ".control",
        "save ramp flag_a",
        "stop when v(flag_a) > 0.5",
        "option interp",
        "tran 10n 10u 0 10n",
        "set wr_singlescale",
        "wrdata stop.txt ramp",
        ".endc",
        ".end"]) + "\n")
    with pytest.raises(spice.SpiceError, match="pause requested"):
        spice.run(deck.name, tmp_path)
    log = spice.run(deck.name, tmp_path, stops=True)
    assert spice.paused(log)
    end = float((tmp_path / "stop.txt").read_text().split()[-2])
    assert 3.0 <= end / US <= 3.02


# records cut at the stop

def test_a_record_cut_at_lock_is_read(tmp_path):
    write_run(tmp_path, "lock_time", 40.01, [(40.0, "dlock", 1)], PAUSE_LOG)
    record = logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN, stop_asked=True)
    assert record.t_stop / US == pytest.approx(40.01, abs=1e-6)
    lock_time, _ = logic_loop.lock_outcome(record)
    assert lock_time == pytest.approx(40.0 - logic_loop.RESET_TIME / US, abs=1e-6)


def test_a_record_shorter_than_the_stop_is_an_error(tmp_path):
    write_run(tmp_path, "lock_time", 30.0, [(40.0, "dlock", 1)], PAUSE_LOG)
    with pytest.raises(MeasurementError, match="before the stop at 40.000 us"):
        logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN)


def test_a_pause_without_a_flag_is_an_error(tmp_path):
    write_run(tmp_path, "lock_time", 40.0, [(20.0, "dhold", 1)], PAUSE_LOG)
    with pytest.raises(MeasurementError, match="neither lock nor cal_fail"):
        logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN)


def test_a_run_that_did_not_pause_must_reach_its_end(tmp_path):
    write_run(tmp_path, "lock_time", 50.0)
    with pytest.raises(MeasurementError, match="before the run's 70.000 us"):
        logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN, stop_asked=True)

    # a linearized record must reach t_stop itself, one written on the output grid one step less
    write_run(tmp_path, "lock_time", 69.99)
    with pytest.raises(MeasurementError, match="vctrl ends at 69.990 us"):
        logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN)
    record = logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN, stop_asked=True)
    assert record.t_stop / US == pytest.approx(69.99, abs=1e-6)
    write_run(tmp_path, "lock_time", 69.98)
    with pytest.raises(MeasurementError, match="vctrl ends at 69.980 us"):
        logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN, stop_asked=True)


def test_a_full_run_without_lock_is_not_locked(tmp_path):
    write_run(tmp_path, "lock_time", 69.99)
    record = logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN, stop_asked=True)
    with pytest.raises(logic_loop.NotLocked, match="within 70.0 us"):
        logic_loop.lock_outcome(record)


def test_cal_fail_is_not_locked(tmp_path):
    write_run(tmp_path, "lock_time", 45.01, [(45.0, "dcal_fail", 1)], PAUSE_LOG)
    record = logic_loop.read_record(tmp_path, "lock_time", logic_loop.LOCK_RUN)
    with pytest.raises(logic_loop.NotLocked, match="cal_fail set at 44.98 us"):
        logic_loop.lock_outcome(record)


# the deck

class Table:
    load_capacitance = 0.7e-12

    def verilog_parameters(self):
        return {"p0": 1e-19}


class Chain:
    def source(self, node, t_stop, pulses=0):
        return f"v{node} {node} 0 0"


def deck_text(tmp_path, stop_at_lock):
    corner = SimpleNamespace(vdd=1.2, header=tmp_path / "header", netlist=tmp_path / "netlist")
    pump = logic_loop.PumpFit(5e-6, 5e-6, 0.0, 1.1, 0.05, 0.1, 0.05, 0.35, 8e3, 0.8, 8e3)
    model = logic_loop.Model(corner, Table(), pump, 3.325e9, Chain())
    stimulus = logic_loop.Stimulus.start(26, 39322, logic_loop.LOCK_RUN)
    stimulus.stop_at_lock = stop_at_lock
    return logic_loop.write_deck(model, "lock_time", stimulus, tmp_path).read_text()


def test_only_a_lock_run_stops_and_it_is_never_padded(tmp_path):
    text = deck_text(tmp_path, True)
    control = text[text.index(".control"):]
    assert "stop when v(lock_a) > 0.5" in control and "stop when v(cal_fail_a) > 0.5" in control
    assert "save vctrl lock_a cal_fail_a" in control
    assert control.index("option interp") < control.index("tran ")
    assert "linearize" not in control
    assert "tran 1.0000e-08 7.000000e-05" in control

    text = deck_text(tmp_path, False)
    assert "stop when" not in text and "option interp" not in text and "linearize vctrl" in text


# the model bench's lock figures

class SlopeTable:
    def kvco(self, band, v):
        return 150e6 * (1 + (band - 10) * 0.1) * (1 + v - 0.4)


def locked_record(band=10, code=3, lock_us=52.0):
    bits = lambda value, width, prefix: {
        f"{prefix}{bit}": (np.array([0.0, 1 * US]), np.array([0, (value >> bit) & 1]))
        for bit in range(width)}
    digital = {**bits(band, 4, "dband"), **bits(code, 4, "dicp"),
               "den": (np.array([0.0, 0.11 * US]), np.array([0, 1])),
               "dstatus1": (np.array([0.0, 2.16 * US]), np.array([0, 1])),
               "dhold_hi": (np.array([0.0, 10.9 * US]), np.array([0, 1])),
               "dhold": (np.array([0.0, 48.0 * US]), np.array([1, 0])),
               "dlock": (np.array([0.0, lock_us * US]), np.array([0, 1]))}
    time = np.linspace(0.0, lock_us * US, 201)
    return logic_loop.Record(lock_us * US, digital, time, np.full_like(time, 0.338))


def model_fit():
    return SimpleNamespace(table=SlopeTable(), division=26.6,
                           filter_values=lambda: (8.48e3, 240e-12, 16e-12))


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if not line.startswith("#"))


def test_a_lock_prints_the_loop_at_the_logic_point(capsys):
    pump = logic_loop.PumpFit(4.8e-6, 5e-6, 0.0, 1.1, 0.05, 0.1, 0.05, 0.35, 8e3, 0.8, 8e3)
    loop.print_lock(model_fit(), (51.98, locked_record()), pump)
    figures = printed(capsys.readouterr().out)
    bandwidth, phase_margin, _ = loop_figures(8 * 4.8e-6, 150e6 * 0.938,
                                              (8.48e3, 240e-12, 16e-12), 26.6)
    assert figures["locked_from_reset"] == "1"
    assert figures["lock_time_us"] == "51.98"
    assert (figures["logic_band"], figures["logic_icp_trim"]) == ("10", "3")
    assert float(figures["logic_icp_ua"]) == pytest.approx(38.4, abs=0.01)
    assert float(figures["bandwidth_logic_mhz"]) == pytest.approx(bandwidth / 1e6, abs=1e-3)
    assert float(figures["phase_margin_logic_deg"]) == pytest.approx(phase_margin, abs=0.01)


def test_the_logic_point_follows_the_trim_the_logic_set(capsys):
    pump = logic_loop.PumpFit(4.8e-6, 5e-6, 0.0, 1.1, 0.05, 0.1, 0.05, 0.35, 8e3, 0.8, 8e3)
    loop.print_lock(model_fit(), (51.98, locked_record(code=0)), pump)
    low = float(printed(capsys.readouterr().out)["bandwidth_logic_mhz"])
    loop.print_lock(model_fit(), (51.98, locked_record(code=11)), pump)
    high = float(printed(capsys.readouterr().out)["bandwidth_logic_mhz"])
    assert high > 1.5 * low


def test_no_lock_prints_zero_and_no_figure_that_needs_a_lock(capsys):
    loop.print_lock(model_fit(), logic_loop.NotLocked("lock was not asserted within 70.0 us"),
                    None)
    out = capsys.readouterr().out
    assert printed(out) == {"locked_from_reset": "0"}
    assert "# lock from reset: lock was not asserted within 70.0 us" in out
