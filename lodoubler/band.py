"""Spread of the second harmonic over the input band."""

import argparse
import math
import sys

from lodoubler.records import RecordError, read_record
from lodoubler.spectrum import harmonics


def window_db(levels):
    """20 log of the largest over the smallest level."""
    if len(levels) < 2:
        raise ValueError("a band needs at least two records")
    if min(levels) <= 0:
        raise ValueError("a second harmonic of zero has no window")
    return 20 * math.log10(max(levels) / min(levels))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="RECORD:F0")
    parser.add_argument("--periods", type=int, required=True)
    arguments = parser.parse_args(argv)
    levels = []
    top = None
    try:
        for item in arguments.records:
            path, _, frequency = item.rpartition(":")
            if not path:
                raise ValueError(f"{item!r} is not RECORD:F0")
            f0 = float(frequency)
            time, (value,) = read_record(path, 1)
            h2 = harmonics(time, value, f0, arguments.periods)[2]
            print(f"h2 at {f0 / 1e9:g} GHz input: {h2 * 1e3:.4g} mV", file=sys.stderr)
            levels.append(h2)
            if top is None or f0 > top[0]:
                top = (f0, h2)
        window = window_db(levels)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"h2_window_db = {window:.6g}")
    print(f"h2_top_mv = {top[1] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
