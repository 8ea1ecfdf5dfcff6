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
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vbias2 = 1.7, vdd12 = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.375
temp = 0
res = "wcs"
params = {vbias2 = 1.615, vdd12 = 1.14}

[[corner]]
name = "ss_cold_low_high"
process = "ss"
vdd = 2.375
temp = 0
params = {vbias2 = 1.785, vdd12 = 1.14}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 2.375
temp = 95
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vbias2 = 1.615, vdd12 = 1.14}

[[corner]]
name = "res_bcs_hbt_wcs"
process = "tt"
vdd = 2.5
temp = 27
res = "bcs"
cap = "wcs"
hbt = "wcs"
params = {vbias2 = 1.7, vdd12 = 1.2}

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

[[spec]]
name = "supported_vce"
figure = "powerup_sequence.vce_max_v"
max = 1.5
unit = "V"

[[spec]]
name = "enable_time_hot"
figure = "enable_data.settle_ns"
max = 20
unit = "ns"

[[spec]]
name = "enable_time_redisable"
figure = "reenable_data.settle_ns"
max = 20
unit = "ns"
"""
CORNERS = {"tt": (2.5, 1.7), "ss_cold": (2.375, 1.615), "ss_cold_low_high": (2.375, 1.785),
           "ff_hot_low": (2.375, 1.615), "res_bcs_hbt_wcs": (2.5, 1.7)}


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
    rows = [line.split() for line in text.splitlines() if line.startswith(("ff_hot_low ", "res_bcs_hbt_wcs "))]
    assert rows[:2] == [["ff_hot_low", "ff", "95", "C", "2.375", "V", "1.615", "V", "bcs", "bcs", "bcs"],
                    ["res_bcs_hbt_wcs", "tt", "27", "C", "2.5", "V", "1.7", "V", "bcs", "wcs", "wcs"]]


def test_eyes_held_only_at_the_coarse_step_are_noted(tmp_path, config):
    with_cases = config.read_text() + "".join(f"""
[[corner]]
name = "{name}"
process = "ss"
vdd = 2.375
temp = 95
res = "bcs"
params = {{vbias2 = 1.615, vdd12 = 1.14}}
""" for name in ("ss_hot_res_bcs", "ss_hot_passives_bcs"))
    config.write_text(with_cases)
    cases = ["ss_hot_res_bcs", "ss_hot_passives_bcs", "ff_hot_low"]
    values = write_values(tmp_path / "values.csv", [f"eye_height,{case},{eye},V" for case, eye in zip(cases, (0.6068, 0.6112, 0.55))])
    write_cells(tmp_path, "eye40", cases)
    log = tmp_path / "sim.log"
    log.write_text("")
    out = tmp_path / "crossings.rst"
    assert record.main(["crossings", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make crossings", "--out", str(out)]) == 0
    failures = " ".join(out.read_text().partition("Failures")[2].split())
    assert failures.startswith("-------- At ss_hot's own rails with rppd at bcs, with and without cmim at bcs, the eye "
                               "bench gives 0.607 and 0.611 V at its 1 ps step and falls under 0.6 V at finer steps")
    assert "- eye_height at ff_hot_low: 0.55 V (missed)" in failures

    # without both cases in the record there is nothing to note
    values = write_values(tmp_path / "values.csv", ["eye_height,ss_hot_res_bcs,0.6068,V"])
    assert record.main(["crossings", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make crossings", "--out", str(out)]) == 0
    assert "1 ps step" not in out.read_text()


def test_case_missing_from_the_configuration_fails(tmp_path, config, capsys):
    values = write_values(tmp_path / "values.csv", ["eye_height,missing_case,0.7,V"])
    write_cells(tmp_path, "eye40", ["missing_case"])
    log = tmp_path / "sim.log"
    log.write_text("")
    out = tmp_path / "crossings.rst"
    assert record.main(["crossings", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make crossings", "--out", str(out)]) == 1
    assert "no corner missing_case" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("order", [1, -1])
def test_sequences_over_corners(tmp_path, config, order):
    lines = ["powerup_vce,tt en_tied=1.0 stagger=0.0 vbias1_first=1.0,1.38,V",
             "powerup_vce,ss_cold en_tied=1.0 stagger=0.0 vbias1_first=1.0,1.56,V",
             "powerup_vce,tt en_tied=1.0 stagger=1e-06 vbias1_first=0.0,1.45,V",
             "powerup_vce,ss_cold en_tied=1.0 stagger=1e-06 vbias1_first=0.0,1.48,V"]
    values = record.values_of(write_values(tmp_path / "values.csv", lines[::order]), record.rows_of(config))
    assert record.sequences(values) == {
        "rails together, EN tied": {"tt": [], "ss_cold": ["vce"]},
        "VBIAS2 first by 1 us, EN tied": {"tt": [], "ss_cold": []},
    }
    text = record.document("powerup", values, [], "make powerup-staggered", "2026-12-20", CORNERS)
    assert "These sequences pass:\n\n- VBIAS2 first by 1 us, EN tied\n" in text
    # 100 ns ramps are outside the supported sequence, so the miss at ss_cold is not one inside it
    assert text.endswith("Every run inside the supported sequence met every bound.\n")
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
    text = record.document("powerup", values, [], "make powerup-staggered", "2026-12-20", CORNERS)
    assert text.count("tt, rails together, EN tied  ") == 1
    assert "VBIAS1 first by 1 us, EN tied  tt: vce" in text
    assert "VBIAS2 first by 1 us, EN tied  tt: vce" in text
    assert "These sequences pass:\n\n- rails together, EN tied\n" in text
    assert text.endswith("Every run inside the supported sequence met every bound.\n")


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
    assert out.read_text().startswith(".. Generated by python3 -m measure.record powerup (make powerup-staggered); "
                                      "do not edit.\n\nPower-up\n========\n")
    with open(tmp_path / "doc" / "records" / "powerup.csv", newline="") as handle:
        table = list(csv.DictReader(handle))
    assert list(table[0]) == record.COLUMNS
    assert [(line["case"], line["value"], line["max"], line["status"]) for line in table] == [
        ("tt, rails together, EN tied", "1.38", "1.5", "met"),
        ("ss_cold, VBIAS1 first by 1 us, EN low", "1.62", "1.5", "missed"),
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


# POWER-UP CASES

@pytest.mark.parametrize("where, name", [
    ("tt sequence=1.0", "tt, 10 us ramps, rails together, EN low"),
    ("ss_cold sequence=2.0", "ss_cold, 10 us ramps, VBIAS1 ahead by 1.5 V, EN low"),
    ("tt sequence=3.0", "tt, 10 us ramps, rails together, EN tied"),
    ("tt en_tied=0.0 ramp=1e-07 stagger=1e-07 vbias1_first=0.0", "tt, 100 ns ramps, VBIAS2 first by 100 ns, EN low"),
    ("tt en_tied=1.0 ramp=1e-05 stagger=7e-06 vbias1_first=1.0", "tt, 10 us ramps, VBIAS1 first by 7 us, EN tied"),
    ("tt en_tied=0.0 stagger=0.0 vbias1_first=1.0", "tt, rails together, EN low"),
    ("tt sequence=4.0", "tt sequence=4.0"),
    ("tt stagger=1e-6", "tt stagger=1e-6"),
    ("tt sequence=one", "tt sequence=one"),
])
def test_case_names(where, name):
    assert record.case_name(where) == name


@pytest.mark.parametrize("where, low, high", [
    ("tt sequence=1.0", 0.0, 0.8),
    ("tt sequence=2.0", 0.0, 1.5),
    ("ss_cold sequence=2.0", 0.0, 1.5),
    ("ss_cold sequence=3.0", 0.0, 0.76),
    # VBIAS2 waits 4 us of VBIAS1's 10 us ramp, so it is 1.7 V * 0.6 up when VBIAS1 arrives
    ("tt en_tied=0.0 ramp=1e-05 stagger=4e-06 vbias1_first=1.0", 0.0, 2.5 - 1.7 * 0.6),
    ("tt en_tied=0.0 ramp=1e-05 stagger=1e-05 vbias1_first=1.0", 0.0, 2.5),
    ("tt en_tied=0.0 ramp=1e-05 stagger=1e-05 vbias1_first=0.0", -1.7, 0.8),
    ("ss_cold en_tied=1.0 ramp=1e-07 stagger=1e-07 vbias1_first=0.0", -1.615, 0.76),
    ("tt en_tied=1.0 stagger=0.0 vbias1_first=1.0", 0.0, 0.8),
])
def test_rail_difference(where, low, high):
    assert record.rail_difference(where, CORNERS) == pytest.approx((low, high))


@pytest.mark.parametrize("where, message", [
    ("ff_cold sequence=1.0", "no corner 'ff_cold'"),
    ("tt sequence=5.0", "no sequence 5"),
    ("tt en_tied=1.0 ramp=1e-05", "no stagger or order"),
])
def test_rail_difference_of_a_bad_run_fails(where, message):
    with pytest.raises(record.MeasureError, match=message):
        record.rail_difference(where, CORNERS)


def test_corners_of_the_configuration(config, tmp_path):
    assert record.corners_of(config) == CORNERS
    broken = tmp_path / "broken.toml"
    broken.write_text('[[corner]]\nname = "tt"\nvdd = 2.5\n')
    with pytest.raises(record.MeasureError, match="no vdd or vbias2"):
        record.corners_of(broken)


def runs_of_two_benches(tmp_path):
    """values.csv and the log of a supported run and of a staggered run, each in its own folder."""
    runs = {"supported": ("powerup_sequence", ["supported_vce,tt sequence=2.0,1.29,V", "supported_vce,tt sequence=3.0,1.31,V"]),
            "slow": ("powerup_staggered", ["powerup_vce,tt en_tied=0.0 ramp=1e-05 stagger=1e-05 vbias1_first=1.0,2.41,V",
                                           "powerup_vce,tt en_tied=0.0 ramp=1e-05 stagger=4e-06 vbias1_first=1.0,1.44,V"])}
    arguments = []
    for run, (bench, lines) in runs.items():
        spec = tmp_path / run / "spec"
        spec.mkdir(parents=True)
        values = write_values(spec / "values.csv", lines)
        write_cells(spec, bench, [line.split(",")[1] for line in lines])
        log = tmp_path / f"{run}.log"
        log.write_text(f"{bench} tt: vce_max_v=1.3\n")
        arguments += ["--values", str(values), "--log", str(log)]
    return arguments


def test_powerup_record_of_two_benches(tmp_path, config):
    out = tmp_path / "doc" / "powerup.rst"
    out.parent.mkdir()
    assert record.main(["powerup", "--config", str(config), *runs_of_two_benches(tmp_path),
                        "--command", "make powerup-staggered", "--date", "2026-12-21", "--out", str(out)]) == 0
    text = out.read_text()
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert "tt, 10 us ramps, VBIAS1 ahead by 1.5 V, EN low 0 to 1.5 inside 1.29" in lines
    assert "tt, 10 us ramps, VBIAS1 first by 10 us, EN low 0 to 2.5 VBIAS1 ahead by more than 1.5 V 2.41 *" in lines
    assert "tt, 10 us ramps, VBIAS1 first by 4 us, EN low 0 to 1.48 inside 1.44" in lines
    assert text.index("Supported sequence\n~~~") < text.index("The ``powerup_sequence`` bench:") < text.index(
        "Staggered rails\n~~~") < text.index("The ``powerup_staggered`` bench:")
    assert "10 us ramps, VBIAS1 first by 10 us, EN low tt: vce" in lines
    assert "- none, inside the supported sequence, 3 runs (0 to 1.5 V between the rails): every bound met" in lines
    assert "- VBIAS1 ahead by more than 1.5 V, 1 run (0 to 2.5 V between the rails): vce up to 2.41 V" in lines
    assert ("These sequences pass:\n\n- 10 us ramps, VBIAS1 ahead by 1.5 V, EN low\n- 10 us ramps, rails together, EN tied\n"
            "- 10 us ramps, VBIAS1 first by 4 us, EN low\n") in text
    assert text.endswith("Every run inside the supported sequence met every bound.\n")
    with open(tmp_path / "doc" / "records" / "powerup.csv", newline="") as handle:
        table = list(csv.DictReader(handle))
    assert [line["row"] for line in table] == ["supported_vce"] * 2 + ["powerup_vce"] * 2


def test_powerup_record_without_its_second_run_fails(tmp_path, config, capsys):
    arguments = runs_of_two_benches(tmp_path)
    (tmp_path / "slow" / "spec" / "values.csv").unlink()
    out = tmp_path / "powerup.rst"
    assert record.main(["powerup", "--config", str(config), *arguments,
                        "--command", "make powerup-staggered", "--out", str(out)]) == 1
    assert "slow/spec/values.csv" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("where, left", [
    ("tt sequence=2.0", "inside"),
    ("ss_cold sequence=3.0", "inside"),
    ("tt en_tied=0.0 ramp=1e-05 stagger=4e-06 vbias1_first=1.0", "inside"),
    ("tt en_tied=0.0 ramp=1e-05 stagger=7e-06 vbias1_first=1.0", "VBIAS1 ahead by more than 1.5 V"),
    ("tt en_tied=0.0 ramp=1e-05 stagger=4e-06 vbias1_first=0.0", "VBIAS2 ahead"),
    ("tt en_tied=1.0 ramp=1e-07 stagger=0.0 vbias1_first=1.0", "ramps faster than 10 us"),
    ("tt en_tied=1.0 ramp=1e-07 stagger=1e-06 vbias1_first=1.0", "VBIAS1 ahead by more than 1.5 V"),
    # with EN tied VBIAS1 may lead by 1 V: 4 us ahead it leads by 1.48 V, 1 us ahead by 0.97 V
    ("tt en_tied=1.0 ramp=1e-05 stagger=4e-06 vbias1_first=1.0", "EN tied with VBIAS1 ahead by more than 1 V"),
    ("tt en_tied=1.0 ramp=1e-05 stagger=1e-06 vbias1_first=1.0", "inside"),
    ("tt", None),
])
def test_rule_left_by_a_run(where, left):
    assert record.rule_left(where, CORNERS) == left


def test_a_miss_inside_the_supported_sequence_is_named(tmp_path, config):
    lines = ["supported_vce,tt sequence=1.0,1.38,V", "supported_vce,ss_cold sequence=1.0,1.56,V",
             "powerup_vce,tt en_tied=1.0 ramp=1e-05 stagger=4e-06 vbias1_first=1.0,2.5,V",
             "powerup_vce,tt en_tied=0.0 ramp=1e-05 stagger=4e-06 vbias1_first=1.0,1.51,V"]
    values = record.values_of(write_values(tmp_path / "values.csv", lines), record.rows_of(config))
    text = record.document("powerup", values, [], "make powerup-staggered", "2026-12-20", CORNERS)
    assert text.endswith("These runs inside the supported sequence missed a bound:\n\n"
                         "- ss_cold, 10 us ramps, rails together, EN low: vce 1.56 V\n"
                         "- tt, 10 us ramps, VBIAS1 first by 4 us, EN low: vce 1.51 V\n")


@pytest.mark.parametrize("order", [1, -1])
def test_rule_summary_takes_the_largest_miss(tmp_path, config, order):
    lines = ["powerup_vce,tt en_tied=0.0 ramp=1e-05 stagger=1e-05 vbias1_first=0.0,1.62,V",
             "powerup_vce,ss_cold en_tied=0.0 ramp=1e-05 stagger=1e-05 vbias1_first=0.0,1.7,V",
             "powerup_vce,tt en_tied=0.0 ramp=1e-05 stagger=2e-06 vbias1_first=0.0,1.35,V"]
    values = record.values_of(write_values(tmp_path / "values.csv", lines[::order]), record.rows_of(config))
    assert record.rule_summary(values, CORNERS) == [
        "- VBIAS2 ahead, 3 runs (-1.7 to 0.8 V between the rails): vce up to 1.7 V"]


def test_rule_summary_of_a_run_without_settings_fails(tmp_path, config):
    values = record.values_of(write_values(tmp_path / "values.csv", ["powerup_vce,tt,1.2,V"]), record.rows_of(config))
    with pytest.raises(record.MeasureError, match="not a power-up run"):
        record.rule_summary(values, CORNERS)


def test_enable_record_of_two_benches(tmp_path, config):
    hot = ["ff_cold temp=95.0 vbias2=1.615 vdd=2.375", "ff_cold temp=95.0 vbias2=1.785 vdd=2.625"]
    again = ["ss_hot off=5.0 vbias2=1.785 vdd=2.375", "ss_hot off=40.0 vbias2=1.785 vdd=2.375"]
    arguments = []
    for name, bench, row, wheres, figures in [("hot", "enable_data", "enable_time_hot", hot, ["12.5", "21.4"]),
                                              ("again", "reenable_data", "enable_time_redisable", again, ["19.9", "none"])]:
        spec = tmp_path / name / "spec"
        spec.mkdir(parents=True)
        values = write_values(spec / "values.csv", [f"{row},{where},{figure},ns" for where, figure in zip(wheres, figures)])
        write_cells(spec, bench, wheres)
        log = tmp_path / f"{name}.log"
        log.write_text(f"{bench} {wheres[0]}: settle_ns={figures[0]}, final_errors=0\n")
        arguments += ["--values", str(values), "--log", str(log)]
    out = tmp_path / "doc" / "enable.rst"
    out.parent.mkdir()
    assert record.main(["enable", "--config", str(config), *arguments, "--command", "make enable-data",
                        "--date", "2026-12-22", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by python3 -m measure.record enable (make enable-data); do not edit.")
    assert "Enable with data throughout" in text
    assert "- enable_time_hot at ff_cold temp=95.0 vbias2=1.785 vdd=2.625: 21.4 ns (missed)" in text
    assert "- enable_time_redisable at ss_hot off=40.0 vbias2=1.785 vdd=2.375: none ns (not measured)" in text
    assert "at ss_hot off=5.0" not in text.partition("Failures")[2]
    assert "settle_ns=12.5" not in text
    lines = list(csv.DictReader(open(out.parent / "records" / "enable.csv")))
    assert [line["status"] for line in lines] == ["met", "missed", "met", "not measured"]

    first = text
    assert record.main(["enable", "--config", str(config), "--rewrite", "--out", str(out)]) == 0
    assert out.read_text() == first


# WRITTEN AGAIN FROM THE TABLE

def recorded(tmp_path, config, message=""):
    """A crossings record made from a run whose log printed a message, in tmp_path/doc."""
    values = write_values(tmp_path / "values.csv", ["eye_height,tt,0.65,V", "eye_height,ff_hot_low,none,V"])
    write_cells(tmp_path, "eye40", ["tt", "ff_hot_low"])
    log = tmp_path / "sim.log"
    log.write_text(message)
    out = tmp_path / "doc" / "crossings.rst"
    out.parent.mkdir()
    assert record.main(["crossings", "--config", str(config), "--values", str(values), "--log", str(log),
                        "--command", "make crossings", "--date", "2026-12-21", "--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("message", ["", "eye40 ff_hot_low: ngspice: Error: timestep too small\n"])
def test_rewrite_gives_the_same_record(tmp_path, config, message):
    out = recorded(tmp_path, config, message)
    first, table = out.read_text(), (out.parent / "records" / "crossings.csv").read_text()
    out.write_text(first.replace("The sign-off corners", "Old words"))
    assert record.main(["crossings", "--config", str(config), "--rewrite", "--out", str(out)]) == 0
    assert out.read_text() == first
    assert (out.parent / "records" / "crossings.csv").read_text() == table
    assert ("timestep too small" in first) == bool(message)


def test_rewrite_of_the_powerup_record(tmp_path, config):
    out = tmp_path / "doc" / "powerup.rst"
    out.parent.mkdir()
    assert record.main(["powerup", "--config", str(config), *runs_of_two_benches(tmp_path),
                        "--command", "make powerup-staggered", "--date", "2026-12-21", "--out", str(out)]) == 0
    first = out.read_text()
    assert record.main(["powerup", "--config", str(config), "--rewrite", "--out", str(out)]) == 0
    assert out.read_text() == first
    assert "VDD12 and IREF come up with VBIAS1 and VBIAS2 or ahead of them." in first


@pytest.mark.parametrize("damage, message", [
    ("two runs", "2 runs in one table"),
    ("unknown row", "unknown row 'nothing'"),
    ("bad value", "value 'high'"),
    ("no table", "crossings.csv"),
    ("no failures", "no section Failures"),
])
def test_rewrite_of_a_damaged_record_fails(tmp_path, config, capsys, damage, message):
    out = recorded(tmp_path, config)
    table = out.parent / "records" / "crossings.csv"
    text = table.read_text()
    if damage == "two runs":
        table.write_text(text.replace("2026-12-21", "2026-12-22", 1))
    elif damage == "unknown row":
        table.write_text(text.replace("eye_height", "nothing", 1))
    elif damage == "bad value":
        table.write_text(text.replace("0.65", "high"))
    elif damage == "no table":
        table.unlink()
    else:
        out.write_text(out.read_text().replace("Failures\n--------", "Misses\n------"))
    before = out.read_text()
    assert record.main(["crossings", "--config", str(config), "--rewrite", "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert out.read_text() == before


def test_rewrite_takes_no_run(tmp_path, config, capsys):
    out = recorded(tmp_path, config)
    with pytest.raises(SystemExit):
        record.main(["crossings", "--config", str(config), "--rewrite", "--command", "make crossings", "--out", str(out)])
    assert "not from --command" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        record.main(["crossings", "--config", str(config), "--out", str(out)])
    assert "required without --rewrite" in capsys.readouterr().err
