import csv

import pytest

from measure import record

WHOLE_IP = """* The cells of bench {bench}
* eam_core, extracted by the project
* eam_core
.subckt eam_core out1 out2
.ends eam_core
* inbuf
.subckt inbuf inp inn
.ends inbuf
"""

CONFIG = """
[[spec]]
name = "eye_height"
figure = "eye40.height_v"
min = 0.6
unit = "V"

[[spec]]
name = "powerup_vce"
figure = "powerup_staggered.vce_max_v"
max = 1.5
unit = "V"
"""


@pytest.fixture(name="config")
def config_fixture(tmp_path):
    path = tmp_path / "outside.toml"
    path.write_text(CONFIG)
    return path


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},schematic\n" for line in lines))
    return path


def write_cells(spec, bench, wheres, text=WHOLE_IP):
    """The netlist that signoff leaves in each run folder."""
    for where in wheres:
        folder = spec / bench / where.replace(" ", "_").replace("=", "_")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(text.format(bench=bench))


def test_status_against_bounds(config):
    rows = record.rows_of(config)
    assert record.status(rows["eye_height"], 0.61) == "met"
    assert record.status(rows["eye_height"], 0.59) == "missed"
    assert record.status(rows["powerup_vce"], 1.49) == "met"
    assert record.status(rows["powerup_vce"], 1.51) == "missed"
    assert record.status(rows["powerup_vce"], float("nan")) == "not measured"


def test_document_lists_failures(tmp_path, config):
    values = write_values(tmp_path / "values.csv", [
        "eye_height,ss_cold_low_high,0.65,V", "eye_height,ff_hot_low,0.55,V", "eye_height,res_bcs_hbt_wcs,none,V"])
    write_cells(tmp_path, "eye40", ["ss_cold_low_high", "ff_hot_low", "res_bcs_hbt_wcs"])
    log = tmp_path / "sim.log"
    log.write_text("eye40 ff_hot_low: height_v=0.55, errors=0\n"
                   "eye40 res_bcs_hbt_wcs: ngspice: Error: timestep too small\nrow eye_height, missed\n")
    out = tmp_path / "crossings.rst"
    assert record.main(["crossings", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make crossings", "--out", str(out)]) == 0
    text = out.read_text()
    assert "- eye_height at ff_hot_low: 0.55 V (missed)" in text
    assert "- eye_height at res_bcs_hbt_wcs: none V (not measured)" in text
    assert "timestep too small" in text
    assert "errors=0" not in text
    assert "ss_cold_low_high: 0.65" not in text
    assert "``make crossings``" in text


@pytest.mark.parametrize("order", [1, -1])
def test_sequences_over_corners(tmp_path, config, order):
    lines = ["powerup_vce,tt en_tied=1.0 stagger=0.0 vbias1_first=1.0,1.38,V",
             "powerup_vce,ss_cold en_tied=1.0 stagger=0.0 vbias1_first=1.0,1.56,V",
             "powerup_vce,tt en_tied=1.0 stagger=1e-06 vbias1_first=0.0,1.45,V",
             "powerup_vce,ss_cold en_tied=1.0 stagger=1e-06 vbias1_first=0.0,1.48,V"]
    values = record.values_of(write_values(tmp_path / "values.csv", lines[::order]), record.rows_of(config))
    assert record.sequences(values) == {
        "rails together, EN tied": {"tt": [], "ss_cold": ["vce"]},
        "VBIAS2 first by 1000 ns, EN tied": {"tt": [], "ss_cold": []},
    }
    text = record.document("powerup", values, [], "make powerup-staggered", "2026-12-20")
    assert text.endswith("The results support these sequences:\n\n- VBIAS2 first by 1000 ns, EN tied\n")
    assert "ss_cold: vce" in text


@pytest.mark.parametrize("content", [None, "", "row,where,value,unit,netlist\nunknown,tt,1,V,schematic\n"])
def test_bad_values_fail(tmp_path, config, content, capsys):
    values = tmp_path / "values.csv"
    if content is not None:
        values.write_text(content)
    log = tmp_path / "sim.log"
    log.write_text("")
    out = tmp_path / "out.rst"
    assert record.main(["powerup", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make powerup-staggered", "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("record:")
    assert not out.exists()


def test_powerup_document_shows_a_case_once(tmp_path, config):
    lines = [f"powerup_vce,tt en_tied=1.0 stagger=0.0 vbias1_first={first},1.38,V" for first in ("0.0", "1.0")]
    lines += [f"powerup_vce,tt en_tied=1.0 stagger=1e-06 vbias1_first={first},{vce},V"
              for first, vce in (("0.0", "1.55"), ("1.0", "2.1"))]
    values = record.values_of(write_values(tmp_path / "values.csv", lines), record.rows_of(config))
    text = record.document("powerup", values, [], "make powerup-staggered", "2026-12-20")
    assert text.count("tt, rails together, EN tied  ") == 1
    assert "VBIAS1 first by 1000 ns, EN tied  tt: vce" in text
    assert "VBIAS2 first by 1000 ns, EN tied  tt: vce" in text
    assert text.endswith("The results support these sequences:\n\n- rails together, EN tied\n")


def test_table_beside_the_document(tmp_path, config):
    lines = ["powerup_vce,tt en_tied=1.0 stagger=0.0 vbias1_first=1.0,1.38,V",
             "powerup_vce,ss_cold en_tied=0.0 stagger=1e-06 vbias1_first=1.0,1.62,V",
             "eye_height,tt,bad,V"]
    (tmp_path / "run" / "spec").mkdir(parents=True)
    values = write_values(tmp_path / "run" / "spec" / "values.csv", lines)
    write_cells(tmp_path / "run" / "spec", "powerup_staggered", [line.split(",")[1] for line in lines[:2]])
    write_cells(tmp_path / "run" / "spec", "eye40", ["tt"], "* The cells of bench {bench}\n* inbuf\n.subckt inbuf a\n.ends\n")
    log = tmp_path / "sim.log"
    log.write_text("")
    out = tmp_path / "doc" / "powerup.rst"
    out.parent.mkdir()
    assert record.main(["powerup", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make powerup-staggered", "--date", "2026-12-21", "--out", str(out)]) == 0
    assert "made by ``make powerup-staggered`` on 2026-12-21." in out.read_text()
    with open(tmp_path / "doc" / "records" / "powerup.csv", newline="") as handle:
        table = list(csv.DictReader(handle))
    assert list(table[0]) == record.COLUMNS
    assert [(line["case"], line["value"], line["max"], line["status"]) for line in table] == [
        ("tt, rails together, EN tied", "1.38", "1.5", "met"),
        ("ss_cold, VBIAS1 first by 1000 ns, EN low", "1.62", "1.5", "missed"),
        ("tt", "", "", "not measured")]
    assert {line["command"] for line in table} == {"make powerup-staggered"}
    assert {line["date"] for line in table} == {"2026-12-21"}
    assert [line["source"] for line in table] == ["schematic, eam_core extracted"] * 2 + ["schematic"]
    assert table[2]["min"] == "0.6"


@pytest.mark.parametrize("damage, message", [
    ("missing", "cells.spice"),
    ("date", "is not YYYY-MM-DD"),
])
def test_table_inputs_fail(tmp_path, config, capsys, damage, message):
    values = write_values(tmp_path / "values.csv", ["eye_height,tt,0.7,V"])
    if damage != "missing":
        write_cells(tmp_path, "eye40", ["tt"])
    log = tmp_path / "sim.log"
    log.write_text("")
    out = tmp_path / "crossings.rst"
    assert record.main(["crossings", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make crossings", "--date", "21.12.2026" if damage == "date" else "2026-12-21",
                        "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
