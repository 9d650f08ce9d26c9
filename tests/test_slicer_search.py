import re

import pytest

from conftest import run_case

FIGURE = re.compile(r"^(offset_mv|offset_raw_mv|threshold_mv|threshold_coarse_mv|coarse_ratio|divider) = (\S+)$")


def run_search(case):
    code, lines = run_case(case)
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, figures


# offset, first-stage offset at GP - GN, sampler divider, idle difference and coarse code-4
# threshold of each ideal case (the fine code 4 is 3 mV); the negative case also injects 2 mV
# at the first stage's output in every amplify phase. VREF puts the code-4 search's start
# 0.19 mV below the flip in the first case, 0.09 mV above it in the second, so its first steps
# run both ways, and 9 mV above it in the third, as a threshold array typed ten times too large
# would. VREFC / VREF puts the coarse search's start 0.15 mV above its flip in the first case
# and 0.45 mV below it in the second, whose coarse step is 2.8 times the fine one.
@pytest.mark.parametrize(
    "case, offset, stage_offset, divider, idle, coarse",
    [
        ("slicer_ideal_pos.sp", 0.8, -2.0, 1.0, 0.2, 9.0),
        ("slicer_ideal_neg.sp", -1.3, 3.0, 0.6, -0.4, 8.4),
        ("slicer_ideal_far.sp", 0.8, -2.0, 1.0, 0.2, 9.0),
    ],
)
def test_search_finds_known_offset(case, offset, stage_offset, divider, idle, coarse):
    code, figures = run_search(case)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.05)
    assert figures["threshold_mv"] == pytest.approx(offset + 3.0 - idle, abs=0.05)
    assert figures["threshold_coarse_mv"] == pytest.approx(offset + coarse - idle, abs=0.08)
    assert figures["coarse_ratio"] == pytest.approx(coarse / 3.0, abs=0.04)
    assert figures["divider"] == pytest.approx(divider, rel=0.01)
    assert figures["offset_raw_mv"] == pytest.approx(-stage_offset / divider, rel=0.02)


@pytest.mark.parametrize(
    "case", ["slicer_no_flip.sp", "slicer_no_decision.sp", "slicer_no_vref.sp", "slicer_no_vrefc.sp"]
)
def test_search_fails_without_a_flip(case):
    code, figures = run_search(case)
    assert code != 0
    assert figures == {}


def test_code0_alone_gives_the_same_offset_and_divider():
    code_both, both = run_search("slicer_ideal_pos.sp")
    code_alone, alone = run_search("slicer_ideal_code0.sp")
    assert code_both == 0 and code_alone == 0
    assert "threshold_mv" not in alone
    for name in ("offset_mv", "offset_raw_mv", "divider"):
        assert alone[name] == both[name]


def test_fine_range_alone_gives_the_same_fine_figures():
    code_all, every = run_search("slicer_ideal_pos.sp")
    code_fine, fine = run_search("slicer_ideal_fine.sp")
    assert code_all == 0 and code_fine == 0
    assert "threshold_coarse_mv" not in fine and "coarse_ratio" not in fine
    for name in ("offset_mv", "offset_raw_mv", "divider", "threshold_mv"):
        assert fine[name] == every[name]
