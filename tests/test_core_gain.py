import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^gain = (\S+)$")


def run_measure(case):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    result = subprocess.run(
        [ngspice, "-b", str(CASES / case)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = [float(match.group(1)) for line in result.stdout.splitlines() if (match := FIGURE.match(line.strip()))]
    return result.returncode, figures


# each ideal core injects 50 uV at its input and 5 mV at its output in every amplify phase
@pytest.mark.parametrize(
    "case, gain",
    [
        ("core_gain_ideal_40.sp", 40.0),
        ("core_gain_ideal_inverting.sp", -25.0),
    ],
)
def test_measure_finds_known_gain(case, gain):
    code, figures = run_measure(case)
    assert code == 0
    assert figures == [pytest.approx(gain, rel=1e-3)]


@pytest.mark.parametrize("case", ["core_gain_no_step.sp", "core_gain_no_latch_node.sp"])
def test_measure_fails_without_a_step_or_a_latch_node(case):
    code, figures = run_measure(case)
    assert code != 0
    assert figures == []
