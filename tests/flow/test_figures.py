import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def run(capsys, slow, fast, drc, log):
    code = figures.main(["--slow", str(slow), "--fast", str(fast), "--drc", str(drc), "--route-log", str(log)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# CLEAN RUN

def test_clean_run_prints_three_figures(tmp_path, capsys):
    drc = write(tmp_path, "empty.rpt", "")
    code, out, _ = run(capsys, CASES / "slow.rpt", CASES / "fast.rpt", drc, CASES / "route_clean.log")
    assert code == 0
    assert out.splitlines() == ["setup_slack_ns = 3.8020", "hold_slack_ns = 0.2107", "route_violations = 0"]


def test_router_report_with_five_violations():
    assert figures.route_violations(CASES / "route_drc_five.rpt", CASES / "route_five.log") == 5


# REPORTS THAT MUST FAIL

def test_missing_report_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "none.rpt", CASES / "fast.rpt", CASES / "route_drc_five.rpt",
                         CASES / "route_five.log")
    assert code == 1
    assert out == ""
    assert "missing" in err


def test_missing_drc_report_is_not_zero(tmp_path):
    with pytest.raises(figures.ReportError, match="missing"):
        figures.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


@pytest.mark.parametrize("text, message", [
    ("corner slow\nworst slack max INF\n", "no path was timed"),
    ("corner slow\nworst slack max nan\n", "no path was timed"),
    ("corner slow\nworst slack max 1.2x\n", "not a number"),
    ("corner slow\n", "found 0"),
    ("worst slack max 1.0\nworst slack max 2.0\n", "found 2"),
    ("worst slack min 1.0\n", "expected max"),
])
def test_bad_setup_report_fails(tmp_path, text, message):
    with pytest.raises(figures.ReportError, match=message):
        figures.worst_slack(write(tmp_path, "slow.rpt", text), "max")


def test_negative_slack_is_kept(tmp_path):
    path = write(tmp_path, "fast.rpt", "corner fast\nworst slack min -0.0312\n")
    assert figures.worst_slack(path, "min") == pytest.approx(-0.0312)


def test_garbled_drc_line_fails(tmp_path):
    text = (CASES / "route_drc_five.rpt").read_text() + "Segmentation fault\n"
    with pytest.raises(figures.ReportError, match="unreadable"):
        figures.route_violations(write(tmp_path, "drc.rpt", text), CASES / "route_five.log")


def test_count_that_disagrees_with_router_fails():
    with pytest.raises(figures.ReportError, match="counted 0"):
        figures.route_violations(CASES / "route_drc_five.rpt", CASES / "route_clean.log")


def test_unfinished_router_fails(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(figures.ReportError, match="did not complete"):
        figures.route_violations(write(tmp_path, "drc.rpt", ""), log)
