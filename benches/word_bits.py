#!/usr/bin/env python3
"""Bit decisions and wake flag of a word record, from the deck's wrdata file.

Each sample is taken at a rising clock edge, and its decision appears on DOUT
one period later. The decisions are replayed through the controller's window
and correlator, so the bits are voted on the same two samples as the ones on
which the controller matched the word.
"""

import argparse
import math
import os
import sys

WINDOW = 32
SAMPLES_PER_BIT = 4

# sample pairs of a bit by the position of the newest voted sample in its bit
PAIR_NAMES = {
    1: "samples 1 and 2",
    2: "samples 2 and 3",
    3: "samples 3 and 4",
    0: "sample 4 and the next bit's sample 1",
}


class RecordError(Exception):
    pass


def read_columns(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in values):
            raise RecordError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise RecordError(f"no column {name}")


def rising_edges(time, signal, level):
    edges = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def value_at(time, signal, instant):
    low, high = 0, len(time) - 1
    if not time[low] <= instant <= time[high]:
        raise RecordError(f"no data at {instant:.4g} s")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    return signal[low]


def decisions(columns, vdd):
    """Sample edges and their decisions, DOUT read one period after each sample."""
    time = column(columns, "time")
    dout = column(columns, "dout")
    level = vdd / 2

    edges = rising_edges(time, column(columns, "clk"), level)
    if len(edges) < 3:
        raise RecordError("fewer than three clock edges")
    decided = [int(value_at(time, dout, (edges[k + 1] + edges[k + 2]) / 2) > level)
               for k in range(len(edges) - 2)]
    return edges, decided


def takes(columns, edges, count, vdd):
    """Whether the controller took each sample: LATR high a quarter period before its register edge."""
    time = column(columns, "time")
    latr = column(columns, "latr")
    return [value_at(time, latr, edges[k + 1] - (edges[k + 1] - edges[k]) / 4) > vdd / 2
            for k in range(count)]


def first_match(decided, taken, word):
    """Index of the sample at which the controller's correlator first sees the word, or None."""
    window = [0] * WINDOW
    count = 0
    for index, (decision, take) in enumerate(zip(decided, taken)):
        window = [decision if take else 0] + window[:-1]
        if take and count < WINDOW:
            count += 1
        if not take or count < WINDOW:
            continue
        votes = [window[SAMPLES_PER_BIT * group] & window[SAMPLES_PER_BIT * group + 1]
                 for group in range(8)]
        if all(votes[group] == (word >> group) & 1 for group in range(8)):
            return index
    return None


def bit_samples(edges, record_start, bit_time, bits):
    """Sample indices of each bit of the record, and the first sample after it."""
    samples = []
    for bit in range(bits):
        start = record_start + bit * bit_time
        inside = [k for k, edge in enumerate(edges) if start <= edge < start + bit_time]
        if len(inside) != SAMPLES_PER_BIT:
            raise RecordError(f"bit {bit} holds {len(inside)} decided samples, not {SAMPLES_PER_BIT}")
        samples.append(inside)
    following = samples[-1][-1] + 1
    if following >= len(edges) or edges[following] >= record_start + (bits + 1) * bit_time:
        raise RecordError("no decided sample after the last bit")
    return samples, following


def position(edges, index, record_start, bit_time):
    bit = math.floor((edges[index] - record_start) / bit_time)
    start = record_start + bit * bit_time
    return sum(1 for edge in edges[:index] if start <= edge)


def votes_at(decided, samples, following, pair):
    received = []
    for bit, inside in enumerate(samples):
        if pair == 0:
            after = samples[bit + 1][0] if bit + 1 < len(samples) else following
            received.append(decided[inside[3]] & decided[after])
        else:
            received.append(decided[inside[pair - 1]] & decided[inside[pair]])
    return received


def decide(columns, word, bits_sent, record_start, bit_time, vdd):
    edges, decided = decisions(columns, vdd)
    taken = takes(columns, edges, len(decided), vdd)
    edges = edges[:len(decided)]
    samples, following = bit_samples(edges, record_start, bit_time, bits_sent)

    sent = [0] * (bits_sent - 8) + [(word >> shift) & 1 for shift in range(7, -1, -1)]
    received = {pair: votes_at(decided, samples, following, pair) for pair in PAIR_NAMES}
    errors = {pair: sum(1 for a, b in zip(sent, bits) if a != b) for pair, bits in received.items()}

    match = first_match(decided, taken, word)
    if match is not None:
        pair = position(edges, match, record_start, bit_time)
        matched_at = edges[match]
    else:
        pair = min(PAIR_NAMES, key=lambda key: (errors[key], list(PAIR_NAMES).index(key)))
        matched_at = None

    wake = column(columns, "wake")
    time = column(columns, "time")
    level = vdd / 2
    return {
        "sent": sent,
        "received": received[pair],
        "pair": pair,
        "matched_at": matched_at,
        "errors": errors[pair],
        "flag": int(wake[-1] > level),
        "rose": next((t for t, v in zip(time, wake) if v > level), None),
    }


def report(result):
    print("sent:     " + "".join(map(str, result["sent"])))
    print("received: " + "".join(map(str, result["received"])))
    name = PAIR_NAMES[result["pair"]]
    if result["matched_at"] is not None:
        print(f"votes on {name} of each bit, where the correlator first matched, "
              f"at {result['matched_at'] * 1e6:.4f} us")
    else:
        print(f"no sample matched the word; bit errors counted on {name} of each bit, "
              "the pair with the fewest")
    print(f"bit_errors = {result['errors']}")
    print(f"wake = {result['flag']}")
    if result["rose"] is not None:
        print(f"wake_time_us = {result['rose'] * 1e6:.4f}")


def supply(given):
    """the supply voltage given, or else signoff's SIGNOFF_VDD; None when neither is a positive number"""
    vdd = given if given is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    return vdd if vdd > 0 else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "word.dat"))
    parser.add_argument("--word", type=lambda text: int(text, 0), default=0xB4)
    parser.add_argument("--bits", type=int, default=10, help="bits in the record, lead-in included")
    parser.add_argument("--record-start", type=float, required=True, help="first bit edge, s")
    parser.add_argument("--bit-time", type=float, default=1e-6)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    vdd = supply(args.vdd)
    if vdd is None:
        print("word_bits: no supply voltage given", file=sys.stderr)
        return 2
    if args.bits < 8:
        print("word_bits: a record holds at least the eight word bits", file=sys.stderr)
        return 2

    try:
        columns = read_columns(args.data)
        result = decide(columns, args.word, args.bits, args.record_start, args.bit_time, vdd)
    except (OSError, RecordError) as error:
        print(f"word_bits: {error}", file=sys.stderr)
        return 1

    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
