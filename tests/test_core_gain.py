import re

import pytest

from conftest import run_case

FIGURE = re.compile(r"^gain = (\S+)$")


def run_measure(case):
    code, lines = run_case(case)
    return code, [float(match.group(1)) for line in lines if (match := FIGURE.match(line))]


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
