import shutil
from pathlib import Path

import pytest

from bendiv import datasheet
from bendiv.datasheet import DatasheetError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["typ_1p20V_25C", "slow_1p14V_125C", "fast_1p26V_m40C"]


def table_rows(text):
    """Cells of a generated table by its first column."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row ") and "---" not in line:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def read(folder):
    return datasheet.read_run(folder, root=CASE)


# values and configuration

def test_values_are_read_with_their_place():
    values = datasheet.read_values(CASE / "run" / "spec" / "values.csv")
    assert len(values) == 21
    assert values[0] == datasheet.Value("band_low_edge", "typ_1p20V_25C", 3.02296, "GHz",
                                        "schematic")
    sample = [value for value in values if value.row == "quadrature_error"][1]
    assert datasheet.corner_of(sample.where, CORNERS) == "slow_1p14V_125C"
    assert datasheet.corner_of("the bounding box of prescaler", CORNERS) is None


@pytest.mark.parametrize("name, words", [
    ("values_header.csv", "header"),
    ("values_text.csv", "not a number"),
    ("values_short.csv", "4 fields"),
    ("values_nan.csv", "not a finite number"),
    ("values_empty.csv", "header"),
    ("values_missing.csv", "cannot be read"),
])
def test_bad_values_files_are_refused(name, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(CASE / name)


def test_config_follows_its_include():
    corners, rows = datasheet.read_config("signoff/case.toml", CASE)
    assert [corner.name for corner in corners] == CORNERS
    assert corners[1].passives == "wcs" and corners[0].passives == "typical"
    names = [row.name for row in rows]
    assert names[0] == "band_low_edge" and names[-1] == "refwin_early"
    quad = rows[names.index("quadrature_error")]
    assert quad.corners == ("slow_1p14V_125C",) and quad.bench == "quad"


def test_margin_and_limit_text():
    both = datasheet.Row("bandwidth", "model.bandwidth_mhz", "MHz", "", 1.0, 2.5)
    assert both.margin(1.119) == pytest.approx(0.119)
    assert both.margin(2.6) == pytest.approx(-0.1)
    assert both.limit_text() == "1 to 2.5 MHz"
    assert datasheet.Row("area", "prescaler.area_um2", "um2", "").margin(3595.0) is None


# the rows table

def test_rows_table_from_a_run(run_folder):
    text = datasheet.rows_table([read(run_folder)], "the case run")
    assert text.startswith("Figures from the case run.")
    rows = table_rows(text)

    low = rows["band_low_edge"]
    assert low[2:6] == ["at most 3.2 GHz", "3.023", "2.92", "3.115"]
    assert low[6] == "0.0848 GHz" and low[7] == "osc, schematic" and low[8] == "met"

    assert rows["bandwidth"][3:6] == ["1.253 to 1.321", "1.119 to 1.648", "1.702"]
    assert rows["bandwidth"][7] == "model, model fitted at the corner"

    quad = rows["quadrature_error"]
    assert quad[3:6] == ["n/a", "0.7832 to 5.019", "n/a"]
    assert quad[6] == "-3.02 deg" and quad[8] == "missed"

    power = rows["prescaler_power_down"]
    assert power[7] == "divider, schematic, extracted prescaler"

    setup = rows["logic_setup"]
    assert setup[3:6] == ["not measured", "n/a", "n/a"] and setup[8] == "not measured"

    lock = rows["lock_time"]
    assert lock[5] == "not measured" and lock[8] == "missed (stretch)"

    area = rows["prescaler_area"]
    assert area[3:6] == ["3595", "n/a", "n/a"]
    assert area[6] == "no limit" and area[7] == "prescaler, drawn layout"
    assert area[8] == "measured (stretch)"


def test_a_changed_value_moves_its_cell_and_margin(run_folder):
    values = run_folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fast_1p26V_m40C,3.11519", "fast_1p26V_m40C,3.25"))
    low = table_rows(datasheet.rows_table([read(run_folder)], "a run"))["band_low_edge"]
    assert low[5] == "3.25" and low[6] == "-0.05 GHz"


def test_a_row_missing_from_the_report_says_so(run_folder):
    report = run_folder / "report.json"
    report.write_text(report.read_text().replace('"name": "refwin_early"', '"name": "other"'))
    rows = table_rows(datasheet.rows_table([read(run_folder)], "a run"))
    assert rows["refwin_early"][8] == "not in the run's report"


def test_a_report_without_checks_is_refused(run_folder):
    (run_folder / "report.json").write_text('{"name": "case", "verdict": "OPEN", "figures": {}}')
    with pytest.raises(DatasheetError, match="no checks"):
        read(run_folder)


# power, area and the run's name

def test_power_without_the_flow(run_folder):
    rows = table_rows(datasheet.power_table([read(run_folder)], "a run"))
    loop = rows["whole loop on transistors, mean over the ten cycles in lock"]
    assert loop[1:4] == ["16.9", "13.7", "21.1"]
    oscillator = rows["of which the oscillator core, largest over the bands"]
    assert oscillator[1:4] == ["3.26", "2.51", "4.27"]
    assert rows["whole IP, loop and logic"][1:4] == [datasheet.NOT_MEASURED] * 3


def test_power_and_area_with_the_flow(run_folder):
    flow = run_folder / "spec" / "flow" / "typ_1p20V_25C"
    flow.mkdir(parents=True)
    shutil.copy(CASE / "flow_command.log", flow / "command.log")
    run = read(run_folder)
    rows = table_rows(datasheet.power_table([run], "a run"))
    assert rows["whole IP, loop and logic"][1:4] == ["18.1", datasheet.NOT_MEASURED,
                                                      datasheet.NOT_MEASURED]
    area = table_rows(datasheet.area_table([run], "a run"))
    assert area["control logic"][2] == "41000" and area["prescaler"][2] == "3595"


def test_a_figure_that_is_not_a_number_is_an_error(run_folder):
    shutil.copy(CASE / "loop_garbled.log", run_folder / "spec" / "loop" / "typ_1p20V_25C" /
                "command.log")
    with pytest.raises(DatasheetError, match="'power_mw = abc' is not a number"):
        datasheet.power_table([read(run_folder)], "a run")


def test_the_run_commit_comes_from_the_noise_budget(run_folder):
    assert datasheet.run_commit(run_folder / "spec") == "f896c85"
    shutil.rmtree(run_folder / "spec" / "model")
    assert datasheet.run_commit(run_folder / "spec") is None


# markers

def test_sections_replace_only_their_markers(run_folder):
    template = (CASE / "datasheet.md").read_text()
    generated = datasheet.sections([read(run_folder)], "the case run")
    once = datasheet.replace_sections(template, generated)
    assert "old corners" not in once
    for words in ("Text before.", "Text between.", "Text after.", "| slow_1p14V_125C | ss |"):
        assert words in once
    assert datasheet.replace_sections(once, generated) == once


def test_missing_or_doubled_markers_are_refused():
    template = (CASE / "datasheet.md").read_text()
    end = datasheet.END.format(name="power")
    with pytest.raises(DatasheetError, match="power"):
        datasheet.replace_sections(template.replace(end, ""), {"power": "table"})
    with pytest.raises(DatasheetError, match="power"):
        datasheet.replace_sections(template + end, {"power": "table"})


def test_loop_and_jitter_take_the_first_print_at_each_corner(run_folder):
    run = read(run_folder)
    loop = table_rows(datasheet.loop_table([run], "a run"))
    assert loop["band found by the search"][1:4] == ["9", datasheet.NOT_MEASURED,
                                                      datasheet.NOT_MEASURED]
    assert loop["Kvco at the lock voltage (MHz/V)"][1] == "201"
    jitter = table_rows(datasheet.jitter_table([run], "a run"))
    assert jitter["total"][1] == "0.779" and jitter["pump"][1] == "0.632"
    assert jitter["bias"][1] == datasheet.NOT_MEASURED


def test_a_figure_that_is_not_finite_is_an_error(run_folder):
    shutil.copy(CASE / "loop_nan.log", run_folder / "spec" / "loop" / "fast_1p26V_m40C" /
                "command.log")
    with pytest.raises(DatasheetError, match="'power_mw = nan' is not a finite number"):
        datasheet.power_table([read(run_folder)], "a run")


def test_a_bar_in_a_cell_keeps_the_table_whole():
    text = datasheet.table(["Row", "Limit"], [["a | b", "1"]])
    assert text.splitlines()[2] == "| a \\| b | 1 |"
