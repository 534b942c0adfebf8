import json
import math
import pathlib
import shutil

import numpy
import pytest

from lodoubler import datasheet
from lodoubler.datasheet import DatasheetError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# A small run in the form that signoff leaves in build/signoff/NAME, made up for these tests.
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| second harmonic at out | at least 50 | 54 | mV | ss_hot | 54 | 71.3 | met on the schematic |
| h2 over h1, worst sample | at least 22 | 22.6 | dB | ss_hot sample 2 | 22.6 | 28.3 | met on the schematic |
| pair overdrive | at least 0.165, at most 0.21 | 0.171 | V | ss_hot | 0.171 | 0.176 | met on the schematic |
| phase-noise floor | at most -135 | -130.5 | dBc/Hz | ss_hot | -131.9 | -130.5 | missed on the schematic (stretch) |
"""
VALUES = """row,where,value,unit,netlist
h2_output,tt,71.3,mV,schematic
h2_output,ss_hot,54.0,mV,schematic
fundamental_rejection,tt sample 1,28.3,dB,schematic
fundamental_rejection,tt sample 2,26.2,dB,schematic
fundamental_rejection,ss_hot sample 1,26.8,dB,schematic
fundamental_rejection,ss_hot sample 2,22.6,dB,schematic
pair_overdrive,tt,0.176,V,schematic
pair_overdrive,ss_hot,0.171,V,schematic
phase_noise_floor,tt,-131.9,dBc/Hz,schematic
phase_noise_floor,ss_hot,-130.5,dBc/Hz,schematic
"""
FIGURES = {"h2_output": 54.0, "fundamental_rejection": 22.6, "pair_overdrive": 0.171, "phase_noise_floor": -130.5}
REPORT = {
    "name": "case", "verdict": "PASS", "not_run": [], "inputs": {},
    "figures": {f"spec.{name}": value for name, value in FIGURES.items()} | {"gain.area_um2": 900.0},
    "checks": {
        "spec": {"status": "pass", "items": [
            {"name": "h2_output", "status": "pass", "text": "54 mV (at least 50) at ss_hot; 2 values from 54 to 71.3"},
            {"name": "fundamental_rejection", "status": "pass",
             "text": "22.6 dB (at least 22) at ss_hot sample 2; 4 values from 22.6 to 28.3"},
            {"name": "pair_overdrive", "status": "pass",
             "text": "0.171 V (at least 0.165, at most 0.21) at ss_hot; 2 values from 0.171 to 0.176"}],
            "notes": ["stretch row phase_noise_floor, missed on the schematic: -130.5 dBc/Hz (at most -135) at ss_hot; "
                      "2 values from -131.9 to -130.5, 2 outside"]},
        "lvs": {"status": "pass", "items": [{"name": "gain", "status": "pass", "text": "match"}]}},
}


def make_run(folder, table=TABLE, values=VALUES, report=None):
    (folder / "spec" / "harmonics" / "tt").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "report.json").write_text(json.dumps(report or REPORT))
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "netlists" / "gain.spice").write_text("")
    (folder / "netlists" / "bias.schematic.spice").write_text("")
    (folder / "spec" / "harmonics" / "tt" / "cells.spice").write_text(".subckt gain a\n.ends\n.SUBCKT bias b\n.ends\n")
    return folder


def read(tmp_path, **changes):
    return datasheet.read_run(make_run(tmp_path / "case", **changes))


# ROWS

def test_rows_come_in_the_report_order_with_typical_and_worst(tmp_path):
    rows = read(tmp_path)["rows"]
    assert list(rows) == list(FIGURES)
    rejection = rows["fundamental_rejection"]
    assert rejection["cells"][1:5] == ["at least 22 dB", "26.2 dB", "22.6 dB", "ss_hot sample 2"]
    assert (rejection["minimum"], rejection["maximum"], rejection["status"]) == (22, math.inf, "met")
    assert (rows["pair_overdrive"]["minimum"], rows["pair_overdrive"]["maximum"]) == (0.165, 0.21)
    assert rows["phase_noise_floor"]["status"] == "missed (stretch)"


def test_run_gives_corners_cells_and_drawn_cells(tmp_path):
    run = read(tmp_path)
    assert run["corners"] == ["tt", "ss_hot"]
    assert run["benches"] == [["case", "harmonics", "gain", "bias"]]
    assert run["drawn"] == ["gain"]


def test_garbled_value_fails_with_its_line(tmp_path):
    with pytest.raises(DatasheetError, match=r"values.csv:3: garbled .*'54.O'"):
        read(tmp_path, values=VALUES.replace("54.0", "54.O"))


@pytest.mark.parametrize("values", [
    "",
    VALUES.replace("row,where,value,unit,netlist", "row,where,value"),
    VALUES.replace("71.3,mV,schematic", "71.3,mV"),
    VALUES.replace("71.3", "nan"),
    VALUES.replace("h2_output,tt,", "h2_output,,"),
    VALUES + "h2_outptu,tt,71.3,mV,schematic\n",
], ids=["empty", "header", "short line", "nan", "no corner", "row in no report"])
def test_bad_values_fail(tmp_path, values):
    with pytest.raises(DatasheetError, match="values.csv"):
        read(tmp_path, values=values)


def test_missing_values_file_fails(tmp_path):
    folder = make_run(tmp_path / "case")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.read_run(folder)


def test_missing_row_fails(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("pair_overdrive")) + "\n"
    with pytest.raises(DatasheetError, match="values.csv: row pair_overdrive has no value at ss_hot"):
        read(tmp_path, values=values)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="row h2_output has no value at ss_hot"):
        read(tmp_path, values=VALUES.replace("h2_output,ss_hot,54.0,mV,schematic\n", ""))


def test_garbled_limit_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"table.md: garbled .*limit 'at leas 50'"):
        read(tmp_path, table=TABLE.replace("at least 50", "at leas 50"))


# REPORT

def test_missing_report_fails(tmp_path):
    folder = make_run(tmp_path / "case")
    (folder / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json: no such file"):
        datasheet.read_run(folder)


def test_partial_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a whole run"):
        read(tmp_path, report=REPORT | {"verdict": "PARTIAL", "not_run": ["spec"]})


def test_garbled_report_fails(tmp_path):
    folder = make_run(tmp_path / "case")
    (folder / "report.json").write_text('{"verdict": "PASS",')
    with pytest.raises(DatasheetError, match="report.json: garbled"):
        datasheet.read_run(folder)


def test_report_without_a_row_fails(tmp_path):
    figures = {key: value for key, value in REPORT["figures"].items() if "phase_noise" not in key}
    with pytest.raises(DatasheetError, match="phase_noise_floor"):
        read(tmp_path, report=REPORT | {"figures": figures})


# ERROR MODEL

def read_models(folder):
    return datasheet.read_models(folder, CORNERS)


def test_model_is_read_at_every_corner():
    tables = read_models(CASES / "datasheet_model")
    assert tables["agreement"][2][:2] == ["ss_hot", "53.1"]
    assert tables["imbalances"][4][:3:2] == ["ff_hot", "6.6"]
    assert tables["budget"][0][:3] == ["threshold offset", "1 mV", "32"]
    assert tables["budget"][1][:2] == ["amplitude imbalance", "0.2 dB"]
    assert [line[0] for line in tables["parameters"]][:1] == ["``vov0_v``"]


def test_missing_model_fails_with_its_name(tmp_path):
    shutil.copytree(CASES / "datasheet_model", tmp_path / "model")
    (tmp_path / "model" / "ss_hot" / "model.json").unlink()
    with pytest.raises(DatasheetError, match=r"model/ss_hot/model.json: no such file"):
        read_models(tmp_path / "model")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("budget"),
    lambda data: data["limits"].pop("beta_pct"),
    lambda data: data.update(h2_error_db="0.1"),
    lambda data: data.update(h2_error_db=math.inf),
    lambda data: data.update(corner="tt"),
    lambda data: data["parameters"].reverse(),
    lambda data: data["budget"][1].update(value=0.3),
], ids=["no budget", "no beta limit", "text for a number", "infinite", "wrong corner", "parameters differ",
        "budget point differs"])
def test_garbled_model_fails(tmp_path, change):
    shutil.copytree(CASES / "datasheet_model", tmp_path / "model")
    path = tmp_path / "model" / "ff_cold" / "model.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, allow_nan=True))
    with pytest.raises(DatasheetError, match="ff_cold"):
        read_models(tmp_path / "model")


# RECORDS

POSTS = {
    "harmonics": "python3 -m lodoubler.spectrum $SIGNOFF_DIR/harmonics.dat --f0 1.2e9 --periods 8",
    "startup": "python3 -m lodoubler.settling --record $SIGNOFF_DIR/startup.dat --reference $SIGNOFF_DIR/reference.dat "
               "--vectors 1 --window 1e-6:10e-6 --window 12e-6:17e-6",
    "noise": "python3 -m lodoubler.phasenoise --offset 10e6",
}


def make_records(folder, harmonics=True, deck="* run at ss, 1.62 V, -40 C, res high, cap high\n.end\n"):
    for bench, line in POSTS.items():
        (folder / "spec" / bench / "tt").mkdir(parents=True)
        (folder / "spec" / bench / "tt" / "post.log.cmd").write_text(f"cd /project && bash -e -c '{line}'\n")
    (folder / "spec" / "band" / "tt").mkdir(parents=True)
    (folder / "spec" / "band" / "tt" / "run.sp").write_text(deck)
    (folder / "spec" / "band" / "tt" / "post.log").write_text("h2 at 0.8 GHz input: 90 mV\nh2 at 1.2 GHz input: 70 mV\n")
    time = numpy.arange(0, 12 / 1.2e9, 1 / (1.2e9 * 200))
    if harmonics:
        level = 0.8 + 0.002 * numpy.cos(2 * math.pi * 1.2e9 * time) + 0.07 * numpy.cos(4 * math.pi * 1.2e9 * time)
        numpy.savetxt(folder / "spec" / "harmonics" / "tt" / "harmonics.dat", numpy.column_stack([time, level]))
    for name, value in (("startup.dat", 1.0), ("reference.dat", 1.0)):
        numpy.savetxt(folder / "spec" / "startup" / "tt" / name, numpy.column_stack([time, time * 0 + value]))


def test_records_are_read_as_the_post_lines_name_them(tmp_path):
    make_records(tmp_path)
    records = datasheet.read_records(tmp_path, ["tt"])
    assert records["band"] == {"tt": [[0.8, 90.0], [1.2, 70.0]]}
    assert records["conditions"] == [["tt", "ss", "1.62", "-40", "high", "high"]]
    assert (records["f0"], records["offset"]) == (1.2e9, 10e6)
    assert list(records["tones"][:3]) == pytest.approx([0.8, 0.002, 0.07], rel=1e-2)
    assert (records["windows"], records["tolerance"]) == ([(1e-6, 10e-6), (12e-6, 17e-6)], 0.02)


def test_missing_record_fails(tmp_path):
    make_records(tmp_path, harmonics=False)
    with pytest.raises(DatasheetError, match="harmonics.dat: no such record"):
        datasheet.read_records(tmp_path, ["tt"])


def test_missing_band_corner_fails(tmp_path):
    make_records(tmp_path)
    with pytest.raises(DatasheetError, match="band/ss_hot/run.sp: no such file"):
        datasheet.read_records(tmp_path, ["tt", "ss_hot"])


def test_nominal_corner_has_nominal_passives(tmp_path):
    make_records(tmp_path, deck="* run at tt, 1.8 V, 27 C\n")
    assert datasheet.read_records(tmp_path, ["tt"])["conditions"] == [["tt", "tt", "1.8", "27", "nominal", "nominal"]]


@pytest.mark.parametrize("deck", ["", "* run at tt, 1.8 V\n", "* run at tt, 1.8 V, 27 C, res high\n", ".title run\n"],
                         ids=["empty", "no temperature", "resistors without capacitors", "other first line"])
def test_garbled_corner_line_fails(tmp_path, deck):
    make_records(tmp_path, deck=deck)
    with pytest.raises(DatasheetError, match="band/tt/run.sp: garbled .*gives no conditions"):
        datasheet.read_records(tmp_path, ["tt"])


# PICTURES

def test_missing_picture_of_a_drawn_cell_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "layout_core.png").write_bytes(b"")
    pictures = datasheet.find_pictures(tmp_path, [{"drawn": ["core"]}], tmp_path / "doc")
    assert pictures == {"core": "layout_core.png"}
    with pytest.raises(DatasheetError, match="layout_gain.png: no picture of a drawn cell"):
        datasheet.find_pictures(tmp_path, [{"drawn": ["core"]}, {"drawn": ["gain"]}], tmp_path)
