import importlib.util
import itertools
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import farwake_model as model  # noqa: E402
from conftest import run_case  # noqa: E402

spec = importlib.util.spec_from_file_location("word_bits", ROOT / "benches" / "word_bits.py")
word_bits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(word_bits)

UT = 25.85


def law(n=1.2, k=1.0):
    return {"slope_factor": n, "step_scale": k, "ut_mv": UT}


def params(**changes):
    values = {
        "slope_factor": 1.4, "step_scale": 1.0, "ut_mv": UT, "tau_attack_ns": 30.0,
        "tau_decay_ns": 60.0, "vref_mv": 75.0, "threshold_mv": 3.0, "code_step_mv": 0.75,
        "divider_static": 0.8, "divider": 0.75, "det_noise_uv": 300.0, "stage_noise_uv": 60.0,
        "ktc_noise_uv": 230.0, "noise_uv": 400.0, "vrefc_mv": 225.0, "threshold_coarse_mv": 9.0,
        "code_step_coarse_mv": 2.25,
    }
    values.update(changes)
    return values


# step law

def test_small_signal_limit():
    for n, k in ((1.2, 1.0), (1.5, 0.8)):
        assert model.step_mv(0.5, law(n, k)) == pytest.approx(k * 0.5**2 / (4 * n * UT), rel=1e-3)


def test_large_signal_slope_is_the_scale():
    nut = 1.3 * UT
    slope = (model.step_mv(201 * nut, law(1.3, 0.9)) - model.step_mv(200 * nut, law(1.3, 0.9))) / nut
    assert slope == pytest.approx(0.9 * (1 - 1 / 400), rel=1e-3)


def test_log_i0_is_finite_and_continuous():
    assert model.log_i0(0.0) == pytest.approx(0.0)
    assert model.log_i0(2.0) == pytest.approx(math.log(2.2795853), rel=1e-6)
    # the asymptotic series takes over at 500, where numpy's I0 is still finite
    assert model.log_i0(600.0) == pytest.approx(math.log(np.i0(600.0)), rel=1e-12)
    assert np.isfinite(model.log_i0(1e6))


def test_fit_recovers_the_law():
    truth = law(1.37, 1.02)
    amplitudes = [15.0, 25.0, 40.0, 60.0]
    steps = model.step_mv(amplitudes, truth)
    n, k = model.fit_step_law(amplitudes, steps, UT)
    assert n == pytest.approx(1.37, rel=1e-4)
    assert k == pytest.approx(1.02, rel=1e-4)


@pytest.mark.parametrize("steps", [[1.5, 4.2, -10.5, 21.6], [1.5, 4.2, float("nan"), 21.6], [1.5, 4.2, 10.5]])
def test_fit_refuses_bad_steps(steps):
    with pytest.raises(model.ModelError):
        model.fit_step_law([15.0, 25.0, 40.0, 60.0], steps, UT)


def test_amplitude_for_step_inverts_the_law():
    amplitude = model.amplitude_for_step_mv(5.0, law(1.3, 0.95))
    assert model.step_mv(amplitude, law(1.3, 0.95)) == pytest.approx(5.0, rel=1e-9)


# envelope

def test_envelope_attack_and_decay():
    values = params(tau_attack_ns=30.0, tau_decay_ns=90.0)
    samples = [[-10.0, 30.0, 1000.0, 1090.0]]
    envelope = model.envelope_mv(samples, [0.0], [1], 8.0, values)[0]
    end = 8.0 * (1 - math.exp(-1000 / 30))
    assert envelope[0] == 0.0
    assert envelope[1] == pytest.approx(8.0 * (1 - math.exp(-1)))
    assert envelope[2] == pytest.approx(end)
    assert envelope[3] == pytest.approx(end * math.exp(-1))


def test_envelope_carries_over_whole_bits():
    values = params(tau_attack_ns=30.0, tau_decay_ns=500.0)
    envelope = model.envelope_mv([[2000.0, 2030.0]], [0.0], [1, 0, 1], 6.0, values)[0]
    left = 6.0 * (1 - math.exp(-1000 / 30)) * math.exp(-2)
    assert envelope[0] == pytest.approx(left)
    assert envelope[1] == pytest.approx(6.0 + (left - 6.0) * math.exp(-1))


def test_envelope_per_word_start():
    values = params(tau_attack_ns=50.0)
    envelope = model.envelope_mv([[100.0], [100.0]], [0.0, 50.0], [1], 4.0, values)
    assert envelope[0, 0] == pytest.approx(4.0 * (1 - math.exp(-2)))
    assert envelope[1, 0] == pytest.approx(4.0 * (1 - math.exp(-1)))


# controller against the word bench's replay

def record_decisions(word, pair, lead=5, lead_in=2):
    """decisions of a word record whose ones sit only on the voted pair of each one bit"""
    bits = [0] * lead_in + [(word >> shift) & 1 for shift in range(7, -1, -1)]
    decisions = [0] * (lead + 4 * len(bits) + 4)
    for index, bit in enumerate(bits):
        if bit:
            first = lead + 4 * index
            decisions[first + pair] = decisions[first + pair + 1] = 1
    return decisions


@pytest.mark.parametrize("pair", [0, 1, 2, 3])
@pytest.mark.parametrize("word", [0xB4, 0xB5])
def test_first_match_agrees_with_word_bits(pair, word):
    decisions = record_decisions(word, pair)
    expected = word_bits.first_match(decisions, [True] * len(decisions), 0xB4)
    found = int(model.first_match([decisions], 0xB4)[0])
    assert found == (-1 if expected is None else expected)
    assert (found >= 0) == (word == 0xB4)


def test_first_match_on_random_records():
    generator = np.random.default_rng(7)
    clean = np.array(record_decisions(0xB4, 1))
    rows = np.where(generator.random((300, len(clean))) < 0.04, 1 - clean, clean)
    found = model.first_match(rows, 0xB4)
    for row, index in zip(rows, found):
        expected = word_bits.first_match(list(row), [True] * len(row), 0xB4)
        assert index == (-1 if expected is None else expected)
    assert 0 < np.count_nonzero(found >= 0) < len(rows)


def test_no_match_before_a_full_window():
    decisions = record_decisions(0xB4, 1, lead=0, lead_in=0)[:32]
    assert model.first_match([decisions[:31]], 0xB4)[0] == -1
    assert model.first_match([[0] * 20 + [1, 1]], 0xB4)[0] == -1


# Manchester controller

def chip_decisions(word, pair, lead=5):
    """decisions of a Manchester record whose ones sit only on the voted pair of each carrier chip"""
    chips = model.manchester_record_chips(word)
    decisions = [0] * (lead + 4 * len(chips) + 4)
    for index, chip in enumerate(chips):
        if chip:
            decisions[lead + 4 * index + pair] = decisions[lead + 4 * index + pair + 1] = 1
    return decisions


def manchester_reference(decisions, word):
    """the controller's rule one decision at a time, as the record benches replay it"""
    found = word_bits.first_match(decisions, [True] * len(decisions), word, word_bits.MANCHESTER)
    return -1 if found is None else found


def test_manchester_chips():
    assert model.manchester_record_chips(0xB4) == [0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("pair", [0, 1, 2, 3])
def test_manchester_record_matches_at_its_last_chip(pair):
    # the last chip (17 of the record) is voted on decisions 68 + pair and 69 + pair after the lead
    decisions = chip_decisions(0xB4, pair)
    assert model.manchester_first_match([decisions], 0xB4)[0] == 5 + 69 + pair
    assert model.manchester_first_match([[0] * 3 + decisions], 0xB4)[0] == 5 + 69 + pair + 3
    assert model.manchester_first_match([decisions], 0xB5)[0] == -1
    assert model.first_match([decisions], 0xB4)[0] == -1


def test_manchester_match_on_random_records():
    generator = np.random.default_rng(11)
    clean = np.array(chip_decisions(0xB4, 2))
    rows = np.where(generator.random((300, len(clean))) < 0.03, 1 - clean, clean)
    found = model.manchester_first_match(rows, 0xB4)
    for row, index in zip(rows, found):
        assert index == manchester_reference(list(row), 0xB4)
    assert 0 < np.count_nonzero(found >= 0) < len(rows)


@pytest.mark.parametrize("word", [0xB4, 0xFF, 0x00])
@pytest.mark.parametrize("level", [0, 1])
def test_constant_decisions_never_match(word, level):
    assert model.manchester_first_match([[level] * 200], word)[0] == -1


def test_an_on_off_carrier_matches_the_words_one_chip_apart():
    # 500 kHz on and off: chip 0 is the off chip at decision 63 and an on chip at 65
    square = [1, 1, 1, 1, 0, 0, 0, 0] * 12
    assert model.manchester_first_match([square], 0xFF)[0] == 63
    assert model.manchester_first_match([square], 0x00)[0] == 65
    assert model.manchester_first_match([square], 0xB4)[0] == -1


def test_no_manchester_match_before_64_decisions():
    # without the lead-in the word's last chip pair is complete at decision 62
    early = chip_decisions(0xB4, 1, lead=0)[8:]
    assert manchester_reference([0] + early, 0xB4) == 63
    assert model.manchester_first_match([early], 0xB4)[0] == -1
    assert model.manchester_first_match([[0] + early], 0xB4)[0] == 63


# noise and false wakes

@pytest.mark.parametrize("x, q", [(0.0, 0.5), (1.0, 0.158655254), (3.0, 1.349898e-3), (6.0, 9.865876e-10)])
def test_gaussian_tail(x, q):
    assert model.gaussian_tail(x) == pytest.approx(q, rel=1e-6)


def test_false_wakes_against_every_pattern():
    p = 0.3
    sigma = model.FALSE_WAKE_THRESHOLD_MV / 0.5244005127080407
    assert model.gaussian_tail(model.FALSE_WAKE_THRESHOLD_MV / sigma) == pytest.approx(p, rel=1e-9)

    # 16 vote samples; a word of k ones matches when each one bit has two ones and each zero bit not
    worst = 0.0
    for ones in range(4, 9):
        word = (1 << ones) - 1
        chance = 0.0
        for pattern in itertools.product((0, 1), repeat=16):
            votes = [pattern[2 * bit] & pattern[2 * bit + 1] for bit in range(8)]
            if all(votes[bit] == (word >> bit) & 1 for bit in range(8)):
                count = sum(pattern)
                chance += p**count * (1 - p) ** (16 - count)
        worst = max(worst, chance)
    assert model.false_wakes_per_minute(sigma) == pytest.approx(4e6 * 60 * worst, rel=1e-9)


def test_false_wakes_grow_with_noise():
    assert model.false_wakes_per_minute(0.2) < model.false_wakes_per_minute(0.4) < 1


def sigma_for(p):
    return model.FALSE_WAKE_THRESHOLD_MV / model.statistics.NormalDist().inv_cdf(1 - p)


@pytest.mark.parametrize("p", [0.2, 0.4])
def test_manchester_false_wakes_bit_by_bit(p):
    # four samples a bit; a bit reads its value when the first chip votes it and the second not
    chance = {0: 0.0, 1: 0.0}
    for samples in itertools.product((0, 1), repeat=4):
        first, second = samples[0] & samples[1], samples[2] & samples[3]
        weight = p ** sum(samples) * (1 - p) ** (4 - sum(samples))
        if first != second:
            chance[first] += weight
    assert chance[0] == pytest.approx(chance[1])
    expected = 4e6 * 60 * chance[1] ** 8
    assert model.manchester_false_wakes_per_minute(sigma_for(p)) == pytest.approx(expected, rel=1e-9)


def test_manchester_false_wakes_known_values():
    assert model.manchester_false_wakes_per_minute(sigma_for(0.4)) == pytest.approx(2.4e8 * 0.1344**8, rel=1e-9)

    # one a minute needs p of 0.32 or less, against 0.09 in the 8-bit mode
    rate = model.manchester_false_wakes_per_minute
    assert rate(sigma_for(0.31)) < 1 < rate(sigma_for(0.33))
    assert model.false_wakes_per_minute(sigma_for(0.089)) < 1 < model.false_wakes_per_minute(sigma_for(0.092))


def test_manchester_rate_peaks_at_half_p_squared():
    peak = model.MANCHESTER_MODE.peak_sigmas
    assert model.gaussian_tail(peak) == pytest.approx(2 ** -0.5, rel=1e-9)
    rate = model.manchester_false_wakes_per_minute
    assert rate(1.0, peak) == pytest.approx(2.4e8 / 4**8, rel=1e-9)
    assert rate(1.0, peak - 0.1) < rate(1.0, peak) > rate(1.0, peak + 0.1)


# lowest quiet code

def test_lowest_code_takes_the_first_code_within_the_limit():
    assert model.lowest_code([5.0, 3.0, 0.5, 0.1]) == 2
    assert model.lowest_code([5.0, 0.5, 3.0, 0.1]) == 1
    assert model.lowest_code([1.0, 2.0]) == 0
    assert model.lowest_code([2.0, 1.5]) is None


def test_worst_part_of_the_spread():
    worst = model.worst_part_false_wakes
    word, manchester = model.WORD_MODE, model.MANCHESTER_MODE
    rate = model.manchester_false_wakes_per_minute

    # 8-bit: always the part three sigma toward more ones
    assert worst(word, 0.4, 3.0, 0.5) == pytest.approx(model.false_wakes_per_minute(0.4, 1.5))
    assert worst(word, 0.4, -3.0, 0.5) == pytest.approx(model.false_wakes_per_minute(0.4, -4.5))

    # Manchester: the lower edge above the peak, the upper edge below it, the peak inside
    assert worst(manchester, 0.4, 3.0, 0.5) == pytest.approx(rate(0.4, 1.5))
    assert worst(manchester, 0.4, -3.0, 0.5) == pytest.approx(rate(0.4, -1.5))
    assert worst(manchester, 0.4, 0.0, 0.5) == pytest.approx(rate(0.4, 0.4 * manchester.peak_sigmas))


def manchester_rate_by_hand(sigma_mv, threshold_mv):
    p = 1 - model.statistics.NormalDist(0, sigma_mv).cdf(threshold_mv)
    return 4e6 * 60 * (p**2 * (1 - p**2)) ** 8


# three sigma of the root sum of squares of 0.6 and 0.4 mV
SPREAD_MV = 3 * math.hypot(0.6, 0.4)


# 400 uV of noise puts the peak at -0.218 mV; the spread reaches 2.163 mV either way
@pytest.mark.parametrize("threshold, offset, rate", [
    (1.0, 1.218, 2.4e8 / 4**8),
    (3.0, SPREAD_MV, manchester_rate_by_hand(0.4, 3.0 - SPREAD_MV)),
    (-3.0, -SPREAD_MV, manchester_rate_by_hand(0.4, SPREAD_MV - 3.0)),
])
def test_worst_part_at_the_middle_code(threshold, offset, rate):
    found = model.middle_code_worst_part(params(noise_uv=400.0, threshold_mv=threshold))
    assert found[0] == pytest.approx(offset, abs=1e-3)
    assert found[1] == pytest.approx(rate, rel=1e-6)


def test_worst_part_at_the_middle_code_decides():
    # at 2.2 mV the worst part sees 0.04 mV (p = 0.46), at 3.2 mV it sees 1.04 mV (p = 0.005)
    assert model.middle_code_worst_part(params(noise_uv=400.0, threshold_mv=2.2))[1] > 1
    assert model.middle_code_worst_part(params(noise_uv=400.0, threshold_mv=3.2))[1] < 1e-10


@pytest.mark.parametrize("threshold", [1.0, 3.0, -3.0, 2.0])
@pytest.mark.parametrize("ascending", [True, False])
def test_worst_part_against_a_scan_of_the_spread(threshold, ascending):
    offsets = np.linspace(-SPREAD_MV, SPREAD_MV, 4327)
    if not ascending:
        offsets = offsets[::-1]
    rates = [manchester_rate_by_hand(0.4, threshold - offset) for offset in offsets]
    best = int(np.argmax(rates))
    offset, rate = model.middle_code_worst_part(params(noise_uv=400.0, threshold_mv=threshold))
    assert offset == pytest.approx(offsets[best], abs=2e-3)
    assert rate == pytest.approx(rates[best], rel=1e-4)


def test_worst_part_at_the_middle_code_in_the_8_bit_mode():
    offset, rate = model.middle_code_worst_part(params(noise_uv=400.0, threshold_mv=3.0), mode=model.WORD_MODE)
    assert offset == pytest.approx(SPREAD_MV, abs=1e-9)
    assert rate == pytest.approx(model.false_wakes_per_minute(0.4, 3.0 - SPREAD_MV), rel=1e-9)


def test_code_search_in_both_modes():
    values = params(noise_uv=400.0, code_step_mv=0.75)
    draws = model.Draws(words=200, seed=5)

    # 0.72 mV spread: the 8-bit mode needs 2.16 + 0.54 mV (code 4), the Manchester mode 2.16 + 0.19 mV (code 4);
    # 0.36 mV spread: 1.08 + 0.54 mV (code 3) against 1.08 + 0.19 mV (code 2)
    found = {(mode.name, sigma): model.code_search(values, mode, sigma, draws)
             for mode in model.MODES for sigma in (0.36, 0.72)}
    assert [found[key]["code"] for key in sorted(found)] == [2, 4, 3, 4]
    for result in found.values():
        code = result["code"]
        assert result["rates"][code] <= 1 < result["rates"][code - 1]
        assert result["sensitivity"] > 0


def test_code_search_without_a_quiet_code():
    values = params(noise_uv=3000.0, code_step_mv=0.1)
    found = model.code_search(values, model.WORD_MODE, 0.72, model.Draws(words=50, seed=5))
    assert found["code"] is None and "sensitivity" not in found


# offsets and misses

@pytest.fixture(scope="module")
def draws():
    return model.Draws(words=600, seed=3)


def test_offsets_of_both_signs(draws):
    values = params(noise_uv=300.0)
    near = model.amplitude_for_step_mv(3.4, values)
    centre = model.missed_words(near, values, draws, 0.0)
    assert model.missed_words(near, values, draws, 0.5) < centre < model.missed_words(near, values, draws, -0.5)

    # far above the threshold a positive offset turns the zeros into ones
    assert model.missed_words(40.0, values, draws, 0.0) == 0
    assert model.missed_words(40.0, values, draws, 4.0) == len(draws.offset)
    assert model.missed_words(40.0, values, draws, -2.0) == 0


def test_manchester_offsets_of_both_signs(draws):
    values = params(noise_uv=300.0)
    near = model.amplitude_for_step_mv(3.4, values)
    mode = model.MANCHESTER_MODE
    centre = model.missed_words(near, values, draws, 0.0, mode=mode)
    assert model.missed_words(near, values, draws, 0.5, mode=mode) < centre < \
        model.missed_words(near, values, draws, -0.5, mode=mode)

    # a part held at ones reads every chip pair as (1, 1) and never matches
    assert model.missed_words(40.0, values, draws, 0.0, mode=mode) == 0
    assert model.missed_words(40.0, values, draws, 4.0, mode=mode) == len(draws.offset)
    assert model.missed_words(40.0, values, draws, -2.0, mode=mode) == 0


def test_manchester_record_at_every_phase(draws):
    values = params(noise_uv=1.0)
    assert model.missed_words(40.0, values, draws, 0.0, mode=model.MANCHESTER_MODE) == 0

    # the 8-bit correlator never finds the word in the chips
    crossed = model.MANCHESTER_MODE._replace(match=model.first_match)
    assert model.missed_words(40.0, values, draws, 0.0, mode=crossed) == len(draws.offset)


def test_spread_widens_the_misses(draws):
    values = params(noise_uv=300.0)
    near = model.amplitude_for_step_mv(3.6, values)
    for mode in model.MODES:
        narrow = model.missed_words(near, values, draws, mode=mode, offset_sigma_mv=0.1)
        wide = model.missed_words(near, values, draws, mode=mode, offset_sigma_mv=1.5)
        assert narrow < wide


def test_draws_hold_both_signs(draws):
    assert draws.offset.min() < -2 and draws.offset.max() > 2


def test_sensitivity_is_the_edge_of_the_limit(draws):
    values = params()
    found = model.sensitivity_mv(values, draws, limit=6)
    assert model.missed_words(found, values, draws) <= 6
    assert model.missed_words(found * 0.99, values, draws) > 6


def test_phase_margins():
    # a fast detector reaches its step in every voted sample and drops to zero in every zero bit
    values = params(tau_attack_ns=1.0, tau_decay_ns=1.0, threshold_mv=2.5)
    ones, zeros = model.phase_margins_mv(values, amplitude_mv=40.0)
    assert ones == pytest.approx(float(model.step_mv(40.0, values)) - 2.5)
    assert zeros == pytest.approx(2.5)


def test_two_bit_record_uses_the_earlier_vote_sample():
    values = params(tau_attack_ns=300.0, threshold_mv=3.0)
    amplitude = model.min_detected_amplitude_mv(values)
    assert float(model.step_mv(amplitude, values)) * (1 - math.exp(-660 / 300)) == pytest.approx(3.0, rel=1e-9)


# block parameters

def slicer_figures(**changes):
    figures = {"vref_mv": 80.0, "vrefc_mv": 240.0, "det_noise_uv": 300.0, "stage_noise_uv": 50.0,
               "array_ff": 14.0, "share_code0": 0.07, "share_code4": 0.03, "share_code5": 0.02, "share_code7": 0.0,
               "plate_divider": 1.0,
               "divider": 1.0, "sampled_noise_uv": 250.0, "held_area_det": 2.5e16, "held_area_rep": 2.5e16}
    figures.update(changes)
    return figures


def detector_figures():
    truth = law(1.3, 1.0)
    figures = {"tau_attack_ns": 33.0, "tau_decay_ns": 40.0}
    for stair in model.STAIRS_MV:
        figures[f"pin_{stair}_mv"] = float(stair)
        figures[f"step_{stair}_mv"] = float(model.step_mv(stair, {**truth, "ut_mv": model.thermal_voltage_mv(27)}))
    return figures


def test_parameters_from_known_runs():
    values = model.parameters_from_runs(detector_figures(), slicer_figures(), 27.0)
    # 14 fF at 0.07 a volt is 200 fF of differential capacitance, so the divider is 1
    assert values["divider"] == pytest.approx(1.0)
    assert values["threshold_mv"] == pytest.approx(80.0 * 8.0 / 200.0)
    assert values["code_step_mv"] == pytest.approx(80.0 * 2.0 / 200.0)
    kt = model.BOLTZMANN * 300.15
    assert values["ktc_noise_uv"] == pytest.approx(math.sqrt(2 * kt / 200e-15) * 1e6)
    total = math.sqrt(300.0**2 + 2 * 50.0**2 + values["ktc_noise_uv"] ** 2)
    assert values["noise_uv"] == pytest.approx(total)
    assert values["slope_factor"] == pytest.approx(1.3, rel=1e-4)


def test_dummies_on_a_plate_node_give_the_same_threshold():
    # GN's dummies move with VREF too, so every share is 0.07 lower and code 0 reads nothing
    shifted = slicer_figures(share_code0=0.0, share_code4=-0.04, share_code5=-0.05, share_code7=-0.07)
    values = model.parameters_from_runs(detector_figures(), shifted, 27.0)
    assert values["divider"] == pytest.approx(1.0)
    assert values["threshold_mv"] == pytest.approx(80.0 * 8.0 / 200.0)
    assert values["code_step_mv"] == pytest.approx(80.0 * 2.0 / 200.0)


@pytest.mark.parametrize("plate_divider", [0.0, 1.2, float("nan"), True])
def test_held_divider_out_of_range_fails(plate_divider):
    with pytest.raises(model.ModelError, match="held slicer's divider"):
        model.parameters_from_runs(detector_figures(), slicer_figures(plate_divider=plate_divider), 27.0)


def test_divider_refers_the_stage_and_reset_noise():
    values = model.parameters_from_runs(detector_figures(), slicer_figures(share_code0=0.035,
                                        share_code4=0.015, share_code5=0.01, plate_divider=0.5, divider=0.5), 27.0)
    assert values["divider_static"] == pytest.approx(0.5)
    assert values["divider"] == pytest.approx(0.5)
    assert values["threshold_mv"] == pytest.approx(80.0 * 8.0 / 200.0)
    kt = model.BOLTZMANN * 300.15
    assert values["ktc_noise_uv"] == pytest.approx(math.sqrt(2 * kt / (200e-15 * 0.5)) * 1e6)
    total = math.sqrt(300.0**2 + 2 * 100.0**2 + values["ktc_noise_uv"] ** 2)
    assert values["noise_uv"] == pytest.approx(total)


def test_transient_divider_refers_the_threshold_and_noise():
    # static 0.8, transient 0.5: the signal lands at 0.5 and the array's step as settled
    values = model.parameters_from_runs(detector_figures(), slicer_figures(plate_divider=0.8, divider=0.5), 27.0)
    assert values["divider_static"] == pytest.approx(0.8)
    assert values["divider"] == pytest.approx(0.5)
    assert values["threshold_mv"] == pytest.approx(80.0 * 0.04 / 0.5)
    assert values["code_step_mv"] == pytest.approx(80.0 * 0.01 / 0.5)
    kt = model.BOLTZMANN * 300.15
    assert values["ktc_noise_uv"] == pytest.approx(math.sqrt(2 * kt / 200e-15) / 0.5 * 1e6)
    total = math.sqrt(300.0**2 + 2 * 100.0**2 + values["ktc_noise_uv"] ** 2)
    assert values["noise_uv"] == pytest.approx(total)


def test_slicer_noise_with_other_dividers():
    figures = slicer_figures(det_noise_uv=0.0, stage_noise_uv=40.0)
    total_half, ktc_half = model.slicer_noise_uv(figures, 27.0, 0.5)
    total_one, ktc_one = model.slicer_noise_uv(figures, 27.0, 1.0)
    assert ktc_half == pytest.approx(2 * ktc_one)
    assert total_half == pytest.approx(2 * total_one)
    assert total_one == pytest.approx(math.sqrt(2 * 40.0**2 + ktc_one**2))


def test_divider_error_is_printed(capsys):
    results = model.run_model(params(), model.Draws(words=200, seed=1))
    model.report(params(divider_static=0.8, divider=0.78), results)
    figures = model.word.figures(capsys.readouterr().out)
    assert figures["divider_error_pct"] == pytest.approx(-2.5)
    assert figures["divider"] == pytest.approx(0.78)
    assert figures["divider_static"] == pytest.approx(0.8)


@pytest.mark.parametrize("divider", [None, float("nan"), -0.7, 0.0, 1.3, "0.73"])
def test_missing_or_garbled_divider_fails(divider):
    figures = slicer_figures()
    if divider is None:
        del figures["divider"]
    else:
        figures["divider"] = divider
    with pytest.raises(model.ModelError, match="divider"):
        model.parameters_from_runs(detector_figures(), figures, 27.0)


@pytest.mark.parametrize("printed", ["divider = 0.7x3\n", "divider = nan\n", "offset_mv = 0.03\n"])
def test_slicer_bench_without_a_divider_fails(printed):
    text = "threshold_mv = 3.06\n" + printed
    with pytest.raises(model.ModelError, match="divider"):
        model.deck_figures(text, ["divider"], "slicer")


def test_slicer_deck_includes_are_inlined():
    deck = model.inline_includes(model.SEARCH_DECK.read_text())
    assert not re.search(r"^\.include\s+benches/", deck, re.MULTILINE | re.IGNORECASE)
    assert (model.ROOT / "benches" / "slicer_search.inc").read_text() in deck
    kept = "title\n.include $ROOT/benches/match_net.inc\n.include /abs/file.inc\n"
    assert model.inline_includes(kept) == kept
    with pytest.raises(model.ModelError, match="benches/absent.inc"):
        model.inline_includes("title\n.include benches/absent.inc\n")


PROBES = "Eplate held 0 xslicer.xsampler.xp xslicer.gp 1\nmeas tran a find v(xslicer.xcore.o1p) at=1n\n"


def test_inner_nets_of_an_extracted_slicer_block():
    flat = ".subckt fw_slicer DET REP GP\nX0 xcore_tr xcore_tr VSS VSS sg13_lv_nmos w=4u l=2u\n.ends\n"
    deck = model.inner_nets(PROBES, flat)
    assert "xslicer.xsampler_xp xslicer.gp" in deck
    assert "v(xslicer.xcore_o1p)" in deck


def test_inner_nets_of_the_slicer_schematic_are_kept():
    schematic = ".subckt fw_slicer DET REP\nXsampler DET REP GP GN TK TKB SH SHB VDD VSS fw_sampler\n.ends\n"
    assert model.inner_nets(PROBES, schematic) == PROBES


def test_inner_nets_without_the_slicer_block_fail():
    with pytest.raises(model.ModelError, match="fw_slicer"):
        model.inner_nets(PROBES, ".subckt fw_core GP GN\n.ends\n")


def test_shares_out_of_order_fail():
    with pytest.raises(model.ModelError):
        model.parameters_from_runs(detector_figures(), slicer_figures(share_code4=0.08), 27.0)


def test_truncated_deck_output_fails():
    text = (CASES / "model_slicer_truncated.log").read_text()
    with pytest.raises(model.ModelError, match="stage_noise_uv.*share_code0|share_code0"):
        model.deck_figures(text, ["vref_mv", "stage_noise_uv", "share_code0"], "model_slicer")


def test_capacitor_copies_from_the_netlist():
    lines = model.capacitor_copies((CASES / "model_netlist.spice").read_text()).splitlines()
    array = [line.split(None, 4)[4] for line in lines if " ct_top " in line]
    assert array == ["w=1u l=1u", "w=2u l=1u", "w=3u l=1u"]
    assert len(lines) == len(array)


def test_netlist_without_the_array_fails():
    text = (CASES / "model_netlist.spice").read_text()
    with pytest.raises(model.ModelError, match="fw_thresh"):
        model.capacitor_copies(text.split(".subckt fw_thresh")[0])


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_netlist_missing_a_cell_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "model_netlist.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "PDK_ROOT": str(tmp_path)}
    kit = tmp_path / model.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit cells\n")
    with pytest.raises(model.ModelError, match="fw_bias"):
        model.block_parameters(environment)


# parameter files

def test_parameter_file_runs(capsys):
    assert model.main(["--parameters", str(CASES / "model_parameters_tt.json")]) == 0
    printed = capsys.readouterr().out
    for name in ("missed_words", "false_wakes_per_min", "sensitivity_mv", "noise_uv", "divider_error_pct",
                 "manchester_missed_words", "manchester_false_wakes_per_min"):
        assert f"\n{name} = " in printed
    for mode in ("word", "manchester"):
        for spread in ("spec", "measured"):
            assert f"\n{mode}_{spread}_lowest_code = " in printed
            assert f"\n{mode}_{spread}_sensitivity_mv = " in printed

    # the worst part of the 0.72 mV spread at 3.008 mV and 423 uV lies at 3 sigma, 2.163 mV
    assert "\nmanchester_worst_part_offset_mv = 2.1633\n" in printed
    rate = float(re.search(r"\nmanchester_worst_part_false_wakes_per_min = (\S+)\n", printed).group(1))
    assert rate == pytest.approx(manchester_rate_by_hand(0.4233687, 3.008376 - 2.1633), rel=1e-3)


@pytest.mark.parametrize("case", ["model_parameters_garbled.json", "absent.json"])
def test_bad_parameter_file_fails(case, capsys):
    assert model.main(["--parameters", str(CASES / case)]) == 1
    assert "model:" in capsys.readouterr().err


@pytest.mark.parametrize("name, value", [("threshold_mv", -3.0), ("noise_uv", float("nan")), ("tau_decay_ns", None)])
def test_bad_parameter_values_fail(name, value):
    values = params()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(model.ModelError, match=name):
        model.check(values)


# record noise

def test_record_noise_current_of_a_known_transfer():
    # 2 x 2.5e16 ohm^2 Hz at 5 ns steps: 400 uV needs 400e-6 / sqrt(2 * 5e-9 * 5e16) A
    current = model.record_noise_na(slicer_figures(), 400.0)
    assert current == pytest.approx(400e-6 / math.sqrt(5e8) * 1e9, rel=1e-9)
    assert current == pytest.approx(17.889, rel=1e-4)
    assert model.parameters_from_runs(detector_figures(), slicer_figures(), 27.0)["record_noise_na"] == \
        pytest.approx(model.record_noise_na(slicer_figures(), model.slicer_noise_uv(slicer_figures(), 27.0, 1.0)[0]))


def test_record_noise_sums_both_sides_in_either_order():
    one = model.record_noise_na(slicer_figures(held_area_det=1e16, held_area_rep=4e16), 400.0)
    other = model.record_noise_na(slicer_figures(held_area_det=4e16, held_area_rep=1e16), 400.0)
    assert one == pytest.approx(other)
    assert one == pytest.approx(model.record_noise_na(slicer_figures(), 400.0))
    # four times the transfer needs half the current
    assert model.record_noise_na(slicer_figures(held_area_det=1e17, held_area_rep=1e17), 400.0) == \
        pytest.approx(model.record_noise_na(slicer_figures(), 400.0) / 2)


@pytest.mark.parametrize("area", [0.0, -1e16])
def test_record_noise_without_a_transfer_fails(area):
    with pytest.raises(model.ModelError):
        model.record_noise_na(slicer_figures(held_area_det=area, held_area_rep=area), 400.0)


def test_slicer_deck_without_the_transfer_fails():
    output = "vref_mv = 75\ndet_noise_uv = 330\nstage_noise_uv = 66\nsampled_noise_uv = 250\n"
    with pytest.raises(model.ModelError):
        model.deck_figures(output, model.SLICER_FIGURES, "model_slicer")


def test_transfer_integral_of_a_known_node():
    # the deck's .ac and integ lines on 100 kOhm and 1 pF, whose |Z|^2 integrates to R / 4C
    code, lines = run_case("held_transfer_rc.sp")
    assert code == 0
    area = next(float(line.split("=")[1]) for line in lines if line.startswith("held_area_det ="))
    assert area == pytest.approx(100e3 / (4 * 1e-12), rel=0.01)



def test_record_noise_step_is_the_include_step():
    text = (ROOT / "benches" / "record_noise.inc").read_text()
    steps = set(re.findall(r"trrandom\(2 (\S+) 0 \{record_noise\} 0\)", text))
    assert steps == {"5n"}
    assert model.RECORD_NOISE_STEP_S == pytest.approx(5e-9)

    # the word bench reads the same step for its noise check and limits the record's step to it
    assert model.word.noise_sources()[1] == pytest.approx(model.RECORD_NOISE_STEP_S)
    assert model.word.RECORD_MAX_STEP == pytest.approx(model.RECORD_NOISE_STEP_S)


# coarse range

@pytest.mark.parametrize("vrefc, ratio", [(240.0, 3.0), (200.0, 2.5)])
def test_coarse_range_from_known_runs(vrefc, ratio):
    values = model.parameters_from_runs(detector_figures(), slicer_figures(vrefc_mv=vrefc), 27.0)
    assert values["threshold_mv"] == pytest.approx(80.0 * 8.0 / 200.0)
    assert values["threshold_coarse_mv"] == pytest.approx(ratio * 80.0 * 8.0 / 200.0)
    assert values["code_step_coarse_mv"] == pytest.approx(ratio * 80.0 * 2.0 / 200.0)


@pytest.mark.parametrize("vrefc", [float("nan"), -240.0, 0.0])
def test_garbled_coarse_reference_fails(vrefc):
    with pytest.raises(model.ModelError, match="vrefc_mv|threshold_coarse_mv"):
        model.parameters_from_runs(detector_figures(), slicer_figures(vrefc_mv=vrefc), 27.0)


def test_missing_coarse_reference_fails():
    text = "".join(f"{name} = 1.0\n" for name in model.SLICER_FIGURES if name != "vrefc_mv")
    with pytest.raises(model.ModelError, match="vrefc_mv"):
        model.deck_figures(text, model.SLICER_FIGURES, "model_slicer")


def test_coarse_middle_code_wakes_above_its_threshold_only():
    draws = model.Draws(words=200, seed=1)
    step_80 = float(model.step_mv(model.COARSE_AMPLITUDE_MV, params()))
    assert model.coarse_middle_code(params(threshold_coarse_mv=0.5 * step_80), draws)["missed_words"] == 0
    assert model.coarse_middle_code(params(threshold_coarse_mv=1.5 * step_80), draws)["missed_words"] == 200


def test_coarse_sensitivity_is_the_fine_one_at_the_coarse_threshold():
    draws = model.Draws(words=200, seed=1)
    coarse = model.coarse_middle_code(params(threshold_coarse_mv=9.0), draws)["sensitivity"]
    assert coarse == model.sensitivity_mv(params(threshold_mv=9.0), draws)
    assert coarse > model.sensitivity_mv(params(), draws)


def test_range_rates_step_three_times_as_far():
    values = params(code_step_mv=0.75, code_step_coarse_mv=2.25, noise_uv=400.0)
    for mode in model.MODES:
        rates = model.range_rates(values, mode)
        assert rates["fine"][0] == rates["coarse"][0] == pytest.approx(mode.false_wakes(0.4, 0.0))
        assert rates["coarse"][1] == pytest.approx(rates["fine"][3])
        assert rates["coarse"][2] == pytest.approx(rates["fine"][6])
        assert 0 < rates["coarse"][1] < rates["fine"][1]


def test_coarse_figures_are_printed(capsys):
    values = params(threshold_coarse_mv=9.0, code_step_coarse_mv=2.25)
    results = model.run_model(values, model.Draws(words=200, seed=1))
    model.report(values, results)
    figures = model.word.figures(capsys.readouterr().out)
    assert figures["threshold_coarse_mv"] == pytest.approx(9.0)
    assert figures["coarse_missed_words"] == results["coarse"]["missed_words"]
    assert figures["coarse_sensitivity_mv"] == pytest.approx(results["coarse"]["sensitivity"], rel=1e-3)
    rate = model.false_wakes_per_minute(0.4, 9.0)
    assert figures["coarse_false_wakes_per_min"] == pytest.approx(rate, rel=1e-3)
