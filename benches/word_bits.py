#!/usr/bin/env python3
"""Decisions and wake flag of a word record, from the deck's wrdata file.

Each sample is taken at a rising clock edge, and its decision appears on DOUT
one period later. Every decision that the controller took (LATR) and whose
sample lies 150 ns or more after the edge of its bit (or chip) is counted
against what was sent. The decisions are also replayed through the
controller's window, votes and correlator, which gives the alignment that
matched, printed apart.
"""

import argparse
import math
import os
import sys

WORD_BITS = 8
SAMPLES_PER_GROUP = 4

# controller modes: the 8-bit word, and the same word Manchester-coded
EIGHT_BIT = 0
MANCHESTER = 1
WINDOW = {EIGHT_BIT: 32, MANCHESTER: 64}
SYMBOL_NAME = {EIGHT_BIT: "bit", MANCHESTER: "chip"}

# the detector's attack and decay time constants are under 45 ns, so 150 ns after an edge
# the envelope lies within about 4% of its new level
SETTLE = 150e-9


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


def sent_symbols(word, lead_in, mode):
    """levels sent, one a bit or chip, lead-in first: a one is carrier then none in Manchester"""
    bits = [(word >> shift) & 1 for shift in range(WORD_BITS - 1, -1, -1)]
    if mode == MANCHESTER:
        return [0] * lead_in + [chip for bit in bits for chip in (bit, 1 - bit)]
    return [0] * lead_in + bits


# controller replay

def group_votes(window, groups):
    """vote of each group of four, newest first, on its two newest samples"""
    return [window[SAMPLES_PER_GROUP * group] & window[SAMPLES_PER_GROUP * group + 1]
            for group in range(groups)]


def window_bits(window, mode):
    """the eight bits that the correlator sees, newest first; None for a chip pair that reads no bit"""
    if mode == EIGHT_BIT:
        return group_votes(window, WORD_BITS)
    chips = group_votes(window, 2 * WORD_BITS)
    return [chips[2 * bit + 1] if chips[2 * bit + 1] != chips[2 * bit] else None
            for bit in range(WORD_BITS)]


def first_match(decided, taken, word, mode=EIGHT_BIT):
    """Index of the sample at which the controller's correlator first sees the word, or None."""
    size = WINDOW[mode]
    window = [0] * size
    count = 0
    for index, (decision, take) in enumerate(zip(decided, taken)):
        window = [decision if take else 0] + window[:-1]
        if take and count < size:
            count += 1
        if not take or count < size:
            continue
        if window_bits(window, mode) == [(word >> bit) & 1 for bit in range(WORD_BITS)]:
            return index
    return None


def votes_at(decided, taken, index, mode):
    """votes that the correlator compared at a sample, oldest first"""
    size = WINDOW[mode]
    window = [decided[k] if taken[k] else 0 for k in range(index, index - size, -1)]
    groups = WORD_BITS if mode == EIGHT_BIT else 2 * WORD_BITS
    return group_votes(window, groups)[::-1]


# counting against what was sent

def symbol_errors(edges, decided, taken, sent, record_start, symbol_time, settle=SETTLE):
    """Decisions taken by the controller, counted against the level sent, and how many differ.

    A sample belongs to the bit or chip in which its edge lies, however many samples that holds,
    and is counted from settle after the bit's edge.
    """
    counted = [0] * len(sent)
    errors = 0
    for edge, decision, take in zip(edges, decided, taken):
        if not take:
            continue
        index = math.floor((edge - record_start) / symbol_time)
        if not 0 <= index < len(sent):
            continue
        if edge - (record_start + index * symbol_time) < settle:
            continue
        counted[index] += 1
        errors += decision != sent[index]
    empty = [index for index, count in enumerate(counted) if count == 0]
    if empty:
        raise RecordError(f"no decision counted in symbol {empty[0]} of {len(sent)}")
    return sum(counted), errors


def pair_name(edges, index, record_start, symbol_time, mode):
    """where the newest voted sample lies in its bit or chip"""
    symbol = math.floor((edges[index] - record_start) / symbol_time)
    start = record_start + symbol * symbol_time
    position = sum(1 for edge in edges[:index] if start <= edge)
    name = SYMBOL_NAME[mode]
    if position == 0:
        return f"the last sample of each {name} and the first of the next"
    return f"samples {position} and {position + 1} of each {name}"


def decide(columns, word, lead_in, record_start, symbol_time, vdd, mode=EIGHT_BIT):
    edges, decided = decisions(columns, vdd)
    taken = takes(columns, edges, len(decided), vdd)
    edges = edges[:len(decided)]

    sent = sent_symbols(word, lead_in, mode)
    record_end = record_start + len(sent) * symbol_time
    if not edges or edges[-1] < record_end:
        raise RecordError(f"no decided sample after the record's end at {record_end * 1e6:.3f} us")
    counted, errors = symbol_errors(edges, decided, taken, sent, record_start, symbol_time)

    match = first_match(decided, taken, word, mode)
    wake = column(columns, "wake")
    time = column(columns, "time")
    level = vdd / 2
    return {
        "mode": mode,
        "sent": sent,
        "by_symbol": by_symbol(edges, decided, taken, len(sent), record_start, symbol_time),
        "counted": counted,
        "errors": errors,
        "matched_at": edges[match] if match is not None else None,
        "pair": pair_name(edges, match, record_start, symbol_time, mode) if match is not None else None,
        "votes": votes_at(decided, taken, match, mode) if match is not None else None,
        "flag": int(wake[-1] > level),
        "rose": next((t for t, v in zip(time, wake) if v > level), None),
    }


def by_symbol(edges, decided, taken, count, record_start, symbol_time):
    groups = [[] for _ in range(count)]
    for edge, decision, take in zip(edges, decided, taken):
        index = math.floor((edge - record_start) / symbol_time)
        if take and 0 <= index < count:
            groups[index].append(decision)
    return groups


def ones(columns, vdd):
    """one-decisions of a record without the word among the decisions that the controller took,
    and its wake flag"""
    edges, decided = decisions(columns, vdd)
    taken = takes(columns, edges, len(decided), vdd)
    counted = [decision for decision, take in zip(decided, taken) if take]
    if not counted:
        raise RecordError("the controller took no decision")
    wake = column(columns, "wake")
    time = column(columns, "time")
    return {
        "decisions": len(counted),
        "ones": sum(counted),
        "ones_pct": 100 * sum(counted) / len(counted),
        "flag": int(wake[-1] > vdd / 2),
        "rose": next((t for t, v in zip(time, wake) if v > vdd / 2), None),
    }


def injected_noise(columns, names, step):
    """Rms of each noise current over the record's whole steps, A.

    A trrandom source draws its next value only at a time point that lands on its step, so
    ngspice can leave it holding one value for the rest of the record. A value read in the
    middle of a step that repeats the step before fails.
    """
    time = column(columns, "time")
    count = math.floor(time[-1] / step + 1e-9)
    if count < 2:
        raise RecordError(f"the record holds fewer than two noise steps of {step * 1e9:.3g} ns")
    rms = {}
    for name in names:
        current = column(columns, name)
        values = [value_at(time, current, (index + 0.5) * step) for index in range(count)]
        held = [index for index in range(1, count) if values[index] == values[index - 1]]
        if held:
            raise RecordError(f"{name} held its value over {len(held)} of {count} steps, "
                              f"first at {held[0] * step * 1e9:.0f} ns")
        rms[name] = math.sqrt(sum(value * value for value in values) / count)
    return rms


def report_ones(result):
    print(f"decisions = {result['decisions']}")
    print(f"ones = {result['ones']}")
    print(f"ones_pct = {result['ones_pct']:.2f}")
    print(f"wake = {result['flag']}")
    if result["rose"] is not None:
        print(f"wake_time_us = {result['rose'] * 1e6:.4f}")


def report(result):
    name = SYMBOL_NAME[result["mode"]]
    print(f"sent:      {''.join(map(str, result['sent']))}")
    print("decisions: " + " ".join("".join(map(str, group)) for group in result["by_symbol"]))
    print(f"decisions counted from 150 ns after each {name}'s edge: {result['counted']}")
    if result["matched_at"] is not None:
        print(f"correlator first matched at {result['matched_at'] * 1e6:.4f} us, "
              f"votes on {result['pair']}: {''.join(map(str, result['votes']))}")
    else:
        print("no sample matched the word")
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
    parser.add_argument("--mode", type=int, choices=(EIGHT_BIT, MANCHESTER), default=EIGHT_BIT)
    parser.add_argument("--lead-in", type=int, default=2, help="carrier-free bits or chips before the word")
    parser.add_argument("--record-start", type=float, required=True, help="first lead-in edge, s")
    parser.add_argument("--symbol-time", type=float, default=1e-6, help="bit or chip time, s")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    vdd = supply(args.vdd)
    if vdd is None:
        print("word_bits: no supply voltage given", file=sys.stderr)
        return 2
    if args.lead_in < 0 or not args.symbol_time > 0:
        print("word_bits: lead-in and symbol time out of range", file=sys.stderr)
        return 2

    try:
        columns = read_columns(args.data)
        result = decide(columns, args.word, args.lead_in, args.record_start, args.symbol_time, vdd, args.mode)
    except (OSError, RecordError) as error:
        print(f"word_bits: {error}", file=sys.stderr)
        return 1

    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
