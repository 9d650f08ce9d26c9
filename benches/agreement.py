#!/usr/bin/env python3
"""Model against transistors: the smallest amplitude that the two-bit record detects.

The model predicts the smallest 2.4 GHz peak a pin at which the one bit's two vote
samples decide one and the zero bit's vote stays zero, with no noise and no offset.
The whole circuit, controller in Icarus, then receives the same record without its
noise sources at amplitudes stepped out from the prediction until they bracket the
threshold, and halved twice from then on.
"""

import importlib
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import word  # noqa: E402
import word_bits  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "farwake_model.py"

BenchError = word.BenchError

PERIOD = 250e-9
ONE_BIT_START = 2.09e-6
ZERO_BIT_SAMPLES = (1.25e-6, 1.5e-6, 1.75e-6, 2.0e-6)
ONE_BIT_SAMPLES = (2.25e-6, 2.5e-6, 2.75e-6, 3.0e-6)

# word_bits needs the edge after the one that registers a decision, so the record runs
# just past the 3.5 us edge
STOP = 3.51e-6

# Each step out is 5% of the amplitude before it, and two halvings follow, so every bracket
# ends at 1.25% of its lower edge or less. A threshold within 5% of the start takes four
# records, one up to a factor of 1.05^5 away at most eight.
STEP = 1.05
HALVINGS = 2
RECORDS = 8

# The two-bit records keep gear with a 1 ns step limit, under which their threshold lies
# nearer that of a 0.2 ns run than under the word records' trapezoidal integration.
METHOD = "gear"
MAX_STEP = 1e-9


def load_model(path=None):
    path = path or MODEL
    if not path.is_file():
        raise BenchError(f"missing {path}")
    for folder in (path.parent, path.parents[1]):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    model = importlib.import_module(path.stem)
    for name in ("block_parameters", "min_detected_amplitude_mv"):
        if not callable(getattr(model, name, None)):
            raise BenchError(f"{path} has no {name}")
    return model


def predict(model, environment):
    try:
        amplitude = float(model.min_detected_amplitude_mv(model.block_parameters(environment)))
    except Exception as error:
        raise BenchError(f"the model failed: {error}") from error
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise BenchError(f"the model predicts {amplitude} mV")
    return amplitude


def record_deck(header, amp100, data):
    points = [(0.0, 0), (ONE_BIT_START, 0), (ONE_BIT_START + word.CARRIER_EDGE, 1)]
    return word.whole_deck("two-bit record of the whole circuit without noise, the controller in Icarus",
                           header, amp100, points, STOP, data, method=METHOD, max_step=MAX_STEP)


def sample_decisions(columns, vdd):
    """decisions of the zero bit's and the one bit's four samples"""
    edges, decided = word_bits.decisions(columns, vdd)
    taken = word_bits.takes(columns, edges, len(decided), vdd)

    def at(instant):
        near = [k for k in range(len(decided)) if abs(edges[k] - instant) < PERIOD / 4]
        if not near:
            raise word_bits.RecordError(f"no decision of the sample at {instant * 1e6:.2f} us")
        if not taken[near[0]]:
            raise word_bits.RecordError(f"the controller took no sample at {instant * 1e6:.2f} us")
        return decided[near[0]]

    return [at(t) for t in ZERO_BIT_SAMPLES], [at(t) for t in ONE_BIT_SAMPLES]


def detected(zero, one):
    return bool(one[2] and one[3] and not (zero[2] and zero[3]))


def run_record(header, folder, vdd, amp100, number):
    name = f"record_{number}"
    word.simulate(record_deck(header, amp100, f"{name}.dat"), name, folder)
    columns = word_bits.read_columns(pathlib.Path(folder) / f"{name}.dat")
    return sample_decisions(columns, vdd)


def bisect(detects, start, records=RECORDS, step=STEP, halvings=HALVINGS):
    """Undetected and detected amplitudes that bracket the threshold.

    The amplitude steps out from start by the factor step until both sides are
    known, and the bracket is halved `halvings` times from then on. More than
    `records` calls fail.
    """
    lower = upper = None
    amplitude = start
    halved = 0
    for _ in range(records):
        if lower is not None and upper is not None:
            halved += 1
        if detects(amplitude):
            upper = amplitude
        else:
            lower = amplitude

        if upper is None:
            amplitude = lower * step
        elif lower is None:
            amplitude = upper / step
        elif halved == halvings:
            return lower, upper
        else:
            amplitude = (lower + upper) / 2

    if upper is None:
        raise BenchError(f"no record of {records} was detected, up to {lower:.4g}")
    if lower is None:
        raise BenchError(f"every record of {records} was detected, down to {upper:.4g}")
    raise BenchError(f"the bracket {lower:.4g} to {upper:.4g} was not halved {halvings} times in {records} records")


def error_pct(model, transistor):
    if not transistor > 0:
        raise BenchError(f"transistor amplitude {transistor} is not positive")
    return 100 * abs(model - transistor) / transistor


def transistor_bracket(header, folder, vdd, start_mv):
    """calibration, then the records from start_mv; gives the bracket and the calibration figures"""
    calibration_mv = start_mv
    target, amp100, step = word.calibrate(header, folder, calibration_mv / 1000)

    count = 0

    def detects(amplitude_mv):
        nonlocal count
        count += 1
        scaled = amp100 * amplitude_mv / calibration_mv
        zero, one = run_record(header, folder, vdd, scaled, count)
        hit = detected(zero, one)
        print(f"record {count} at {amplitude_mv:.3f} mV (100 MHz {scaled * 1000:.3f} mV): "
              f"zero bit {''.join(map(str, zero))}, one bit {''.join(map(str, one))}, "
              + ("detected" if hit else "missed"), flush=True)
        return hit

    lower, upper = bisect(detects, start_mv)
    return lower, upper, {
        "calibration_mv": calibration_mv,
        "step_2g4_mv": target,
        "step_100m_mv": step,
        "amp100_mv": amp100 * 1000,
        "records": count,
        "resolution_mv": (upper - lower) / 2,
    }


def main():
    try:
        environment = os.environ
        folder, vdd, header = word.bench_setup(environment)
        predicted = predict(load_model(), environment)
        lower, upper, found = transistor_bracket(header, folder, vdd, predicted)
        transistor = (lower + upper) / 2
        error = error_pct(predicted, transistor)
    except (BenchError, word_bits.RecordError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model_mv = {predicted:.4f}")
    print(f"transistor_mv = {transistor:.4f}")
    print(f"error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
