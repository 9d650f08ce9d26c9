#!/usr/bin/env python3
"""One-decisions of the carrier-free record, from the deck's wrdata file.

Each decision is read on DOUT one period after its sample, as in the word record.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import word_bits  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "quiet.dat"))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    vdd = word_bits.supply(args.vdd)
    if vdd is None:
        print("quiet_ones: no supply voltage given", file=sys.stderr)
        return 2

    try:
        _, decided = word_bits.decisions(word_bits.read_columns(args.data), vdd)
    except (OSError, word_bits.RecordError) as error:
        print(f"quiet_ones: {error}", file=sys.stderr)
        return 1

    print(f"decisions = {len(decided)}")
    print(f"ones = {sum(decided)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
