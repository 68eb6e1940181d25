import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
import flow_report  # noqa: E402

SCRIPT = ROOT / "python" / "flow_report.py"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?)$")


def run(folder):
    done = subprocess.run([sys.executable, "-B", str(SCRIPT), "--logs", str(folder), "--reports", str(folder)],
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    return done, figures


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS
def test_clean_run():
    done, figures = run(CASES / "flow_pass")
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["violations", "setup_slack_ns", "hold_slack_ns"]
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(9.7463, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1517, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    done, figures = run(CASES / "flow_negative")
    assert done.returncode == 0, done.stderr
    assert figures["setup_slack_ns"] == pytest.approx(-0.4210, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0350, abs=1e-4)


def test_violations_after_the_last_routing_pass():
    # 3 routing violations and 2 antenna nets; the earlier passes' 14, 5 and 4 must not count.
    done, figures = run(CASES / "flow_violations")
    assert done.returncode == 0, done.stderr
    assert figures["violations"] == 5


# WORST OVER CORNERS
@pytest.mark.parametrize("case, setup, hold", [
    ("flow_pass", 9.7463, 0.1517),
    ("flow_negative", -0.4210, -0.0350),
])
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_corner_in_either_order(tmp_path, case, setup, hold, order):
    report = copy_case(case, tmp_path) / "6_corner_slack.rpt"
    lines = report.read_text().splitlines()
    if order == "reversed":
        report.write_text("\n".join(reversed(lines)) + "\n")
    assert flow_report.corner_slacks(report, ["slow", "fast"]) == pytest.approx((setup, hold), abs=1e-9)


# FAILURES
def test_missing_antenna_check_fails():
    done, figures = run(CASES / "flow_missing")
    assert done.returncode != 0
    assert figures == {}
    assert "antenna" in done.stderr


def test_garbled_slack_fails():
    done, figures = run(CASES / "flow_garbled")
    assert done.returncode != 0
    assert figures == {}
    assert "0.15l7" in done.stderr


@pytest.mark.parametrize("file, old, new", [
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = O."),
    ("5_2_route.log", "Found 0 net violations.", "Found no net violations."),
    ("6_finish.rpt", "worst slack max 9.75", "worst slack max 9,75"),
    ("6_corner_slack.rpt", "corner slow setup slack 9.7463", "corner slow setup slack INF"),
    ("6_corner_slack.rpt", "corner fast hold slack 0.1517", "corner fast hold slack 1e+30"),
])
def test_garbled_number_fails(tmp_path, file, old, new):
    folder = copy_case("flow_pass", tmp_path)
    edit(folder / file, old, new)
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("file, old", [
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n"),
    ("6_corner_slack.rpt", "corner fast hold slack 0.1517\n"),
    ("6_corner_slack.rpt", "corner slow setup slack 9.7463\n"),
    ("6_finish.rpt", "worst slack max 9.75\n"),
])
def test_missing_section_fails(tmp_path, file, old):
    folder = copy_case("flow_pass", tmp_path)
    edit(folder / file, old, "")
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("file", ["5_2_route.log", "6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_file_fails(tmp_path, file):
    folder = copy_case("flow_pass", tmp_path)
    (folder / file).unlink()
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}
    assert file in done.stderr


def test_final_report_disagreeing_with_the_corners_fails(tmp_path):
    folder = copy_case("flow_pass", tmp_path)
    edit(folder / "6_finish.rpt", "worst slack max 9.75", "worst slack max 11.09")
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}
