import shutil
from pathlib import Path

import pytest

from flow import results

CASES = Path(__file__).parent / "cases"


def test_slack_is_the_worst_group():
    assert results.read_slack(CASES / "flow_slack_two_groups.rpt") == pytest.approx(13.5134)


def test_negative_slack_keeps_its_sign():
    assert results.read_slack(CASES / "flow_slack_negative.rpt") == pytest.approx(-0.0420)


@pytest.mark.parametrize("name", ["flow_slack_no_paths.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_infinite.rpt", "flow_slack_missing.rpt"])
def test_unreadable_slack_report_fails(name):
    with pytest.raises(results.ReportError):
        results.read_slack(CASES / name)


def test_route_counts():
    assert results.read_route(CASES / "flow_route_known.json") == {"drc_violations": 3, "antenna_nets": 1}


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json", "flow_route_missing.json"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(results.ReportError):
        results.read_route(CASES / name)


def reports(folder, worse_corner):
    for check in results.CHECKS:
        for corner in results.CORNERS:
            source = "flow_slack_negative.rpt" if corner == worse_corner else "flow_slack_two_groups.rpt"
            shutil.copy(CASES / source, folder / f"kosvel_{check}_{corner}.rpt")


@pytest.mark.parametrize("worse_corner", ["slow", "fast"])
def test_worst_corner_in_either_order(tmp_path, worse_corner):
    reports(tmp_path, worse_corner)
    values = results.figures(tmp_path, CASES / "flow_route_known.json")
    other = "fast" if worse_corner == "slow" else "slow"
    assert values["setup_slack_ns"] == pytest.approx(-0.0420)
    assert values["hold_slack_ns"] == pytest.approx(-0.0420)
    assert values[f"setup_slack_{other}_ns"] == pytest.approx(13.5134)
    assert values["route_violations"] == 4


def test_missing_corner_report_fails(tmp_path):
    reports(tmp_path, "slow")
    (tmp_path / "kosvel_hold_fast.rpt").unlink()
    with pytest.raises(results.ReportError):
        results.figures(tmp_path, CASES / "flow_route_known.json")


def test_main_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    assert results.main([str(tmp_path), str(CASES / "flow_route_known.json")]) == 1
    assert "flow:" in capsys.readouterr().err
