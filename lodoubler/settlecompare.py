"""Per-sample differences between two settling times of the harmonics testbench, from one values.csv."""

import argparse
import math
import re
import sys

from lodoubler.datasheet import DatasheetError, read_values

H2_ROW = "h2_output_mismatch"
REJECTION_ROWS = ("fundamental_rejection", "h3_rejection", "h4_rejection")
SETTLE = re.compile(r"\bsettle=(\S+)")
SAMPLE = re.compile(r"\bsample (\d+)\b")


class ValuesError(Exception):
    """A values file that is missing, garbled or lacks a sample."""


def read_samples(path, rows):
    """{(row, settle, sample): value} for the sampled rows of a values.csv."""
    try:
        values = read_values(path)
    except DatasheetError as error:
        raise ValuesError(str(error)) from None
    found = {}
    for row in rows:
        for value in values.get(row, []):
            settle, sample = SETTLE.search(value["where"]), SAMPLE.search(value["where"])
            if settle and sample:
                found[(row, settle.group(1), int(sample.group(1)))] = value["value"]
    return found


def compare(values, reference, candidate):
    """Per sample: h2 of the candidate over the reference in dB, and each rejection's difference in dB."""
    samples = sorted({sample for row, settle, sample in values if settle == reference and row == H2_ROW})
    if not samples:
        raise ValuesError(f"no sample of {H2_ROW} at settle={reference}")
    table = []
    for sample in samples:
        entry = {"sample": sample}
        for row in (H2_ROW, *REJECTION_ROWS):
            keys = [(row, reference, sample), (row, candidate, sample)]
            missing = [key for key in keys if key not in values]
            if missing:
                raise ValuesError(f"{row} has no value at settle={missing[0][1]} sample {sample}")
            old, new = (values[key] for key in keys)
            if row == H2_ROW:
                if old <= 0 or new <= 0:
                    raise ValuesError(f"{row} sample {sample}: a second harmonic of zero")
                entry[row] = 20 * math.log10(new / old)
            else:
                entry[row] = new - old
        table.append(entry)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("--reference", required=True, help="settle value of the long run, as in the values file")
    parser.add_argument("--candidate", required=True, help="settle value of the short run")
    parser.add_argument("--h2-db", type=float, default=0.1)
    parser.add_argument("--rejection-db", type=float, default=0.5)
    arguments = parser.parse_args(argv)
    try:
        values = read_samples(arguments.values, (H2_ROW, *REJECTION_ROWS))
        table = compare(values, arguments.reference, arguments.candidate)
    except ValuesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("sample  h2 (dB)  h1 rej (dB)  h3 rej (dB)  h4 rej (dB)")
    for entry in table:
        print(f"{entry['sample']:6d}  {entry[H2_ROW]:+7.3f}  " + "  ".join(f"{entry[row]:+11.2f}" for row in REJECTION_ROWS))
    h2_worst = max(abs(entry[H2_ROW]) for entry in table)
    print(f"h2_worst_db = {h2_worst:.4g}")
    for row in REJECTION_ROWS:
        print(f"{row}_worst_db = {max(abs(entry[row]) for entry in table):.4g}")
    misses = [row for row in REJECTION_ROWS if max(abs(entry[row]) for entry in table) > arguments.rejection_db]
    if h2_worst > arguments.h2_db:
        misses.insert(0, H2_ROW)
    print("within bounds" if not misses else "outside bounds: " + ", ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
