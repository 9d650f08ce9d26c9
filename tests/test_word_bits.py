import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("word_bits", ROOT / "benches" / "word_bits.py")
word_bits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(word_bits)
spec = importlib.util.spec_from_file_location("quiet_ones", ROOT / "benches" / "quiet_ones.py")
quiet_ones = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quiet_ones)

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
                 take_from=0):
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(decisions))]
    end = edges[-1] + PERIOD
    names = ["time", "v(clk)", "v(latr)", "v(dout)", "v(wake)"]
    if drop:
        names.remove(drop)
    rows = []
    t = 0.0
    while t <= end:
        cycles = (t - FIRST_EDGE) // PERIOD
        phase = (t - FIRST_EDGE) % PERIOD
        clock = VDD if 0 <= phase < PERIOD / 2 and t >= FIRST_EDGE else 0.0
        # latr before the edge that registers sample k decides whether it is taken
        latr = VDD if phase >= PERIOD / 2 and cycles >= take_from else 0.0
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
    path = write_record(tmp_path / "word.dat", sample_decisions(bits), wake_at=10.5e-6)
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "received: " + "".join(map(str, bits)) in out
    assert "votes on samples 3 and 4 of each bit, where the correlator first matched" in out
    assert "bit_errors = 0" in out
    assert "wake = 1" in out


@pytest.mark.parametrize("pair", [1, 2, 3, 0])
def test_each_pair_is_found(tmp_path, capsys, pair):
    bits = sent_bits(0xB4)
    path = write_record(tmp_path / "word.dat", pair_decisions(bits, pair))
    assert run(path) == 0
    out = capsys.readouterr().out
    assert f"votes on {word_bits.PAIR_NAMES[pair]} of each bit, where" in out
    assert "received: " + "".join(map(str, bits)) in out
    assert "bit_errors = 0" in out


def test_earliest_of_several_matches_wins(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4), lambda bit: [bit] * 4))
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "votes on samples 1 and 2 of each bit, where" in out
    # the newest voted sample is sample 2 of the last bit
    matched = RECORD_START + 9e-6 + 160e-9 + PERIOD
    assert float(re.search(r"matched, at (\S+) us", out).group(1)) == pytest.approx(matched * 1e6, abs=0.01)


def test_no_match_before_32_taken_samples(tmp_path, capsys):
    # samples 1 and 2 of the last bit come one sample before 32 are taken, samples 2 and 3 just after
    first_match = EDGES_BEFORE + 1 + 4 * 9 + 1
    decisions = sample_decisions(sent_bits(0xB4), lambda bit: [bit] * 4)
    path = write_record(tmp_path / "word.dat", decisions, take_from=first_match - 30)
    assert run(path) == 0
    assert "votes on samples 2 and 3 of each bit, where" in capsys.readouterr().out


def test_record_that_never_matches(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0x00), lambda bit: [0] * 4))
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "no sample matched the word; bit errors counted on samples 1 and 2" in out
    assert f"bit_errors = {bin(0xB4).count('1')}" in out
    assert "wake = 0" in out


def test_one_bad_sample_in_a_one_is_an_error(tmp_path, capsys):
    bits = sent_bits(0xB4)
    decisions = sample_decisions(bits)
    one = bits.index(1)
    decisions[EDGES_BEFORE + 1 + 4 * one + 3] = 0
    path = write_record(tmp_path / "word.dat", decisions)
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "no sample matched the word; bit errors counted on samples 3 and 4" in out
    assert "bit_errors = 1" in out
    assert "wake = 0" in out


def test_one_stray_sample_in_a_zero_is_no_error(tmp_path, capsys):
    bits = sent_bits(0xB4)
    decisions = sample_decisions(bits)
    decisions[EDGES_BEFORE + 1 + 4 * 0 + 2] = 1
    path = write_record(tmp_path / "word.dat", decisions)
    assert run(path) == 0
    assert "bit_errors = 0" in capsys.readouterr().out


def test_other_word_counts_each_differing_bit(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", pair_decisions(sent_bits(0xA5), 3))
    assert run(path, "--word", "0xB4") == 0
    out = capsys.readouterr().out
    assert "no sample matched the word" in out
    assert f"bit_errors = {bin(0xA5 ^ 0xB4).count('1')}" in out


def test_dout_read_one_period_early_moves_the_pair(tmp_path, capsys):
    path = write_record(tmp_path / "word.dat", sample_decisions(sent_bits(0xB4)), delay_periods=0)
    assert run(path) == 0
    assert "votes on samples 3 and 4" not in capsys.readouterr().out


def run_quiet(path, *extra):
    return quiet_ones.main(["--data", str(path), "--vdd", f"{VDD}", *extra])


def test_quiet_counts_one_decisions(tmp_path, capsys):
    decisions = [0] * 30
    for sample in (3, 17, 18):
        decisions[sample] = 1
    path = write_record(tmp_path / "quiet.dat", decisions)
    assert run_quiet(path) == 0
    out = capsys.readouterr().out
    assert "ones = 3" in out
    # the last two samples are decided after the record ends
    assert f"decisions = {len(decisions) - 2}" in out


@pytest.mark.parametrize("drop", ["v(clk)", "v(dout)"])
def test_quiet_missing_column_fails(tmp_path, drop):
    path = write_record(tmp_path / "quiet.dat", [0] * 30, drop=drop)
    assert run_quiet(path) == 1


def test_quiet_garbled_or_missing_record_fails(tmp_path):
    assert run_quiet(write_record(tmp_path / "quiet.dat", [0] * 30, garble=True)) == 1
    assert run_quiet(tmp_path / "absent.dat") == 1


def test_quiet_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_record(tmp_path / "quiet.dat", [0] * 30)
    assert quiet_ones.main(["--data", str(path)]) == 2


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
