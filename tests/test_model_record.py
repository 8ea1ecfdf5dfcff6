import csv
import os
import shutil
from pathlib import Path

import pytest

from measure import datasheet, model_record, patterns
from measure.common import MeasureError

CASE = Path(__file__).resolve().parent / "cases" / "model_record"
UI = 25e-12
FAILED_FIT = "fit failed: ngspice: Error: timestep too small; see operating.log"


@pytest.fixture(name="case")
def case_fixture(tmp_path, nrz, write_raw):
    """The case copied, with the 40 Gb/s waveform at tt that eyes.json was written for (0.6 V high)."""
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    bits = patterns.pattern("prbs15", patterns.PRBS15_PERIOD + 160)
    time, values = nrz(bits, delay=2.6 * UI, isi=0.1, points=1)
    write_raw(case / "prbs15/run/spec/prbs15/tt/prbs15_40g_200ph.raw", {"time": time, "vj": values})
    return case


def record(case, kind, *options, corners=None):
    out = case / "doc" / f"{kind}.rst"
    arguments = [kind, "--run", case / kind / "run", "--log", case / kind / "sim.log",
                 "--corners", corners or "tt,ss_hot", "--command", f"make {kind}", "--date", "2026-12-21",
                 "--out", out, *options]
    if kind == "bondwire":
        arguments += ["--report", case / "report_values.csv"]
    return model_record.main([str(argument) for argument in arguments]), out


def table(case, kind):
    with open(case / "doc" / "records" / f"{kind}.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# RECORDS

def test_prbs15_record_with_a_failed_fit(case, capsys):
    plots = case / "doc" / "plots"
    plots.mkdir(parents=True)
    (plots / "prbs15_ss_hot.png").write_bytes(b"left from an earlier run")

    code, out = record(case, "prbs15")
    assert code == 1
    assert "2 of 4 runs gave no eye" in capsys.readouterr().err

    lines = table(case, "prbs15")
    assert list(lines[0]) == model_record.COLUMNS == datasheet.RECORD_COLUMNS
    assert [(line["corner"], line["rate_gbps"], line["bondwire_ph"], line["height_v"], line["errors"], line["status"])
            for line in lines] == [("tt", "40", "200", "0.6", "0", "ok"), ("tt", "50", "200", "0.55", "0", "ok"),
                                   ("ss_hot", "40", "200", "", "", FAILED_FIT), ("ss_hot", "50", "200", "", "", FAILED_FIT)]
    assert {(line["command"], line["date"], line["source"]) for line in lines} == {("make prbs15", "2026-12-21", "model")}
    assert datasheet.read_csv(case / "doc" / "records" / "prbs15.csv", datasheet.RECORD_COLUMNS)

    text = out.read_text()
    assert "made by ``make prbs15`` on 2026-12-21" in text
    assert "the schematic of inbuf, predrv and bias and the extracted eam_core" in text
    assert f"- ss_hot, 40 Gb/s, 200 pH: ``{FAILED_FIT}``" in text
    assert "32,788 bits" in text
    assert (plots / "prbs15_tt.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not (plots / "prbs15_ss_hot.png").exists()


def test_bondwire_record_with_a_failed_step(case):
    code, out = record(case, "bondwire")
    assert code == 1
    lines = table(case, "bondwire")
    assert [(line["corner"], line["bondwire_ph"]) for line in lines] == [
        (corner, str(inductance)) for corner in ("tt", "ss_hot") for inductance in (100, 150, 200, 250, 300)]
    assert all(line["status"] == "ok" and line["height_v"] for line in lines[:9])
    assert lines[9]["status"] == "run failed: 120 bits left after the first 127, at least 32767 are needed"
    assert (lines[9]["height_v"], lines[9]["width_ui"], lines[9]["errors"]) == ("", "", "")

    text = out.read_text()
    assert "The corners are tt and ss_hot, the corner with the lowest eye height (0.650 V)" in text
    assert "33 s of CPU at most" in text
    assert (case / "doc" / "plots" / "bondwire.png").stat().st_size < 100_000


def test_every_run_good_at_tt_alone(case):
    replace(case / "report_values.csv", "eye_height,tt,0.77", "eye_height,tt,0.62")
    replace(case / "bondwire/sim.log", "bondwire ss_hot:", "other ss_hot:")
    code, out = record(case, "bondwire", corners="tt")
    assert code == 0
    text = out.read_text()
    assert "Only tt was run, because it has the lowest eye height (0.620 V)" in text
    assert "Every run gave an eye." in text


def test_corners_missing_from_the_log_are_failures(case):
    (case / "report_values.csv").unlink()
    code, out = record(case, "bondwire", corners="tt,ss_hot,ss_cold,ff_cold")
    assert code == 1
    missing = [line for line in table(case, "bondwire") if line["corner"] in ("ss_cold", "ff_cold")]
    assert [line["status"] for line in missing] == ["signoff sim printed nothing for this corner"] * 10
    assert "There was no sign-off report of soutx, so every corner was run" in out.read_text()


EYES = "prbs15/run/spec/prbs15/tt/eyes.json"


@pytest.mark.parametrize("damages, message", [
    ([(EYES, '"height_v": 0.55', '"height_v": "0.55x"')], "height_v is '0.55x'"),
    ([("prbs15/sim.log", "height_50g_v=0.55", "height_50g_v=0.55x")], "height_50g_v = '0.55x' is not a number"),
    ([("prbs15/sim.log", "height_50g_v=0.55", "height_50g_v=0.56")], "0.56 in the log and 0.55"),
    ([(EYES, '"height_v": 0.6,', '"height_v": 0.61,'), ("prbs15/sim.log", "height_40g_v=0.6,", "height_40g_v=0.61,")],
     "the record has 0.61"),
    ([(EYES, '"fit": {"status": "ok"', '"fit": {"status": "fit failed"')], "the fit failed, but signoff printed figures"),
])
def test_garbled_or_inconsistent_inputs_fail(case, capsys, damages, message):
    for damage in damages:
        replace(case / damage[0], damage[1], damage[2])
    code, out = record(case, "prbs15")
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
    assert not (case / "doc" / "records" / "prbs15.csv").exists()


def test_bondwire_corners_must_follow_the_report(case, capsys):
    code, out = record(case, "bondwire", corners="tt")
    assert code == 1
    assert "the report asks for tt,ss_hot" in capsys.readouterr().err
    assert not out.exists()


# CORNERS OF THE BONDWIRE SWEEP

def test_worst_corner_of_the_report():
    corners, sentence = model_record.corners_to_run(CASE / "report_values.csv")
    assert corners == ["tt", "ss_hot"]
    assert "0.650 V" in sentence


def test_without_a_report_every_corner(tmp_path):
    corners, sentence = model_record.corners_to_run(tmp_path / "values.csv")
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert sentence.startswith("There was no sign-off report of soutx")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "values.csv"
    report.write_text((CASE / "report_values.csv").read_text().replace("ss_cold,0.68", "ss_cold,O.68"))
    with pytest.raises(MeasureError, match="eye_height at ss_cold is 'O.68'"):
        model_record.corners_to_run(report)


def test_corners_command(capsys):
    assert model_record.main(["corners", "--report", str(CASE / "report_values.csv")]) == 0
    assert capsys.readouterr().out == "tt,ss_hot\n"


def test_case_has_no_waveforms():
    assert not [path for path in CASE.rglob("*.raw")], "the fixture writes them"
    assert os.path.getsize(CASE / "prbs15/sim.log") < 2000
