import importlib.util
import pathlib
import shutil
import subprocess
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


agreement = load("agreement", ROOT / "benches" / "agreement.py")
records = load("two_bit_record", ROOT / "tests" / "cases" / "two_bit_record.py")
word = agreement.word
word_bits = agreement.word_bits

SAMPLES = agreement.ZERO_BIT_SAMPLES + agreement.ONE_BIT_SAMPLES
VDD = records.VDD


def read(path):
    return agreement.sample_decisions(word_bits.read_columns(path), VDD)


# record reading

def pattern(bits):
    return [int(bit) for bit in bits]


@pytest.mark.parametrize("position", range(8))
@pytest.mark.parametrize("invert", [False, True])
def test_each_sample_is_read_at_its_edge(tmp_path, position, invert):
    # neighbours at 1.0 and 3.25 us carry the rare value, so a shifted reading picks it up
    bits = [int((index == position) != invert) for index in range(8)]
    decisions = dict(zip(SAMPLES, bits))
    decisions[1.0e-6] = decisions[3.25e-6] = int(not invert)
    zero, one = read(records.write_record(tmp_path / "record.dat", decisions))
    assert zero + one == bits


def test_dout_two_periods_late_reads_other_decisions(tmp_path):
    decisions = dict(zip(SAMPLES, pattern("00010110")))
    zero, one = read(records.write_record(tmp_path / "record.dat", decisions, delay_periods=2))
    assert zero + one == pattern("00001011")


@pytest.mark.parametrize("zero, one, expected", [
    ("0000", "0011", True),
    ("1100", "0011", True),
    ("0010", "0011", True),
    ("0001", "1111", True),
    ("0000", "0110", False),
    ("0000", "1101", False),
    ("0000", "1110", False),
    ("0011", "1111", False),
    ("0000", "0000", False),
])
def test_detection_from_a_record(tmp_path, zero, one, expected):
    decisions = dict(zip(SAMPLES, pattern(zero + one)))
    read_zero, read_one = read(records.write_record(tmp_path / "record.dat", decisions))
    assert (read_zero, read_one) == (pattern(zero), pattern(one))
    assert agreement.detected(read_zero, read_one) is expected


def test_record_ending_before_the_last_decision_fails(tmp_path):
    decisions = dict(zip(SAMPLES, pattern("00000011")))
    path = records.write_record(tmp_path / "record.dat", decisions, stop=3.3e-6)
    with pytest.raises(word_bits.RecordError):
        read(path)


def test_samples_not_taken_fail(tmp_path):
    path = records.write_record(tmp_path / "record.dat", {}, taken=False)
    with pytest.raises(word_bits.RecordError):
        read(path)


def fake_simulate(write):
    def simulate(deck, name, folder):
        assert "trrandom" not in deck
        if write:
            write(pathlib.Path(folder) / f"{name}.dat")
        return ""
    return simulate


def test_record_run_reads_its_own_file(tmp_path, monkeypatch):
    decisions = dict(zip(SAMPLES, pattern("00000011")))
    monkeypatch.setattr(word, "simulate", fake_simulate(lambda path: records.write_record(path, decisions)))
    zero, one = agreement.run_record("* header\n", tmp_path, VDD, 0.08, 3)
    assert (tmp_path / "record_3.dat").is_file()
    assert agreement.detected(zero, one)


def test_missing_record_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(word, "simulate", fake_simulate(None))
    with pytest.raises(OSError):
        agreement.run_record("* header\n", tmp_path, VDD, 0.08, 1)


def test_garbled_record_file_fails(tmp_path, monkeypatch):
    decisions = dict(zip(SAMPLES, pattern("00000011")))
    write = lambda path: records.write_record(path, decisions, garble=True)  # noqa: E731
    monkeypatch.setattr(word, "simulate", fake_simulate(write))
    with pytest.raises(word_bits.RecordError):
        agreement.run_record("* header\n", tmp_path, VDD, 0.08, 1)


# decks

def test_two_bit_deck_has_no_noise_and_one_carrier_edge():
    deck = agreement.record_deck("* header\n", 0.0884, "record_1.dat")
    assert "trrandom" not in deck
    assert "Venv env 0 PWL(0 0 2.09e-06 0 2.092e-06 1)" in deck
    assert ".param amp100=0.0884" in deck
    assert "tran 0.2n 3.51e-06 0 1e-09" in deck
    assert ".options method=gear" in deck
    assert "wrdata record_1.dat v(clk) v(latr) v(dout) v(wake)" in deck
    assert "Actrl" in deck


def test_word_deck_keeps_its_noise():
    deck = word.record_deck("* header\n", 0.0884, 1.09e-6, noise=12.5e-9)
    assert deck.count("trrandom(2 5n 0 {record_noise} 0)") == 2
    assert ".param record_noise=1.25e-08" in deck
    assert "wrdata word.dat" in deck


def test_quiet_deck_keeps_its_noise():
    deck = word.record_deck("* header\n", 0.0, 1.09e-6, carrier="none", noise=12.5e-9)
    assert deck.count("trrandom(2 5n 0 {record_noise} 0)") == 2
    assert "Venv env 0 PWL(0 0)" in deck


def test_parameter_line_overrides_the_deck_default(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = word.after_netlist((ROOT / "tests" / "cases" / "param_override.sp").read_text(),
                              ".param pin_amplitude=0.025\n")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0
    assert word.figure(result.stdout, "pin") == pytest.approx(0.025)
    assert word.figure(result.stdout, "target") == pytest.approx(0.025)


def test_deck_without_control_block_fails():
    with pytest.raises(word.BenchError):
        word.after_netlist("title\nR1 a 0 1k\n", ".param a=1\n")


def calibration_simulate(pin_mv, decks):
    def simulate(deck, name, folder):
        decks[name] = deck
        if name == "cal_2g4":
            return f"step_mv = 6.0\ntau_ns = 33\npin_mv = {pin_mv}\n"
        return "step_mv = 6.0\n"
    return simulate


def test_calibration_passes_the_pin_amplitude(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(word, "simulate", calibration_simulate(30.2, decks))
    assert word.calibrate("* header\n", tmp_path, 0.030) == (6.0, word.FIRST_AMPLITUDE, 6.0)
    rf = decks["cal_2g4"]
    assert rf.index(".param pin_amplitude=0.03\n") < rf.index(".control")


@pytest.mark.parametrize("pin_mv", [40.0, 15.0])
def test_calibration_at_another_pin_amplitude_fails(tmp_path, monkeypatch, pin_mv):
    monkeypatch.setattr(word, "simulate", calibration_simulate(pin_mv, {}))
    with pytest.raises(word.BenchError):
        word.calibrate("* header\n", tmp_path, 0.030)


# bisection

def counting(threshold):
    calls = []

    def detects(amplitude):
        calls.append(amplitude)
        return amplitude >= threshold
    return detects, calls


@pytest.mark.parametrize("ratio, records", [(1.01, 4), (0.99, 4), (1.049, 4), (0.953, 4),
                                              (1.08, 5), (0.93, 5), (1.13, 6), (0.87, 6), (1.19, 7), (0.84, 7)])
def test_bisection_steps_out_then_halves_twice(ratio, records):
    start = 30.0
    detects, calls = counting(start * ratio)
    lower, upper = agreement.bisect(detects, start)
    assert lower < start * ratio <= upper
    assert (upper - lower) / lower <= 0.0125 + 1e-12
    assert calls[0] == start
    assert len(calls) == records


def test_bisection_at_tt_keeps_its_bracket():
    # the two-bit records at tt detected 21.267 mV and missed 21.008 mV, from 20.748 mV predicted
    detects, calls = counting(21.1)
    lower, upper = agreement.bisect(detects, 20.748)
    assert (lower, upper) == (pytest.approx(21.007, abs=1e-3), pytest.approx(21.267, abs=1e-3))
    assert len(calls) == 4


@pytest.mark.parametrize("ratio", [1.25, 0.8])
def test_bisection_reaches_past_twenty_percent(ratio):
    start = 30.0
    detects, calls = counting(start * ratio)
    lower, upper = agreement.bisect(detects, start)
    assert lower < start * ratio <= upper
    assert (upper - lower) / lower <= 0.0125 + 1e-12
    assert len(calls) <= agreement.RECORDS


@pytest.mark.parametrize("threshold", [1e3, 1e-3, 30.0 * 1.3, 30.0 * 0.77])
def test_bisection_without_a_bracket_fails(threshold):
    detects, calls = counting(threshold)
    with pytest.raises(word.BenchError):
        agreement.bisect(detects, 30.0)
    assert len(calls) == agreement.RECORDS


# error

def test_error_of_known_pairs_in_both_orders():
    assert agreement.error_pct(46.0, 40.0) == pytest.approx(15.0)
    assert agreement.error_pct(40.0, 46.0) == pytest.approx(100 * 6 / 46)
    assert agreement.error_pct(20.0, 40.0) == pytest.approx(50.0)
    assert agreement.error_pct(40.0, 20.0) == pytest.approx(100.0)


def test_error_without_a_transistor_figure_fails():
    with pytest.raises(word.BenchError):
        agreement.error_pct(40.0, 0.0)


# the bench

THRESHOLD_MV = 33.3
CALIBRATED_AMP100 = 0.080


def bench(monkeypatch, tmp_path, predicted=30.0, failing_record=None, model=None):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(word, "includes", lambda environment: "* header\n")

    calibrated_at = {}

    def calibrate(header, folder, pin_amplitude=None):
        calibrated_at["v"] = pin_amplitude
        return 6.0, CALIBRATED_AMP100, 6.0
    monkeypatch.setattr(word, "calibrate", calibrate)

    model = model or types.SimpleNamespace(block_parameters=lambda environment: {"vdd": environment["SIGNOFF_VDD"]},
                                           min_detected_amplitude_mv=lambda parameters: predicted)
    monkeypatch.setattr(agreement, "load_model", lambda: model)

    # 100 MHz amplitude of the fake circuit's threshold, from the calibration point
    calibration_mv = predicted
    threshold_amp100 = CALIBRATED_AMP100 * THRESHOLD_MV / calibration_mv if calibration_mv > 0 else 0
    runs = []

    def run_record(header, folder, vdd, amp100, number):
        runs.append(number)
        if number == failing_record:
            raise word_bits.RecordError("no decision of the sample at 3.00 us")
        return [0, 0, 0, 0], ([0, 1, 1, 1] if amp100 >= threshold_amp100 else [0, 0, 0, 0])
    monkeypatch.setattr(agreement, "run_record", run_record)
    return calibrated_at, runs


def test_bench_prints_the_figures(monkeypatch, tmp_path, capsys):
    calibrated_at, runs = bench(monkeypatch, tmp_path)
    assert agreement.main() == 0
    out = capsys.readouterr().out
    found = word.figures(out)
    assert calibrated_at["v"] == pytest.approx(0.030)
    # 33.3 mV lies between the third and fourth step out from 30 mV, so two halvings follow
    assert runs == [1, 2, 3, 4, 5, 6]
    assert found["records"] == 6
    assert found["model_mv"] == pytest.approx(30.0)
    assert found["transistor_mv"] == pytest.approx(THRESHOLD_MV, abs=found["resolution_mv"] + 1e-3)
    assert found["resolution_mv"] <= 0.00625 * found["transistor_mv"]
    assert found["error_pct"] == pytest.approx(100 * (found["transistor_mv"] - 30) / found["transistor_mv"], abs=1e-2)
    assert out.count("\nrecord ") + out.startswith("record ") == 6
    assert "record 1 at 30.000 mV" in out


def test_bench_with_the_model_above_the_transistors(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, predicted=36.0)
    assert agreement.main() == 0
    found = word.figures(capsys.readouterr().out)
    assert found["transistor_mv"] == pytest.approx(THRESHOLD_MV, abs=found["resolution_mv"] + 1e-3)
    assert found["error_pct"] == pytest.approx(100 * (36 - found["transistor_mv"]) / found["transistor_mv"], abs=1e-2)


def test_failed_record_prints_no_figure(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, failing_record=3)
    assert agreement.main() == 1
    captured = capsys.readouterr()
    assert word.figures(captured.out) == {}
    assert "no decision" in captured.err


def test_failing_model_prints_no_figure(monkeypatch, tmp_path, capsys):
    def broken(parameters):
        raise RuntimeError("block run failed")
    model = types.SimpleNamespace(block_parameters=lambda environment: {}, min_detected_amplitude_mv=broken)
    _, runs = bench(monkeypatch, tmp_path, model=model)
    assert agreement.main() == 1
    captured = capsys.readouterr()
    assert word.figures(captured.out) == {}
    assert "block run failed" in captured.err
    assert runs == []


@pytest.mark.parametrize("predicted", [float("nan"), -5.0, 0.0])
def test_meaningless_prediction_fails(monkeypatch, tmp_path, capsys, predicted):
    _, runs = bench(monkeypatch, tmp_path, predicted=predicted)
    assert agreement.main() == 1
    assert word.figures(capsys.readouterr().out) == {}
    assert runs == []


def test_missing_model_fails(tmp_path):
    with pytest.raises(word.BenchError):
        agreement.load_model(tmp_path / "farwake_model.py")


def test_model_without_its_functions_fails(tmp_path):
    path = tmp_path / "empty_model_for_agreement.py"
    path.write_text("def block_parameters(environment):\n    return {}\n")
    with pytest.raises(word.BenchError):
        agreement.load_model(path)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main() == 1
    assert "not set" in capsys.readouterr().err
