import pytest

from bendiv import runcache
from bendiv.spice import SpiceError, meas_values, run

NETLIST = """* cells
.subckt stage vdd vss a y
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xr vdd y vss rppd w=0.5u l=2u b=0
.ends
.subckt chain vdd vss a y
x1 vdd vss a m stage
x2 vdd vss m
+ y stage
.ends
.subckt filter a vss
r1 a b 1k
c1 b vss 1p
.ends
"""


def deck_text(netlist, header, output="out.txt"):
    return "\n".join([
        "cache test",
        f".include {header}",
        f".include {netlist}",
        "xc vdd 0 in out chain ; the chain only",
        ".control",
        "tran 1p 1n",
        f"wrdata {output} v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def place(folder, netlist_text=NETLIST, header_text=".param vdd=1.2\n", output="out.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    header = folder / "header.spice"
    netlist.write_text(netlist_text)
    header.write_text(header_text)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(netlist, header, output))
    return deck, netlist


def key(folder, **changes):
    deck, netlist = place(folder, **changes)
    return runcache.deck_key(deck, folder)


# keys

def test_key_ignores_the_run_folder(tmp_path):
    assert key(tmp_path / "model") == key(tmp_path / "loop")


def test_key_follows_a_reached_subcircuit(tmp_path):
    changed = NETLIST.replace("w=0.5u l=2u", "w=0.5u l=3u")
    assert key(tmp_path / "a") != key(tmp_path / "b", netlist_text=changed)


def test_key_follows_a_continuation_line(tmp_path):
    changed = NETLIST.replace("+ y stage", "+ y filter")
    assert key(tmp_path / "a") != key(tmp_path / "b", netlist_text=changed)


def test_key_ignores_an_unreached_subcircuit(tmp_path):
    changed = NETLIST.replace("r1 a b 1k", "r1 a b 10k")
    assert key(tmp_path / "a") == key(tmp_path / "b", netlist_text=changed)


def test_key_follows_the_header_and_the_outputs(tmp_path):
    base = key(tmp_path / "a")
    assert base != key(tmp_path / "b", header_text=".param vdd=1.14\n")
    assert base != key(tmp_path / "c", output="other.txt")


def test_key_ignores_comments_and_repeated_definitions(tmp_path):
    changed = "* another bench's copy\n" + NETLIST.replace(".ends\n", ".ends ; stage\n", 1)
    changed += NETLIST.split(".subckt chain")[0]
    assert key(tmp_path / "a") == key(tmp_path / "b", netlist_text=changed)


def test_key_follows_a_top_level_line(tmp_path):
    changed = NETLIST + ".param wire=2f\n"
    assert key(tmp_path / "a") != key(tmp_path / "b", netlist_text=changed)


def test_no_key_for_a_deck_with_outside_code(tmp_path):
    deck, netlist = place(tmp_path)
    deck.write_text(deck.read_text().replace(".control", ".control\npre_osdi /tmp/vco.osdi"))
    assert runcache.deck_key(deck, tmp_path) is None


def test_no_key_for_a_reached_cell_with_outside_code(tmp_path):
    changed = NETLIST.replace("xr vdd y vss rppd", "aload [y] [yd] bridge\nxr vdd y vss rppd")
    changed += ".model bridge adc_bridge\n.subckt cosim a\nacore [a] null d_cosim simulation=\"x.so\"\n.ends\n"
    assert key(tmp_path / "a", netlist_text=changed) is not None
    reached = changed.replace("+ y stage", "+ y cosim")
    assert key(tmp_path / "b", netlist_text=reached) is None


def test_no_key_for_a_relative_include(tmp_path):
    deck, netlist = place(tmp_path)
    deck.write_text(deck.read_text().replace(".end\n", ".include local.inc\n.end\n"))
    assert runcache.deck_key(deck, tmp_path) is None


# runs

RC_DECK = """cache rc
.include {header}
v1 in 0 pulse(0 1 0.1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
tran 5p 3n
wrdata rc.txt v(out)
meas tran t_cross when v(out)=0.5 rise=1
.endc
.end
"""


def rc_run(folder, header):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rc.sp").write_text(RC_DECK.format(header=header))
    return run("rc.sp", folder, log_name="rc.log", expect=("t_cross",))


def test_second_run_takes_the_first_runs_files(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.VARIABLE, str(tmp_path / "cache"))
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")

    first = rc_run(tmp_path / "model", header)
    (tmp_path / "model" / "rc.txt").write_text("not the run's data\n")
    second = rc_run(tmp_path / "loop", header)

    assert meas_values(first) == meas_values(second)
    assert (tmp_path / "loop" / "rc.txt").read_text() != "not the run's data\n"
    assert "model" in (tmp_path / "loop" / "rc.log").read_text().splitlines()[0]


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv(runcache.VARIABLE, str(tmp_path / "cache"))
    header = tmp_path / "header.spice"
    header.write_text("r9 in 0 broken_value_xyz\n")
    for name in ("model", "loop"):
        with pytest.raises(SpiceError):
            rc_run(tmp_path / name, header)
    assert not [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]
