#!/usr/bin/env python3
"""Threshold at every code of both ranges, from the slicer deck of a finished signoff sim run.

Each code from 1 to 7 runs the slicer's search in a deck of its own, whose later searches step
to that code in the fine range and then in the coarse range. A threshold is taken from the
code-0 flip of the same run, so the offset drops out, and code 0 is zero in both ranges.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import word  # noqa: E402

CODES = range(8)
CODE_PARAMETER = re.compile(r"^\.csparam\s+search_code\s*=", re.MULTILINE | re.IGNORECASE)
END = re.compile(r"^\.end\s*$", re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^(code_threshold_mv|code_threshold_coarse_mv) = (\S+)$", re.MULTILINE)
NAMES = {"fine": "code_threshold_mv", "coarse": "code_threshold_coarse_mv"}


class CodesError(Exception):
    pass


def code_deck(deck, code):
    """the run's deck with its later searches at code; ngspice keeps the last .param, so the
    code goes just before .end"""
    if len(CODE_PARAMETER.findall(deck)) != 1:
        raise CodesError("the deck does not pass search_code to its search once")
    ends = list(END.finditer(deck))
    if not ends:
        raise CodesError("the deck has no .end line")
    start = ends[-1].start()
    return deck[:start] + f".param search_code={code}\n" + deck[start:]


def read_thresholds(text, code):
    """fine and coarse thresholds of one run's output, mV from its code-0 flip"""
    found = {name: value for name, value in FIGURE.findall(text)}
    values = {}
    for key, name in NAMES.items():
        if name not in found:
            raise CodesError(f"code {code}: the run printed no {name}")
        try:
            values[key] = float(found[name])
        except ValueError:
            raise CodesError(f"code {code}: {name} = {found[name]} is not a number") from None
    return values


def step_and_errors(thresholds):
    """least-squares step through the origin, and each code's step error from it, mV"""
    codes = list(CODES)
    step = sum(code * value for code, value in zip(codes, thresholds)) / sum(code * code for code in codes)
    steps = [thresholds[code] - thresholds[code - 1] for code in codes[1:]]
    return step, [value - step for value in steps]


def run_code(base, folder, code):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice", ".spiceinit"):
        if (base / name).exists():
            shutil.copy(base / name, folder / name)
    try:
        output = word.simulate(code_deck((base / "run.sp").read_text(), code), "run", folder)
    except word.BenchError as error:
        raise CodesError(f"code {code}: {error} in {folder}") from None
    return read_thresholds(output, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder of 'signoff sim ... slicer --corner tt --samples 0 --out OUT/base'")
    parser.add_argument("-j", type=int, default=os.cpu_count(), help="runs at once")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    base = out / "base" / "spec" / "slicer" / "tt"
    spiceinit = out / "base" / "spice" / ".spiceinit"

    try:
        if not (base / "run.sp").is_file():
            raise CodesError(f"no slicer run at {base}")
        if spiceinit.is_file():
            shutil.copy(spiceinit, base / ".spiceinit")
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
            runs = {code: pool.submit(run_code, base, out / f"code{code}", code) for code in CODES[1:]}
            results = {code: run.result() for code, run in runs.items()}
    except (CodesError, OSError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    rows = ["code,fine_mv,coarse_mv"]
    print("code  fine mV  coarse mV")
    table = {"fine": [0.0], "coarse": [0.0]}
    for code in CODES:
        if code:
            for key in table:
                table[key].append(results[code][key])
        rows.append(f"{code},{table['fine'][code]:.4f},{table['coarse'][code]:.4f}")
        print(f"{code:4d} {table['fine'][code]:8.4f} {table['coarse'][code]:10.4f}")
    (out / "codes.csv").write_text("\n".join(rows) + "\n")

    steps = {}
    for key, thresholds in table.items():
        step, errors = step_and_errors(thresholds)
        steps[key] = step
        worst = max(errors, key=abs)
        print(f"{key}_step_mv = {step:.4f}")
        print(f"{key}_worst_step_error_mv = {worst:.4f}")
        print(f"{key}_worst_step_error_lsb = {worst / step:.4f}")
    print(f"coarse_over_fine = {steps['coarse'] / steps['fine']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
