import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("word", ROOT / "benches" / "word.py")
word = importlib.util.module_from_spec(spec)
spec.loader.exec_module(word)


def test_figures_reads_name_value_lines():
    text = "step_mv = 10.59\nnoise\ntau_ns = 3.3e1\nbad = nan\nlabel = text\n"
    assert word.figures(text) == {"step_mv": 10.59, "tau_ns": 33.0}


def test_missing_figure_fails():
    with pytest.raises(word.BenchError):
        word.figure("tau_ns = 33\nError: measure failed\n", "step_mv")


def test_envelope_of_the_word():
    levels = word.word_bits.sent_symbols(0xB4, 2, 0)
    points = word.envelope(levels, 1e-6, 1e-6, 2e-9)
    # carrier on over bits 2, 4, 5 and 7 of the record (0xB4 after two zeros)
    pairs = list(zip(points, points[1:]))
    rises = [round(t * 1e9) for (_, before), (t, after) in pairs if (before, after) == (0, 1)]
    falls = [round(t * 1e9) for (_, before), (t, after) in pairs if (before, after) == (1, 0)]
    assert rises == [3002, 5002, 8002]
    assert falls == [4002, 7002, 9002]


def test_envelope_swapped_word_differs():
    assert word.envelope(word.word_bits.sent_symbols(0x2D, 2, 0), 1e-6, 1e-6, 2e-9) != \
        word.envelope(word.word_bits.sent_symbols(0xB4, 2, 0), 1e-6, 1e-6, 2e-9)


def test_manchester_envelope_of_the_word():
    levels = word.word_bits.sent_symbols(0xB4, 2, 1)
    # 0xB4 is 1 0 1 1 0 1 0 0, so the chips are 10 01 10 10 01 10 01 01 after two empty chips
    assert levels == [0, 0] + [1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1]
    points = word.envelope(levels, 1.09e-6, 1e-6, 2e-9)
    assert points[1:3] == [(pytest.approx(3.09e-6), 0), (pytest.approx(3.092e-6), 1)]
    assert points[-2:] == [(pytest.approx(19.09e-6), 1), (pytest.approx(19.092e-6), 0)]


def test_record_lengths_and_pins():
    eight = word.record_deck("* header\n", 0.088, 1.09e-6)
    assert "tran 0.2n 1.209e-05 0 5e-09" in eight
    assert ".options method=trap" in eight
    assert "word_value=180 mode_value=0" in eight
    manchester = word.record_deck("* header\n", 0.088, 1.09e-6, mode=1)
    assert "tran 0.2n 2.009e-05 0 5e-09" in manchester
    assert "word_value=180 mode_value=1" in manchester
    jam = word.record_deck("* header\n", 0.088, 1.09e-6, carrier="constant", word_value=0xFF, mode=1)
    assert "Venv env 0 PWL(0 1)" in jam
    assert "word_value=255 mode_value=1" in jam
    with pytest.raises(word.BenchError):
        word.record_deck("* header\n", 0.088, 1.09e-6, carrier="pulsed")


def test_one_trial_scales_by_square_root():
    assert word.next_amplitude([(0.040, 2.5)], 10.0) == pytest.approx(0.080)


def test_two_trials_hit_a_power_law():
    def law(a):
        return 7.0 * a ** 1.7

    trials = [(0.030, law(0.030)), (0.050, law(0.050))]
    assert word.next_amplitude(trials, law(0.042)) == pytest.approx(0.042, rel=1e-9)
    reversed_trials = [(0.050, law(0.050)), (0.030, law(0.030))]
    assert word.next_amplitude(reversed_trials, law(0.042)) == pytest.approx(0.042, rel=1e-9)


@pytest.mark.parametrize("trials", [[(0.04, -1.0)], [(0.04, 2.0), (0.04, 3.0)], [(0.03, 2.0), (0.05, 2.0)]])
def test_bad_trials_fail(trials):
    with pytest.raises(word.BenchError):
        word.next_amplitude(trials, 5.0)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert word.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert word.main([]) == 1
    assert "missing" in capsys.readouterr().err


def include_environment(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    kit = tmp_path / word.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": str(tmp_path)}


def test_includes_every_other_cell_beside_the_core(tmp_path):
    text = word.includes(include_environment(tmp_path, ".subckt fw_core GP GN\n.ends fw_core\n"))
    for cell in word.OTHER_CELLS:
        assert f"cells/{cell}.spice" in text
    assert text.index("header.spice") < text.index("cells.spice") < text.index("fw_bias.spice")


def test_cells_in_the_netlist_are_not_included_twice(tmp_path):
    netlist = ".subckt fw_core GP GN\n.ends\n.SUBCKT FW_DET a b\n.ends\n  .subckt fw_bias a\n.ends\n"
    text = word.includes(include_environment(tmp_path, netlist))
    assert "cells/fw_det.spice" not in text
    assert "cells/fw_bias.spice" not in text
    for cell in ("fw_phase", "fw_sampler", "fw_thresh"):
        assert f"cells/{cell}.spice" in text


# record noise

def test_noise_sources_of_the_include():
    names, step = word.noise_sources()
    assert names == ["inoisedet", "inoiserep"]
    assert step == pytest.approx(5e-9)


def test_noisy_record_writes_its_noise_currents():
    deck = word.record_deck("* header\n", 0.088, 1.09e-6, noise=14e-9)
    currents = "@inoisedet[current] @inoiserep[current]"
    assert f"save clk latr dout wake {currents}\n" in deck
    assert f"wrdata word.dat v(clk) v(latr) v(dout) v(wake) {currents}\n" in deck
    quiet = word.whole_deck("title", "* header\n", 0.0, [(0.0, 0)], 1e-6, "quiet.dat")
    assert "@inoisedet" not in quiet
    assert "save clk latr dout wake\n" in quiet


def noise_record(scale, stall_at=None):
    # two sources of known rms 14 nA x scale, each value held for one 5 ns step
    values = [14e-9 * scale * sign for sign in (1, -1)] * 1200
    if stall_at is not None:
        values[stall_at:] = [values[stall_at]] * (len(values) - stall_at)
    time = [index * 5e-9 + offset for index in range(len(values)) for offset in (0.0, 2.5e-9)]
    held = [value for value in values for _ in (0.0, 2.5e-9)]
    return {"time": time + [len(values) * 5e-9], "@inoisedet[current]": held + [held[-1]],
            "@inoiserep[current]": [-value for value in held] + [held[-1]]}


def test_noise_at_the_current_asked_for_passes():
    rms = word.check_noise(noise_record(1.0), 14e-9)
    assert rms["@inoisedet[current]"] == pytest.approx(14e-9)
    assert rms["@inoiserep[current]"] == pytest.approx(14e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0, 0.85, 1.15])
def test_noise_off_the_current_asked_for_fails(scale):
    with pytest.raises(word.BenchError):
        word.check_noise(noise_record(scale), 14e-9)


def test_stalled_noise_fails():
    with pytest.raises(word.word_bits.RecordError):
        word.check_noise(noise_record(1.0, stall_at=300), 14e-9)


# coarse record

def test_coarse_record_levels_and_pins():
    levels = word.coarse_levels(0xB4, 0, 0.4)
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    assert levels == [0, 0] + [0.4 * bit for bit in bits] + [0, 0] + bits
    assert word.coarse_lead_in(0xB4, 0) == 12
    assert word.coarse_lead_in(0xB4, 1) == 2 + 16 + 2
    deck = word.record_deck("* header\n", 0.2, 1.09e-6, carrier="coarse", reject_level=0.4, threshold_range=1)
    assert "tran 0.2n 2.209e-05 0 5e-09" in deck
    assert "range_value=1" in deck
    # the first word's carrier rises to 0.4 at bit 2, the second's to 1 at bit 12
    assert "3.09e-06 0 3.092e-06 0.4" in deck
    assert "1.309e-05 0.0 1.3092e-05 1 " in deck
    assert "range_value=0" in word.record_deck("* header\n", 0.2, 1.09e-6)


@pytest.mark.parametrize("level", [None, 0.0, 1.0, 1.6])
def test_coarse_record_needs_a_level_below_the_carrier(level):
    with pytest.raises(word.BenchError):
        word.record_deck("* header\n", 0.2, 1.09e-6, carrier="coarse", reject_level=level)


@pytest.mark.parametrize("rose, expected", [(None, 0), (4.5e-6, 1), (19.5e-6, 1), (20.3e-6, 0)])
def test_reject_wake_only_before_the_second_words_last_bit(rose, expected):
    # the second word's lead-in starts at 11.09 us, so its last bit starts at 20.09 us
    result = {"sent": [0] * 2 + [1, 0, 1, 1, 0, 1, 0, 0], "rose": rose}
    assert word.reject_wake(result, 11.09e-6) == expected
