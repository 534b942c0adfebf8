"""Datasheet of the LO frequency doubler, from the last sign-off runs and doc/datasheet.rst.in."""

import argparse
import contextlib
import csv
import hashlib
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import jinja2
import matplotlib.pyplot as pyplot
import numpy

from lodoubler.model import doubled_phase_noise_dbc
from lodoubler.records import RecordError, read_record
from lodoubler.settling import parse_window
from lodoubler.spectrum import harmonics

LIMIT = re.compile(r"(?:at least (\S+))?(?:, (?=at most))?(?:at most (\S+))?")
IMBALANCES = ["amplitude_db", "phase_deg", "offset_mv", "beta_pct"]
LO_LEVELS = [-155, -145, -135, -125]  # dBc/Hz at the offset of the noise testbench


class DatasheetError(Exception):
    """A run output that is missing or garbled."""


def fail(where, text):
    raise DatasheetError(f"{where}: {text}")


@contextlib.contextmanager
def reading(where):
    """Turns a missing file, or any fault met in reading one, into a DatasheetError naming it."""
    try:
        yield
    except FileNotFoundError as error:
        fail(error.filename, "no such file")
    except RecordError as error:
        raise DatasheetError(error) from None
    except (KeyError, IndexError, TypeError, ValueError, AttributeError,
            argparse.ArgumentTypeError) as error:
        fail(where, f"garbled ({type(error).__name__}: {error})")


def finite(value):
    if type(value) not in (int, float) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return value


# RUNS

def read_values(path):
    """Figures of a values.csv by row, in the file's order."""
    path = pathlib.Path(path)
    with reading(path):
        lines = list(csv.reader(path.read_text().splitlines()))
        if lines[0] != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError("not the header row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        with reading(f"{path}:{number}"):
            name, where, value, _, netlist = fields
            corner = re.split("[ ,]", where)[0]
            if not corner:
                raise ValueError("no corner")
            item = {"where": where, "corner": corner, "netlist": netlist,
                    "value": finite(float(value))}
            values.setdefault(name, []).append(item)
    return values


def read_run(folder, root):
    """A whole run's rows in the report's order, with its corners, testbenches and drawn cells."""
    with reading(folder / "report.json"):
        report = json.loads((folder / "report.json").read_text())
        names = [key.removeprefix("spec.") for key in report["figures"] if key.startswith("spec.")]
        lvs = report["checks"].get("lvs", {"items": []})
        run = {"name": report["name"], "verdict": report["verdict"], "folder": folder,
               "drawn": [item["name"] for item in lvs["items"]], "rows": {}, "benches": []}
        if report["verdict"] not in ("PASS", "OPEN", "FAIL") or report["not_run"]:
            fail(folder / "report.json", f"verdict {report['verdict']}, not a whole run")

    # VALUES
    path = folder / "spec" / "values.csv"
    values = read_values(path)
    if set(values) - set(names):
        fail(path, f"rows {', '.join(sorted(set(values) - set(names)))} are in no report")
    corners = [item["corner"] for items in values.values() for item in items]
    run["corners"] = list(dict.fromkeys(corners))

    # ROWS
    table = folder / "spec" / "table.md"
    with reading(table):
        lines = table.read_text().splitlines()[2:]
        for name, line in zip(names, lines, strict=True):
            cells = [cell.strip() for cell in line.split("|")[1:-1]]
            about, limit, _, unit, at, _, _, status = cells
            bounds = LIMIT.fullmatch(limit)
            if not limit or not bounds:
                raise ValueError(f"limit {limit!r} of row {name}")
            low = finite(float(bounds[1])) if bounds[1] else -math.inf
            high = finite(float(bounds[2])) if bounds[2] else math.inf
            items = values.get(name, [])
            worst = [item for item in items if item["where"] == at]
            if not worst:
                fail(path, f"row {name} has no value at {at}, where the report puts its worst")
            at_tt = [item for item in items if item["corner"] == "tt"]
            at_tt.sort(key=lambda item: min(item["value"] - low, high - item["value"]))
            typical = f"{at_tt[0]['value']:.4g} {unit}" if at_tt else ""
            status = status.split(" ")[0] + (" (stretch)" if "(stretch)" in status else "")
            cells = [f"``{name}``\n\n{about}", f"{limit} {unit}", typical,
                     f"{worst[0]['value']:.4g} {unit}", at, status, worst[0]["netlist"]]
            cells = [cell.strip() for cell in cells]
            run["rows"][name] = {"limit": cells[1], "status": status, "minimum": low,
                                 "maximum": high, "items": items, "cells": cells}

    # Files under build/ are left out because the layout scripts stamp each GDS with the time.
    run["changed"] = []
    for name, digest in report.get("inputs", {}).items():
        content = (root / name).read_bytes() if (root / name).is_file() else b""
        if not name.startswith("build/") and hashlib.sha256(content).hexdigest() != digest:
            run["changed"].append(name)

    # TESTBENCHES
    netlists = {path.name.split(".")[0]: path.name for path in folder.glob("netlists/*.spice")}
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        text = "".join(path.read_text() for path in bench.glob("*/cells.spice"))
        used = set(re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
        used = sorted(used & set(netlists))
        drawn = [cell for cell in used if "schematic" not in netlists[cell]]
        plain = [cell for cell in used if "schematic" in netlists[cell]]
        run["benches"].append([run["name"], bench.name, ", ".join(drawn), ", ".join(plain)])
    return run


def read_models(folder, corners):
    """The model bench's tables over the corners, with the same parameters and budget at each."""
    tables = {"agreement": [], "imbalances": [], "parameters": [], "budget": []}
    columns = []
    for corner in corners:
        path = folder / corner / "model.json"
        with reading(path):
            model = json.loads(path.read_text())
            labels = [[item["name"], item["unit"], item["about"]] for item in model["parameters"]]
            labels += [[item["error"], item["unit"]] for item in model["budget"]]
            if corner == corners[0]:
                first = model | {"labels": labels}
            if model["corner"] != corner or labels != first["labels"]:
                raise ValueError(f"not the model at {corner} with the parameters of {corners[0]}")
            figures = [model["h2_model_mv"], model["h2_transistor_mv"], model["h2_error_db"]]
            tables["agreement"].append([corner] + [f"{finite(value):.4g}" for value in figures])
            figures = [model["limits"][key] for key in IMBALANCES]
            tables["imbalances"].append([corner] + [f"{finite(value):.4g}" for value in figures])
            column = [f"{finite(item['value']):.4g}" for item in model["parameters"]]
            for item in model["budget"]:
                point = f"{finite(item['value']):g} {item['unit']}"
                column.append((f"{finite(item['rejection_db']):.4g}", point))
            columns.append(column)

    # One line for each parameter and budget point, with its figures by corner
    lines = list(zip(*columns))
    count = len(first["parameters"])
    for item, values in zip(first["parameters"], lines[:count]):
        tables["parameters"].append([f"``{item['name']}``", item["unit"], *values, item["about"]])
    for item, pairs in zip(first["budget"], lines[count:]):
        points = {point for _, point in pairs}
        if len(points) == 1:
            tables["budget"].append([item["error"], *points] + [value for value, _ in pairs])
        else:
            cells = [f"{value} ({point})" for value, point in pairs]
            tables["budget"].append([item["error"], "by corner"] + cells)
    return tables


def read_post(folder, bench):
    """Options of the post line that a testbench ran at tt, with the records it names as paths."""
    path = folder / "spec" / bench / "tt" / "post.log.cmd"
    with reading(path):
        text = path.read_text()
    options = dict(re.findall(r"--(\w+) ([^\s']+)", text))
    options["windows"] = re.findall(r"--window ([^\s']+)", text)
    for name, record in re.findall(r"(?:--(\w+) )?\$SIGNOFF_DIR/([^\s']+)", text):
        options[name or "record"] = path.parent / record
    return path, options


def read_records(folder, corners):
    """The band levels that the band testbench printed, and the records that post lines name."""
    band = {}
    for corner in corners:
        path = folder / "spec" / "band" / corner / "post.log"
        with reading(path):
            found = re.findall(r"h2 at (\S+) GHz input: (\S+) mV", path.read_text())
            band[corner] = [[finite(float(f0)), finite(float(level))] for f0, level in found]
        if not found:
            fail(path, "no h2 printed")
    path, harmonic = read_post(folder, "harmonics")
    with reading(path):
        time, values = read_record(harmonic["record"], int(harmonic.get("vectors", 1)))
        column = values[int(harmonic.get("column", 1)) - 1]
        tones = harmonics(time, column, float(harmonic["f0"]), int(harmonic["periods"]))
    path, startup = read_post(folder, "startup")
    with reading(path):
        time, values = read_record(startup["record"], int(startup["vectors"]))
        references = read_record(startup["reference"], len(values))[1]
        windows = [parse_window(window) for window in startup["windows"]]
        if len(windows) != 2:
            raise ValueError("not a window after the supply ramp and one after power-down")
        tolerance = float(startup.get("tolerance", 0.02))
    path, noise = read_post(folder, "noise")
    with reading(path):
        offset = float(noise["offset"])
    return {"band": band, "tones": tones, "f0": float(harmonic["f0"]), "offset": offset,
            "time": time, "currents": values, "references": [line[0] for line in references],
            "windows": windows, "tolerance": tolerance}


def find_pictures(root, runs, folder):
    pictures = {}
    for cell in [cell for run in runs for cell in run["drawn"]]:
        picture = root / "doc" / f"layout_{cell}.png"
        if not picture.is_file():
            fail(picture, "no picture of a drawn cell; make layout renders it")
        pictures[cell] = os.path.relpath(picture, folder)
    return pictures


# PLOTS

def plot(data, folder):
    """The datasheet's four plots, drawn with the same set-up."""
    pyplot.rcParams.update({"figure.figsize": (6.4, 4.0), "savefig.dpi": 100, "axes.grid": True,
                            "grid.alpha": 0.3, "legend.fontsize": 8, "axes.titlesize": 9})
    rows = data["rows"]
    limit = {"color": "black", "linestyle": "--", "linewidth": 1}
    figures = {}

    figures["band"], axes = pyplot.subplots()
    for corner, points in data["band"].items():
        frequencies, levels = zip(*points)
        axes.plot(frequencies, levels, marker="o", label=corner)
    axes.axhline(rows["h2_output"]["minimum"], **limit, label=f"limit {rows['h2_output']['limit']}")
    axes.legend(ncol=3, loc="lower left")
    axes.set(ylim=(0, None), xlabel="LO frequency (GHz)", ylabel="h2 at out (mV peak)")

    figures["spectrum"], axes = pyplot.subplots()
    frequencies = numpy.arange(1, len(data["tones"])) * data["f0"] / 1e9
    levels = numpy.asarray(data["tones"][1:]) * 1e3
    axes.bar(frequencies, levels, width=0.3 * data["f0"] / 1e9)
    for order, (frequency, level) in enumerate(zip(frequencies, levels), start=1):
        axes.annotate(f"h{order}\n{level:.3g} mV", (frequency, level), ha="center", va="bottom",
                      fontsize=8, xytext=(0, 2), textcoords="offset points")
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

    time = data["time"]
    figures["startup"], panels = pyplot.subplots(1, 2, sharey=True)
    titles = ["after the supply ramp", "after power-down"]
    for axes, (start, _), title in zip(panels, data["windows"], titles):
        shown = (time >= start - 0.3e-6) & (time <= start + 1.5e-6)
        for current, reference, name in zip(data["currents"], data["references"],
                                            ["i_core", "i_gain", "i_buf"]):
            error = (current[shown] / reference - 1) * 100
            axes.plot((time[shown] - start) * 1e6, error, label=name)
        band = data["tolerance"] * 100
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
    root = pathlib.Path.cwd()
    out = pathlib.Path(arguments.out).resolve()
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(root), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    try:
        runs = [read_run(root / "build" / "signoff" / name, root) for name in arguments.runs]
        whole = runs[0]
        data = {"runs": runs, "whole": whole, "rows": whole["rows"], "corners": whole["corners"],
                **read_models(whole["folder"] / "spec" / "model", whole["corners"]),
                **read_records(whole["folder"], whole["corners"])}
        with reading(whole["folder"] / "report.json"):
            plot(data, out.parent)
            noise = whole["rows"]["phase_noise_floor"]["items"]
        data["noise"] = []
        for item in noise:
            outputs = [doubled_phase_noise_dbc(level, item["value"]) for level in LO_LEVELS]
            outputs = [f"{output:.1f}" for output in outputs]
            data["noise"].append([item["where"], f"{item['value']:.4g}"] + outputs)

        # SPECIFICATION AND PROJECT FILES
        config = root / "signoff" / f"{whole['name']}.toml"
        with reading(config):
            limits = root / tomllib.loads(config.read_text())["include"]
        with reading(limits):
            corners = tomllib.loads(limits.read_text())["corner"]
            data["conditions"] = [[corner["name"], corner["process"], corner["vdd"], corner["temp"],
                                   corner.get("res", "nominal"), corner.get("cap", "nominal")]
                                  for corner in corners]
        data["pending"] = []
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
