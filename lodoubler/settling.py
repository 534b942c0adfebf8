"""Settling of the bias outputs to their live operating point."""

import argparse
import sys

import numpy

from lodoubler.records import RecordError, read_record


class NotSettled(Exception):
    """The trace is outside its band at the end of the window."""


def settle_time(time, value, reference, start, stop, tolerance=0.02):
    """Time after `start` of the last exit from the band around `reference`, 0 if it settled earlier.

    Only samples up to `stop` count. Raises NotSettled when the last of them is outside the band.
    """
    if reference == 0:
        raise ValueError("a reference of zero has no band")
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    chosen = time <= stop
    time, value = time[chosen], value[chosen]
    if len(time) < 2:
        raise ValueError(f"fewer than two samples before {stop:g} s")
    error = numpy.abs(value - reference) - tolerance * abs(reference)
    if error[-1] > 0:
        raise NotSettled(f"{value[-1]:.4g} at {time[-1]:.4g} s is outside {reference:.4g} +- {tolerance:.0%}")
    outside = numpy.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0

    # the band is entered between the last outside sample and the next one
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - start)


def parse_window(text):
    start, _, stop = text.partition(":")
    try:
        window = float(start), float(stop)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:STOP") from None
    if window[1] <= window[0]:
        raise argparse.ArgumentTypeError(f"{text!r} ends before it starts")
    return window


def worst_settling(time, values, references, windows, tolerance):
    """Worst settling time over vectors and windows, and the reasons of those that never settled."""
    worst, misses = 0.0, []
    origin = time[0]
    for number, (start, stop) in enumerate(windows, start=1):
        inside = time >= origin
        for vector, (value, reference) in enumerate(zip(values, references), start=1):
            try:
                settled = settle_time(time[inside], value[inside], reference, start, stop, tolerance)
            except NotSettled as reason:
                settled = stop - start
                misses.append(f"vector {vector}, window {number}: {reason}")
            worst = max(worst, settled)
        origin = stop
    return worst, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", required=True)
    parser.add_argument("--reference", required=True, help="one-row record of the live operating point")
    parser.add_argument("--vectors", type=int, required=True)
    parser.add_argument("--window", type=parse_window, action="append", required=True, metavar="START:STOP")
    parser.add_argument("--tolerance", type=float, default=0.02)
    arguments = parser.parse_args(argv)
    try:
        time, values = read_record(arguments.record, arguments.vectors)
        _, references = read_record(arguments.reference, arguments.vectors)
        references = [float(reference[0]) for reference in references]
        worst, misses = worst_settling(time, values, references, arguments.window, arguments.tolerance)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"not settled: {miss}; the window's length is printed", file=sys.stderr)
    print(f"settle_us = {worst * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
