from pathlib import Path

import pytest

from measure.flow import (FlowError, HOLD_KEY, ROOT, ROUTE_KEY, SETUP_KEY, check_agreement, corner_slacks, liberty,
                          metrics, run_folder, worst)

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_final_metrics():
    found = metrics(text("6_report.json"), [SETUP_KEY, HOLD_KEY])
    assert found == {SETUP_KEY: 10.2995, HOLD_KEY: -0.0123}


def test_route_violations_after_the_last_iteration():
    assert metrics(text("5_2_route.json"), [ROUTE_KEY]) == {ROUTE_KEY: 7}


@pytest.mark.parametrize("case, keys", [("6_report_missing.json", [SETUP_KEY, HOLD_KEY]),
                                        ("6_report_text.json", [SETUP_KEY, HOLD_KEY]),
                                        ("5_2_route_cut.json", [ROUTE_KEY])])
def test_missing_text_or_cut_metrics_raise(case, keys):
    with pytest.raises(FlowError):
        metrics(text(case), keys)


def test_route_key_missing_from_the_final_report_raises():
    with pytest.raises(FlowError):
        metrics(text("6_report.json"), [ROUTE_KEY])


def test_per_corner_slack_is_the_worst_group():
    slacks = corner_slacks(text("corners.log"))
    # the slow hold's worst is the asynchronous group, the fast hold's the violated removal check
    assert slacks == {("slow", "max"): 10.2995, ("slow", "min"): 0.3634,
                      ("fast", "max"): 11.3224, ("fast", "min"): -0.0123}


def test_worst_over_corners_in_both_orders():
    assert worst({("slow", "max"): 10.2, ("fast", "max"): 11.3, ("slow", "min"): 0.36, ("fast", "min"): 0.1}, "max") == 10.2
    assert worst({("slow", "max"): 11.3, ("fast", "max"): 10.2, ("slow", "min"): 0.1, ("fast", "min"): 0.36}, "max") == 10.2
    assert worst({("slow", "min"): 0.36, ("fast", "min"): -0.01}, "min") == -0.01
    assert worst({("slow", "min"): -0.01, ("fast", "min"): 0.36}, "min") == -0.01


def test_worst_of_a_kind_not_reported_raises():
    with pytest.raises(FlowError):
        worst({("slow", "max"): 10.2}, "min")


@pytest.mark.parametrize("case", ["corners_no_hold.log", "corners_stopped.log", "corners_garbled.log"])
def test_missing_stopped_or_garbled_corner_report_raises(case):
    with pytest.raises(FlowError):
        corner_slacks(text(case))


def test_agreement_with_the_flow():
    slacks = corner_slacks(text("corners.log"))
    check_agreement(slacks, 10.2995, -0.0123)
    with pytest.raises(FlowError):
        check_agreement(slacks, 10.2995, 0.1051)
    with pytest.raises(FlowError):
        check_agreement(slacks, 11.3224, -0.0123)


def test_liberty_files_of_the_final_report():
    files = liberty(text("6_report.log"))
    assert [corner for corner, _ in files] == ["slow", "fast"]
    assert files[0][1].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert files[1][1].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_liberty_missing_for_a_corner_raises():
    with pytest.raises(FlowError):
        liberty(text("6_report_slow_only.log"))


def test_flow_folder_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="SIGNOFF_DIR"):
        run_folder()


def test_flow_folder_inside_the_repository_raises(monkeypatch):
    # the repository's own flow folder holds the configuration, which a run would otherwise clear
    monkeypatch.setenv("SIGNOFF_DIR", str(ROOT))
    with pytest.raises(FlowError, match="among the repository's sources"):
        run_folder()
