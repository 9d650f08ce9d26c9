import importlib.util
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("word_bits", ROOT / "benches" / "word_bits.py")
word_bits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(word_bits)

PERIOD = 250e-9
FIRST_EDGE = 20e-9
EDGES_BEFORE = 4
RECORD_START = FIRST_EDGE + EDGES_BEFORE * PERIOD + 90e-9
VDD = 1.2


def sent_bits(word, lead_in=2):
    return [0] * lead_in + [(word >> shift) & 1 for shift in range(7, -1, -1)]


def sample_decisions(bits, pattern=None):
    # a bit starts 90 ns after edge EDGES_BEFORE, so its samples are the next four edges.
    # By default the first two carry the opposite value, so only samples 3 and 4 match.
    pattern = pattern or (lambda bit: [1 - bit, 1 - bit, bit, bit])
    decisions = [0] * (EDGES_BEFORE + 1)
    for bit in bits:
        decisions += pattern(bit)
    return decisions + [0, 0, 0]


def pair_decisions(bits, pair):
    # ones only on the voted pair of each one bit, so no other pair matches
    decisions = [0] * (EDGES_BEFORE + 1 + 4 * len(bits) + 3)
    for index, bit in enumerate(bits):
        if bit:
            first = EDGES_BEFORE + 1 + 4 * index
            voted = [first + 3, first + 4] if pair == 0 else [first + pair - 1, first + pair]
            for sample in voted:
                decisions[sample] = 1
    return decisions


def write_record(path, decisions, delay_periods=1, wake_at=None, step=5e-9, drop=None, garble=False,
                 take_from=0, period=PERIOD):
    edges = [FIRST_EDGE + k * period for k in range(len(decisions))]
    end = edges[-1] + period
    names = ["time", "v(clk)", "v(latr)", "v(dout)", "v(wake)"]
    if drop:
        names.remove(drop)
    rows = []
    t = 0.0
    while t <= end:
        cycles = (t - FIRST_EDGE) // period
        phase = (t - FIRST_EDGE) % period
        clock = VDD if 0 <= phase < period / 2 and t >= FIRST_EDGE else 0.0
        # latr before the edge that registers sample k decides whether it is taken
        latr = VDD if phase >= period / 2 and cycles >= take_from else 0.0
        held = int(cycles) - delay_periods
        taken = held >= take_from
        dout = VDD * decisions[held] if 0 <= held < len(decisions) and taken else 0.0
        wake = VDD if wake_at is not None and t >= wake_at else 0.0
        values = {"time": t, "v(clk)": clock, "v(latr)": latr, "v(dout)": dout, "v(wake)": wake}
        rows.append(" ".join(f"{values[name]:.6e}" for name in names))
        t += step
    if garble:
        rows[len(rows) // 2] = "1.0e-6 nan 0.0 0.0 0.0"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def run(path, *extra):
    return word_bits.main(["--data", str(path), "--record-start", f"{RECORD_START}",
                           "--vdd", f"{VDD}", *extra])


def test_clean_record_has_no_errors(tmp_path, capsys):
    bits = sent_bits(0xB4)
    path = write_record(tmp_path / "word.dat", sample_decisions(bits, lambda bit: [bit] * 4), wake_at=10.5e-6)
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "sent:      " + "".join(map(str, bits)) in out
    assert "votes on samples 1 and 2 of each bit: 10110100" in out
    assert "decisions counted from 150 ns after each bit's edge: 40" in out
    assert "bit_errors = 0" in out
    assert "wake = 1" in out


def test_wrong_first_sample_of_every_bit_counts_and_still_wakes(tmp_path, capsys):
    bits = sent_bits(0xB4)
    path = write_record(tmp_path / "word.dat", sample_decisions(bits, lambda bit: [1 - bit, bit, bit, bit]))
    assert run(path) == 0
    out = capsys.readouterr().out
    assert f"bit_errors = {len(bits)}" in out
    assert "votes on samples 2 and 3 of each bit: 10110100" in out


def test_two_wrong_samples_of_every_bit(tmp_path, capsys):
    bits = sent_bits(0xB4)
    path = write_record(tmp_path / "word.dat", sample_decisions(bits))
    assert run(path) == 0
    out = capsys.readouterr().out
    assert f"bit_errors = {2 * len(bits)}" in out
    assert "votes on samples 3 and 4 of each bit" in out


@pytest.mark.parametrize("pair", [1, 2, 3, 0])
def test_each_pair_is_found(tmp_path, capsys, pair):
    bits = sent_bits(0xB4)
    path = write_record(tmp_path / "word.dat", pair_decisions(bits, pair))
    assert run(path) == 0
    out = capsys.readouterr().out
    name = "the last sample of each bit and the first of the next" if pair == 0 else \
        f"samples {pair} and {pair + 1} of each bit"
    assert f"votes on {name}: 10110100" in out
    decisions = pair_decisions(bits, pair)
    wrong = sum(decisions[EDGES_BEFORE + 1 + 4 * index + sample] != bit
                for index, bit in enumerate(bits) for sample in range(4))
    assert wrong >= 8
    assert f"bit_errors = {wrong}" in out


def test_earliest_of_several_matches_wins(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4), lambda bit: [bit] * 4))
    assert run(path) == 0
    out = capsys.readouterr().out
    # the newest voted sample is sample 2 of the last bit
    matched = RECORD_START + 9e-6 + 160e-9 + PERIOD
    assert float(re.search(r"matched at (\S+) us", out).group(1)) == pytest.approx(matched * 1e6, abs=0.01)


def test_no_match_before_32_taken_samples(tmp_path, capsys):
    # samples 1 and 2 of the last bit come one sample before 32 are taken, samples 2 and 3 just after;
    # the count starts at the word, after the lead-in that the controller did not take
    first_match = EDGES_BEFORE + 1 + 4 * 9 + 1
    decisions = sample_decisions(sent_bits(0xB4), lambda bit: [bit] * 4)
    path = write_record(tmp_path / "word.dat", decisions, take_from=first_match - 30)
    assert word_bits.main(["--data", str(path), "--record-start", f"{RECORD_START + 2e-6}", "--lead-in", "0",
                           "--vdd", f"{VDD}"]) == 0
    assert "votes on samples 2 and 3 of each bit" in capsys.readouterr().out


def test_record_that_never_matches(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0x00), lambda bit: [0] * 4))
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "no sample matched the word" in out
    assert f"bit_errors = {4 * bin(0xB4).count('1')}" in out
    assert "wake = 0" in out


def test_other_word_counts_each_differing_sample(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xA5), lambda bit: [bit] * 4))
    assert run(path, "--word", "0xB4") == 0
    out = capsys.readouterr().out
    assert "no sample matched the word" in out
    assert f"bit_errors = {4 * bin(0xA5 ^ 0xB4).count('1')}" in out


def test_sample_before_the_settling_time_is_not_counted(tmp_path, capsys):
    # bit edges 200 ns after a clock edge put each bit's first sample 50 ns after its edge
    bits = sent_bits(0xB4)
    decisions = sample_decisions(bits, lambda bit: [bit] * 4)
    for index in range(len(bits)):
        decisions[EDGES_BEFORE + 1 + 4 * index] = 1 - bits[index]
    path = write_record(tmp_path / "word.dat", decisions)
    start = RECORD_START + 110e-9
    assert word_bits.main(["--data", str(path), "--record-start", f"{start}", "--vdd", f"{VDD}"]) == 0
    out = capsys.readouterr().out
    assert "decisions counted from 150 ns after each bit's edge: 30" in out
    assert "bit_errors = 0" in out


@pytest.mark.parametrize("period, per_bit", [(1e-6 / 3, 3), (1e-6 / 5, 5)])
def test_bits_of_three_or_five_samples(tmp_path, capsys, period, per_bit):
    bits = sent_bits(0xB4)
    # every sample of a bit decides its bit, except the last of each one bit
    decisions = [0] * 6
    for bit in bits:
        decisions += [bit] * per_bit
    decisions += [0] * 4
    start = FIRST_EDGE + 5 * period + 0.5 * period
    for index, bit in enumerate(bits):
        if bit:
            decisions[6 + per_bit * index + per_bit - 1] = 0
    path = write_record(tmp_path / "word.dat", decisions, period=period)
    assert word_bits.main(["--data", str(path), "--record-start", f"{start}", "--vdd", f"{VDD}"]) == 0
    out = capsys.readouterr().out
    counted = sum(1 for index in range(len(decisions)) for bit in range(len(bits))
                  if 0 <= FIRST_EDGE + index * period - start - bit * 1e-6 - 150e-9 < 1e-6 - 150e-9)
    assert f"decisions counted from 150 ns after each bit's edge: {counted}" in out
    assert f"bit_errors = {sum(bits)}" in out


def manchester_decisions(word, lead_in=2, pattern=None):
    chips = word_bits.sent_symbols(word, lead_in, word_bits.MANCHESTER)
    return sample_decisions(chips, pattern or (lambda chip: [chip] * 4)), chips


def test_manchester_record_wakes_with_no_chip_error(tmp_path, capsys):
    decisions, chips = manchester_decisions(0xB4)
    path = write_record(tmp_path / "word.dat", decisions)
    assert run(path, "--mode", "1") == 0
    out = capsys.readouterr().out
    assert "sent:      " + "".join(map(str, chips)) in out
    assert chips[2:6] == [1, 0, 0, 1]
    assert "votes on samples 1 and 2 of each chip: 1001101001100101" in out
    assert "bit_errors = 0" in out


def test_manchester_wrong_first_sample_of_every_chip(tmp_path, capsys):
    decisions, chips = manchester_decisions(0xB4, pattern=lambda chip: [1 - chip, chip, chip, chip])
    path = write_record(tmp_path / "word.dat", decisions)
    assert run(path, "--mode", "1") == 0
    out = capsys.readouterr().out
    assert f"bit_errors = {len(chips)}" in out
    assert "votes on samples 2 and 3 of each chip" in out


def test_manchester_read_as_eight_bit_never_matches(tmp_path, capsys):
    decisions, _ = manchester_decisions(0xB4)
    path = write_record(tmp_path / "word.dat", decisions)
    assert run(path, "--mode", "0") == 0
    assert "no sample matched the word" in capsys.readouterr().out


@pytest.mark.parametrize("level", [0, 1])
def test_manchester_constant_decisions_never_match(tmp_path, capsys, level):
    decisions = [level] * 90
    path = write_record(tmp_path / "word.dat", decisions)
    word = "0xFF" if level else "0x00"
    assert run(path, "--mode", "1", "--word", word, "--lead-in", "0", "--symbol-time", "1e-6") == 0
    assert "no sample matched the word" in capsys.readouterr().out


def test_eight_bit_constant_ones_match_0xff(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", [1] * 60)
    assert run(path, "--word", "0xFF", "--lead-in", "0") == 0
    assert "correlator first matched" in capsys.readouterr().out


def test_dout_read_one_period_early_moves_the_pair(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4), lambda bit: [bit] * 4),
                        delay_periods=0)
    assert run(path) == 0
    assert "votes on samples 1 and 2" not in capsys.readouterr().out


def quiet_result(path):
    return word_bits.ones(word_bits.read_columns(path), VDD)


def test_quiet_counts_one_decisions(tmp_path):
    decisions = [0] * 30
    for sample in (3, 17, 18):
        decisions[sample] = 1
    result = quiet_result(write_record(tmp_path / "quiet.dat", decisions, wake_at=3e-6))
    assert result["ones"] == 3
    # the last two samples are decided after the record ends
    assert result["decisions"] == len(decisions) - 2
    assert result["flag"] == 1
    assert result["rose"] == pytest.approx(3e-6, abs=10e-9)


@pytest.mark.parametrize("drop", ["v(clk)", "v(dout)", "v(wake)"])
def test_quiet_missing_column_fails(tmp_path, drop):
    path = write_record(tmp_path / "quiet.dat", [0] * 30, drop=drop)
    with pytest.raises(word_bits.RecordError):
        quiet_result(path)


def test_quiet_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(word_bits.RecordError):
        quiet_result(write_record(tmp_path / "quiet.dat", [0] * 30, garble=True))
    with pytest.raises(OSError):
        quiet_result(tmp_path / "absent.dat")


@pytest.mark.parametrize("drop", ["v(clk)", "v(latr)", "v(dout)", "v(wake)"])
def test_missing_column_fails(tmp_path, drop):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4)), drop=drop)
    assert run(path) == 1


def test_garbled_line_fails(tmp_path):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4)), garble=True)
    assert run(path) == 1


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.dat") == 1


def test_short_record_fails(tmp_path):
    decisions = sample_decisions(sent_bits(0xB4))[: EDGES_BEFORE + 20]
    path = write_record(tmp_path / "word.dat", decisions)
    assert run(path) == 1


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4)))
    assert word_bits.main(["--data", str(path), "--record-start", f"{RECORD_START}"]) == 2


# decisions the controller took

def test_ones_count_only_the_decisions_taken(tmp_path):
    # a constant carrier decides one at every sample, while DOUT stays low for the three
    # edges before the controller's first take
    decisions = [1] * 30
    result = quiet_result(write_record(tmp_path / "jam.dat", decisions, take_from=3))
    assert result["decisions"] == len(decisions) - 2 - 3
    assert result["ones"] == result["decisions"]
    assert result["ones_pct"] == pytest.approx(100.0)


def test_share_of_ones_among_the_decisions_taken(tmp_path):
    decisions = [1] * 45
    for sample in (10, 20, 25, 33):
        decisions[sample] = 0
    result = quiet_result(write_record(tmp_path / "jam.dat", decisions, take_from=3))
    # 43 decided, 40 taken, 4 of them zero; counting the untaken three as zeros would give 83.7%
    assert (result["decisions"], result["ones"]) == (40, 36)
    assert result["ones_pct"] == pytest.approx(90.0)


def test_share_prints_as_a_figure(tmp_path, capsys):
    word_bits.report_ones(quiet_result(write_record(tmp_path / "jam.dat", [1] * 21 + [0] * 4, take_from=3)))
    out = capsys.readouterr().out
    # 23 decided, 20 taken, of which the last two are zero
    assert "decisions = 20" in out
    assert "ones = 18" in out
    assert "ones_pct = 90.00" in out


def test_record_that_the_controller_never_took_fails(tmp_path):
    with pytest.raises(word_bits.RecordError):
        quiet_result(write_record(tmp_path / "jam.dat", [1] * 30, take_from=40))


def test_ones_without_latr_fail(tmp_path):
    with pytest.raises(word_bits.RecordError):
        quiet_result(write_record(tmp_path / "jam.dat", [1] * 30, take_from=3, drop="v(latr)"))


def test_garbled_jam_record_fails(tmp_path):
    with pytest.raises(word_bits.RecordError):
        quiet_result(write_record(tmp_path / "jam.dat", [1] * 30, take_from=3, garble=True))


def test_untaken_decision_in_a_bit_is_not_counted(tmp_path, capsys):
    # the word 0xFF with no lead-in, and the controller's first take one sample into bit 0
    decisions = [0] * (EDGES_BEFORE + 1) + [1] * 32 + [0, 0, 0]
    path = write_record(tmp_path / "word.dat", decisions, take_from=EDGES_BEFORE + 2)
    assert run(path, "--word", "0xFF", "--lead-in", "0") == 0
    out = capsys.readouterr().out
    assert "decisions counted from 150 ns after each bit's edge: 31" in out
    assert "bit_errors = 0" in out


# injected noise

def noise_columns(values, step=5e-9, points=4, names=("@inoisedet[current]",)):
    # each value held for one step, read at a few time points within it
    time = [index * step + point * step / points for index in range(len(values)) for point in range(points)]
    time.append(len(values) * step)
    columns = {"time": time}
    for offset, name in enumerate(names):
        held = [values[(index + offset) % len(values)] for index in range(len(values)) for _ in range(points)]
        columns[name] = held + [held[-1]]
    return columns


def test_noise_rms_of_known_steps():
    values = [3e-9, -3e-9, 4e-9, -4e-9] * 50
    names = ("@inoisedet[current]", "@inoiserep[current]")
    rms = word_bits.injected_noise(noise_columns(values, names=names), names, 5e-9)
    assert rms[names[0]] == pytest.approx(math.sqrt(12.5) * 1e-9)
    assert rms[names[1]] == pytest.approx(math.sqrt(12.5) * 1e-9)


def test_noise_rms_scales_with_the_current():
    values = [1e-9, -2e-9, 0.5e-9, -1e-9] * 25
    single = word_bits.injected_noise(noise_columns(values), ["@inoisedet[current]"], 5e-9)
    double = word_bits.injected_noise(noise_columns([2 * value for value in values]), ["@inoisedet[current]"], 5e-9)
    assert double["@inoisedet[current]"] == pytest.approx(2 * single["@inoisedet[current]"])


def test_noise_held_over_a_step_fails():
    values = [3e-9, -3e-9, 4e-9, -4e-9] * 50
    values[120] = values[119]
    with pytest.raises(word_bits.RecordError, match="held its value over 1 of 200 steps, first at 600 ns"):
        word_bits.injected_noise(noise_columns(values), ["@inoisedet[current]"], 5e-9)


def test_noise_stalled_for_the_rest_of_the_record_fails():
    values = [3e-9, -3e-9, 4e-9, -4e-9] * 10 + [2e-9] * 160
    with pytest.raises(word_bits.RecordError):
        word_bits.injected_noise(noise_columns(values), ["@inoisedet[current]"], 5e-9)


def test_noise_read_at_the_wrong_step_fails():
    # steps of 5 ns read as 2.5 ns see every value twice
    with pytest.raises(word_bits.RecordError):
        word_bits.injected_noise(noise_columns([3e-9, -3e-9] * 100), ["@inoisedet[current]"], 2.5e-9)


def test_missing_noise_column_or_short_record_fails():
    columns = noise_columns([3e-9, -3e-9] * 100)
    with pytest.raises(word_bits.RecordError):
        word_bits.injected_noise(columns, ["@inoiserep[current]"], 5e-9)
    with pytest.raises(word_bits.RecordError):
        word_bits.injected_noise(noise_columns([3e-9]), ["@inoisedet[current]"], 5e-9)
