#!/usr/bin/env python3
"""Behavioural model of farwake at one corner: missed words, sensitivity and false wakes.

The block parameters come from short simulations of the corner's netlists (detector steps and
time constants, VREF, the threshold capacitors, .noise and the slicer's transient divider),
unless a parameter file is given. Both modes are received: the 8-bit word and the same word
Manchester-coded.
"""

import argparse
import collections
import json
import math
import os
import pathlib
import re
import statistics
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import word  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# specification
WORD = 0xB4
WORD_BITS = 8
AMPLITUDE_MV = 40.0
COARSE_AMPLITUDE_MV = 80.0
WORDS = 10_000
MISSED_PER_WORD = 1e-3
FALSE_WAKE_THRESHOLD_MV = 1.0

# each part's offset, the root sum of squares of the offset and detector_match limits
OFFSET_SIGMA_MV = math.hypot(0.6, 0.4)

# The smaller spread is the root sum of squares of two sigmas of 40 mismatch runs at tt in the
# sign-off run of 2026-12-25: the slicer offset on the extracted core (0.225 mV) and
# detector_match on the schematic (0.284 mV).
MEASURED_OFFSET_SIGMA_MV = math.hypot(0.225, 0.284)
SPREADS = (("spec", OFFSET_SIGMA_MV), ("measured", MEASURED_OFFSET_SIGMA_MV))

# threshold code search
CODES = range(8)
MIDDLE_CODE = 4
FALSE_WAKES_LIMIT_PER_MIN = 1.0
WORST_PART_SIGMAS = 3.0

# controller and record timing, as the word bench runs it
CLOCK_PERIOD_NS = 250.0
SAMPLES_PER_BIT = 4
BIT_NS = SAMPLES_PER_BIT * CLOCK_PERIOD_NS
WINDOW = 32
CHECKS_PER_SECOND = 1e9 / CLOCK_PERIOD_NS
LEAD_IN = 2
FIRST_SAMPLE_NS = 1000.0
RECORD_START_NS = 1000.0
BENCH_PHASE_NS = 90.0

# Samples at 1.0 to 11.75 us: for any bit phase under one clock period the record ends at
# 12.0 us or later, which registers the 11.75 us sample and no later one.
RECORD_SAMPLES = 44

# Manchester record: 2 us lead-in, 16 chips of 1 us and 1 us of tail, which ends at 20.0 us or
# later, so the samples run from 1.0 to 19.75 us
MANCHESTER_WINDOW = 64
MANCHESTER_RECORD_SAMPLES = 76

# two-bit record shared with the agreement bench: vote samples 660 and 910 ns into the one bit
TWO_BIT_VOTES_NS = (660.0, 910.0)

SEED = 20261225
SENSITIVITY_STEPS = 14
BRACKET_DOUBLINGS = 5

# block simulations
DETECTOR_DECK = ROOT / "benches" / "model_det.sp"
SLICER_DECK = ROOT / "benches" / "model_slicer.sp"
SEARCH_DECK = ROOT / "benches" / "slicer.sp"
CELLS = ["fw_bias", "fw_det", "fw_phase", "fw_slicer", "fw_sampler", "fw_thresh", "fw_core"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STAIRS_MV = (15, 25, 40, 60)
SLICER_FIGURES = ["vref_mv", "vrefc_mv", "det_noise_uv", "stage_noise_uv", "sampled_noise_uv", "array_ff",
                  "share_code0", "share_code4", "share_code5", "share_code7", "plate_divider", "held_area_det",
                  "held_area_rep"]

# trrandom step of the record noise at DET and REP (benches/record_noise.inc)
RECORD_NOISE_STEP_S = 5e-9

PARAMETERS = (
    "slope_factor", "step_scale", "ut_mv", "tau_attack_ns", "tau_decay_ns",
    "vref_mv", "threshold_mv", "code_step_mv", "divider_static", "divider",
    "det_noise_uv", "stage_noise_uv", "ktc_noise_uv", "noise_uv",
    "vrefc_mv", "threshold_coarse_mv", "code_step_coarse_mv",
)


class ModelError(Exception):
    pass


# detector step law

def log_i0(x):
    """ln I0(x), with the asymptotic series where I0 would overflow"""
    x = np.abs(np.asarray(x, dtype=float))
    result = np.empty_like(x)
    small = x < 500
    result[small] = np.log(np.i0(x[small]))
    large = x[~small]
    result[~small] = large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large) + 9 / (128 * large**2))
    return result


def step_mv(amplitude_mv, params):
    # step = k n UT ln I0(A / n UT)
    nut = params["slope_factor"] * params["ut_mv"]
    return params["step_scale"] * nut * log_i0(np.asarray(amplitude_mv, dtype=float) / nut)


def fit_step_law(amplitudes_mv, steps_mv, ut_mv):
    """slope factor n and scale k that fit the simulated steps, least squares on log step"""
    amplitudes = np.asarray(amplitudes_mv, dtype=float)
    steps = np.asarray(steps_mv, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(steps):
        raise ModelError("the step law needs two or more amplitudes with their steps")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(steps))):
        raise ModelError("a detector step or amplitude is not a number")
    if np.any(amplitudes <= 0) or np.any(steps <= 0):
        raise ModelError("detector steps and amplitudes must be positive")

    # for each n, log k is the mean residual; n on a grid, then refined around the best point
    def residual(n):
        nut = n * ut_mv
        shape = np.log(nut * log_i0(amplitudes / nut))
        log_k = np.mean(np.log(steps) - shape)
        return np.sum((np.log(steps) - shape - log_k) ** 2), math.exp(log_k)

    grid = np.linspace(0.5, 4.0, 351)
    errors = [residual(n)[0] for n in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ModelError(f"slope factor fit ran to the edge of its range ({grid[best]:.2f})")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    n = (low + high) / 2
    return n, residual(n)[1]


def amplitude_for_step_mv(target_mv, params):
    """peak amplitude whose settled step is target_mv, by bisection on the monotonic law"""
    if not target_mv > 0:
        raise ModelError("a target step must be positive")
    low, high = 0.0, 10.0
    for _ in range(40):
        if step_mv(high, params) >= target_mv:
            break
        high *= 2
    else:
        raise ModelError(f"no amplitude gives a {target_mv} mV step")
    for _ in range(80):
        middle = (low + high) / 2
        if step_mv(middle, params) < target_mv:
            low = middle
        else:
            high = middle
    return high


# envelope at DET - REP

def envelope_mv(sample_ns, bit_start_ns, bits, step, params):
    """first-order envelope of an OOK record at the sample times.

    sample_ns holds the sample times of each word (words x samples), bit_start_ns the start of
    each word's record, bits the carrier of each 1 us slot of the record (the bits of the 8-bit
    word or the chips of the Manchester one). Before the first slot and after the last there is
    no carrier.
    """
    attack = params["tau_attack_ns"]
    decay = params["tau_decay_ns"]
    bits = np.asarray(bits, dtype=int)
    sample_ns = np.atleast_2d(np.asarray(sample_ns, dtype=float))
    bit_start_ns = np.asarray(bit_start_ns, dtype=float).reshape(-1, 1)
    count = len(bits)

    # level at the start of each bit and of the tail
    start_level = np.zeros((sample_ns.shape[0], count + 1))
    for index, bit in enumerate(bits):
        before = start_level[:, index]
        if bit:
            start_level[:, index + 1] = step + (before - step) * math.exp(-BIT_NS / attack)
        else:
            start_level[:, index + 1] = before * math.exp(-BIT_NS / decay)

    since_start = sample_ns - bit_start_ns
    index = np.floor(since_start / BIT_NS).astype(int)
    inside = index >= 0
    index = np.clip(index, 0, count)
    elapsed = since_start - index * BIT_NS
    level = np.take_along_axis(start_level, index, axis=1)
    carrier = np.append(bits, 0)[index].astype(bool)

    rising = step + (level - step) * np.exp(-elapsed / attack)
    falling = level * np.exp(-elapsed / decay)
    return np.where(inside, np.where(carrier, rising, falling), 0.0)


# controller

def word_bits_of(value):
    """the word's bits as compared with the votes, newest group first"""
    return [(value >> group) & 1 for group in range(WORD_BITS)]


def group_votes(decisions, window):
    """votes of every group of four at each check of a full window (words x checks x groups).

    decisions holds the taken decisions of each word in order (words x samples), the first one
    being the first after reset. Check 0 is decision window - 1, the first with a full window.
    At decision j, group g's vote (g = 0 newest) is the AND of decisions j - 4g and j - 4g - 1.
    """
    decisions = np.atleast_2d(np.asarray(decisions)).astype(bool)
    checks = decisions.shape[1] - window + 1
    pairs = decisions[:, 1:] & decisions[:, :-1]
    starts = window - 2 - SAMPLES_PER_BIT * np.arange(window // SAMPLES_PER_BIT)
    return np.stack([pairs[:, start:start + checks] for start in starts], axis=2)


def first_check(match, window):
    found = match.any(axis=1)
    return np.where(found, np.argmax(match, axis=1) + window - 1, -1)


def first_match(decisions, word_value=WORD):
    """index of the first taken decision at which the 8-bit correlator matches, -1 for none.

    Group g's vote is compared with the word's bit g, over a window of 32 decisions.
    """
    decisions = np.atleast_2d(np.asarray(decisions))
    if decisions.shape[1] < WINDOW:
        return np.full(decisions.shape[0], -1)
    votes = group_votes(decisions, WINDOW)
    match = np.all(votes == np.array(word_bits_of(word_value), dtype=bool), axis=2)
    return first_check(match, WINDOW)


def manchester_first_match(decisions, word_value=WORD):
    """index of the first taken decision at which the Manchester correlator matches, -1 for none.

    The groups of a 64-decision window are chips. Bit b reads chips 2b + 1 (the first) and 2b,
    counts only when their votes differ and then takes the first chip's vote, which is compared
    with the word's bit b.
    """
    decisions = np.atleast_2d(np.asarray(decisions))
    if decisions.shape[1] < MANCHESTER_WINDOW:
        return np.full(decisions.shape[0], -1)
    chips = group_votes(decisions, MANCHESTER_WINDOW)
    first = chips[:, :, 1::2]
    second = chips[:, :, 0::2]
    bits = np.array(word_bits_of(word_value), dtype=bool)
    match = np.all((first != second) & (first == bits), axis=2)
    return first_check(match, MANCHESTER_WINDOW)


# threshold, noise and offsets

def gaussian_tail(x):
    """Q(x), the probability that a unit Gaussian exceeds x"""
    return 0.5 * math.erfc(x / math.sqrt(2))


def false_wakes_per_minute(sigma_mv, threshold_mv=FALSE_WAKE_THRESHOLD_MV):
    # rate = f_check max_k p^2k (1 - p^2)^(8 - k), k = 4..8
    p = gaussian_tail(threshold_mv / sigma_mv)
    worst = max(p ** (2 * ones) * (1 - p**2) ** (WORD_BITS - ones) for ones in range(4, WORD_BITS + 1))
    return CHECKS_PER_SECOND * worst * 60


def manchester_false_wakes_per_minute(sigma_mv, threshold_mv=FALSE_WAKE_THRESHOLD_MV):
    """rate = f_check (p^2 (1 - p^2))^8, the same for every word.

    Each bit, one or zero, needs one chip vote of two one-decisions (p^2) beside a chip vote
    that is not (1 - p^2), on four samples of its own.
    """
    p = gaussian_tail(threshold_mv / sigma_mv)
    return CHECKS_PER_SECOND * (p**2 * (1 - p**2)) ** WORD_BITS * 60


def word_record_bits(word_value=WORD):
    return [0] * LEAD_IN + [(word_value >> shift) & 1 for shift in range(WORD_BITS - 1, -1, -1)]


def manchester_record_chips(word_value=WORD):
    chips = [0] * LEAD_IN
    for bit in word_record_bits(word_value)[LEAD_IN:]:
        chips += [1, 0] if bit else [0, 1]
    return chips


# noise names the draw of each mode's record, and peak_sigmas is the threshold, in noise sigmas,
# at which its false-wake rate peaks
Mode = collections.namedtuple("Mode", "name record noise match false_wakes peak_sigmas")
WORD_MODE = Mode("word", word_record_bits, "noise", first_match, false_wakes_per_minute, -math.inf)
MANCHESTER_MODE = Mode("manchester", manchester_record_chips, "chip_noise",
                       manchester_first_match, manchester_false_wakes_per_minute,
                       statistics.NormalDist().inv_cdf(1 - 2 ** -0.5))
MODES = (WORD_MODE, MANCHESTER_MODE)


class Draws:
    """fixed-seed parts, bit phases and sample noise, shared by every amplitude tried"""

    def __init__(self, words=WORDS, seed=SEED):
        generator = np.random.default_rng(seed)
        self.offset = generator.standard_normal(words)
        self.phase_ns = generator.uniform(0.0, CLOCK_PERIOD_NS, words)
        self.noise = generator.standard_normal((words, RECORD_SAMPLES))
        self.chip_noise = generator.standard_normal((words, MANCHESTER_RECORD_SAMPLES))


def missed_words(amplitude_mv, params, draws, offset_mv=None, mode=WORD_MODE,
                 offset_sigma_mv=OFFSET_SIGMA_MV):
    """words of the draw that raise no wake; offset_mv fixes every part's offset"""
    noise = getattr(draws, mode.noise)
    sample_ns = FIRST_SAMPLE_NS + CLOCK_PERIOD_NS * np.arange(noise.shape[1])
    bit_start = RECORD_START_NS + draws.phase_ns
    signal = envelope_mv(np.broadcast_to(sample_ns, noise.shape), bit_start,
                         mode.record(), float(step_mv(amplitude_mv, params)), params)
    if offset_mv is None:
        offset = offset_sigma_mv * draws.offset
    else:
        offset = np.full(len(draws.offset), float(offset_mv))

    # per sample: envelope + offset + noise > threshold
    decisions = signal + offset[:, None] + params["noise_uv"] / 1000 * noise > params["threshold_mv"]
    return int(np.count_nonzero(mode.match(decisions) < 0))


def sensitivity_mv(params, draws, limit=None, mode=WORD_MODE, offset_sigma_mv=OFFSET_SIGMA_MV):
    """smallest amplitude missing no more than one word in 1000 of the draw, or None"""
    limit = MISSED_PER_WORD * len(draws.offset) if limit is None else limit

    def misses(amplitude):
        return missed_words(amplitude, params, draws, mode=mode, offset_sigma_mv=offset_sigma_mv)

    low, high = 0.0, AMPLITUDE_MV
    for _ in range(BRACKET_DOUBLINGS):
        if misses(high) <= limit:
            break
        low, high = high, 2 * high
    else:
        return None
    for _ in range(SENSITIVITY_STEPS):
        middle = (low + high) / 2
        if misses(middle) <= limit:
            high = middle
        else:
            low = middle
    return high


def lowest_code(rates, limit=FALSE_WAKES_LIMIT_PER_MIN):
    """first code whose false-wake rate is within the limit, or None"""
    for code, rate in enumerate(rates):
        if rate <= limit:
            return code
    return None


def worst_part_false_wakes(mode, sigma_mv, threshold_mv, offset_sigma_mv):
    """false wakes a minute of the worst part within three sigma of the spread, either sign.

    A part of offset x sees the threshold less x. The 8-bit rate grows as that falls, so its
    worst part lies three sigma toward more one-decisions. The Manchester rate peaks where p^2 is
    one half, because a chip pair of two ones never matches, so its worst part is the one whose
    threshold lies nearest that peak.
    """
    return mode.false_wakes(sigma_mv, threshold_mv - worst_part_offset_mv(mode, sigma_mv, threshold_mv,
                                                                          offset_sigma_mv))


def worst_part_offset_mv(mode, sigma_mv, threshold_mv, offset_sigma_mv):
    """offset of the part, within three sigma of the spread, whose false-wake rate is the highest"""
    spread = WORST_PART_SIGMAS * offset_sigma_mv
    worst = min(max(mode.peak_sigmas * sigma_mv, threshold_mv - spread), threshold_mv + spread)
    return threshold_mv - worst


def middle_code_worst_part(params, mode=MANCHESTER_MODE, offset_sigma_mv=OFFSET_SIGMA_MV):
    """offset and false wakes a minute of the worst part at the middle code's threshold"""
    sigma = params["noise_uv"] / 1000
    offset = worst_part_offset_mv(mode, sigma, params["threshold_mv"], offset_sigma_mv)
    return offset, mode.false_wakes(sigma, params["threshold_mv"] - offset)


def code_search(params, mode, offset_sigma_mv, draws):
    """lowest quiet threshold code of a mode under an offset spread, with its sensitivity.

    Code c's threshold is c code steps, and its rate is that of the worst part, with the noise at
    the slicer input. The sensitivity at the code found is that of the whole draw.
    """
    sigma = params["noise_uv"] / 1000
    rates = [worst_part_false_wakes(mode, sigma, params["code_step_mv"] * code, offset_sigma_mv)
             for code in CODES]
    code = lowest_code(rates)
    if code is None:
        return {"code": None, "rates": rates}
    at_code = {**params, "threshold_mv": params["code_step_mv"] * code}
    return {"code": code, "rates": rates, "false_wakes": rates[code],
            "sensitivity": sensitivity_mv(at_code, draws, mode=mode, offset_sigma_mv=offset_sigma_mv)}


def phase_margins_mv(params, amplitude_mv=AMPLITUDE_MV, phase_ns=BENCH_PHASE_NS):
    """noise-free margins of one bit phase against the clock, for ones and for zeros.

    With the bit edges phase_ns after a clock edge, no offset and no noise, each of the four
    sample pairs is scored over the record's ten bits by how far the lower voted sample of a one
    bit lies above the threshold, and how far the lower voted sample of a zero bit lies below it.
    The pair with the larger of the two worst scores is kept. Its two margins are how far a
    negative and a positive offset can go before that pair fails, noise aside.
    """
    bits = word_record_bits()
    start = RECORD_START_NS + phase_ns
    first = math.ceil(start / CLOCK_PERIOD_NS)
    sample_ns = CLOCK_PERIOD_NS * np.arange(first, first + SAMPLES_PER_BIT * (len(bits) + 1))
    signal = envelope_mv(sample_ns, [start], bits, float(step_mv(amplitude_mv, params)), params)[0]
    above = signal - params["threshold_mv"]

    best = None
    for pair in range(SAMPLES_PER_BIT):
        lower = [min(above[SAMPLES_PER_BIT * index + pair], above[SAMPLES_PER_BIT * index + pair + 1])
                 for index in range(len(bits))]
        ones = min(value for value, bit in zip(lower, bits) if bit)
        zeros = min(-value for value, bit in zip(lower, bits) if not bit)
        if best is None or min(ones, zeros) > min(best):
            best = (ones, zeros)
    return best


def min_detected_amplitude_mv(params):
    """smallest amplitude that the two-bit record detects, noise-free and with zero offset.

    The one bit's carrier starts 90 ns after a clock edge and its vote samples fall 660 and
    910 ns later. The zero bit before it carries nothing, so its vote is zero at any amplitude
    and the earlier vote sample decides.
    """
    check(params)
    rise = 1 - math.exp(-min(TWO_BIT_VOTES_NS) / params["tau_attack_ns"])
    return amplitude_for_step_mv(params["threshold_mv"] / rise, params)


# block simulations

def netlist_subcircuits(text):
    """subcircuit bodies by lower-case name, continuation lines joined"""
    joined = re.sub(r"\n\s*\+", " ", text)
    bodies = {}
    current = None
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            current = fields[1].lower()
            bodies[current] = [fields]
        elif keyword == ".ends":
            current = None
        elif current:
            bodies[current].append(fields)
    return bodies


def capacitors_on_port(bodies, cell, port):
    """parameter text of each cap_cmim instance of cell that has a plate on the given port"""
    if cell not in bodies:
        raise ModelError(f"{cell} is not in the netlist")
    header = [field.lower() for field in bodies[cell][0][2:]]
    if port not in header:
        raise ModelError(f"{cell} has no port {port}")
    found = []
    for fields in bodies[cell][1:]:
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3].lower() == "cap_cmim":
            if port in (fields[1].lower(), fields[2].lower()):
                found.append(" ".join(fields[4:]))
    if not found:
        raise ModelError(f"{cell} has no cap_cmim on {port}")
    return found


def capacitor_copies(netlist_text):
    """deck lines that place the threshold array's caps on GP on the probe ct_top"""
    bodies = netlist_subcircuits(netlist_text)
    return "".join(f"Xcopy_ct_top_{number} ct_top 0 cap_cmim {parameters}\n"
                   for number, parameters in enumerate(capacitors_on_port(bodies, "fw_thresh", "gp")))


def includes(environment):
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
    kit = pathlib.Path(environment["PDK_ROOT"]) / KIT_CELLS
    for path in (pathlib.Path(environment["SIGNOFF_HEADER"]), netlist, kit):
        if not path.is_file():
            raise ModelError(f"missing {path}")
    defined = netlist_subcircuits(netlist.read_text())
    absent = [cell for cell in CELLS if cell not in defined]
    if absent:
        raise ModelError(f"{', '.join(absent)} not in $SIGNOFF_NETLIST, which the bench's cell list must name")
    return "".join(f".include {path}\n" for path in (environment["SIGNOFF_HEADER"], netlist, kit))


def thermal_voltage_mv(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE * 1000


def inline_includes(deck):
    """deck with each project-relative .include replaced by the file's text"""
    def text(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise ModelError(f"the deck includes {match.group(1)}, which is not in the project")
        return path.read_text()

    return re.sub(r"^\.include\s+(?![/$])(\S+)[^\n]*$", text, deck, flags=re.MULTILINE | re.IGNORECASE)


def inner_nets(deck, netlist_text):
    """deck whose probes inside the slicer block's parts (xslicer.xcore.o1p) carry the names of the
    netlist at hand. signoff names them so in its own decks; an extracted fw_slicer is flat, with
    xcore.o1p become xcore_o1p, and these decks are the model's own."""
    bodies = netlist_subcircuits(netlist_text)
    if "fw_slicer" not in bodies:
        raise ModelError("fw_slicer is not in the netlist")
    parts = [fields for fields in bodies["fw_slicer"][1:]
             if fields[0][0] in "xX" and fields[-1].lower() in ("fw_sampler", "fw_thresh", "fw_core")]
    if parts:
        return deck
    return re.sub(r"\b(xslicer\.x\w+)\.(?=\w)", r"\1_", deck, flags=re.IGNORECASE)


def slicer_noise_uv(slicer, temperature_c, divider):
    """noise at REP - DET, uV rms, and its kT/C part, from the held slicer's figures.

    The GP/GN release freezes kT C_GP of charge on each node, and the signal reaches GP - GN
    through the divider. The track switches open later, and the short then moves both plates
    alike, so their own kT/C leaves GP - GN alone. Autozero stores one copy of the first stage's
    noise and the amplify phase adds another.
    """
    differential_ff = slicer["array_ff"] / array_share(slicer)
    kt = BOLTZMANN * (temperature_c + 273.15)
    ktc_uv = math.sqrt(2 * kt / (differential_ff * 1e-15)) / divider * 1e6
    stage_uv = slicer["stage_noise_uv"] / divider
    return math.sqrt(slicer["det_noise_uv"] ** 2 + 2 * stage_uv**2 + ktc_uv**2), ktc_uv


def array_share(slicer):
    """GP - GN per volt on VREF that the whole array moves, from code 0 (no bit set) to code 7 (all)"""
    return slicer["share_code0"] - slicer["share_code7"]


def checked_divider(divider, name):
    if isinstance(divider, bool) or not isinstance(divider, (int, float)) or not 0 < divider <= 1:
        raise ModelError(f"{name} is {divider}, not a number above 0 and up to 1")
    return divider


def static_divider(slicer):
    """GP - GN over xp - xn in the held slicer, the settled divider of the block as extracted; the
    copies of the schematic's caps leave out what the drawing adds to Cs and the units"""
    return checked_divider(slicer["plate_divider"], "the held slicer's divider")


def record_noise_na(slicer, noise_uv):
    """rms current at DET and REP whose charge held on the sampling caps has noise_uv rms.

    A current held for T at each random value has a one-sided density of 2 i^2 T far below 1/T,
    so the held voltage's variance is 2 i^2 T times the sum over DET and REP of the integral of
    |held / I|^2 over frequency.
    """
    area = slicer["held_area_det"] + slicer["held_area_rep"]
    if not area > 0:
        raise ModelError(f"the record noise's transfer integrates to {area}")
    return noise_uv * 1e-6 / math.sqrt(2 * RECORD_NOISE_STEP_S * area) * 1e9


def parameters_from_runs(detector, slicer, temperature_c):
    """model parameters from the figures of the block decks, with the slicer's transient divider"""
    ut_mv = thermal_voltage_mv(temperature_c)

    # step law through the stairs
    amplitudes = [detector[f"pin_{stair}_mv"] for stair in STAIRS_MV]
    steps = [detector[f"step_{stair}_mv"] for stair in STAIRS_MV]
    n, k = fit_step_law(amplitudes, steps, ut_mv)

    # GP - GN per volt on the plates left at VREF; each set bit takes its plates to VSS, so the
    # share falls with the code, whatever holds the GN dummies
    shares = [slicer[f"share_code{code}"] for code in (0, 4, 5, 7)]
    if not shares[0] > shares[1] > shares[2] > shares[3]:
        raise ModelError(f"threshold array shares of GP out of order: {shares}")
    divider_static = static_divider(slicer)
    divider = checked_divider(slicer.get("divider"), "the slicer's transient divider")

    # The array's step reaches GP - GN as a settled charge share, and the signal through the
    # transient divider, so the step on GP - GN is referred back through the transient divider.
    threshold_mv = slicer["vref_mv"] * (shares[0] - shares[1]) / divider
    code_step_mv = slicer["vref_mv"] * (shares[1] - shares[2]) / divider

    # the coarse range steps the same plates from VREFC
    coarse_per_fine = slicer["vrefc_mv"] / slicer["vref_mv"]

    noise_uv, ktc_uv = slicer_noise_uv(slicer, temperature_c, divider)

    params = {
        "slope_factor": n,
        "step_scale": k,
        "ut_mv": ut_mv,
        "tau_attack_ns": detector["tau_attack_ns"],
        "tau_decay_ns": detector["tau_decay_ns"],
        "vref_mv": slicer["vref_mv"],
        "threshold_mv": threshold_mv,
        "code_step_mv": code_step_mv,
        "vrefc_mv": slicer["vrefc_mv"],
        "threshold_coarse_mv": threshold_mv * coarse_per_fine,
        "code_step_coarse_mv": code_step_mv * coarse_per_fine,
        "divider_static": divider_static,
        "divider": divider,
        "det_noise_uv": slicer["det_noise_uv"],
        "stage_noise_uv": slicer["stage_noise_uv"],
        "ktc_noise_uv": ktc_uv,
        "noise_uv": noise_uv,
        "sampled_noise_uv": slicer["sampled_noise_uv"],
        "record_noise_na": record_noise_na(slicer, noise_uv),
        "stairs": {str(stair): [a, s] for stair, a, s in zip(STAIRS_MV, amplitudes, steps)},
    }
    return check(params)


def deck_figures(text, names, deck):
    found = word.figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{deck} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def corner_environment(environment):
    """run folder, include lines and temperature of a bench that signoff started"""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "PDK_ROOT"):
        if not environment.get(name):
            raise ModelError(f"{name} is not set")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError("SIGNOFF_TEMP is not a number") from None
    return environment["SIGNOFF_DIR"], includes(environment), temperature


def slicer_figures(environment, header, folder):
    """figures of the held slicer: VREF, .noise, the capacitor shares and the record noise's transfer"""
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"]).read_text()
    deck = inner_nets(SLICER_DECK.read_text(), netlist)
    output = word.simulate(word.compose(deck, header, capacitor_copies(netlist)), "model_slicer", folder)
    return deck_figures(output, SLICER_FIGURES, "model_slicer")


def record_noise(environment):
    """the corner's .noise estimate at REP - DET, uV rms, and the record-noise current, nA rms, that
    puts it on the sampling caps; the static divider stands in for the transient one, which the
    divider_match row holds within 2% of it"""
    folder, header, temperature = corner_environment(environment)
    slicer = slicer_figures(environment, header, folder)
    noise_uv, _ = slicer_noise_uv(slicer, temperature, static_divider(slicer))
    return noise_uv, record_noise_na(slicer, noise_uv)


def block_parameters(environment):
    """run the detector and slicer decks at the corner that signoff set, and fit the model"""
    folder, header, temperature = corner_environment(environment)

    detector_names = [f"{kind}_{stair}_mv" for stair in STAIRS_MV for kind in ("pin", "step")]
    detector_names += ["tau_attack_ns", "tau_decay_ns"]
    output = word.simulate(word.compose(DETECTOR_DECK.read_text(), header), "model_det", folder)
    detector = deck_figures(output, detector_names, "model_det")

    slicer = slicer_figures(environment, header, folder)

    # the slicer bench, nominal, for the divider that its transient measures; its code-0 search
    # alone gives the divider, so the code-4 search is left out. This one run a corner keeps
    # ngspice's default trtol of 7, where the bench's 120 runs take 14 to save time, because the
    # fit of a broken array is path-bound (under an earlier planted fault, threshold units ten
    # times too wide, it read 0.685 at fast with trtol 7 and 2.48 with 14, which the model
    # refuses), see the design notes
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"]).read_text()
    deck = inner_nets(inline_includes(SEARCH_DECK.read_text()), netlist)
    deck = word.after_netlist(deck, ".param search_codes=1\n.options trtol=7\n")
    output = word.simulate(word.compose(deck, header), "slicer", folder)
    slicer.update(deck_figures(output, ["divider"], "slicer"))

    return parameters_from_runs(detector, slicer, temperature)


# parameter files

def check(params):
    for name in PARAMETERS:
        value = params.get(name) if isinstance(params, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"parameter {name} is missing or not a positive number")
    return params


def read_parameters(path):
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from None
    return check(params)


def coarse_middle_code(params, draws):
    """missed words at 80 mV and the sensitivity, 8-bit mode, at the coarse range's middle code"""
    at_code = {**params, "threshold_mv": params["threshold_coarse_mv"]}
    return {"missed_words": missed_words(COARSE_AMPLITUDE_MV, at_code, draws),
            "sensitivity": sensitivity_mv(at_code, draws)}


def range_rates(params, mode):
    """false wakes a minute at each code of both ranges, for a part with no offset"""
    sigma = params["noise_uv"] / 1000
    return {name: [mode.false_wakes(sigma, params[step] * code) for code in CODES]
            for name, step in (("fine", "code_step_mv"), ("coarse", "code_step_coarse_mv"))}


# report

def run_model(params, draws=None):
    draws = draws or Draws()
    sigma = params["noise_uv"] / 1000
    three_sigma = 3 * OFFSET_SIGMA_MV
    results = {
        "false_wakes_per_min": false_wakes_per_minute(sigma),
        "manchester_false_wakes_per_min": manchester_false_wakes_per_minute(sigma),
        "manchester_worst_part": middle_code_worst_part(params),
        "phase_margins_mv": phase_margins_mv(params),
        "two_bit_min_mv": min_detected_amplitude_mv(params),
        "coarse": coarse_middle_code(params, draws),
        "range_rates": {mode.name: range_rates(params, mode) for mode in MODES},
    }
    for mode in MODES:
        prefix = "" if mode is WORD_MODE else f"{mode.name}_"
        results[f"{prefix}missed_words"] = missed_words(AMPLITUDE_MV, params, draws, mode=mode)
        results[f"{prefix}sensitivity_mv"] = sensitivity_mv(params, draws, mode=mode)
        for sign, name in ((1, "plus"), (-1, "minus")):
            results[f"{prefix}missed_words_offset_{name}_3sigma"] = missed_words(
                AMPLITUDE_MV, params, draws, sign * three_sigma, mode=mode)
        for spread, offset_sigma in SPREADS:
            results[f"{mode.name}_{spread}"] = code_search(params, mode, offset_sigma, draws)
    return results


def print_sensitivity(name, value):
    if value is None:
        print(f"{name}: no amplitude up to {AMPLITUDE_MV * 2 ** (BRACKET_DOUBLINGS - 1):g} mV "
              "misses one word in 1000 or fewer")
    else:
        print(f"{name} = {value:.3f}")


def report(params, results):
    print(f"step law: k n UT ln I0(A / n UT), n = {params['slope_factor']:.4f}, k = {params['step_scale']:.4f}")
    for stair, (amplitude, step) in sorted(params.get("stairs", {}).items(), key=lambda item: float(item[0])):
        law = float(step_mv(amplitude, params))
        print(f"stair {stair} mV: {amplitude:.3f} mV at the pins, step {step:.4f} mV simulated, {law:.4f} mV by the law")
    for name in ("slope_factor", "step_scale", "ut_mv"):
        print(f"{name} = {params[name]:.5g}")
    print(f"step_40_mv = {float(step_mv(AMPLITUDE_MV, params)):.4f}")
    for name in ("tau_attack_ns", "tau_decay_ns", "vref_mv", "threshold_mv", "code_step_mv",
                 "vrefc_mv", "threshold_coarse_mv", "code_step_coarse_mv"):
        print(f"{name} = {params[name]:.5g}")

    # divider from REP - DET to GP - GN, static from the held slicer's capacitances
    print(f"divider_static = {params['divider_static']:.5g}")
    print(f"divider = {params['divider']:.5g}")
    print(f"divider_error_pct = {100 * (params['divider'] / params['divider_static'] - 1):.3f}")

    print("noise at the slicer input, a .noise estimate (detector, first stage) with kT/C by formula:")
    for name in ("det_noise_uv", "stage_noise_uv", "ktc_noise_uv", "noise_uv"):
        print(f"{name} = {params[name]:.5g}")
    # printed only: the held charge's .noise through the real switches, and the record noise
    for name in ("sampled_noise_uv", "record_noise_na"):
        if name in params:
            print(f"{name} = {params[name]:.5g}")

    print(f"offset sigma of the parts: {OFFSET_SIGMA_MV:.4f} mV")
    for mode in MODES:
        prefix = "" if mode is WORD_MODE else f"{mode.name}_"
        print(f"{prefix}missed_words = {results[prefix + 'missed_words']}")
        print(f"{prefix}false_wakes_per_min = {results[prefix + 'false_wakes_per_min']:.4g}")
        print_sensitivity(f"{prefix}sensitivity_mv", results[prefix + "sensitivity_mv"])
        for name in ("plus", "minus"):
            key = f"{prefix}missed_words_offset_{name}_3sigma"
            print(f"{key} = {results[key]}")

    # the Manchester rate peaks inside the spread, so the worst part is not the one at three sigma
    offset, rate = results["manchester_worst_part"]
    print(f"manchester_worst_part_offset_mv = {offset:.4f}")
    print(f"manchester_worst_part_false_wakes_per_min = {rate:.4g}")

    ones, zeros = results["phase_margins_mv"]
    print(f"phase_margin_mv = {min(ones, zeros):.4f}")
    print(f"phase_margin_ones_mv = {ones:.4f}")
    print(f"phase_margin_zeros_mv = {zeros:.4f}")
    print(f"two_bit_min_mv = {results['two_bit_min_mv']:.4f}")

    # coarse range at its middle code, 8-bit mode
    coarse = results["coarse"]
    print(f"coarse_missed_words = {coarse['missed_words']}")
    print_sensitivity("coarse_sensitivity_mv", coarse["sensitivity"])
    print(f"coarse_false_wakes_per_min = {results['range_rates']['word']['coarse'][MIDDLE_CODE]:.4g}")
    for mode in MODES:
        for name, rates in results["range_rates"][mode.name].items():
            listed = ", ".join(f"{rate:.3g}" for rate in rates)
            print(f"{mode.name} mode, {name} range: false wakes a minute at codes 0 to 7, no offset: {listed}")

    # lowest quiet code of each mode under each spread
    print(f"threshold codes at {params['code_step_mv']:.4f} mV a step, false wakes a minute of the worst part "
          f"within {WORST_PART_SIGMAS:g} sigma of the spread, sensitivity over the whole draw")
    for spread, offset_sigma in SPREADS:
        print(f"{spread} spread: offset sigma {offset_sigma:.4f} mV")
        for mode in MODES:
            name = f"{mode.name}_{spread}"
            found = results[name]
            rates = ", ".join(f"{rate:.3g}" for rate in found["rates"])
            print(f"{name} false wakes a minute at codes 0 to 7: {rates}")
            if found["code"] is None:
                print(f"{name}: no code keeps to {FALSE_WAKES_LIMIT_PER_MIN:g} false wake a minute")
                continue
            print(f"{name}_lowest_code = {found['code']}")
            print(f"{name}_false_wakes_per_min = {found['false_wakes']:.4g}")
            print_sensitivity(f"{name}_sensitivity_mv", found["sensitivity"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="parameter file in place of the block simulations")
    args = parser.parse_args(argv)

    try:
        if args.parameters:
            params = read_parameters(args.parameters)
        else:
            params = block_parameters(os.environ)
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            (folder / "parameters.json").write_text(json.dumps(params, indent=2) + "\n")
        results = run_model(params)
    except (ModelError, word.BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report(params, results)
    if results["sensitivity_mv"] is None:
        print(f"model: no amplitude up to {AMPLITUDE_MV * 2 ** (BRACKET_DOUBLINGS - 1):g} mV "
              "misses one word in 1000 or fewer", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
