import re

import pytest

from conftest import run_case

OPERATING_POINT = ("track_det_kohm", "track_rep_kohm", "short_kohm")
SWEEP = ("track_det_worst_kohm", "track_det_worst_v", "track_rep_worst_kohm", "track_rep_worst_v",
         "track_worst_kohm", "track_worst_v", "short_worst_kohm", "short_worst_v")
FIGURE = re.compile(rf"^({'|'.join(OPERATING_POINT + SWEEP)}) = (\S+)$")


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
    assert {name: figures[name] for name in OPERATING_POINT} == {
        "track_det_kohm": pytest.approx(det, rel=1e-3),
        "track_rep_kohm": pytest.approx(rep, rel=1e-3),
        "short_kohm": pytest.approx(short, rel=1e-3),
    }

    # switches that do not depend on the level read the same over the sweep
    assert figures["track_det_worst_kohm"] == pytest.approx(det, rel=1e-3)
    assert figures["track_rep_worst_kohm"] == pytest.approx(rep, rel=1e-3)
    assert figures["track_worst_kohm"] == pytest.approx(max(det, rep), rel=1e-3)
    assert figures["short_worst_kohm"] == pytest.approx(short, rel=1e-3)


# Switches run linearly from 0.25 to 0.85 V, plus a bump at 0.55 V. Each worst lies at the low end,
# the high end or in the middle, and the larger track side is DET in one case and REP in the other.
@pytest.mark.parametrize(
    "case, expected",
    [
        ("switch_ron_sloped_a.sp", {
            "track_det_kohm": 20 + 40 * 0.25 / 0.6, "track_rep_kohm": 50 - 35 * 0.27 / 0.6,
            "short_kohm": 10 + 30 * (1 - 0.1**2),
            "track_det_worst_kohm": 60.0, "track_det_worst_v": 0.85,
            "track_rep_worst_kohm": 50.0, "track_rep_worst_v": 0.25,
            "track_worst_kohm": 60.0, "track_worst_v": 0.85,
            "short_worst_kohm": 40.0, "short_worst_v": 0.55,
        }),
        ("switch_ron_sloped_b.sp", {
            "track_det_kohm": 45 - 33 * 0.25 / 0.6, "track_rep_kohm": 18 + 52 * 0.27 / 0.6,
            "short_kohm": 35 - 27 * 0.27 / 0.6,
            "track_det_worst_kohm": 45.0, "track_det_worst_v": 0.25,
            "track_rep_worst_kohm": 70.0, "track_rep_worst_v": 0.85,
            "track_worst_kohm": 70.0, "track_worst_v": 0.85,
            "short_worst_kohm": 35.0, "short_worst_v": 0.25,
        }),
    ],
)
def test_sweep_finds_the_worst_at_either_end(case, expected):
    code, figures = run_measure(case)
    assert code == 0
    assert figures == {name: pytest.approx(value, rel=2e-3) for name, value in expected.items()}


@pytest.mark.parametrize("case", ["switch_ron_no_plates.sp", "switch_ron_no_det.sp"])
def test_measure_fails_without_the_plates_or_det(case):
    code, figures = run_measure(case)
    assert code != 0
    assert figures == {}


def test_sweep_fails_on_a_reading_below_zero():
    code, figures = run_measure("switch_ron_sloped_negative.sp")
    assert code != 0
    assert not any(name in figures for name in SWEEP)
