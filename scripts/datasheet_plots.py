#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's model parameters and slicer figures."""

import argparse
import csv
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import farwake_model as model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#202020", "slow": "#2060c0", "fast": "#c03020"}
CODES = np.arange(8)
SIZE = (5.0, 3.4)
DPI = 100


def corner_parameters(run):
    params = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "parameters.json"
        params[corner] = model.read_parameters(path)
        if "stairs" not in params[corner]:
            raise SystemExit(f"{path} holds no detector stairs")
    return params


def slicer_thresholds(run, row="threshold"):
    """figures of one slicer row in every run, by corner"""
    found = {corner: [] for corner in CORNERS}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            corner = entry["where"].split()[0].rstrip(",")
            if corner in found:
                found[corner].append(float(entry["value"]))
    if not all(found.values()):
        raise SystemExit(f"values.csv holds no {row} figures for every corner")
    return found


def code_ladder(path):
    """thresholds of every code of both ranges at tt from make codes, or None"""
    if path is None:
        return None
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if [int(row["code"]) for row in rows] != list(CODES):
        raise SystemExit(f"{path} does not hold codes 0 to 7")
    return {name: [float(row[f"{name}_mv"]) for row in rows] for name in ("fine", "coarse")}


def finish(figure, axes, path, title, legend_size=8, legend_place="best"):
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    axes.legend(fontsize=legend_size, frameon=False, loc=legend_place)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def detector_step(params, path):
    figure, axes = plt.subplots(figsize=SIZE)
    amplitude = np.linspace(5, 70, 131)
    for corner in CORNERS:
        stairs = sorted(params[corner]["stairs"].values())
        axes.plot(amplitude, model.step_mv(amplitude, params[corner]), color=COLOURS[corner],
                  linewidth=1, label=f"{corner}, law")
        axes.plot([a for a, _ in stairs], [s for _, s in stairs], "o", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, simulated")
    axes.axvline(40, color="#888888", linewidth=0.8, linestyle=":")
    axes.axhspan(8, 13, xmin=0, xmax=1, color="#e8f0e0", zorder=0)
    axes.set_xlabel("peak amplitude at each detector pin, 2.4 GHz (mV)")
    axes.set_ylabel("REP - DET step (mV)")
    finish(figure, axes, path, "Detector step")


def threshold(params, measured, path, ladder=None):
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, corner in zip((-0.12, 0.0, 0.12), CORNERS):
        for name, step, style in (("fine", "code_step_mv", "-o"), ("coarse", "code_step_coarse_mv", "--o")):
            axes.plot(CODES, CODES * params[corner][step], style, color=COLOURS[corner], markersize=3,
                      linewidth=1, label=f"{corner}, {name}, VREF Ct / Cs" if name == "fine" else None)
            runs = measured[name][corner]
            axes.errorbar([4 + offset], [np.mean(runs)],
                          yerr=[[np.mean(runs) - min(runs)], [max(runs) - np.mean(runs)]],
                          fmt="s", color=COLOURS[corner], markersize=3, capsize=3,
                          label=f"{corner}, slicer bench, {len(runs)} runs" if name == "fine" else None)
    if ladder is not None:
        for name, marker in (("fine", "x"), ("coarse", "+")):
            axes.plot(CODES, ladder[name], marker, color="#208040", markersize=6, label=f"tt, {name}, make codes")
    axes.plot([], [], "k--", linewidth=1, label="coarse range, dashed")
    # room above the coarse line for the legend
    axes.set_ylim(-0.5, 1.6 * axes.get_ylim()[1])
    axes.set_xlabel("THR code")
    axes.set_ylabel("threshold at the detector output (mV)")
    finish(figure, axes, path, "Threshold against code, both ranges", legend_size=7, legend_place="upper left")


def missed_words(params, path):
    figure, axes = plt.subplots(figsize=SIZE)
    draws = model.Draws()
    amplitude = np.arange(16.0, 46.0, 1.0)

    # no missed word is drawn at 0.5 on the log axis
    for mode, style in zip(model.MODES, ("-", "--")):
        for corner in CORNERS:
            count = [model.missed_words(a, params[corner], draws, mode=mode) for a in amplitude]
            axes.semilogy(amplitude, np.maximum(count, 0.5), style, color=COLOURS[corner],
                          linewidth=1.2, label=f"{corner}, {mode.name}")
    axes.axhline(model.MISSED_PER_WORD * model.WORDS, color="#888888", linewidth=0.8,
                 linestyle="--", label="1 word in 1000")
    ticks = [0.5, 1, 10, 100, 1000, model.WORDS]
    axes.set_yticks(ticks, ["0", "1", "10", "100", "1000", f"{model.WORDS:,}"])
    axes.set_ylim(0.4, 1.5 * model.WORDS)
    axes.set_xlabel("peak amplitude at each detector pin (mV)")
    axes.set_ylabel(f"missed words of {model.WORDS:,}")
    finish(figure, axes, path, "Missed words, model")


def false_wakes(params, path):
    figure, axes = plt.subplots(figsize=SIZE)
    levels = np.linspace(0.3, 2.0, 69)
    for corner in CORNERS:
        sigma = params[corner]["noise_uv"] / 1000
        rate = [model.false_wakes_per_minute(sigma, level) for level in levels]
        axes.semilogy(levels, rate, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, {sigma * 1000:.0f} uV rms (.noise estimate)")
        rate = [model.manchester_false_wakes_per_minute(sigma, level) for level in levels]
        axes.semilogy(levels, rate, "--", color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, manchester")
    axes.axhline(1, color="#888888", linewidth=0.8, linestyle="--", label="one per minute")
    axes.axvline(model.FALSE_WAKE_THRESHOLD_MV, color="#888888", linewidth=0.8, linestyle=":")
    axes.set_ylim(1e-20, 1e8)
    axes.set_xlabel("threshold at the slicer input (mV)")
    axes.set_ylabel("false wakes per minute")
    finish(figure, axes, path, "False-wake rate, model, no carrier")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/farwake",
                        help="folder of the sign-off run of signoff/farwake.toml")
    parser.add_argument("-o", "--output", default="doc")
    parser.add_argument("--codes", help="codes.csv of make codes, for every code at tt")
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    output = pathlib.Path(args.output)
    try:
        params = corner_parameters(run)
        measured = {"fine": slicer_thresholds(run), "coarse": slicer_thresholds(run, "threshold_coarse")}
        ladder = code_ladder(args.codes)
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: {error}")

    detector_step(params, output / "detector_step.png")
    threshold(params, measured, output / "threshold_codes.png", ladder)
    missed_words(params, output / "missed_words.png")
    false_wakes(params, output / "false_wakes.png")


if __name__ == "__main__":
    main()
