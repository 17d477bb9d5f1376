import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "flow"))

import route_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "route"


def read(name):
    return (CASES / name).read_text()


def test_clean_route_passes_with_iterations():
    assert route_report.judge(read("clean_route.txt"), read("clean.rpt")) == [93, 28, 38, 0]


def test_one_violation_fails():
    with pytest.raises(route_report.RouteError, match="ended with 1 violations"):
        route_report.judge(read("stuck_route.txt"), read("stuck.rpt"))


def test_report_and_log_must_agree_both_ways():
    with pytest.raises(route_report.RouteError, match="the report lists 1"):
        route_report.judge(read("clean_route.txt"), read("stuck.rpt"))
    with pytest.raises(route_report.RouteError, match="the report lists 0"):
        route_report.judge(read("stuck_route.txt"), read("clean.rpt"))


def test_last_iteration_must_match_final_count():
    log = read("clean_route.txt").replace("flow: 0 detailed-route", "flow: 1 detailed-route")
    with pytest.raises(route_report.RouteError, match="after the last of 4 iterations"):
        route_report.judge(log, read("stuck.rpt"))


def test_one_antenna_violation_fails_on_nets_and_on_pins():
    for line, found in (("Found 0 net violations", "Found 1 net violations"), ("Found 0 pin violations", "Found 1 pin violations")):
        with pytest.raises(route_report.RouteError, match="check_antennas found"):
            route_report.judge(read("clean_route.txt").replace(line, found), read("clean.rpt"))


@pytest.mark.parametrize("cut", ["flow: 0 detailed-route violations", "[INFO ANT-0001] Found 0 pin violations.",
                                 "[INFO DRT-0199]   Number of violations = "])
def test_missing_lines_fail(cut):
    log = "\n".join(line for line in read("clean_route.txt").splitlines() if not line.startswith(cut))
    with pytest.raises(route_report.RouteError):
        route_report.judge(log, read("clean.rpt"))


def test_garbled_counts_fail():
    with pytest.raises(route_report.RouteError, match="unreadable"):
        route_report.judge(read("clean_route.txt").replace("flow: 0 detailed", "flow: none detailed"), read("clean.rpt"))
    with pytest.raises(route_report.RouteError, match="unreadable"):
        route_report.judge(read("clean_route.txt").replace("violations = 38.", "violations = 3x8."), read("clean.rpt"))


def test_final_count_given_twice_fails():
    with pytest.raises(route_report.RouteError, match="twice"):
        route_report.judge(read("clean_route.txt") + "flow: 0 detailed-route violations\n", read("clean.rpt"))


def test_missing_report_fails(tmp_path, capsys):
    assert route_report.main([str(CASES / "clean_route.txt"), str(tmp_path / "absent.rpt")]) == 1
    assert "route:" in capsys.readouterr().err
    assert route_report.main([str(CASES / "clean_route.txt"), str(CASES / "clean.rpt")]) == 0
