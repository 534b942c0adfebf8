"""The bias block's outputs from its extracted netlist against the same deck on its schematic."""

import argparse
import os
import pathlib
import re
import sys

from lodoubler.modelbench import BenchError, render, simulate

FIGURES = ("i_core_ua", "i_gain_ua", "i_buf_ua", "idd_ua")


def read_figures(log):
    text = pathlib.Path(log).read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{log}: no {name}")
        figures[name] = float(match.group(1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--schematic", required=True, help="the block's schematic, for the reference run")
    arguments = parser.parse_args(argv)
    root = pathlib.Path.cwd()

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        deck = pathlib.Path(arguments.deck).read_text()
        (directory / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

        runs = {}
        for name, netlist in (("drawn", os.environ["SIGNOFF_NETLIST"]), ("schematic", str(root / arguments.schematic))):
            simulate(directory, f"bias_{name}", render(deck, root, header, netlist), [])
            runs[name] = read_figures(directory / f"bias_{name}.log")
    except (BenchError, OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    drawn, schematic = runs["drawn"], runs["schematic"]
    if not all(value > 0 for value in list(drawn.values()) + list(schematic.values())):
        print(f"error: a current at or under zero: {drawn} {schematic}", file=sys.stderr)
        return 1
    difference = max(abs(drawn[name] / schematic[name] - 1) * 100 for name in FIGURES)
    for name in FIGURES:
        print(f"{name} = {drawn[name]:.4f}")
        print(f"{name}_schematic = {schematic[name]:.4f}")
    print(f"output_difference_pct = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
