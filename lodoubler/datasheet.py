"""Datasheet of the LO frequency doubler, from the last sign-off runs and doc/datasheet.rst.in."""

import argparse
import contextlib
import csv
import json
import math
import os
import pathlib
import re
import sys

import jinja2
import matplotlib.pyplot as pyplot
import numpy

from lodoubler import model, records, settling, spectrum

LIMIT = re.compile(r"(?:at least (\S+))?(?:, (?=at most))?(?:at most (\S+))?")
CONDITIONS = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C(?:, res (\w+), cap (\w+))?")
HEADER = ["row", "where", "value", "unit", "netlist"]
IMBALANCES = ["amplitude_db", "phase_deg", "offset_mv", "beta_pct"]
LO_LEVELS = [-155, -145, -135, -125]  # dBc/Hz at the offset of the noise testbench


class DatasheetError(Exception):
    """A run output that is missing or garbled."""


@contextlib.contextmanager
def reading(where):
    """Turns a missing file, or any fault met in reading one, into a DatasheetError naming it."""
    try:
        yield
    except FileNotFoundError as error:
        raise DatasheetError(f"{error.filename}: no such file") from None
    except records.RecordError as error:
        raise DatasheetError(error) from None
    except (LookupError, TypeError, ValueError, AttributeError,
            argparse.ArgumentTypeError) as error:
        raise DatasheetError(f"{where}: garbled ({type(error).__name__}: {error})") from None


def require(condition, text):
    if not condition:
        raise ValueError(text)


def finite(value, form=None):
    require(type(value) in (int, float) and math.isfinite(value), f"{value!r} is not finite")
    return format(value, form) if form else value


# RUNS

def read_values(path, names=None):
    """Figures of a values.csv by row, in the file's order."""
    path, values = pathlib.Path(path), {}
    with reading(path):
        lines = list(csv.reader(path.read_text().splitlines()))
        require(lines[0] == HEADER, f"not the header {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        with reading(f"{path}:{number}"):
            name, where, value, _, netlist = fields
            require(names is None or name in names, f"row {name} is in no report")
            item = {"where": where, "corner": re.match(r"[^ ,]+", where)[0], "netlist": netlist}
            values.setdefault(name, []).append(item | {"value": finite(float(value))})
    return values


def read_run(folder):
    """A whole run's rows in the report's order, with its corners, testbenches and drawn cells."""
    with reading(folder / "report.json"):
        report = json.loads((folder / "report.json").read_text())
        names = [key.removeprefix("spec.") for key in report["figures"] if key.startswith("spec.")]
        drawn = [item["name"] for item in report["checks"].get("lvs", {"items": []})["items"]]
        run = {"name": report["name"], "verdict": report["verdict"], "folder": folder,
               "drawn": drawn, "rows": {}, "benches": []}
        whole = report["verdict"] in ("PASS", "OPEN", "FAIL") and not report["not_run"]
        require(whole, f"verdict {report['verdict']}, not a whole run")

    path = folder / "spec" / "values.csv"
    values = read_values(path, names)
    run["corners"] = list(dict.fromkeys(item["corner"] for row in values.values() for item in row))

    # ROWS
    with reading(folder / "spec" / "table.md"):
        lines = (folder / "spec" / "table.md").read_text().splitlines()[2:]
        for name, line in zip(names, lines, strict=True):
            about, limit, _, unit, at, _, _, status = map(str.strip, line.split("|")[1:-1])
            bounds = LIMIT.fullmatch(limit)
            require(limit and bounds, f"limit {limit!r} of row {name}")
            low = finite(float(bounds[1])) if bounds[1] else -math.inf
            high = finite(float(bounds[2])) if bounds[2] else math.inf
            items = values.get(name, [])
            worst = [item for item in items if item["where"] == at]
            if not worst:
                raise DatasheetError(f"{path}: row {name} has no value at {at}, its worst")
            typical = [item["value"] for item in items if item["corner"] == "tt"]
            typical.sort(key=lambda value: min(value - low, high - value))
            status = status.split(" ")[0] + (" (stretch)" if "(stretch)" in status else "")
            cells = [f"``{name}``\n\n{about}", f"{limit} {unit}",
                     f"{typical[0]:.4g} {unit}" if typical else "",
                     f"{worst[0]['value']:.4g} {unit}", at, status, worst[0]["netlist"]]
            cells = [cell.strip() for cell in cells]
            run["rows"][name] = {"limit": cells[1], "status": status, "minimum": low,
                                 "maximum": high, "items": items, "cells": cells}

    # TESTBENCHES
    netlists = {path.name.split(".")[0]: path.name for path in folder.glob("netlists/*.spice")}
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        text = "".join(path.read_text() for path in bench.glob("*/cells.spice"))
        used = sorted(set(re.findall(r"(?im)^\.subckt\s+(\S+)", text)) & set(netlists))
        drawn = ", ".join(cell for cell in used if "schematic" not in netlists[cell])
        plain = ", ".join(cell for cell in used if "schematic" in netlists[cell])
        run["benches"].append([run["name"], bench.name, drawn, plain])
    return run


def read_models(folder, corners):
    tables = {"agreement": [], "imbalances": [], "parameters": [], "budget": []}
    for corner in corners:
        with reading(folder / corner / "model.json"):
            fit = json.loads((folder / corner / "model.json").read_text())
            labels = [[item["name"], item["unit"], item["about"]] for item in fit["parameters"]]
            labels += [[item["error"], item["value"], item["unit"]] for item in fit["budget"]]
            if corner == corners[0]:
                first = fit | {"labels": labels}
            require(fit["corner"] == corner and labels == first["labels"],
                    f"not the model at {corner} with the parameters of {corners[0]}")
            figures = [fit[key] for key in ("h2_model_mv", "h2_transistor_mv", "h2_error_db")]
            tables["agreement"].append([corner] + [finite(value, ".4g") for value in figures])
            figures = [fit["limits"][key] for key in IMBALANCES]
            tables["imbalances"].append([corner] + [finite(value, ".4g") for value in figures])
            figures = [item["value"] for item in fit["parameters"]]
            tables["parameters"].append([finite(value, ".4g") for value in figures])
            figures = [item["rejection_db"] for item in fit["budget"]]
            tables["budget"].append([finite(value, ".4g") for value in figures])

    # One line for each parameter and budget point, with its figures by corner
    columns = zip(first["parameters"], zip(*tables["parameters"]))
    tables["parameters"] = [[f"``{item['name']}``", item["unit"], *line, item["about"]]
                            for item, line in columns]
    columns = zip(first["budget"], zip(*tables["budget"]))
    tables["budget"] = [[item["error"], f"{finite(item['value']):g} {item['unit']}", *line]
                        for item, line in columns]
    return tables


def read_post(folder, bench):
    path = folder / "spec" / bench / "tt" / "post.log.cmd"
    with reading(path):
        text = path.read_text()
    options = dict(re.findall(r"--(\w+) ([^\s']+)", text), path=path)
    options["windows"] = re.findall(r"--window ([^\s']+)", text)
    for name, record in re.findall(r"(?:--(\w+) )?\$SIGNOFF_DIR/([^\s']+)", text):
        options[name or "record"] = path.parent / record
    return options


def read_records(folder, corners):
    data = {"conditions": [], "band": {}}
    for corner in corners:
        bench = folder / "spec" / "band" / corner
        with reading(bench / "run.sp"):
            line = (bench / "run.sp").read_text().split("\n")[0]
            found = CONDITIONS.fullmatch(line)
            require(found, f"first line {line!r} gives no conditions")
            data["conditions"].append([corner, *found.groups("nominal")])
        with reading(bench / "post.log"):
            found = re.findall(r"h2 at (\S+) GHz input: (\S+) mV", (bench / "post.log").read_text())
            data["band"][corner] = [[finite(float(f0)), finite(float(h2))] for f0, h2 in found]
            require(found, "no h2 printed")
    harmonic, startup = read_post(folder, "harmonics"), read_post(folder, "startup")
    with reading(harmonic["path"]):
        time, values = records.read_record(harmonic["record"], int(harmonic.get("vectors", 1)))
        data["f0"] = float(harmonic["f0"])
        column = values[int(harmonic.get("column", 1)) - 1]
        data["tones"] = spectrum.harmonics(time, column, data["f0"], int(harmonic["periods"]))
    with reading(startup["path"]):
        data["time"], values = records.read_record(startup["record"], int(startup["vectors"]))
        references = records.read_record(startup["reference"], len(values))[1]
        data["errors"] = [(value / line[0] - 1) * 100 for value, line in zip(values, references)]
        data["windows"] = [settling.parse_window(window) for window in startup["windows"]]
        require(len(data["windows"]) == 2, "not a window after the supply ramp and one after pd")
        data["tolerance"] = float(startup.get("tolerance", 0.02))
    noise = read_post(folder, "noise")
    with reading(noise["path"]):
        data["offset"] = float(noise["offset"])
    return data


def find_pictures(root, runs, folder):
    pictures = {}
    for cell in [cell for run in runs for cell in run["drawn"]]:
        picture = root / "doc" / f"layout_{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no picture of a drawn cell; make layout renders it")
        pictures[cell] = os.path.relpath(picture, folder)
    return pictures


# PLOTS

def plot(data, folder):
    pyplot.rcParams.update({"figure.figsize": (6.4, 4.0), "savefig.dpi": 100, "axes.grid": True,
                            "grid.alpha": 0.3, "legend.fontsize": 8, "axes.titlesize": 9})
    rows, limit = data["rows"], {"color": "black", "linestyle": "--", "linewidth": 1}
    figures = {}

    figures["band"], axes = pyplot.subplots()
    for corner, points in data["band"].items():
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(rows["h2_output"]["minimum"], **limit, label=f"limit {rows['h2_output']['limit']}")
    axes.legend(ncol=3, loc="lower left")
    axes.set(ylim=(0, None), xlabel="LO frequency (GHz)", ylabel="h2 at out (mV peak)")

    figures["spectrum"], axes = pyplot.subplots()
    frequencies = numpy.arange(1, len(data["tones"])) * data["f0"] / 1e9
    levels = numpy.asarray(data["tones"][1:]) * 1e3
    axes.bar(frequencies, levels, width=0.3 * data["f0"] / 1e9)
    axes.set(yscale="log", ylim=(min(levels) / 3, max(levels) * 10), xticks=frequencies,
             xlabel="frequency (GHz)", ylabel="amplitude at out (mV peak)")

    figures["rejection"], axes = pyplot.subplots()
    row = rows["fundamental_rejection"]
    for index, corner in enumerate(data["corners"]):
        samples = [item["value"] for item in row["items"] if item["corner"] == corner]
        spread = index + numpy.linspace(-0.25, 0.25, len(samples))
        axes.plot(spread, samples, "o", markersize=4, color="tab:blue")
    axes.axhline(row["minimum"], **limit, label=f"limit {row['limit']}")
    axes.legend(loc="upper right")
    axes.set(xticks=range(len(data["corners"])), xticklabels=data["corners"],
             ylabel="h2 over h1 at out (dB)")

    figures["startup"], panels = pyplot.subplots(1, 2, sharey=True)
    time, band = data["time"], data["tolerance"] * 100
    titles = ["after the supply ramp", "after power-down"]
    for axes, (start, _), title in zip(panels, data["windows"], titles):
        shown = (time >= start - 0.3e-6) & (time <= start + 1.5e-6)
        errors = numpy.transpose([error[shown] for error in data["errors"]])
        axes.plot((time[shown] - start) * 1e6, errors, label=["i_core", "i_gain", "i_buf"])
        axes.axhspan(-band, band, color="tab:green", alpha=0.2)
        axes.axvline(rows["bias_settling"]["maximum"], **limit | {"linestyle": ":"})
        axes.set(ylim=(-10, 10), xlabel=f"time after {start * 1e6:g} us (us)", title=title)
    panels[0].legend(loc="lower right")
    panels[0].set(ylabel="error from live point (%)")

    # The pictures carry no software stamp, so that a rerun leaves them unchanged.
    for name, figure in figures.items():
        figure.tight_layout()
        figure.savefig(folder / f"datasheet_{name}.png", metadata={"Software": None})
        pyplot.close(figure)


# DATASHEET

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="sign-off runs by name, the whole circuit's first")
    parser.add_argument("--out", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    root, out = pathlib.Path.cwd(), pathlib.Path(arguments.out).resolve()
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(root), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    try:
        runs = [read_run(root / "build" / "signoff" / name) for name in arguments.runs]
        folder, rows, corners = runs[0]["folder"], runs[0]["rows"], runs[0]["corners"]
        data = {"runs": runs, "rows": rows, "corners": corners, "noise": [], "pending": [],
                **read_models(folder / "spec" / "model", corners), **read_records(folder, corners)}
        with reading(folder / "report.json"):
            plot(data, out.parent)
            for item in rows["phase_noise_floor"]["items"]:
                noise = [model.doubled_phase_noise_dbc(lo, item["value"]) for lo in LO_LEVELS]
                data["noise"].append([item["where"], f"{item['value']:.4g}"]
                                     + [f"{level:.1f}" for level in noise])
        with reading(root / "signoff" / "pending"):
            for line in (root / "signoff" / "pending").read_text().splitlines():
                key, reason = line.split(None, 1)
                data["pending"].append([f"``{key}``", reason])
        with reading(root / "README.md"):
            text = (root / "README.md").read_text()
            data["diagram"] = re.search(r"^```\n(.*?)^```", text, re.MULTILINE | re.DOTALL)[1]
        data["pictures"] = find_pictures(root, runs, out.parent)
        text = environment.get_template("doc/datasheet.rst.in").render(data)
    except (DatasheetError, jinja2.TemplateError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {out} and its plots", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
