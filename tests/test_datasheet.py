import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def report(*items, notes=()):
    return {"checks": {"spec": {"items": [{"name": name, "status": status} for name, status in items],
                                "notes": list(notes)}}}


# missing and garbled inputs

@pytest.mark.parametrize("read", [
    lambda path: datasheet.read_values(path),
    lambda path: datasheet.read_json(path),
    lambda path: datasheet.read_named(path, ["jitter_ps"]),
    lambda path: datasheet.response_trace(path.parent),
])
def test_a_missing_input_fails_with_its_name(tmp_path, read):
    path = tmp_path / "out.txt"
    with pytest.raises(DatasheetError, match=str(path.parent)):
        read(path)


def test_a_missing_name_fails_with_the_file_and_the_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("noise_uv = 2023\nslope_mv_ns = 28.94\n")
    with pytest.raises(DatasheetError, match=rf"{path}: no jitter_ps"):
        datasheet.read_named(path, ["noise_uv", "jitter_ps"])


def test_a_name_among_other_lines_is_found(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: dispersion\nthreshold = 0.43\nthreshold_e = -3.695922657e+01\nvdd#branch = 0\n")
    assert datasheet.read_named(path, ["threshold_e"]) == {"threshold_e": pytest.approx(-36.95922657)}


def test_a_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["jitter,typical,69.9x,ps,schematic"])
    with pytest.raises(DatasheetError, match="jitter is not a number"):
        datasheet.read_values(path)


def test_a_model_figure_that_is_not_there_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"jitter_ps": 74.2}))
    with pytest.raises(DatasheetError, match="no walk_ns"):
        datasheet.read_figures(path, ["jitter_ps", "walk_ns"])


# values.csv

def test_values_are_read_into_their_corner_point_and_statistic(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "phase_margin,slow csens=150f,79.87,deg,schematic",
        'dispersion,"typical, sigma of 30 samples",250.06,e-,schematic',
        "amp_unity,fast,463.5,MHz,layout",
    ])
    margin, dispersion, unity = datasheet.read_values(path)
    assert (margin["corner"], margin["point"], margin["statistic"], margin["value"]) == ("slow", "csens=150f", "", 79.87)
    assert (dispersion["corner"], dispersion["point"], dispersion["statistic"]) == ("typical", "", "sigma of 30 samples")
    assert (unity["corner"], unity["netlist"]) == ("fast", "layout")


def test_a_value_lands_in_the_column_of_its_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "jitter,fast,85.45,ps,schematic",
        "jitter,typical,69.92,ps,schematic",
        "jitter,slow,59.78,ps,schematic",
    ])
    config = {"spec": [{"name": "jitter", "figure": "jitter.jitter_ps", "max": 100, "unit": "ps"}]}
    lines, _ = datasheet.table_rows(config, datasheet.read_values(path), report(("jitter", "pass")),
                                    tmp_path / "report.json", path, CORNERS)
    assert lines[0]["cells"] == {"typical": "69.9", "slow": "59.8", "fast": "85.5"}
    assert lines[0]["limit"] == "≤ 100 ps"
    assert lines[0]["status"] == "met"


def test_each_point_gets_its_own_line(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        f"phase_margin,{corner} csens={csens},{margin},deg,schematic"
        for corner in CORNERS for csens, margin in (("50f", 80), ("150f", 78))
    ])
    config = {"spec": [{"name": "phase_margin", "figure": "loop.phase_margin_deg", "min": 60, "unit": "deg"}]}
    lines, _ = datasheet.table_rows(config, datasheet.read_values(path), report(("phase_margin", "pass")),
                                    tmp_path / "report.json", path, CORNERS)
    assert [line["label"] for line in lines] == ["CSA phase margin, 50 fF of sensor", "CSA phase margin, 150 fF of sensor"]
    assert lines[1]["cells"]["fast"] == "78.0"


def test_a_corner_without_its_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["jitter,typical,69.92,ps,schematic", "jitter,fast,85.45,ps,schematic"])
    config = {"spec": [{"name": "jitter", "figure": "jitter.jitter_ps", "max": 100, "unit": "ps"}]}
    with pytest.raises(DatasheetError, match=rf"{path}: no value of the row jitter at slow"):
        datasheet.table_rows(config, datasheet.read_values(path), report(("jitter", "pass")),
                             tmp_path / "report.json", path, CORNERS)


def test_a_row_named_for_fewer_corners_leaves_the_others_out(tmp_path):
    path = write_values(tmp_path / "values.csv", ["power,typical,37.6,uW,schematic"])
    config = {"spec": [{"name": "power", "figure": "power.power_uw", "max": 40, "unit": "uW",
                        "corners": ["typical"]}]}
    lines, _ = datasheet.table_rows(config, datasheet.read_values(path), report(("power", "fail")),
                                    tmp_path / "report.json", path, CORNERS)
    assert lines[0]["cells"] == {"typical": "37.6", "slow": "–", "fast": "–"}
    assert lines[0]["status"] == "not met"


# tags

@pytest.mark.parametrize("figure, netlist, schematic, channel, tag", [
    ("model.walk_ns", "layout", set(), True, "model"),
    ("model.agreement_pct", "layout", set(), True, "model against extracted channel"),
    ("trim.threshold_e", "layout", set(), True, "extracted channel, codes from the model"),
    ("jitter.jitter_ps", "layout", set(), True, "extracted channel"),
    ("jitter.jitter_ps", "schematic", {"trim_dac"}, True, "schematic"),
    ("model.walk_ns", "schematic", {"csa_amp"}, True, "schematic"),
    ("amp_unity.unity_mhz", "layout", set(), False, "extracted"),
])
def test_tag_of_each_kind_of_row(figure, netlist, schematic, channel, tag):
    assert datasheet.row_tag({"name": "row", "figure": figure}, netlist, schematic, channel) == tag


def test_an_unknown_netlist_fails():
    with pytest.raises(DatasheetError, match="unknown netlist"):
        datasheet.row_tag({"name": "row", "figure": "jitter.jitter_ps"}, "drawn", set(), True)


def test_the_schematic_cells_come_from_the_run_notes():
    run = report(notes=["trim_dac: simulated from the SPICE netlist, with no layout extracted",
                        "power: the specification bounds power at the typical corner alone"])
    assert datasheet.schematic_cells(run) == {"trim_dac"}


def test_a_stretch_row_takes_its_status_from_the_run_notes(tmp_path):
    path = write_values(tmp_path / "values.csv", [f"time_walk,{corner},35.16,ns,schematic" for corner in CORNERS])
    config = {"spec": [{"name": "time_walk", "figure": "model.walk_ns", "max": 2, "unit": "ns", "stretch": True}]}
    run = report(notes=["stretch row time_walk, missed on the schematic: 47.16 ns (at most 2) at slow"])
    lines, _ = datasheet.table_rows(config, datasheet.read_values(path), run, tmp_path / "report.json", path, CORNERS)
    assert lines[0]["status"] == "not met"
    assert lines[0]["label"] == "time walk 1 to 10 fC (stretch)"
    assert lines[0]["tag"] == "model"


def test_a_row_that_the_run_does_not_report_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["power,typical,37.6,uW,schematic"])
    config = {"spec": [{"name": "power", "figure": "power.power_uw", "max": 40, "corners": ["typical"]}]}
    with pytest.raises(DatasheetError, match="no item or note for the row power"):
        datasheet.table_rows(config, datasheet.read_values(path), report(), tmp_path / "report.json", path, CORNERS)


# jitter on each sensor capacitance

JITTER_SPEC = {"name": "jitter", "figure": "jitter.jitter_ps", "max": 100, "unit": "ps"}
EXTRACTED_CELLS = "* The cells of bench jitter\n* csa_amp, extracted by Magic\n.subckt csa_amp in out\n.ends csa_amp\n"
SCHEMATIC_CELLS = "* trim_dac\n.subckt trim_dac load_a load_b\n.ends trim_dac\n"


def sensor_folder(folder, jitter=lambda corner, capacitance: 50 + float(capacitance[:-1]) / 4 + len(corner),
                  cells=EXTRACTED_CELLS):
    lines = []
    for corner in CORNERS:
        for capacitance in datasheet.SENSOR_CAPACITANCES:
            run = folder / "spec" / "jitter" / f"{corner}_csens_{capacitance}"
            run.mkdir(parents=True)
            value = jitter(corner, capacitance)
            (run / "post.log").write_text(f"noise_uv = {value * 30:.4g}\nslope_mv_ns = 30\njitter_ps = {value:.4g}\n")
            (run / "cells.spice").write_text(cells)
            lines.append(f"jitter,{corner} csens={capacitance},{value:.4g},ps,schematic")
    write_values(folder / "spec" / "values.csv", lines)
    return folder


def test_sensor_jitter_lands_at_its_capacitance_and_corner(tmp_path):
    found, tag = datasheet.sensor_jitter(sensor_folder(tmp_path), CORNERS, JITTER_SPEC)
    assert list(found) == ["50f", "100f", "150f"]
    assert found["50f"]["typical"]["jitter_ps"] == pytest.approx(69.5)
    assert found["150f"]["slow"]["jitter_ps"] == pytest.approx(91.5)
    assert found["100f"]["fast"]["noise_uv"] == pytest.approx(2370)
    assert tag == "extracted channel"


def test_sensor_jitter_on_schematic_blocks_is_tagged_schematic(tmp_path):
    cells = EXTRACTED_CELLS.replace("csa_amp, extracted by Magic", "csa_amp") + SCHEMATIC_CELLS
    _, tag = datasheet.sensor_jitter(sensor_folder(tmp_path, cells=cells), CORNERS, JITTER_SPEC)
    assert tag == "schematic"


def test_sensor_jitter_on_mixed_netlists_fails(tmp_path):
    sensor_folder(tmp_path)
    cells = EXTRACTED_CELLS.replace("csa_amp, extracted by Magic", "csa_amp") + SCHEMATIC_CELLS
    (tmp_path / "spec" / "jitter" / "fast_csens_150f" / "cells.spice").write_text(cells)
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.sensor_jitter(tmp_path, CORNERS, JITTER_SPEC)


@pytest.mark.parametrize("name", ["post.log", "cells.spice"])
def test_sensor_jitter_without_a_run_file_fails_with_its_name(tmp_path, name):
    sensor_folder(tmp_path)
    (tmp_path / "spec" / "jitter" / "slow_csens_50f" / name).unlink()
    with pytest.raises(DatasheetError, match=f"slow_csens_50f/{name}"):
        datasheet.sensor_jitter(tmp_path, CORNERS, JITTER_SPEC)


def test_sensor_jitter_without_its_value_fails(tmp_path):
    sensor_folder(tmp_path)
    values = tmp_path / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if "fast csens=100f" not in line))
    with pytest.raises(DatasheetError, match="0 values of the row jitter at fast csens=100f"):
        datasheet.sensor_jitter(tmp_path, CORNERS, JITTER_SPEC)


def test_sensor_jitter_that_disagrees_with_its_run_fails(tmp_path):
    sensor_folder(tmp_path)
    (tmp_path / "spec" / "jitter" / "typical_csens_100f" / "post.log").write_text(
        "noise_uv = 2000\nslope_mv_ns = 30\njitter_ps = 66.67\n")
    with pytest.raises(DatasheetError, match="typical csens=100f is 82"):
        datasheet.sensor_jitter(tmp_path, CORNERS, JITTER_SPEC)


def test_schematic_cells_are_those_not_headed_as_extracted(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_CELLS + SCHEMATIC_CELLS)
    assert datasheet.schematic_cells_of(path) == {"trim_dac"}
    path.write_text("* nothing\n")
    with pytest.raises(DatasheetError, match="no subcircuit"):
        datasheet.schematic_cells_of(path)
