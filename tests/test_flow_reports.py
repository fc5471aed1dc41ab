# ----------------------------------------------------------------------
# test_flow_reports.py  tests of the flow report figures
# ----------------------------------------------------------------------
import decimal
import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = CASES / "flow_corners.rpt"
ROUTE = CASES / "flow_route.json"
SDC = CASES / "flow_final.sdc"


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def blocks(section):
    """Header and path blocks of one section of the corner report."""
    head, *paths = section.split("Startpoint:")
    return head, ["Startpoint:" + path for path in paths]


# ======================================================================
# Slack at each corner
# ======================================================================

def test_known_slacks():
    slacks = reports.corner_slacks(CORNERS)
    assert slacks == {
        ("setup", "slow"): decimal.Decimal("49.3128"),
        ("hold", "slow"): decimal.Decimal("0.3316"),
        ("setup", "fast"): decimal.Decimal("49.7286"),
        ("hold", "fast"): decimal.Decimal("0.1100"),
    }


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_in_both_orders(tmp_path, order):
    text = CORNERS.read_text()
    start = text.index("finish slow report_checks -path_delay max")
    end = text.index("==========", start)
    head, paths = blocks(text[start:end])
    assert len(paths) == 2
    section = head + "".join(paths[::order])
    slacks = reports.corner_slacks(written(tmp_path, "corners.rpt", text[:start] + section + text[end:]))
    assert slacks["setup", "slow"] == decimal.Decimal("49.3128")


def test_violated_slack_keeps_its_sign(tmp_path):
    text = CORNERS.read_text().replace("0.1100   slack (MET)", "-0.1100   slack (VIOLATED)")
    slacks = reports.corner_slacks(written(tmp_path, "corners.rpt", text))
    assert slacks["hold", "fast"] == decimal.Decimal("-0.1100")
    assert slacks["hold", "slow"] == decimal.Decimal("0.3316")


@pytest.mark.parametrize("old, new", [
    ("0.3316   slack (MET)", "0.33l6   slack (MET)"),
    ("0.3316   slack (MET)", "-0.3316   slack (MET)"),
    ("Corner: fast", "Corner: slow"),
    ("Path Type: min", "Path Type: max"),
    ("finish fast report_checks -path_delay min", "finish fast report_checks -path_delay max"),
    ("finish slow report_checks -path_delay max", "finish typical report_checks -path_delay max"),
])
def test_garbled_report_fails(tmp_path, old, new):
    text = CORNERS.read_text()
    assert old in text
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(written(tmp_path, "corners.rpt", text.replace(old, new, 1)))


def test_section_without_paths_fails(tmp_path):
    text = CORNERS.read_text()
    start = text.index("finish fast report_checks -path_delay min")
    text = text[:start] + "finish fast report_checks -path_delay min\nNo paths found.\n"
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(written(tmp_path, "corners.rpt", text))


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(tmp_path / "6_finish_corners.rpt")


# ======================================================================
# Routing violations
# ======================================================================

def test_known_violations():
    assert reports.route_violations(ROUTE) == 0


def test_drc_and_antenna_violations_add(tmp_path):
    metrics = json.loads(ROUTE.read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    metrics["detailedroute__antenna__violating__pins"] = 5
    assert reports.route_violations(written(tmp_path, "route.json", json.dumps(metrics))) == 5


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__antenna__violating__nets", None),
    ("detailedroute__route__drc_errors", "0"),
    ("detailedroute__antenna__violating__nets", -1),
])
def test_bad_route_metric_fails(tmp_path, key, value):
    metrics = json.loads(ROUTE.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(reports.ReportError):
        reports.route_violations(written(tmp_path, "route.json", json.dumps(metrics)))


def test_garbled_route_metrics_fail(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.route_violations(written(tmp_path, "route.json", ROUTE.read_text()[:-20]))
    with pytest.raises(reports.ReportError):
        reports.route_violations(tmp_path / "missing.json")


# ======================================================================
# Derate
# ======================================================================

def test_known_derate():
    assert reports.derate_pct(SDC) == decimal.Decimal("5")


SPLIT = {
    "early_cell": "set_timing_derate -early -cell_delay 0.9700",
    "late_cell": "set_timing_derate -late -cell_delay 1.0500",
    "early_net": "set_timing_derate -early -net_delay 0.9500",
    "late_net": "set_timing_derate -late -net_delay 1.0800",
}


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_derate_in_both_orders(tmp_path, order):
    lines = list(SPLIT.values())[::order]
    assert reports.derate_pct(written(tmp_path, "final.sdc", "\n".join(lines) + "\n")) == decimal.Decimal("3")


def test_instance_derate_is_left_out(tmp_path):
    lines = list(SPLIT.values()) + ["set_timing_derate -late 1.0100 [get_cells {_4_}]"]
    assert reports.derate_pct(written(tmp_path, "final.sdc", "\n".join(lines) + "\n")) == decimal.Decimal("3")


@pytest.mark.parametrize("missing", list(SPLIT))
def test_missing_derate_fails(tmp_path, missing):
    lines = [line for name, line in SPLIT.items() if name != missing]
    with pytest.raises(reports.ReportError):
        reports.derate_pct(written(tmp_path, "final.sdc", "\n".join(lines) + "\n"))


def test_garbled_derate_fails(tmp_path):
    text = SDC.read_text().replace("-late 1.0500", "-late 1.O500")
    with pytest.raises(reports.ReportError):
        reports.derate_pct(written(tmp_path, "final.sdc", text))
    with pytest.raises(reports.ReportError):
        reports.derate_pct(tmp_path / "missing.sdc")


# ======================================================================
# Figures of a flow folder
# ======================================================================

def flow_folder(tmp_path):
    for folder, source, name in [("reports", CORNERS, "6_finish_corners.rpt"),
                                 ("logs", ROUTE, "5_2_route.json"),
                                 ("results", SDC, "6_1_fill.sdc")]:
        target = tmp_path / folder / reports.STAGE
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target / name)
    return tmp_path


def test_figures_printed(tmp_path, capsys):
    assert reports.main([str(flow_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0",
        "derate_pct = 5.0000",
        "setup_slack_slow_ns = 49.3128",
        "hold_slack_slow_ns = 0.3316",
        "setup_slack_fast_ns = 49.7286",
        "hold_slack_fast_ns = 0.1100",
    ]


@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "5_2_route.json", "6_1_fill.sdc"])
def test_missing_report_prints_nothing(tmp_path, capsys, name):
    folder = flow_folder(tmp_path)
    next(folder.rglob(name)).unlink()
    assert reports.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err
