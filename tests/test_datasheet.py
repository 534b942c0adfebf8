import json
import math
import pathlib
import shutil

import numpy
import pytest

from lodoubler import datasheet
from lodoubler.datasheet import DatasheetError, Value

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet_config.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def configuration():
    return datasheet.read_configuration(CONFIG, ROOT)


def summaries(values_file):
    values = datasheet.read_values(CASES / values_file)
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    return {summary.row.name: summary for summary in
            datasheet.summarize_configuration(configuration(), values, pending, lambda row: "schematic")}


def values(*numbers, corner="tt"):
    return [Value(f"{corner} sample {index}", corner, number, "mV") for index, number in enumerate(numbers, 1)]


# CONFIGURATION

def test_configuration_reads_included_rows_first():
    read = configuration()
    assert [row.name for row in read.rows] == [
        "h2_output", "fundamental_rejection", "supply_current", "model_agreement", "phase_noise_floor",
        "pair_overdrive"]
    assert [row.locked for row in read.rows] == [True] * 5 + [False]
    assert [corner["name"] for corner in read.corners] == ["tt", "ss_hot"]
    assert read.extracted == {"core", "gain"}


# VALUES

def test_values_are_read_by_row():
    read = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [item.value for item in read["fundamental_rejection"]] == [28.3, 26.2, 26.8, 22.6]
    assert read["fundamental_rejection"][3].corner == "ss_hot"
    assert read["fundamental_rejection"][3].where == "ss_hot sample 2"


def test_garbled_value_fails_with_its_line():
    with pytest.raises(DatasheetError, match=r"datasheet_values_garbled.csv:3: '54.O'"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nh2_output,tt,71.3\n",
    "row,where,value,unit,netlist\nh2_output,tt,71.3,mV\n",
    "row,where,value,unit,netlist\nh2_output,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\nh2_output,,71.3,mV,schematic\n",
], ids=["empty", "header", "short line", "nan", "no corner"])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_row_fails():
    with pytest.raises(DatasheetError, match="row supply_current: no figure"):
        summaries("datasheet_values_missing_row.csv")


def test_pending_row_without_figure_is_not_measured():
    summary = summaries("datasheet_values.csv")["model_agreement"]
    assert summary.status == "not measured"
    assert summary.pending == "the error model is not built yet"


def test_row_missing_a_corner_fails():
    row = configuration().rows[0]
    with pytest.raises(DatasheetError, match="1 values, expected 2"):
        datasheet.summarize(row, [Value("tt", "tt", 71.3, "mV")], ["tt", "ss_hot"], "schematic")


def test_row_with_wrong_unit_fails():
    row = configuration().rows[0]
    items = [Value("tt", "tt", 71.3, "mV"), Value("ss_hot", "ss_hot", 54.0, "V")]
    with pytest.raises(DatasheetError, match="unit 'V'"):
        datasheet.summarize(row, items, ["tt", "ss_hot"], "schematic")


def test_row_of_no_configuration_fails():
    read = {"h2_outptu": [Value("tt", "tt", 71.3, "mV")]}
    with pytest.raises(DatasheetError, match="h2_outptu"):
        datasheet.summarize_configuration(configuration(), read, {}, lambda row: "schematic")


# WORST AND TYPICAL

def test_worst_of_min_row_either_order():
    for order in (values(54.0, 71.3), values(71.3, 54.0)):
        assert datasheet.worst(order, minimum=50).value == 54.0


def test_worst_of_max_row_either_order():
    for order in (values(5.31, 4.97), values(4.97, 5.31)):
        assert datasheet.worst(order, maximum=6).value == 5.31


def test_worst_of_two_sided_row_is_nearer_bound():
    for order in (values(0.18, 0.205), values(0.205, 0.18)):
        assert datasheet.worst(order, minimum=0.165, maximum=0.21).value == 0.205
    for order in (values(0.171, 0.2), values(0.2, 0.171)):
        assert datasheet.worst(order, minimum=0.165, maximum=0.21).value == 0.171


def test_summary_of_sample_row():
    summary = summaries("datasheet_values.csv")["fundamental_rejection"]
    assert (summary.typical.value, summary.typical.where) == (26.2, "tt sample 2")
    assert (summary.worst.value, summary.worst.where) == (22.6, "ss_hot sample 2")
    assert summary.status == "met"


def test_missed_stretch_row_says_so():
    summary = summaries("datasheet_values.csv")["phase_noise_floor"]
    assert summary.worst.value == -130.5
    assert summary.status == "missed (stretch)"


def test_missed_row():
    row = configuration().rows[0]
    items = [Value("tt", "tt", 71.3, "mV"), Value("ss_hot", "ss_hot", 49.9, "mV")]
    assert datasheet.summarize(row, items, ["tt", "ss_hot"], "schematic").status == "missed"


# SOURCES

def test_source_labels():
    cells = ["control", "bias", "core", "gain", "buffer"]
    assert datasheet.source_label(set(cells), cells, {"core", "gain"}) == (
        "extracted core and gain stage, schematic control, bias and buffer")
    assert datasheet.source_label({"core"}, cells, {"core", "gain"}) == "extracted layout"
    assert datasheet.source_label({"bias"}, cells, {"core", "gain"}) == "schematic"


def test_bench_cells_come_from_its_runs(tmp_path):
    folder = tmp_path / "spec" / "pair_lod" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt core a b\n.ends\n.SUBCKT sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    assert datasheet.bench_cells(tmp_path, "pair_lod", ["bias", "core"]) == {"core"}
    with pytest.raises(DatasheetError, match="no run"):
        datasheet.bench_cells(tmp_path, "harmonics", ["bias", "core"])


# REPORT

def test_partial_run_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "not_run": ["spec"]}))
    with pytest.raises(DatasheetError, match="whole run"):
        datasheet.read_report(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json: no such file"):
        datasheet.read_report(tmp_path)


# ERROR MODEL

def test_model_is_read_at_every_corner():
    models = datasheet.read_model(CASES / "datasheet_model", CORNERS)
    assert models["ss_hot"]["h2_model_mv"] == 53.1
    assert models["ff_hot"]["limits"]["phase_deg"] == pytest.approx(6.6)
    assert models["tt"]["budget"][0]["rejection_db"] == 32.0


def test_missing_model_fails_with_its_name(tmp_path):
    shutil.copytree(CASES / "datasheet_model", tmp_path / "model")
    (tmp_path / "model" / "ss_hot" / "model.json").unlink()
    with pytest.raises(DatasheetError, match=r"model/ss_hot/model.json: no such file"):
        datasheet.read_model(tmp_path / "model", CORNERS)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("budget"),
    lambda data: data["limits"].pop("beta_pct"),
    lambda data: data.update(h2_error_db="0.1"),
    lambda data: data.update(corner="tt"),
    lambda data: data["parameters"].reverse(),
], ids=["no budget", "no beta limit", "text for a number", "wrong corner", "parameters differ"])
def test_garbled_model_fails(tmp_path, change):
    shutil.copytree(CASES / "datasheet_model", tmp_path / "model")
    path = tmp_path / "model" / "ff_cold" / "model.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="ff_cold"):
        datasheet.read_model(tmp_path / "model", CORNERS)


# RECORDS

BAND_POST = "python3 -m lodoubler.band --periods 8 $SIGNOFF_DIR/band_0.8e9:0.8e9 $SIGNOFF_DIR/band_1.2e9:1.2e9"
HARMONICS_POST = "python3 -m lodoubler.spectrum $SIGNOFF_DIR/harmonics.dat --f0 1.2e9 --periods 8"


def bench_configuration(**posts):
    benches = {name: {"name": name, "deck": f"benches/{name}.sp", "post": post} for name, post in posts.items()}
    return datasheet.Configuration(pathlib.Path("case.toml"), "case", "models", [{"name": "tt"}], [], benches,
                                   [], set())


def write_tone(path, f0, tones):
    time = numpy.arange(0, 12 / f0, 1 / (f0 * 200))
    value = sum(amplitude * numpy.cos(2 * math.pi * order * f0 * time + 0.3 * order)
                for order, amplitude in tones.items())
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(path, numpy.column_stack([time, value]))


def test_band_levels_are_h2_in_millivolts(tmp_path):
    for name, f0, level in (("band_0.8e9", 0.8e9, 0.09), ("band_1.2e9", 1.2e9, 0.07)):
        write_tone(tmp_path / "spec" / "band" / "tt" / name, f0, {0: 0.8, 1: 0.002, 2: level, 3: 0.001, 4: 0.0005})
    levels = datasheet.band_levels(tmp_path, bench_configuration(band=BAND_POST), ["tt"])
    assert [f0 for f0, _ in levels["tt"]] == [0.8e9, 1.2e9]
    assert [level for _, level in levels["tt"]] == pytest.approx([90, 70], rel=5e-3)


def test_spectrum_at_tt_keeps_harmonic_order(tmp_path):
    write_tone(tmp_path / "spec" / "harmonics" / "tt" / "harmonics.dat", 1.2e9,
               {0: 0.8, 1: 0.001, 2: 0.07, 3: 0.00003, 4: 0.0007})
    f0, tones = datasheet.spectrum_tt(tmp_path, bench_configuration(harmonics=HARMONICS_POST))
    assert f0 == 1.2e9
    assert list(tones) == pytest.approx([0.8, 0.001, 0.07, 0.00003, 0.0007], rel=1e-2)


def test_missing_band_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="band_0.8e9: no such record"):
        datasheet.band_levels(tmp_path, bench_configuration(band=BAND_POST), ["tt"])


def test_bench_without_post_line_fails():
    with pytest.raises(DatasheetError, match="no post line"):
        datasheet.spectrum_tt(pathlib.Path("."), bench_configuration())


# PLOTS

def test_plot_is_small_and_repeatable(tmp_path):
    levels = {"tt": [(0.8e9, 89.7), (1.25e9, 68.9)], "ss_hot": [(0.8e9, 77.9), (1.25e9, 51.3)]}
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    datasheet.plot_band(levels, 50, first)
    datasheet.plot_band(levels, 50, second)
    assert first.read_bytes() == second.read_bytes()
    header = first.read_bytes()[16:24]
    assert (int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")) == (640, 400)
    assert first.stat().st_size < 100_000
