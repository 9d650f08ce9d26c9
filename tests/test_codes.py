import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("codes", ROOT / "scripts" / "codes.py")
codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(codes)

DECK = "title\n.param search_code=4\n.csparam search_code={search_code}\n.control\n.endc\n.end\n"


def test_step_of_an_even_ladder():
    step, errors = codes.step_and_errors([0.75 * code for code in range(8)])
    assert step == pytest.approx(0.75)
    assert errors == pytest.approx([0.0] * 7, abs=1e-12)


def test_step_error_lands_on_its_code():
    # code 4 and above sit 0.1 mV high: the step from 3 to 4 is long, the others short
    ladder = [2.25 * code + (0.1 if code >= 4 else 0.0) for code in range(8)]
    step, errors = codes.step_and_errors(ladder)
    assert step == pytest.approx(2.25 + 0.1 * sum(range(4, 8)) / sum(c * c for c in range(8)))
    assert max(errors, key=abs) == pytest.approx(errors[3])
    assert errors[3] == pytest.approx(2.35 - step)
    assert all(error < 0 for index, error in enumerate(errors) if index != 3)


def test_code_goes_last_before_end():
    deck = codes.code_deck(DECK, 6)
    assert deck.endswith(".endc\n.param search_code=6\n.end\n")
    assert deck.index(".param search_code=4") < deck.index(".param search_code=6")


@pytest.mark.parametrize("deck", ["title\n.control\n.endc\n.end\n", DECK.replace(".end\n", ""),
                                  DECK + ".csparam search_code={search_code}\n"])
def test_deck_without_one_code_parameter_or_end_fails(deck):
    with pytest.raises(codes.CodesError):
        codes.code_deck(deck, 3)


def test_thresholds_are_read_by_name():
    text = "code_threshold_coarse_mv = 6.81\nthreshold_mv = 2.4\ncode_threshold_mv = 2.27\n"
    assert codes.read_thresholds(text, 3) == {"fine": 2.27, "coarse": 6.81}


@pytest.mark.parametrize("text", ["code_threshold_mv = 2.27\n", "code_threshold_mv = 2.27\ncode_threshold_coarse_mv = 6.8x\n", ""])
def test_missing_or_garbled_threshold_fails(text):
    with pytest.raises(codes.CodesError):
        codes.read_thresholds(text, 3)


def test_missing_run_fails(tmp_path, capsys):
    assert codes.main([str(tmp_path)]) == 1
    assert "no slicer run" in capsys.readouterr().err
