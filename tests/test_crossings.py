from bendiv import crossings

COMMAND = "signoff sim sweeps/crossings.toml refwindow --corner slow_1p14V_125C --at temp=-40\n"
FIGURES = "refwindow slow_1p14V_125C temp=-40.0: refwin_rise_ns=4.274, refwin_fall_ns=3.9497\n"
MET = "row refwin_early, met on the schematic: 4.27401 ns (at least 2.4) at slow_1p14V_125C\n"
MISSED = "row refwin_late, missed on the schematic: 4.27401 ns (at most 4) at slow_1p14V_125C\n"


def status(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return crossings.read_log(log)


def test_figures_and_rows_are_read(tmp_path):
    result = status(tmp_path, COMMAND + FIGURES + MET + "exit 0, 22 s\n")
    assert result["status"] == "ran"
    assert result["figures"] == "refwin_rise_ns=4.274, refwin_fall_ns=3.9497"
    assert result["seconds"] == 22


def test_missed_row_is_not_an_error(tmp_path):
    result = status(tmp_path, COMMAND + FIGURES + MET + MISSED + "exit 1, 22 s\n")
    assert result["status"] == "row missed"


def test_run_without_figures_is_an_error(tmp_path):
    assert status(tmp_path, COMMAND + "exit 0, 3 s\n")["status"].startswith("error")
    assert status(tmp_path, COMMAND + "exit 1, 3 s\n")["status"].startswith("error")


def test_failed_run_with_figures_is_an_error(tmp_path):
    assert status(tmp_path, COMMAND + FIGURES + MET + "exit 1, 22 s\n")["status"].startswith("error")


def test_unfinished_run(tmp_path):
    assert status(tmp_path, COMMAND + FIGURES)["status"] == "not finished"


def test_temperature_and_supply_come_from_at():
    case = {case.name: case for case in crossings.CROSSINGS}["ff_bcs_1p14V_125C"]
    arguments = crossings.command("loop", case, 2, "build/x")
    assert arguments[arguments.index("--corner") + 1] == "fast_1p26V_m40C"
    assert [arguments[i + 1] for i, item in enumerate(arguments) if item == "--at"] == \
        ["vdd=1.14", "temp=125"]
    assert crossings.command("count", case, 1, "build/x")[2] == crossings.PRESCALER_CONFIG


def test_fast_passives_configuration_matches_the_sweep():
    import tomllib
    from pathlib import Path

    root = Path(crossings.ROOT)
    own = tomllib.loads((root / "signoff/fast_passives.toml").read_text())
    sweep = tomllib.loads((root / crossings.CONFIG).read_text())
    locked = tomllib.loads((root / "signoff/bendiv.toml").read_text())
    assert "include" not in own
    corner = {item["name"]: item for item in sweep["corner"]}["slow_fast_rc_1p14V_125C"]
    [own_corner] = own["corner"]
    assert own_corner["name"] == corner["name"]
    assert round(own_corner["vdd"] * 1000) == round(corner["vdd"] * 1000) == 1140
    for key in ("process", "temp", "res", "cap", "hbt"):
        assert own_corner[key] == corner[key]
    decks = {bench["name"]: (bench.get("deck"), bench.get("post")) for bench in locked["bench"]}
    assert [(bench["deck"], bench.get("post")) for bench in own["bench"]] == \
        [decks["divider"], decks["quad"]]
    assert own["cell"] == locked["cell"]
