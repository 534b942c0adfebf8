"""Datasheet of the LO frequency doubler, from the last sign-off runs and the template doc/datasheet.rst.in."""

import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import sys

import jinja2
import matplotlib.pyplot as pyplot
import numpy

from lodoubler import settling
from lodoubler.model import doubled_phase_noise_dbc
from lodoubler.records import RecordError, read_record
from lodoubler.spectrum import harmonics

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    """A run output that is missing or garbled."""


def fail(where, text):
    raise DatasheetError(f"{where}: {text}")


def read(path, form=str):
    path = pathlib.Path(path)
    try:
        return json.loads(path.read_text()) if form is json else path.read_text()
    except FileNotFoundError:
        fail(path, "no such file")
    except json.JSONDecodeError as error:
        fail(path, f"garbled JSON ({error})")


def to_number(where, text):
    try:
        value = math.nan if isinstance(text, bool) else float(text)
    except (TypeError, ValueError):
        value = math.nan
    return value if math.isfinite(value) else fail(where, f"{text!r} is not a finite number")


# RUNS

def read_values(path):
    """Figures of a values.csv by row, in the file's order."""
    values, lines = {}, list(csv.reader(read(path).splitlines()))
    for number, fields in enumerate(lines[1:], start=2):
        if lines[0] != VALUES_HEADER or len(fields) != len(VALUES_HEADER) or not fields[1].strip():
            fail(f"{path}:{number}", f"not a line of {','.join(VALUES_HEADER)}")
        values.setdefault(fields[0], []).append({"where": fields[1], "corner": fields[1].replace(",", " ").split()[0],
                                                 "value": to_number(f"{path}:{number}", fields[2]),
                                                 "unit": fields[3], "netlist": fields[4]})
    return values


def read_run(folder, root):
    """A whole run's rows in the report's order, its corners, drawn cells and the cells of each testbench."""
    report, table_path, values_path = read(folder / "report.json", json), folder / "spec/table.md", folder / "spec/values.csv"
    try:
        names = [key.removeprefix("spec.") for key in report["figures"] if key.startswith("spec.")]
        texts = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"]} | {
            note.split(",")[0].removeprefix("stretch row "): note
            for note in report["checks"]["spec"]["notes"] if note.startswith("stretch row ")}
        if report["verdict"] not in ("PASS", "OPEN", "FAIL") or report["not_run"]:
            fail(folder / "report.json", f"verdict {report['verdict']}; the datasheet needs a whole run")
    except (KeyError, TypeError, AttributeError) as error:
        fail(folder / "report.json", f"garbled report, no {error}")
    values, lines = read_values(values_path), read(table_path).splitlines()
    if lines[:1] != [TABLE_HEADER] or len(lines) != len(names) + 2 or set(values) - set(names) or not values:
        fail(values_path, f"{values_path.name}, {table_path.name} and the report name different rows")

    # Each row is checked against the report's count of values and its worst figure.
    rows = []
    for number, (name, line) in enumerate(zip(names, lines[2:]), start=3):
        about, limit, _, unit, where, _, _, status = [cell.strip() for cell in line.strip().strip("|").split("|")]
        bounds = re.fullmatch(r"(?:at least (\S+))?(?:, (?=at most))?(?:at most (\S+))?", limit)
        if not bounds or not limit:
            fail(f"{table_path}:{number}", f"limit {limit!r} is garbled")
        row = {"name": name, "about": about, "unit": unit, "status": status.split()[0], "stretch": "(stretch)" in status,
               "minimum": bounds[1] and to_number(table_path, bounds[1]), "items": values.get(name, []),
               "maximum": bounds[2] and to_number(table_path, bounds[2])}
        count = re.search(r"; (\d+) values from", texts.get(name) or fail(folder / "report.json", f"no row {name}"))
        if len(row["items"]) != (int(count[1]) if count else 1) or {item["unit"] for item in row["items"]} != {unit}:
            fail(values_path, f"{len(row['items'])} values of row {name} in {unit or 'no unit'}, unlike the report")
        margin = lambda item: min(sign * (item["value"] - bound)
                                  for bound, sign in ((row["minimum"], 1), (row["maximum"], -1)) if bound is not None)
        row["worst"], row["netlist"] = min(row["items"], key=margin), row["items"][0]["netlist"]
        row["typical"] = min((item for item in row["items"] if item["corner"] == "tt"), key=margin, default=None)
        if row["worst"]["value"] != report["figures"][f"spec.{name}"] or row["worst"]["where"] != where:
            fail(values_path, f"the worst of row {name} is not the report's")
        rows.append(row)

    # Files under build/ are left out because the layout scripts stamp each GDS with the time.
    changed = [name for name, digest in report.get("inputs", {}).items() if not name.startswith("build/") and
               hashlib.sha256((root / name).read_bytes() if (root / name).is_file() else b"").hexdigest() != digest]
    schematic = {path.name.split(".")[0]: ".schematic." in path.name for path in (folder / "netlists").glob("*.spice")}
    benches = {}
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        used = {name for path in bench.glob("*/cells.spice")
                for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)}
        benches[bench.name] = [[cell for cell in sorted(used & set(schematic)) if schematic[cell] == plain]
                               for plain in (False, True)]
    return {"name": report["name"], "verdict": report["verdict"], "checks": report["checks"], "rows": rows,
            "corners": list(dict.fromkeys(item["corner"] for row in rows for item in row["items"])),
            "drawn": [item["name"] for item in report["checks"].get("lvs", {}).get("items", [])],
            "changed": changed, "benches": benches, "folder": folder}


def read_corner(folder, corner):
    """Process, supply, temperature and passives of a corner, from the first line of a deck run there."""
    deck = min(folder.glob(f"spec/*/{corner}/run.sp"), default=None) or fail(folder, f"no deck was run at {corner}")
    line = read(deck).split("\n")[0]
    found = re.fullmatch(r"\* run at (\w+), (\S+) V, (\S+) C(?:, res (\w+), cap (\w+))?", line) or fail(deck, line)
    passives = "nominal" if not found[4] else found[4] if found[4] == found[5] else f"res {found[4]}, cap {found[5]}"
    return {"name": corner, "process": found[1], "vdd": to_number(deck, found[2]), "temp": to_number(deck, found[3]),
            "passives": passives}


def read_model(path, corner, first):
    """The model bench's figures at a corner, with the parameters and the budget of the first corner."""
    model = read(path, json)
    try:
        numbers = [model[key] for key in ("h2_model_mv", "h2_transistor_mv", "h2_error_db")] + [
            model["limits"][key] for key in ("amplitude_db", "phase_deg", "offset_mv", "beta_pct")] + [
            item[key] for item in model["budget"] for key in ("value", "rejection_db")] + [
            item["value"] for item in model["parameters"]]
        names = [[item[key] for key in ("name", "unit", "about")] for item in model["parameters"]] + [
            [item[key] for key in ("error", "unit")] for item in model["budget"]]
    except (KeyError, TypeError) as error:
        fail(path, f"garbled model, no {error}")
    for value in numbers:
        to_number(path, value) if isinstance(value, (int, float)) else fail(path, f"{value!r} is not a number")
    if model["corner"] != corner or not all(isinstance(text, str) for line in names for text in line) or (
            [line[0] for line in names] != [line[0] for line in first.get("names", names)]):
        fail(path, f"not the model at {corner}, or its parameters or budget are not those at the first corner")
    return model | {"names": names}


def read_records(folder, corners):
    """Band levels as the band testbench printed them, and the spectrum and startup records that post lines name."""
    text = {bench: read(folder / "spec" / bench / "tt/post.log.cmd") for bench in ("harmonics", "startup", "noise")}
    option = lambda bench, name, default=None: dict(re.findall(r"(--\w+) ([^\s']+)", text[bench])).get(name, default) \
        or fail(folder / "spec" / bench / "tt/post.log.cmd", f"no {name}")
    band = {corner: [(float(f0) * 1e9, to_number(folder / "spec/band" / corner, level)) for f0, level in re.findall(
        r"h2 at (\S+) GHz input: (\S+) mV", read(folder / "spec/band" / corner / "post.log"))
        or fail(folder / "spec/band" / corner / "post.log", "no h2 printed")] for corner in corners}
    startup = folder / "spec/startup/tt"
    try:
        record = re.search(r"\$SIGNOFF_DIR/([^\s']+)", text["harmonics"]) or fail(folder / "spec/harmonics", "no record")
        time, values = read_record(folder / "spec/harmonics/tt" / record[1], int(option("harmonics", "--vectors", 1)))
        spectrum = harmonics(time, values[int(option("harmonics", "--column", 1)) - 1], float(option("harmonics", "--f0")),
                             int(option("harmonics", "--periods")))
        time, values = read_record(startup / option("startup", "--record").split("/")[-1], int(option("startup", "--vectors")))
        references = read_record(startup / option("startup", "--reference").split("/")[-1], len(values))[1]
        windows = [settling.parse_window(window) for window in re.findall(r"--window ([^\s']+)", text["startup"])]
    except (RecordError, ValueError, argparse.ArgumentTypeError) as error:
        raise DatasheetError(str(error)) from None
    return {"band": band, "f0": float(option("harmonics", "--f0")), "tones": spectrum, "offset": float(
        option("noise", "--offset")), "startup": (time, values, [reference[0] for reference in references], windows,
                                                  float(option("startup", "--tolerance", 0.02)))}


def find_pictures(root, runs):
    pictures = [root / f"doc/layout_{cell}.png" for run in runs for cell in run["drawn"]]
    for path in pictures:
        path.is_file() or fail(path, "no picture of a drawn cell; make layout renders it")
    return pictures


# PLOTS

def save(figure, axes, path, **settings):
    axes.set(**settings)
    for one in figure.axes:
        one.grid(alpha=0.3, axis="y" if "xticks" in settings or "yscale" in settings else "both")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})  # keeps the pictures identical from run to run
    pyplot.close(figure)


def plot(data, folder):
    paths = {name: folder / f"datasheet_{name}.png" for name in ("band", "spectrum", "rejection", "startup")}
    rows, corners, size = data["rows"], data["whole"]["corners"], (6.4, 4.0)  # 640 by 400 pixels at 100 dpi
    figure, axes = pyplot.subplots(figsize=size)
    for corner, points in data["band"].items():
        axes.plot([f0 / 1e9 for f0, _ in points], [level for _, level in points], marker="o", label=corner)
    limit = rows["h2_output"]["minimum"]
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} mV")
    axes.legend(fontsize=8, ncol=3, loc="lower left")
    save(figure, axes, paths["band"], xlabel="LO frequency (GHz)", ylabel="h2 at out (mV peak)", ylim=(0, None))

    figure, axes = pyplot.subplots(figsize=size)
    f0, orders, levels = data["f0"], numpy.arange(1, len(data["tones"])), numpy.asarray(data["tones"][1:]) * 1e3
    axes.bar(orders * f0 / 1e9, levels, width=0.3 * f0 / 1e9, color="tab:blue")
    for order, level in zip(orders, levels):
        axes.annotate(f"h{order}\n{level:.3g} mV", (order * f0 / 1e9, level), ha="center", va="bottom", fontsize=8,
                      xytext=(0, 2), textcoords="offset points")
    save(figure, axes, paths["spectrum"], yscale="log", ylim=(min(levels) / 3, max(levels) * 10),
         xticks=orders * f0 / 1e9, xlabel="frequency (GHz)", ylabel="amplitude at out (mV peak)")

    figure, axes = pyplot.subplots(figsize=size)
    row = rows["fundamental_rejection"]
    for index, corner in enumerate(corners):
        samples = sorted((int(re.fullmatch(r".* sample (\d+)", item["where"])[1]), item["value"])
                         for item in row["items"] if item["corner"] == corner)
        axes.plot(index + numpy.linspace(-0.25, 0.25, len(samples)), [value for _, value in samples], "o",
                  markersize=4, color="tab:blue")
    axes.axhline(row["minimum"], color="black", linestyle="--", linewidth=1, label=f"limit {row['minimum']:g} dB")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, axes, paths["rejection"], xticks=range(len(corners)), xticklabels=corners,
         ylabel="h2 over h1 at out (dB)")

    time, values, references, windows, tolerance = data["startup"]
    figure, panels = pyplot.subplots(1, len(windows), figsize=size, sharey=True, squeeze=False)
    for axes, (start, _), title in zip(panels[0], windows, ("after the supply ramp", "after power-down")):
        chosen = (time >= start - 0.3e-6) & (time <= start + 1.5e-6)
        for value, reference, name in zip(values, references, ("i_core", "i_gain", "i_buf")):
            axes.plot((time[chosen] - start) * 1e6, (value[chosen] / reference - 1) * 100, label=name)
        axes.axhspan(-tolerance * 100, tolerance * 100, color="tab:green", alpha=0.2)
        axes.axvline(rows["bias_settling"]["maximum"], color="black", linestyle=":", linewidth=1)
        axes.set(ylim=(-10, 10), xlabel=f"time after {start * 1e6:g} us (us)")
        axes.set_title(title, fontsize=9)
    panels[0][0].legend(fontsize=8, loc="lower right")
    save(figure, panels[0][0], paths["startup"], ylabel="error from live point (%)")
    return paths


# DATASHEET

def gather(root, build, names):
    runs = [read_run(build / name, root) for name in names]
    whole, pending_path, model_folder = runs[0], root / "signoff/pending", build / names[0] / "spec/model"
    rows = {row["name"]: row for row in whole["rows"]}
    for name in ("h2_output", "fundamental_rejection", "bias_settling", "phase_noise_floor", "model_agreement"):
        rows.get(name) or fail(build / names[0] / "report.json", f"no row {name}")
    models = {}
    for corner in whole["corners"]:
        models[corner] = read_model(model_folder / corner / "model.json", corner, next(iter(models.values()), {}))
    pending = dict(line.split(None, 1) if len(line.split(None, 1)) == 2 else fail(pending_path, f"{line!r} has no reason")
                   for line in read(pending_path).splitlines())
    diagram = re.search(r"^```\n(.*?)^```", read(root / "README.md"), re.MULTILINE | re.DOTALL)
    return {"runs": runs, "whole": whole, "rows": rows, "models": models, "model_folder": model_folder,
            "corner_table": [read_corner(whole["folder"], corner) for corner in whole["corners"]],
            "pending": pending, "pictures": find_pictures(root, runs), "build": build.relative_to(root).as_posix(),
            "diagram": (diagram or fail(root / "README.md", "no block diagram"))[1].rstrip("\n").split("\n"),
            **read_records(whole["folder"], whole["corners"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="sign-off runs by name, the whole circuit's first")
    parser.add_argument("--out", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    root, out = pathlib.Path.cwd(), pathlib.Path(arguments.out).resolve()
    number = lambda value: "0" if f"{value:.4g}" in ("-0", "0") else f"{value:.4g}"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(root), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters |= {
        "number": number, "into": lambda value, pattern: pattern % value,
        "cell": lambda cell: {"gain": "gain stage"}.get(cell, cell),
        "check": lambda pair, checks: f"{pair[1]} {checks[pair[0]]['status']}",
        "budget": lambda entry, same: number(entry["rejection_db"]) if same else
        f"{number(entry['rejection_db'])} ({number(entry['value'])} {entry['unit']})",
        "doubled": lambda floor, level: doubled_phase_noise_dbc(level, floor),
        "relative": lambda path, start=root: pathlib.Path(path).resolve().relative_to(start).as_posix()}
    try:
        data = gather(root, root / "build/signoff", arguments.runs)
        data["plots"] = plot(data, out.parent)
        text = environment.get_template("doc/datasheet.rst.in").render(data, folder=out.parent)
    except (DatasheetError, jinja2.TemplateError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {out} and its {len(data['plots'])} plots", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
