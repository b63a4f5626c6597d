import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

MARKER = "violation type: Short\n  srcs: net:a net:b\n  bbox = (1.0, 2.0) - (1.2, 2.4) on Layer Metal2\n"
POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.22e-03   1.55e-04   2.54e-07   4.38e-03  44.9%
----------------------------------------------------------------
Total                  7.70e-03   2.05e-03   9.89e-07   9.76e-03 100.0%
                          78.9%      21.1%       0.0%
"""


def routed(tmp_path, markers, counted):
    paths = flow.folders(tmp_path)
    for folder in paths.values():
        folder.mkdir(parents=True)
    (paths["reports"] / "5_route_drc.rpt").write_text(MARKER * markers)
    (paths["logs"] / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 40.\n"
        f"[INFO DRT-0199]   Number of violations = {counted}.\n")
    return tmp_path


def test_figures_are_read():
    text = "setup_slack_ns = -0.2500\nhold_slack_ns = 0.0410\n"
    assert flow.read_figures(text, ["setup_slack_ns", "hold_slack_ns"], "case") == {
        "setup_slack_ns": -0.25, "hold_slack_ns": 0.041}


@pytest.mark.parametrize("text", [
    "hold_slack_ns = 0.04\n",
    "setup_slack_ns = INF\nhold_slack_ns = 0.04\n",
    "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\nhold_slack_ns = 0.04\n",
])
def test_a_missing_or_unreadable_slack_is_an_error(text):
    with pytest.raises(flow.FlowError):
        flow.read_figures(text, ["setup_slack_ns", "hold_slack_ns"], "case")


def test_markers_are_counted(tmp_path):
    assert flow.drc_markers(routed(tmp_path, 3, 3)) == 3


def test_markers_against_the_router_count(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(routed(tmp_path, 0, 2))


def test_a_missing_drc_report_is_an_error(tmp_path):
    work = routed(tmp_path, 0, 0)
    (flow.folders(work)["reports"] / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.drc_markers(work)


def test_power_total():
    assert flow.total_power_mw(POWER) == pytest.approx(9.76)
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(POWER.replace("Total  ", "Sum  "))


def test_a_missing_layout_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--report-only",
                             "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
