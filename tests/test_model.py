from pathlib import Path

import pytest

from measure import model
from measure.common import MeasureError

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent


def test_table_reads_named_columns():
    scale, vid, held2 = model.table(CASES / "transfer_good.txt", ["vid", "held2"])
    assert list(scale) == [-0.6, -0.59]
    assert list(vid) == [-0.299, -0.294]
    assert list(held2) == [2.55e-3, 2.55e-3]


@pytest.mark.parametrize("name, message", [("transfer_no_held1.txt", "no column held1"),
                                           ("transfer_garbled.txt", "unreadable number"),
                                           ("transfer_short_row.txt", "3 fields, 4 expected"),
                                           ("transfer_missing.txt", "No such file")])
def test_table_fails_on_a_bad_block_result(name, message):
    with pytest.raises(MeasureError, match=message):
        model.table(CASES / name, ["vid", "held1", "held2"])


def test_values_reads_echoed_figures():
    text = "dac1_0 = 0.0069351\nnoise\ndac1_1 = 0.00682608\n"
    assert model.values(text, ["dac1_0", "dac1_1"], "here") == {"dac1_0": 0.0069351, "dac1_1": 0.00682608}


@pytest.mark.parametrize("text, message", [("dac1_0 = 0.0069351\n", "no value for dac1_1"),
                                           ("dac1_0 = 0.0069351\ndac1_1 = 6.8e-3x\n", "unreadable dac1_1"),
                                           ("dac1_0 = 0.0069351\ndac1_1 = nan\n", "dac1_1 is not finite")])
def test_values_fail_on_a_missing_or_garbled_figure(text, message):
    with pytest.raises(MeasureError, match=message):
        model.values(text, ["dac1_0", "dac1_1"], "here")


def test_model_eye_deck_swaps_the_subcircuit():
    deck = model.eye_deck(ROOT, "/h.spice", "/n.spice", True, "/p.spice")
    assert '.include "/p.spice"' in deck
    assert " soutx_model\n" in deck
    assert "ip/soutx.spice" not in deck
    assert '.include "/n.spice"' not in deck


def test_transistor_eye_deck_keeps_the_subcircuit():
    deck = model.eye_deck(ROOT, "/h.spice", "/n.spice", False)
    assert '.include "/n.spice"' in deck
    assert ".subckt soutx " in deck
    assert "soutx_model" not in deck


def test_model_card_lists_every_parameter():
    card = model.model_card({"gm": 0.2146, "itail": 9.085e-3})
    assert card.splitlines()[-1] == ".model soutx_fit soutx_va gm=0.2146 itail=0.009085"
