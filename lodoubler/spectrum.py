"""Harmonics of a periodic record, over whole periods of the input."""

import argparse
import math
import sys

import numpy

from lodoubler.records import RecordError, read_record

FLOOR_DB = 300.0


def harmonics(time, value, f0, periods, end=None, count=4, points=512, fitted=8):
    """Peak amplitudes at k*f0 for k = 0..count (k = 0 is the mean) over the last whole periods.

    The tones up to `fitted` are fitted by least squares together with an offset, a ramp and a
    parabola, so that a baseline still settling in the window leaks nothing into the tones.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if periods < 1 or f0 <= 0:
        raise ValueError("need f0 > 0 and at least one period")
    if fitted < count or points < 4 * fitted:
        raise ValueError(f"cannot fit {fitted} tones with {points} points a period for harmonic {count}")
    end = time[-1] if end is None else end
    start = end - periods / f0
    if start < time[0] - 1e-18 or end > time[-1] + 1e-18:
        raise RecordError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {end:.4g} s")

    # the simulator's own steps must resolve the highest harmonic
    inside = (time >= start) & (time <= end)
    edges = numpy.concatenate(([start], time[inside], [end]))
    if numpy.max(numpy.diff(edges)) > 1 / (16 * count * f0):
        raise RecordError(f"time step of {numpy.max(numpy.diff(edges)):.3g} s is too coarse for harmonic {count}")

    grid = start + (numpy.arange(periods * points) + 0.5) / (points * f0)
    sampled = numpy.interp(grid, time, value)
    phase = 2 * math.pi * f0 * (grid - start)

    # BASELINE AND TONES
    # The baseline is in Legendre terms of the window's own time, so its mean is the offset alone.
    across = 2 * (grid - start) * f0 / periods - 1
    columns = [numpy.ones_like(across), across, 1.5 * across**2 - 0.5]
    for k in range(1, fitted + 1):
        columns += [numpy.cos(k * phase), numpy.sin(k * phase)]
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.column_stack(columns), sampled, rcond=None)
    if rank < len(columns):
        raise RecordError("the window's baseline and tones cannot be told apart")
    amplitudes = [float(solution[0])]
    for k in range(1, count + 1):
        amplitudes.append(float(math.hypot(solution[1 + 2 * k], solution[2 + 2 * k])))
    return numpy.array(amplitudes)


def rejection_db(wanted, unwanted):
    """20 log of wanted over unwanted; a zero unwanted tone gives FLOOR_DB."""
    if unwanted <= 0:
        print(f"note: tone of zero amplitude, rejection printed as {FLOOR_DB:g} dB", file=sys.stderr)
        return FLOOR_DB
    return 20 * math.log10(wanted / unwanted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--column", type=int, default=1, help="vector to analyse, from 1")
    parser.add_argument("--vectors", type=int, default=1, help="vectors in the record")
    arguments = parser.parse_args(argv)
    try:
        time, values = read_record(arguments.record, arguments.vectors)
        tones = harmonics(time, values[arguments.column - 1], arguments.f0, arguments.periods)
    except (RecordError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    h1, h2, h3, h4 = tones[1:5]
    print(f"h2_mv = {h2 * 1e3:.6g}")
    print(f"h1_rejection_db = {rejection_db(h2, h1):.6g}")
    print(f"h3_rejection_db = {rejection_db(h2, h3):.6g}")
    print(f"h4_rejection_db = {rejection_db(h2, h4):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
