import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases"

ROUTE = "5_2_route.json"
REPORT = "6_report.json"


def log_dir(tmp_path, report_changes=None):
    shutil.copy(CASES / "flow_route.json", tmp_path / ROUTE)
    report = json.loads((CASES / "flow_report.json").read_text())
    report.update(report_changes or {})
    (tmp_path / REPORT).write_text(json.dumps(report))
    return tmp_path


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_known_report(tmp_path):
    code, figures, errors = run(log_dir(tmp_path))
    assert code == 0, errors
    assert figures == {"route_violations": 5, "worst_slack_slow_ns": 0.25, "worst_slack_fast_ns": 0.4}


def test_worst_in_both_orders(tmp_path):
    swapped = {
        "finish__timing__setup__ws__corner:slow": 0.25,
        "finish__timing__hold__ws__corner:slow": 73.5,
        "finish__timing__setup__ws__corner:fast": 2.0,
        "finish__timing__hold__ws__corner:fast": 0.4,
    }
    code, figures, errors = run(log_dir(tmp_path, swapped))
    assert code == 0, errors
    assert figures["worst_slack_slow_ns"] == 0.25
    assert figures["worst_slack_fast_ns"] == 0.4


def test_negative_slack_keeps_its_sign(tmp_path):
    code, figures, errors = run(log_dir(tmp_path, {"finish__timing__hold__ws__corner:fast": -0.05}))
    assert code == 0, errors
    assert figures["worst_slack_fast_ns"] == -0.05
    assert figures["worst_slack_slow_ns"] == 0.25


@pytest.mark.parametrize("name", [ROUTE, REPORT])
def test_missing_report_fails(tmp_path, name):
    folder = log_dir(tmp_path)
    (folder / name).unlink()
    code, figures, errors = run(folder)
    assert code != 0
    assert figures == {}
    assert name in errors


@pytest.mark.parametrize("name", [ROUTE, REPORT])
def test_truncated_report_fails(tmp_path, name):
    folder = log_dir(tmp_path)
    text = (folder / name).read_text()
    (folder / name).write_text(text[: len(text) // 2])
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize(
    "changes",
    [
        {"finish__timing__hold__ws__corner:slow": "n/a"},
        {"finish__timing__setup__ws__corner:fast": None},
        {"finish__timing__setup__ws__corner:slow": 1e39},
    ],
)
def test_unreadable_slack_fails(tmp_path, changes):
    code, figures, _ = run(log_dir(tmp_path, changes))
    assert code != 0
    assert figures == {}


def test_missing_corner_fails(tmp_path):
    folder = log_dir(tmp_path)
    report = json.loads((folder / REPORT).read_text())
    del report["finish__timing__hold__ws__corner:fast"]
    (folder / REPORT).write_text(json.dumps(report))
    code, figures, errors = run(folder)
    assert code != 0
    assert figures == {}
    assert "hold__ws__corner:fast" in errors


def test_garbled_violation_count_fails(tmp_path):
    folder = log_dir(tmp_path)
    route = json.loads((folder / ROUTE).read_text())
    route["detailedroute__route__drc_errors"] = -1
    (folder / ROUTE).write_text(json.dumps(route))
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}
