import re

import pytest

from conftest import run_case

FIGURE = re.compile(r"^(track_det_kohm|track_rep_kohm|short_kohm) = (\S+)$")


def run_measure(case):
    code, lines = run_case(case)
    return code, {match.group(1): float(match.group(2)) for line in lines if (match := FIGURE.match(line))}


# each side in both orders, so that a swapped plate or source shows
@pytest.mark.parametrize(
    "case, det, rep, short",
    [
        ("switch_ron_ideal_a.sp", 20.0, 45.0, 70.0),
        ("switch_ron_ideal_b.sp", 45.0, 20.0, 12.0),
    ],
)
def test_measure_finds_known_resistances(case, det, rep, short):
    code, figures = run_measure(case)
    assert code == 0
    assert figures == {
        "track_det_kohm": pytest.approx(det, rel=1e-3),
        "track_rep_kohm": pytest.approx(rep, rel=1e-3),
        "short_kohm": pytest.approx(short, rel=1e-3),
    }


def test_measure_fails_without_the_plates():
    code, figures = run_measure("switch_ron_no_plates.sp")
    assert code != 0
    assert figures == {}
