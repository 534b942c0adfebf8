"""Additive phase noise of the output, from the small-signal output noise and the carrier.

The figure is a linear estimate: .noise sees the circuit at its operating point without the LO, so
noise that the squaring folds onto the carrier is missing.
"""

import argparse
import math
import sys

from lodoubler.records import RecordError, read_record
from lodoubler.spectrum import harmonics


def phase_noise_dbc(noise_density, carrier):
    """SSB phase noise of additive white noise: half the noise power is PM, L = S_v / A**2 for a peak A."""
    if carrier <= 0 or noise_density <= 0:
        raise ValueError("carrier and noise must be positive")
    return 20 * math.log10(noise_density / carrier)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--carrier", required=True, help="transient record of the output")
    parser.add_argument("--noise", required=True, help="record of the output noise density in V/sqrt(Hz)")
    parser.add_argument("--f0", type=float, required=True, help="input frequency")
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--offset", type=float, required=True, help="offset from the second harmonic, Hz")
    arguments = parser.parse_args(argv)
    try:
        time, (value,) = read_record(arguments.carrier, 1)
        carrier = harmonics(time, value, arguments.f0, arguments.periods)[2]
        frequency, (density,) = read_record(arguments.noise, 1)
        wanted = 2 * arguments.f0 + arguments.offset
        matches = [index for index, point in enumerate(frequency) if abs(point - wanted) <= 1e-6 * wanted]
        if not matches:
            raise RecordError(f"{arguments.noise}: no noise point at {wanted:.6g} Hz")
        floor = phase_noise_dbc(float(density[matches[0]]), carrier)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("note: linear .noise estimate, noise folded by the squaring is not included", file=sys.stderr)
    print(f"pn_floor_dbc = {floor:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
