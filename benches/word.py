#!/usr/bin/env python3
"""Records of the whole circuit: the word at 40 mV-equivalent, no carrier, or a constant carrier,
and the coarse range's record, a word to reject and then a word at 80 mV-equivalent.

The 100 MHz carrier amplitude is first set so that a detector copy steps as far
as it does at 2.4 GHz and 40 mV peak through the matching network, at this
corner. Then the whole circuit, controller in Icarus, receives the word in
either mode after two carrier-free bits or chips. The controller's
co-simulation can run one analysis only, which is why the calibration runs as
decks of its own.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import word_bits  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

WORD = 0xB4
LEAD_IN = 2
SYMBOL_TIME = 1e-6
CLOCK_EDGE = 1e-6
BIT_DELAY = 90e-9
TAIL = 1e-6
CARRIER_EDGE = 2e-9

# the 201 fF dc block and the gate capacitance divide the source by about 2
FIRST_AMPLITUDE = 0.090
CALIBRATION_TRIES = 5
CALIBRATION_TOLERANCE = 0.003

# rf.sp's 2.4 GHz peak a pin, V, and how far its measured pin amplitude may stray
RF_AMPLITUDE = "pin_amplitude"
PIN_TOLERANCE = 0.05

# coarse record: a word whose step lies between the fine and coarse middle codes (about 6.3 mV
# against 3 and 9 mV at tt), two carrier-free bits, then the word at 80 mV, all with RANGE high
REJECT_AMPLITUDE = 0.030
COARSE_AMPLITUDE = 0.080
COARSE_GAP = 2

# Records with noise integrate trapezoidally, with steps up to one noise step. Gear with 1 ns
# steps damps the 100 MHz carrier, so the step at DET read 4% under a 0.2 ns run (trapezoidal
# 1.5% under), and costs about a third more.
RECORD_METHOD = "trap"
RECORD_MAX_STEP = 5e-9

# how far the injected noise's rms may stray from the current asked for, over 2,400 steps or more
NOISE_TOLERANCE = 0.1
NOISE_SOURCE = re.compile(r"^(I\w+)\s.*\btrrandom\(\s*2\s+([0-9.]+)n\s", re.MULTILINE | re.IGNORECASE)

# fw_slicer and fw_core come from signoff's netlist, so the drawn blocks are simulated extracted
OTHER_CELLS = ["fw_bias", "fw_det", "fw_phase", "fw_sampler", "fw_thresh"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def figure(text, name):
    found = figures(text)
    if name not in found:
        raise BenchError(f"the deck printed no {name}")
    return found[name]


def envelope(levels, first, symbol_time, edge):
    """carrier envelope of a record, one level a bit or chip from first on, then no carrier"""
    points = [(0.0, 0.0)]
    level = 0
    for index, value in enumerate(list(levels) + [0]):
        if value != level:
            start = first + index * symbol_time
            points += [(start, level), (start + edge, value)]
            level = value
    return points


def next_amplitude(trials, target):
    """Amplitude that gives the target step, from (amplitude, step) trials.

    The step grows about as the square of the amplitude, so one trial scales
    by the square root and two trials interpolate in log-log.
    """
    if any(amplitude <= 0 or step <= 0 for amplitude, step in trials) or target <= 0:
        raise BenchError("calibration steps must be positive")
    if len(trials) == 1:
        amplitude, step = trials[0]
        return amplitude * math.sqrt(target / step)
    (a1, s1), (a2, s2) = trials[-2], trials[-1]
    if a1 == a2 or s1 == s2:
        raise BenchError("calibration trials do not move the step")
    slope = math.log(s2 / s1) / math.log(a2 / a1)
    return a2 * math.exp(math.log(target / s2) / slope)


def includes(environment):
    kit = pathlib.Path(environment["PDK_ROOT"]) / KIT_CELLS
    netlist = environment["SIGNOFF_NETLIST"]
    for path in (environment["SIGNOFF_HEADER"], netlist):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    # a block that the bench's cell list put in signoff's netlist is not included twice
    with open(netlist) as handle:
        defined = {name.lower() for name in SUBCIRCUIT.findall(handle.read())}
    files = [environment["SIGNOFF_HEADER"], netlist]
    files += [str(ROOT / "cells" / f"{cell}.spice") for cell in OTHER_CELLS if cell not in defined]
    files.append(str(kit))
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    return "".join(f".include {path}\n" for path in files)


def compose(source, header, parameters=""):
    lines = source.replace("$ROOT", str(ROOT)).splitlines(keepends=True)
    return lines[0] + header + parameters + "".join(lines[1:])


def simulate(deck, name, folder):
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (pathlib.Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def after_netlist(deck, lines):
    """deck with lines placed just before its control block, where they override the deck's own .param"""
    position = re.search(r"^\.(control|end)\b", deck, re.MULTILINE | re.IGNORECASE)
    if not position:
        raise BenchError("deck has no .control or .end line")
    return deck[:position.start()] + lines + deck[position.start():]


def calibrate(header, folder, pin_amplitude=None, name="cal"):
    rf = compose((ROOT / "benches" / "rf.sp").read_text(), header)
    if pin_amplitude is not None:
        rf = after_netlist(rf, f".param {RF_AMPLITUDE}={pin_amplitude:.6g}\n")
    rf_log = simulate(rf, f"{name}_2g4", folder)
    target = figure(rf_log, "step_mv")
    if pin_amplitude is not None:
        pin = figure(rf_log, "pin_mv") / 1000
        if abs(pin / pin_amplitude - 1) > PIN_TOLERANCE:
            raise BenchError(f"rf.sp ran at {pin * 1000:.2f} mV a pin, not {pin_amplitude * 1000:.2f} mV")

    source = (ROOT / "benches" / "word_cal.sp").read_text()
    trials = []
    amplitude = FIRST_AMPLITUDE
    for attempt in range(CALIBRATION_TRIES):
        deck = compose(source, header, f".param amp100={amplitude:.6g}\n")
        step = figure(simulate(deck, f"{name}_100m_{attempt}", folder), "step_mv")
        trials.append((amplitude, step))
        if abs(step / target - 1) <= CALIBRATION_TOLERANCE:
            return target, amplitude, step
        amplitude = next_amplitude(trials, target)
    raise BenchError(f"100 MHz step did not reach {target:.3f} mV in {CALIBRATION_TRIES} runs")


def noise_sources():
    """names of the record-noise current sources and their common step, s"""
    found = NOISE_SOURCE.findall((ROOT / "benches" / "record_noise.inc").read_text())
    steps = {float(step) * 1e-9 for _, step in found}
    if not found or len(steps) != 1:
        raise BenchError("record_noise.inc holds no trrandom sources with one step in ns")
    return [name.lower() for name, _ in found], steps.pop()


def whole_deck(title, header, amplitude, points, stop, data, noise=None, word_value=WORD, mode=0,
               method=RECORD_METHOD, max_step=RECORD_MAX_STEP, threshold_range=0):
    """whole-circuit record; noise is the rms current of the record noise at DET and REP, A, or None"""
    pwl = " ".join(f"{t:.6g} {v}" for t, v in points)
    parts = ["record.inc"] + (["record_noise.inc"] if noise is not None else [])
    record = "\n".join((ROOT / "benches" / part).read_text().replace("$ROOT", str(ROOT)) for part in parts)
    parameters = (f".param amp100={amplitude:.6g} word_value={word_value} mode_value={mode}"
                  f" range_value={threshold_range}\n")
    vectors = "clk latr dout wake"
    written = "v(clk) v(latr) v(dout) v(wake)"
    if noise is not None:
        parameters += f".param record_noise={noise:.6g}\n"
        currents = " ".join(f"@{name}[current]" for name in noise_sources()[0])
        vectors += " " + currents
        written += " " + currents
    return (
        title + "\n"
        + header
        + parameters
        + f"Venv env 0 PWL({pwl})\n"
        + f".include {ROOT / 'benches' / 'det_wells.inc'}\n"
        + f".include {ROOT / 'cells' / 'farwake.spice'}\n"
        + f".include {ROOT / 'benches' / 'whole.inc'}\n"
        + record
        + f".options method={method}\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "set wr_singlescale\n"
        + "set wr_vecnames\n"
        + f"save {vectors}\n"
        + f"tran 0.2n {stop:.6g} 0 {max_step:.6g}\n"
        + f"wrdata {data} {written}\n"
        + ".endc\n"
        + ".end\n"
    )


def coarse_levels(word_value, mode, reject_level):
    """envelope levels of the coarse record: the word at reject_level, a gap, the word at 1"""
    symbols = word_bits.sent_symbols(word_value, 0, mode)
    return [0] * LEAD_IN + [reject_level * level for level in symbols] + [0] * COARSE_GAP + symbols


def coarse_lead_in(word_value, mode):
    """symbols before the second word, all zero to the coarse range"""
    return LEAD_IN + len(word_bits.sent_symbols(word_value, 0, mode)) + COARSE_GAP


def reject_wake(result, record_start):
    """1 if the coarse record's flag rose before the second word's last symbol began, which that
    word's own match cannot do; result is the second word's, from its lead-in at record_start"""
    last_symbol = record_start + (len(result["sent"]) - 1) * SYMBOL_TIME
    return int(result["rose"] is not None and result["rose"] < last_symbol)


def record_deck(header, amplitude, first, carrier="word", word_value=WORD, mode=0, noise=None,
                reject_level=None, threshold_range=0):
    """the record of one kind: the word sent, no carrier, a constant carrier from the start, or
    the coarse record, whose first word runs at reject_level of the carrier"""
    levels = word_bits.sent_symbols(word_value, LEAD_IN, mode)
    if carrier == "coarse":
        if reject_level is None or not 0 < reject_level < 1:
            raise BenchError(f"the coarse record's first word needs a level between 0 and 1, not {reject_level}")
        levels = coarse_levels(word_value, mode, reject_level)
    stop = first + len(levels) * SYMBOL_TIME + TAIL
    if carrier == "word":
        points = envelope(levels, first, SYMBOL_TIME, CARRIER_EDGE)
        title = "word record of the whole circuit, the controller in Icarus"
    elif carrier == "coarse":
        points = envelope(levels, first, SYMBOL_TIME, CARRIER_EDGE)
        title = "coarse-range record of the whole circuit, the controller in Icarus"
    elif carrier == "none":
        points = [(0.0, 0)]
        title = "carrier-free record of the whole circuit, the controller in Icarus"
    elif carrier == "constant":
        points = [(0.0, 1)]
        title = "constant-carrier record of the whole circuit, the controller in Icarus"
    else:
        raise BenchError(f"no record with carrier {carrier}")
    return whole_deck(title, header, amplitude, points, stop, "word.dat", noise, word_value, mode,
                      threshold_range=threshold_range)


def check_noise(columns, noise):
    """rms of the injected noise currents, A, each within NOISE_TOLERANCE of noise"""
    names, step = noise_sources()
    rms = word_bits.injected_noise(columns, [f"@{name}[current]" for name in names], step)
    for name, value in rms.items():
        if abs(value / noise - 1) > NOISE_TOLERANCE:
            raise BenchError(f"{name} injected {value * 1e9:.3f} nA rms, not {noise * 1e9:.3f} nA")
    return rms


def corner_noise(environment):
    """the corner's .noise estimate at REP - DET and the record-noise current that gives it, from the model"""
    sys.path.insert(0, str(ROOT / "model"))
    import farwake_model

    try:
        return farwake_model.record_noise(environment)
    except farwake_model.ModelError as error:
        raise BenchError(f"record noise: {error}") from error


def bench_setup(environment):
    """run folder, supply and include lines of a command bench that signoff started"""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set")
    return environment["SIGNOFF_DIR"], float(environment["SIGNOFF_VDD"]), includes(environment)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", type=int, choices=(word_bits.EIGHT_BIT, word_bits.MANCHESTER),
                        default=word_bits.EIGHT_BIT, help="controller mode: 0 the 8-bit word, 1 Manchester")
    parser.add_argument("--word", type=lambda text: int(text, 0), default=WORD, help="WORD pins")
    parser.add_argument("--carrier", choices=("word", "none", "constant", "coarse"), default="word",
                        help="the word sent, no carrier, a constant carrier through the record, or the "
                             "coarse record, a word at 30 mV and then one at 80 mV")
    parser.add_argument("--range", type=int, choices=(0, 1), dest="threshold_range",
                        help="RANGE pin, 0 fine and 1 coarse; the coarse record's default is 1, the others' 0")
    parser.add_argument("--bit-delay", type=float, default=BIT_DELAY * 1e9,
                        help="delay of the bit edges after a clock edge, ns")
    args = parser.parse_args(argv)
    if not 0 <= args.word <= 0xFF:
        print("word: WORD holds eight bits", file=sys.stderr)
        return 2
    first = CLOCK_EDGE + args.bit_delay * 1e-9
    threshold_range = args.threshold_range
    if threshold_range is None:
        threshold_range = 1 if args.carrier == "coarse" else 0

    try:
        folder, vdd, header = bench_setup(os.environ)
        amplitude = 0.0
        reject_level = None
        if args.carrier == "coarse":
            target, amplitude, step = calibrate(header, folder, COARSE_AMPLITUDE, "cal_wake")
        elif args.carrier != "none":
            target, amplitude, step = calibrate(header, folder)
        if args.carrier != "none":
            print(f"step_2g4_mv = {target:.4f}")
            print(f"step_100m_mv = {step:.4f}")
            print(f"amp100_mv = {amplitude * 1000:.4f}")
        if args.carrier == "coarse":
            reject_target, reject_amplitude, reject_step = calibrate(header, folder, REJECT_AMPLITUDE, "cal_reject")
            reject_level = reject_amplitude / amplitude
            print(f"step_reject_2g4_mv = {reject_target:.4f}")
            print(f"step_reject_100m_mv = {reject_step:.4f}")
            print(f"amp100_reject_mv = {reject_amplitude * 1000:.4f}")
        noise_uv, noise_na = corner_noise(os.environ)
        noise = noise_na * 1e-9
        print(f"record_noise_uv = {noise_uv:.2f}")
        print(f"record_noise_na = {noise_na:.4f}")

        print(f"threshold_range = {threshold_range}")
        simulate(record_deck(header, amplitude, first, args.carrier, args.word, args.mode, noise,
                             reject_level, threshold_range), "record", folder)
        columns = word_bits.read_columns(pathlib.Path(folder) / "word.dat")
        rms = check_noise(columns, noise)
        print(f"injected_noise_na = {math.sqrt(sum(value ** 2 for value in rms.values()) / len(rms)) * 1e9:.4f}")
        if args.carrier == "word":
            word_bits.report(word_bits.decide(columns, args.word, LEAD_IN, first, SYMBOL_TIME, vdd, args.mode))
        elif args.carrier == "coarse":
            # the first word's decisions are judged by the flag, the second word's as the word record's
            lead_in = coarse_lead_in(args.word, args.mode)
            whole = word_bits.decide(columns, args.word, lead_in, first, SYMBOL_TIME, vdd, args.mode)
            second_start = first + (lead_in - COARSE_GAP) * SYMBOL_TIME
            second = word_bits.decide(columns, args.word, COARSE_GAP, second_start, SYMBOL_TIME, vdd, args.mode)
            print("decisions through the record: " + " ".join("".join(map(str, group)) for group in whole["by_symbol"]))
            print(f"reject_ones = {sum(sum(group) for group in whole['by_symbol'][:lead_in - COARSE_GAP])}")
            word_bits.report(second)
            print(f"reject_wake = {reject_wake(second, second_start)}")
        else:
            word_bits.report_ones(word_bits.ones(columns, vdd))
    except (BenchError, word_bits.RecordError, OSError, ValueError) as error:
        print(f"word: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
