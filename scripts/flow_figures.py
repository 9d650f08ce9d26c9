#!/usr/bin/env python3
"""Print the routing and per-corner slack figures of one run of the controller's OpenROAD flow."""

import argparse
import json
import math
import pathlib
import sys

CORNERS = ("slow", "fast")

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

# unconstrained endpoints come back as an infinite slack
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value}")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is {value}, not a count")
    return int(value)


def slack(metrics, key, path):
    value = number(metrics, key, path)
    if abs(value) >= LARGEST_SLACK_NS:
        raise ReportError(f"{path}: {key} is {value:g} ns, so no path is constrained")
    return value


def figures(log_dir):
    log_dir = pathlib.Path(log_dir)

    route_path = log_dir / ROUTE_METRICS
    route = read_metrics(route_path)
    violations = count(route, "detailedroute__route__drc_errors", route_path)
    violations += count(route, "detailedroute__antenna__violating__nets", route_path)

    final_path = log_dir / FINAL_METRICS
    final = read_metrics(final_path)
    corners = {}
    for corner in CORNERS:
        setup = slack(final, f"finish__timing__setup__ws__corner:{corner}", final_path)
        hold = slack(final, f"finish__timing__hold__ws__corner:{corner}", final_path)
        corners[corner] = (setup, hold)

    return violations, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log_dir", help="the flow's log folder of the design, holding its metrics")
    args = parser.parse_args(argv)

    try:
        violations, corners = figures(args.log_dir)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in corners.items():
        print(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in corners.items():
        print(f"worst_slack_{corner}_ns = {min(setup, hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
