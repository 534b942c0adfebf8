"""Datasheet of the LO frequency doubler, from the last whole sign-off run."""

import argparse
import csv
import hashlib
import inspect
import json
import math
import os
import pathlib
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field

import matplotlib.pyplot as pyplot
import numpy

from lodoubler import settling
from lodoubler.model import doubled_phase_noise_dbc
from lodoubler.records import RecordError, read_record
from lodoubler.spectrum import harmonics

CELL_NAMES = {"gain": "gain stage"}

# Benches that simulate no SPICE cell, and what their figures come from
OWN_SOURCES = {
    "model": "model",
    "control_bench": "RTL and gate-level netlist in Icarus",
    "control_flow": "routed control block",
}

LO_LEVELS_DBC = (-155, -145, -135, -125)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "FAIL")
FIGURE_SIZE = (6.4, 4.0)  # 640 by 400 pixels at 100 dpi
PNG_METADATA = {"Software": None}  # keeps the pictures identical from run to run


class DatasheetError(Exception):
    """An input that is missing, garbled or does not fit its configuration."""


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    about: str = ""
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = ""
    at: dict = field(default_factory=dict)
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Configuration:
    path: pathlib.Path
    name: str
    kind: str
    corners: list
    rows: list
    benches: dict
    cells: list
    extracted: set


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(path, root="."):
    path = pathlib.Path(path)
    data = read_toml(pathlib.Path(root) / path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(read_toml(pathlib.Path(root) / include), True) for include in includes] + [(data, False)]

    corners, rows, benches = [], [], {}
    kind = ""
    for part, locked in parts:
        kind = part.get("kind", kind)
        corners += part.get("corner", [])
        benches.update({bench["name"]: bench for bench in part.get("bench", [])})
        for spec in part.get("spec", []):
            try:
                rows.append(Row(
                    name=spec["name"], figure=spec["figure"], minimum=spec.get("min"), maximum=spec.get("max"),
                    unit=spec.get("unit", ""), about=spec.get("about", ""), corners=spec.get("corners", []),
                    samples=spec.get("samples", 0), statistic=spec.get("statistic", ""), at=spec.get("at", {}),
                    stretch=spec.get("stretch", False), locked=locked))
            except KeyError as error:
                raise DatasheetError(f"{path}: a [[spec]] has no {error.args[0]}") from None
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")

    library = data.get("library", {})
    cells = list(library.get("cells", []))
    extracted = set(cells) if "layout" in library else set()
    for cell in data.get("cell", []):
        if cell["name"] not in cells:
            cells.append(cell["name"])
        if "layout" in cell:
            extracted.add(cell["name"])
    return Configuration(path, data.get("name", path.stem), kind, corners, rows, benches, cells, extracted)


def read_pending(path):
    """Open items of signoff/pending, by key."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        pending[fields[0]] = fields[1].strip()
    return pending


# SIGN-OFF RESULTS

@dataclass
class Value:
    where: str
    corner: str
    value: float
    unit: str


def read_values(path):
    """Figures of a values.csv, by row, in the file's order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {text!r} is not a finite number")
            corner = where.replace(",", " ").split()
            if not name or not corner:
                raise DatasheetError(f"{path}:{number}: no row name or no corner")
            values.setdefault(name, []).append(Value(where, corner[0], value, unit))
    return values


def read_report(run):
    path = pathlib.Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff run on the configuration first")
    try:
        report = json.loads(path.read_text())
        verdict, not_run = report["verdict"], report["not_run"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: garbled report ({error})") from None
    if verdict not in VERDICTS or not_run:
        raise DatasheetError(f"{path}: verdict {verdict}, not run {not_run}; the datasheet needs a whole run")
    return report


def changed_inputs(report, root):
    """Project files whose content differs from the run's record of them.

    Files under build/ are left out because the layout scripts stamp each GDS with the time.
    """
    changed = []
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        path = pathlib.Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# ROW FIGURES

def margin(value, minimum=None, maximum=None):
    """Distance inside the nearer bound, negative outside."""
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    if not distances:
        raise DatasheetError("a row with neither min nor max")
    return min(distances)


def worst(values, minimum=None, maximum=None):
    """The value with the least margin; the first of equal ones."""
    if not values:
        raise DatasheetError("no values to pick a worst from")
    return min(values, key=lambda item: margin(item.value, minimum, maximum))


def expected_count(row, corners):
    count = len(row.corners or corners)
    if row.samples and not row.statistic:
        count *= row.samples
    for setting in row.at.values():
        count *= len(setting) if isinstance(setting, list) else 1
    return count


def check_values(row, values, corner_names):
    wanted = row.corners or corner_names
    count = expected_count(row, corner_names)
    if len(values) != count:
        raise DatasheetError(f"row {row.name}: {len(values)} values, expected {count}")
    for item in values:
        if item.corner not in wanted:
            raise DatasheetError(f"row {row.name}: value at {item.where!r} is at no corner of the row")
        if item.unit != row.unit:
            raise DatasheetError(f"row {row.name}: unit {item.unit!r} at {item.where!r}, expected {row.unit!r}")
    missing = set(wanted) - {item.corner for item in values}
    if missing:
        raise DatasheetError(f"row {row.name}: no value at {', '.join(sorted(missing))}")


@dataclass
class Summary:
    row: Row
    source: str
    typical: Value | None = None
    worst: Value | None = None
    pending: str = ""
    values: list = field(default_factory=list)
    configuration: str = ""

    @property
    def met(self):
        return self.worst is not None and margin(self.worst.value, self.row.minimum, self.row.maximum) >= 0

    @property
    def status(self):
        if self.worst is None:
            text = "not measured"
        else:
            text = "met" if self.met else "missed"
        return f"{text} (stretch)" if self.row.stretch else text


def summarize(row, values, corner_names, source, pending=""):
    """Typical and worst figure of a row; a row without figures must be pending."""
    if not values:
        if not pending:
            raise DatasheetError(f"row {row.name}: no figure in values.csv and no line in signoff/pending")
        return Summary(row, source, pending=pending)
    check_values(row, values, corner_names)
    typical = [item for item in values if item.corner == "tt"]
    return Summary(
        row, source,
        typical=worst(typical, row.minimum, row.maximum) if typical else None,
        worst=worst(values, row.minimum, row.maximum),
        pending=pending, values=values)


def summarize_configuration(configuration, values, pending, source):
    """Every row of a configuration, in its order; `source` gives a row's source."""
    names = {row.name for row in configuration.rows}
    unknown = [name for name in values if name not in names]
    if unknown:
        raise DatasheetError(f"{configuration.path}: rows {', '.join(unknown)} of values.csv are in no [[spec]]")
    corner_names = [corner["name"] for corner in configuration.corners]
    summaries = []
    for row in configuration.rows:
        reason = pending.get(f"{configuration.name}:spec:{row.name}", "")
        summary = summarize(row, values.get(row.name, []), corner_names, source(row), reason)
        summary.configuration = str(configuration.path)
        summaries.append(summary)
    return summaries


# SOURCES

def cell_name(cell):
    return CELL_NAMES.get(cell, cell)


def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def source_label(used, cells, extracted):
    """What a bench simulated, from the cells that it used and the configuration's layout keys."""
    drawn = [cell_name(cell) for cell in cells if cell in used and cell in extracted]
    schematic = [cell_name(cell) for cell in cells if cell in used and cell not in extracted]
    if not drawn and not schematic:
        raise DatasheetError("a bench that used no cell of the configuration")
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"extracted {join(drawn)}, schematic {join(schematic)}"


def bench_cells(run, bench, cells):
    """Cells that signoff supplied to a bench's runs."""
    files = sorted((pathlib.Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"{pathlib.Path(run) / 'spec' / bench}: no run with a cells.spice")
    used = set()
    for path in files:
        used |= set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE))
    return used & set(cells)


def row_source(configuration, row, run, cache):
    bench = row.bench
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    if bench not in configuration.benches:
        raise DatasheetError(f"row {row.name}: bench {bench} is in no configuration and has no known source")
    if bench not in cache:
        used = bench_cells(run, bench, configuration.cells)
        cache[bench] = source_label(used, configuration.cells, configuration.extracted)
    return cache[bench]


# ERROR MODEL

MODEL_NUMBERS = ("h2_model_mv", "h2_transistor_mv", "h2_error_db")
MODEL_LIMITS = ("amplitude_db", "phase_deg", "offset_mv", "beta_pct")


def need(path, data, key, kind):
    if not isinstance(data, dict) or key not in data:
        raise DatasheetError(f"{path}: no {key}")
    item = data[key]
    if kind is float:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise DatasheetError(f"{path}: {key} is not a finite number")
        return float(item)
    if not isinstance(item, kind):
        raise DatasheetError(f"{path}: {key} is not a {kind.__name__}")
    return item


def read_model(model_dir, corner_names):
    """The model bench's model.json at every corner, checked against its form."""
    models = {}
    for corner in corner_names:
        path = pathlib.Path(model_dir) / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file; the error budget comes from the model bench's run")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if need(path, data, "corner", str) != corner:
            raise DatasheetError(f"{path}: corner {data['corner']!r} in the folder of {corner}")
        model = {key: need(path, data, key, float) for key in MODEL_NUMBERS}
        limits = need(path, data, "limits", dict)
        model["limits"] = {key: need(path, limits, key, float) for key in MODEL_LIMITS}
        model["parameters"] = [
            {"name": need(path, item, "name", str), "value": need(path, item, "value", float),
             "unit": need(path, item, "unit", str), "about": need(path, item, "about", str)}
            for item in need(path, data, "parameters", list)]
        model["budget"] = [
            {"error": need(path, item, "error", str), "value": need(path, item, "value", float),
             "unit": need(path, item, "unit", str), "rejection_db": need(path, item, "rejection_db", float)}
            for item in need(path, data, "budget", list)]
        if not model["parameters"] or not model["budget"]:
            raise DatasheetError(f"{path}: no parameters or no budget")
        models[corner] = model

    first = models[corner_names[0]]
    for corner, model in models.items():
        for key, label in (("parameters", "name"), ("budget", "error")):
            if [item[label] for item in model[key]] != [item[label] for item in first[key]]:
                raise DatasheetError(f"{model_dir}: {key} at {corner} differ from those at {corner_names[0]}")
    return models


# RECORDS

def post_tokens(configuration, bench):
    post = configuration.benches.get(bench, {}).get("post")
    if not post:
        raise DatasheetError(f"{configuration.path}: bench {bench} has no post line")
    return shlex.split(post)


def option(tokens, name, default=None):
    if name in tokens[:-1]:
        return tokens[tokens.index(name) + 1]
    if default is None:
        raise DatasheetError(f"post line {' '.join(tokens)!r} has no {name}")
    return default


def options(tokens, name):
    return [tokens[index + 1] for index, token in enumerate(tokens[:-1]) if token == name]


def record_name(token):
    if not token.startswith("$SIGNOFF_DIR/"):
        raise DatasheetError(f"{token!r} is not a record of the run's folder")
    return token.removeprefix("$SIGNOFF_DIR/")


def read_tones(path, f0, periods, vectors=1, column=1):
    try:
        time, values = read_record(path, vectors)
        return harmonics(time, values[column - 1], f0, periods)
    except (RecordError, ValueError) as error:
        raise DatasheetError(str(error)) from None


def band_levels(run, configuration, corner_names):
    """h2 at the output in mV against the LO frequency, by corner."""
    tokens = post_tokens(configuration, "band")
    periods = int(option(tokens, "--periods"))
    records = []
    for token in tokens:
        if token.startswith("$SIGNOFF_DIR/"):
            name, _, frequency = record_name(token).rpartition(":")
            records.append((name, float(frequency)))
    if len(records) < 2:
        raise DatasheetError(f"{configuration.path}: the band bench's post line names fewer than two records")
    levels = {}
    for corner in corner_names:
        folder = pathlib.Path(run) / "spec" / "band" / corner
        levels[corner] = [(f0, read_tones(folder / name, f0, periods)[2] * 1e3) for name, f0 in records]
    return levels


def spectrum_tt(run, configuration):
    tokens = post_tokens(configuration, "harmonics")
    record = next((token for token in tokens if token.startswith("$SIGNOFF_DIR/")), None)
    if record is None:
        raise DatasheetError(f"{configuration.path}: the harmonics bench's post line names no record")
    f0 = float(option(tokens, "--f0"))
    tones = read_tones(pathlib.Path(run) / "spec" / "harmonics" / "tt" / record_name(record), f0,
                       int(option(tokens, "--periods")), int(option(tokens, "--vectors", "1")),
                       int(option(tokens, "--column", "1")))
    return f0, tones


def startup_tt(run, configuration):
    tokens = post_tokens(configuration, "startup")
    folder = pathlib.Path(run) / "spec" / "startup" / "tt"
    vectors = int(option(tokens, "--vectors"))
    default = inspect.signature(settling.settle_time).parameters["tolerance"].default
    tolerance = float(option(tokens, "--tolerance", str(default)))
    try:
        windows = [settling.parse_window(text) for text in options(tokens, "--window")]
        time, values = read_record(folder / record_name(option(tokens, "--record")), vectors)
        _, references = read_record(folder / record_name(option(tokens, "--reference")), vectors)
    except (RecordError, argparse.ArgumentTypeError) as error:
        raise DatasheetError(str(error)) from None
    if not windows:
        raise DatasheetError(f"{configuration.path}: the startup bench's post line has no --window")
    return time, values, [float(reference[0]) for reference in references], windows, tolerance


def phase_noise_offset(configuration):
    return float(option(post_tokens(configuration, "noise"), "--offset"))


# PLOTS

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata=PNG_METADATA)
    pyplot.close(figure)


def plot_band(levels, limit_mv, path):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner, points in levels.items():
        frequency, level = zip(*points)
        axes.plot(numpy.array(frequency) / 1e9, level, marker="o", label=corner)
    axes.axhline(limit_mv, color="black", linestyle="--", linewidth=1, label=f"limit {limit_mv:g} mV")
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("h2 at out (mV peak)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower left")
    save(figure, path)


def plot_spectrum(f0, tones, path):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    orders = numpy.arange(1, len(tones))
    levels = numpy.asarray(tones[1:]) * 1e3
    axes.bar(orders * f0 / 1e9, levels, width=0.3 * f0 / 1e9, color="tab:blue")
    for order, level in zip(orders, levels):
        axes.annotate(f"h{order}\n{level:.3g} mV", (order * f0 / 1e9, level), ha="center", va="bottom",
                      fontsize=8, xytext=(0, 2), textcoords="offset points")
    axes.set_yscale("log")
    axes.set_ylim(min(levels) / 3, max(levels) * 10)
    axes.set_xticks(orders * f0 / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("amplitude at out (mV peak)")
    axes.grid(alpha=0.3, axis="y")
    save(figure, path)


def sample_number(item):
    match = re.search(r"sample (\d+)", item.where)
    if not match:
        raise DatasheetError(f"{item.where!r} names no sample")
    return int(match.group(1))


def plot_rejection(values, corner_names, limit_db, path):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(corner_names):
        items = sorted((item for item in values if item.corner == corner), key=sample_number)
        spread = numpy.linspace(-0.25, 0.25, len(items))
        axes.plot(index + spread, [item.value for item in items], "o", markersize=4, color="tab:blue")
    axes.axhline(limit_db, color="black", linestyle="--", linewidth=1, label=f"limit {limit_db:g} dB")
    axes.set_xticks(range(len(corner_names)), corner_names)
    axes.set_ylabel("h2 over h1 at out (dB)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, path)


def plot_startup(time, values, references, windows, tolerance, limit_us, names, path):
    figure, panels = pyplot.subplots(1, len(windows), figsize=FIGURE_SIZE, sharey=True, squeeze=False)
    for axes, (start, _), title in zip(panels[0], windows, ("after the supply ramp", "after power-down")):
        chosen = (time >= start - 0.3e-6) & (time <= start + 1.5e-6)
        for value, reference, name in zip(values, references, names):
            error = (value[chosen] / reference - 1) * 100
            axes.plot((time[chosen] - start) * 1e6, error, label=name)
        axes.axhspan(-tolerance * 100, tolerance * 100, color="tab:green", alpha=0.2)
        axes.axvline(limit_us, color="black", linestyle=":", linewidth=1)
        axes.set_ylim(-10, 10)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel(f"time after {start * 1e6:g} us (us)")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("error from live point (%)")
    panels[0][0].legend(fontsize=8, loc="lower right")
    save(figure, path)


# TEXT

def number(value):
    text = f"{value:.4g}"
    return "0" if text in ("-0", "0") else text


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}".strip()
    if row.minimum is not None:
        return f"at least {row.minimum:g} {row.unit}".strip()
    return f"at most {row.maximum:g} {row.unit}".strip()


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            paragraphs = str(cell).split("\n\n")
            lines.append(("   * - " if index == 0 else "     - ") + paragraphs[0])
            for paragraph in paragraphs[1:]:
                lines += ["", "       " + paragraph]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def result_rows(summaries, configuration_column=False):
    rows = []
    for summary in summaries:
        row = summary.row
        name = f"``{row.name}``"
        if configuration_column:
            name += f" ({summary.configuration})"
        typical = quantity(summary.typical.value, row.unit) if summary.typical else ""
        worst_text = quantity(summary.worst.value, row.unit) if summary.worst else ""
        where = summary.worst.where if summary.worst else ""
        rows.append([f"{name}\n\n{row.about}", limit_text(row), typical, worst_text, where, summary.status,
                     summary.source])
    return rows


RESULT_HEADER = ["Row", "Limit", "Typical", "Worst", "At", "Status", "Source"]
RESULT_WIDTHS = [34, 11, 9, 9, 11, 9, 17]


def block_diagram(readme):
    text = pathlib.Path(readme).read_text() if pathlib.Path(readme).is_file() else ""
    match = re.search(r"^```\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{readme}: no block diagram (a fenced block)")
    return ["::", ""] + ["   " + line if line else "" for line in match.group(1).rstrip("\n").split("\n")] + [""]


def corner_range(corners, key, unit):
    values = [corner[key] for corner in corners]
    return f"{min(values):g} to {max(values):g} {unit}"


# DATASHEET

@dataclass
class Inputs:
    main: Configuration
    blocks: list
    reports: dict
    changed: dict
    summaries: list
    pending: dict
    models: dict
    band: dict
    spectrum: tuple
    startup: tuple
    offset: float
    out_level: float
    layouts: list
    model_dir: str


def gather(root, main_path, block_paths, model_dir, build):
    root = pathlib.Path(root)
    main = read_configuration(main_path, root)
    blocks = [read_configuration(path, root) for path in block_paths]
    pending = read_pending(root / "signoff" / "pending")
    corner_names = [corner["name"] for corner in main.corners]

    reports, changed, summaries = {}, {}, []
    for configuration in [main] + blocks:
        run = pathlib.Path(build) / configuration.name
        reports[configuration.name] = read_report(run)
        changed[configuration.name] = changed_inputs(reports[configuration.name], root)
        cache = {}
        summaries += summarize_configuration(
            configuration, read_values(run / "spec" / "values.csv"), pending,
            lambda row: row_source(configuration, row, run, cache))

    run = pathlib.Path(build) / main.name
    models = read_model(model_dir, corner_names)
    layouts = []
    for cell in main.cells:
        if cell in main.extracted:
            picture = root / "doc" / f"layout_{cell}.png"
            if not picture.is_file():
                raise DatasheetError(f"{picture}: no such file; make layout draws it")
            layouts.append((cell, picture))

    spectrum = spectrum_tt(run, main)
    return Inputs(
        main=main, blocks=blocks, reports=reports, changed=changed, summaries=summaries, pending=pending,
        models=models, band=band_levels(run, main, corner_names), spectrum=spectrum,
        startup=startup_tt(run, main), offset=phase_noise_offset(main), out_level=spectrum[1][0],
        layouts=layouts, model_dir=os.path.relpath(model_dir, root))


def find(inputs, name):
    for summary in inputs.summaries:
        if summary.row.name == name and summary.configuration == str(inputs.main.path):
            return summary
    raise DatasheetError(f"{inputs.main.path}: no row {name}")


def write_plots(inputs, folder):
    corner_names = [corner["name"] for corner in inputs.main.corners]
    rejection = find(inputs, "fundamental_rejection")
    paths = {
        "band": folder / "datasheet_band.png",
        "spectrum": folder / "datasheet_spectrum.png",
        "rejection": folder / "datasheet_rejection.png",
        "startup": folder / "datasheet_startup.png",
    }
    plot_band(inputs.band, find(inputs, "h2_output").row.minimum, paths["band"])
    plot_spectrum(*inputs.spectrum, paths["spectrum"])
    plot_rejection(rejection.values, corner_names, rejection.row.minimum, paths["rejection"])
    time, values, references, windows, tolerance = inputs.startup
    plot_startup(time, values, references, windows, tolerance, find(inputs, "bias_settling").row.maximum,
                 ("i_core", "i_gain", "i_buf"), paths["startup"])
    return paths


def figure_block(path, folder, caption):
    return [f".. figure:: {os.path.relpath(path, folder)}", "", f"   {caption}", ""]


def render(inputs, plots, out, root):
    folder = out.parent
    main = inputs.main
    corner_names = [corner["name"] for corner in main.corners]
    configurations = [main] + inputs.blocks
    runs = join(f"``signoff run {configuration.path}``" for configuration in configurations)
    verdicts = join(inputs.reports[configuration.name]["verdict"] for configuration in configurations)
    plot_names = " ".join(str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
                          for path in plots.values())
    h2 = find(inputs, "h2_output")
    rejection = find(inputs, "fundamental_rejection")
    settling_row = find(inputs, "bias_settling")
    noise = find(inputs, "phase_noise_floor")
    frequencies = [f0 for f0, _ in next(iter(inputs.band.values()))]

    lines = [
        f".. Generated by python3 -m lodoubler.datasheet (make datasheet) from the last whole {runs}, "
        f"read in build/signoff/. The plots {plot_names} are generated with it.",
        "",
    ]

    # DESIGN
    lines += heading("LO frequency doubler", "=")
    lines += [
        f"The doubler takes a differential LO of {min(frequencies) / 1e9:g} to {max(frequencies) / 1e9:g} GHz "
        "and delivers its second harmonic, single-ended, to the LO buffer of a 2.4 GHz mixer. It is built on "
        "SKY130 from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and it has no tuned network.",
        "",
        "A source-coupled NMOS pair with its drains at vdd stays in saturation, and its joined source (src) "
        "carries a term in the square of the input. A cascoded common-source stage, AC-coupled from src, "
        "amplifies that term, and a source follower drives the load. Nothing rectifies, and only mismatch "
        "and input imbalance let the fundamental through. A beta-multiplier bias feeds each stage with a "
        "current, and a small combinational block turns the power-down and trim pins into the tail's segment "
        "enables and the bias enable.",
        "",
    ]
    lines += block_diagram(root / "README.md")

    # PINS
    lines += heading("Pins", "-")
    supply = corner_range(main.corners, "vdd", "V")
    lines += table(["Pin", "Direction", "Function", "Level"], [
        ["lo_p, lo_n", "input", "LO, differential",
         "100 mV peak a side at 1.1 V common mode, from a balanced 100 Ohm source"],
        ["out", "output", "second harmonic of the LO",
         f"{inputs.out_level:.2f} V DC at tt (harmonics testbench), drives 100 fF"],
        ["pd", "input", "power-down, active high, which turns every branch off and pulls the gate lines to "
         "their rails", "0 V or vdd"],
        ["trim[2:0]", "input", "tail trim, code k turns on k of the 7 switched tail units", "0 V or vdd, "
         "code 4 by default"],
        ["vdd", "supply", "supply", supply],
        ["vss", "supply", "ground", "0 V"],
    ], widths=[12, 10, 45, 33])

    # OPERATING CONDITIONS
    lines += heading("Operating conditions", "-")
    lines += table(["Condition", "Range"], [
        ["supply", supply],
        ["temperature", corner_range(main.corners, "temp", "C")],
        ["LO frequency", f"{min(frequencies) / 1e9:g} to {max(frequencies) / 1e9:g} GHz"],
        ["LO level", "100 mV peak a side at 1.1 V common mode"],
        ["LO source", "balanced, 100 Ohm differential"],
        ["load at out", "100 fF"],
        ["trim code", "4, at which every row except the trim rows is judged"],
    ], widths=[30, 70])
    lines += ["We sign off at these corners:", ""]
    lines += table(["Corner", "Devices", "Supply", "Temperature", "Resistors and capacitors"], [
        [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
         corner.get("res", "nominal")] for corner in main.corners])

    # PERFORMANCE
    lines += heading("Performance", "-")
    lines += [f"The figures come from the last whole {runs}, whose verdicts were {verdicts}."]
    stale = [f"{join(changed)} since the {name} run" for name, changed in inputs.changed.items() if changed]
    if stale:
        lines[-1] += (f" Note that these files have changed, {join(stale)}, so the figures are those of the "
                      "earlier files.")
    lines += [
        "",
        "Rows over mismatch take 30 fixed-seed samples at each of their corners. Typical is the figure at tt, "
        "or the worst of the samples or trim codes at tt. Worst is the figure with the least margin over every "
        "run of the row, and At names that run.",
        "",
        "Source says what was simulated. signoff labels every doubler row schematic, because part of the "
        "circuit stays schematic. In this design every doubler testbench that contains the core or the gain "
        "stage simulates its extracted layout (capacitance only), as its layout key in the configuration "
        "sets. The bias, the buffer and the control logic are schematics, with estimated loads on the wires "
        "between blocks. The drawn blocks' own rows run one block from its extracted layout, fed by the bias "
        "block's schematic and loaded by the next stage's.",
        "",
        "Stretch rows gate nothing.",
        "",
    ]
    sections = [
        ("Specification rows", [s for s in inputs.summaries if s.configuration == str(main.path) and s.row.locked]),
        ("Design rows", [s for s in inputs.summaries if s.configuration == str(main.path) and not s.row.locked]),
        ("Drawn blocks", [s for s in inputs.summaries if s.configuration != str(main.path)]),
    ]
    for title, summaries in sections:
        lines += heading(title, "~")
        lines += table(RESULT_HEADER, result_rows(summaries, title == "Drawn blocks"), RESULT_WIDTHS)
    open_rows = [summary for summary in inputs.summaries if summary.pending]
    if open_rows:
        lines += ["These rows are open, with the reasons that signoff/pending gives:", ""]
        lines += [f"- ``{summary.row.name}``, {summary.pending}" for summary in open_rows] + [""]

    # PLOTS
    lines += heading("Plots", "~")
    lines += figure_block(plots["band"], folder,
                          "Second harmonic at out against the LO frequency at the five corners, from the band "
                          f"testbench's records ({h2.source}). The dashed line is the limit of h2_output.")
    lines += figure_block(plots["spectrum"], folder,
                          f"Harmonics at out at tt with a {inputs.spectrum[0] / 1e9:g} GHz LO and no mismatch, "
                          f"from the harmonics testbench's record ({h2.source}).")
    lines += figure_block(plots["rejection"], folder,
                          "Fundamental rejection of the mismatch samples at each corner, from the harmonics "
                          f"testbench ({rejection.source}). The dashed line is the limit.")
    lines += figure_block(plots["startup"], folder,
                          "Bias currents at tt against their live operating point, after the supply ramp and "
                          f"after pd is released, from the startup testbench ({settling_row.source}). The band "
                          f"is ±{inputs.startup[4]:.0%}, and the dotted line is the limit of bias_settling.")

    # ERROR MODEL
    lines += heading("Error model", "-")
    model_source = find(inputs, "model_agreement").source
    lines += [
        "The error model (lodoubler/model.py) takes its parameters from block simulations at each corner, "
        "in the model testbench of the doubler run, and predicts the second harmonic and the rejection. "
        f"Its figures are read from {inputs.model_dir}. "
        f"Every figure in this section is from the {model_source}, except the transistors' h2, which is from "
        f"the whole circuit ({h2.source}).",
        "",
        "Parameters:",
        "",
    ]
    models = inputs.models
    first = models[corner_names[0]]
    lines += table(["Parameter", "Unit"] + corner_names + ["About"], [
        [f"``{item['name']}``", item["unit"]]
        + [number(models[corner]["parameters"][index]["value"]) for corner in corner_names] + [item["about"]]
        for index, item in enumerate(first["parameters"])])
    lines += ["Agreement with the transistors:", ""]
    agreement = find(inputs, "model_agreement").row
    lines += table(["Corner", "h2, model (mV)", "h2, transistors (mV)", "Difference (dB)"], [
        [corner, number(models[corner]["h2_model_mv"]), number(models[corner]["h2_transistor_mv"]),
         number(models[corner]["h2_error_db"])] for corner in corner_names])
    lines += [f"The limit of ``model_agreement`` is {limit_text(agreement)}.", ""]
    lines += [
        "Each imbalance below, alone, brings the fundamental rejection at out down to the "
        f"{rejection.row.minimum:g} dB limit:",
        "",
    ]
    lines += table(["Corner", "Amplitude (dB)", "Phase (degrees)", "Pair offset (mV)", "Beta mismatch (%)"], [
        [corner] + [number(models[corner]["limits"][key]) for key in MODEL_LIMITS] for corner in corner_names])
    lines += ["The budget gives the rejection that each error alone leaves, at each corner:", ""]
    budget_rows = []
    for index, item in enumerate(first["budget"]):
        entries = [models[corner]["budget"][index] for corner in corner_names]
        same = all(entry["value"] == item["value"] and entry["unit"] == item["unit"] for entry in entries)
        value = quantity(item["value"], item["unit"]) if same else "by corner"
        cells = [number(entry["rejection_db"]) if same
                 else f"{number(entry['rejection_db'])} ({quantity(entry['value'], entry['unit'])})"
                 for entry in entries]
        budget_rows.append([item["error"], value] + cells)
    lines += table(["Error", "Value"] + [f"{corner} (dB)" for corner in corner_names], budget_rows)

    # PHASE NOISE
    lines += heading("Phase noise", "-")
    floors = {item.corner: item.value for item in noise.values}
    offset = f"{inputs.offset / 1e6:g} MHz"
    lines += [
        f"The additive phase-noise floor at out, {offset} from the carrier, comes from the noise testbench "
        f"({noise.source}). It is a linear .noise estimate at the operating point without the LO, and it "
        "misses the noise that the squaring folds onto the carrier. "
        f"``phase_noise_floor`` is a stretch row with a limit of {limit_text(noise.row)}, and it is "
        f"{noise.status.replace(' (stretch)', '')} (worst {quantity(noise.worst.value, noise.row.unit)} at "
        f"{noise.worst.where}).",
        "",
    ]
    lines += table(["Corner", "Floor (dBc/Hz)"], [[corner, number(floors[corner])] for corner in corner_names])
    lines += [
        "Doubling adds 6.02 dB to the LO's phase noise, and the floor adds to that as power "
        "(lodoubler.model.doubled_phase_noise_dbc). Output phase noise at each corner, for some LO levels at "
        f"{offset}:",
        "",
    ]
    lines += table(["LO (dBc/Hz)"] + [f"{corner} (dBc/Hz)" for corner in corner_names], [
        [f"{level:g}"] + [f"{doubled_phase_noise_dbc(level, floors[corner]):.1f}" for corner in corner_names]
        for level in LO_LEVELS_DBC])

    # LAYOUT
    lines += heading("Layout", "-")
    for configuration in inputs.blocks:
        checks = inputs.reports[configuration.name]["checks"]
        statuses = [f"{check.upper() if check != 'pex' else 'extraction'} {checks[check]['status']}"
                    for check in ("drc", "lvs", "pex") if check in checks]
        lines += [f"``signoff run {configuration.path}`` gives {join(statuses)} for "
                  f"{join(cell_name(cell) for cell in configuration.cells)}.", ""]
    for cell, picture in inputs.layouts:
        lines += figure_block(picture, folder, f"The drawn {cell_name(cell)} (make layout).")

    # OPEN ITEMS
    lines += heading("Open items", "-")
    lines += ["These items are open in signoff/pending, which CI prints:", ""]
    lines += table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in inputs.pending.items()],
                   widths=[30, 70])
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--main", default="signoff/doubler.toml", help="configuration of the whole circuit")
    parser.add_argument("--block", action="append", help="configuration of a drawn block (default: the others)")
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--model-dir", default="build/signoff/doubler/spec/model",
                        help="folder of the model bench's CORNER/model.json")
    parser.add_argument("--out", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)

    root = pathlib.Path(arguments.root).resolve()
    blocks = arguments.block
    if blocks is None:
        blocks = sorted(str(path.relative_to(root)) for path in (root / "signoff").glob("*.toml")
                        if not path.name.endswith(".limits.toml") and path != root / arguments.main)
    out = (root / arguments.out).resolve()
    try:
        inputs = gather(root, arguments.main, blocks, root / arguments.model_dir, root / arguments.build)
        out.parent.mkdir(parents=True, exist_ok=True)
        plots = write_plots(inputs, out.parent)
        text = render(inputs, plots, out, root)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    print(f"datasheet: wrote {out} and {len(plots)} plots", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
