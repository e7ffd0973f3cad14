import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lahflash6 import blocks, model, ramp
from lahflash6.record import RecordError, load
from synthetic import ramp_codes, ramp_record

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LSB = 0.25 / 32
LEVELS, WARM, HOLD = ramp.LEVELS, ramp.WARM, ramp.HOLD
COUNT = WARM + HOLD + LEVELS


def bench():
    spec = importlib.util.spec_from_file_location("agreement_bench", ROOT / "tb" / "agreement.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record_of(folder, segment=1, passes=1, **pins):
    codes = ramp_codes(segment, passes, LEVELS, WARM, HOLD, **pins)
    return ramp_record(folder / f"segment{segment}.txt", segment, passes, LEVELS, WARM, HOLD, codes, **pins)


def agreement(path, segment, parameters):
    record = load(path)
    layout, conversions = model.ramp_conversions(record, segment)
    codes = model.ramp_codes(parameters, record, conversions)
    judged = layout.judged(1)
    return model.compare_codes(codes[judged], conversions.code[judged])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    return {segment: record_of(folder, segment) for segment in (1, 2)}


# CODE COMPARISON
def test_known_share_and_difference():
    figures = model.compare_codes([10, 11, 12, 13, 14, 15, 16, 17], [10, 12, 12, 11, 14, 15, 16, 17])
    assert figures == {"equal_pct": 75.0, "max_diff_lsb": 2, "compared": 8, "equal": 6, "model_above": 1,
                       "model_below": 1}


@pytest.mark.parametrize("model_codes, transistor_codes, above, below", [
    ([5, 9, 20, 40], [6, 9, 17, 40], 1, 1),
    ([6, 9, 17, 40], [5, 9, 20, 40], 1, 1),
    ([4, 9, 20, 40], [5, 9, 17, 40], 1, 1),
    ([5, 9, 17, 40], [4, 9, 20, 40], 1, 1),
])
def test_largest_difference_in_both_orders(model_codes, transistor_codes, above, below):
    figures = model.compare_codes(model_codes, transistor_codes)
    assert figures["max_diff_lsb"] == 3 and figures["equal_pct"] == 50.0
    assert (figures["model_above"], figures["model_below"]) == (above, below)


def test_difference_sign_follows_the_order():
    assert model.compare_codes([31, 33], [32, 32])["model_above"] == 1
    assert model.compare_codes([33, 33], [32, 32])["model_above"] == 2
    assert model.compare_codes([32, 32], [33, 33])["model_below"] == 2


def test_length_mismatch_fails():
    with pytest.raises(RecordError, match="67 model codes against 66 transistor codes"):
        model.compare_codes(np.arange(67) % 64, np.arange(66) % 64)
    with pytest.raises(RecordError, match="66 model codes against 67 transistor codes"):
        model.compare_codes(np.arange(66) % 64, np.arange(67) % 64)


@pytest.mark.parametrize("bad", [[], [3, 64], [3, -1], [3.0, 4.5], [[3, 4]]])
def test_garbled_codes_fail(bad):
    with pytest.raises(RecordError):
        model.compare_codes(bad, [3, 4])
    with pytest.raises(RecordError):
        model.compare_codes([3, 4], bad)


# MODEL ON THE RAMP'S LEVELS
@pytest.mark.parametrize("segment", [1, 2])
def test_ideal_model_agrees_with_ideal_converter(runs, segment):
    figures = agreement(runs[segment], segment, model.Parameters.ideal(LSB))
    assert figures["equal_pct"] == 100.0 and figures["max_diff_lsb"] == 0 and figures["compared"] == LEVELS


def test_levels_follow_the_pins(tmp_path):
    # Pins 2.4 % inside the bench's ends, against a model at the nominal LSB. Without
    # the scaling to the model's LSB, levels near full scale would cross thresholds.
    path = record_of(tmp_path, 1, vrefh=0.922, vrefl=0.678)
    figures = agreement(path, 1, model.Parameters.ideal(LSB))
    assert figures["equal_pct"] == 100.0


@pytest.mark.parametrize("shift, above, below", [(0.5, 0, 1), (-0.5, 1, 0)])
def test_moved_threshold_changes_one_code(runs, shift, above, below):
    # Threshold 20 sits at -12 LSB, between the levels -12.25 and -11.75 of segment 1
    parameters = model.Parameters.ideal(LSB)
    parameters.thresholds[19] += shift * LSB
    figures = agreement(runs[1], 1, parameters)
    assert figures["equal"] == LEVELS - 1 and figures["max_diff_lsb"] == 1
    assert (figures["model_above"], figures["model_below"]) == (above, below)


def test_threshold_moved_by_more_than_an_lsb_reads_two_codes(runs):
    parameters = model.Parameters.ideal(LSB)
    parameters.thresholds[19] += 1.3 * LSB
    parameters.thresholds[20] += 1.3 * LSB
    figures = agreement(runs[1], 1, parameters)
    assert figures["max_diff_lsb"] == 2 and figures["model_below"] == 5


def test_held_conversions_are_not_compared(tmp_path):
    codes = ramp_codes(1, 1, LEVELS, WARM, HOLD)
    codes[WARM] += 5
    codes[WARM + 1] += 5
    path = ramp_record(tmp_path / "held.txt", 1, 1, LEVELS, WARM, HOLD, codes)
    assert agreement(path, 1, model.Parameters.ideal(LSB))["equal_pct"] == 100.0


def test_first_judged_conversion_is_compared(tmp_path):
    codes = ramp_codes(1, 1, LEVELS, WARM, HOLD)
    codes[WARM + HOLD] += 1
    path = ramp_record(tmp_path / "first.txt", 1, 1, LEVELS, WARM, HOLD, codes)
    figures = agreement(path, 1, model.Parameters.ideal(LSB))
    assert figures["equal"] == LEVELS - 1 and figures["model_below"] == 1


# RECORDS THAT MUST FAIL
def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        load(tmp_path / "agreement.txt")


def test_record_cut_mid_line_fails():
    with pytest.raises(RecordError, match="fields"):
        load(CASES / "agreement_cut.txt")


def test_truncated_record_fails(runs, tmp_path):
    lines = runs[1].read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:int(0.8 * len(lines))]) + "\n")
    with pytest.raises(RecordError, match="truncated"):
        model.ramp_conversions(load(path), 1)


def test_record_of_two_passes_fails(tmp_path):
    path = record_of(tmp_path, 1, passes=2)
    with pytest.raises(RecordError, match="2 passes"):
        model.ramp_conversions(load(path), 1)


def test_record_of_the_other_segment_fails(runs):
    with pytest.raises(RecordError, match="segment 1"):
        model.ramp_conversions(load(runs[2]), 1)


# TRANSISTOR DECK
def test_deck_drops_the_netlist_cells(tmp_path):
    lines = blocks.expand(bench().DECK, {"ladder", "preamp", "latch", "slice", "bias", "clockgen"}, tmp_path)
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert includes == [str(ROOT / "cells" / "flash.spice")]
    assert any('sim_args=["./encoder.vvp"]' in line for line in lines)
    assert (tmp_path / "encoder.vvp").is_file()
    # The agreement's transistor segment steps as the ramp bench does.
    ramp = [line for line in (ROOT / "tb" / "ramp.sp").read_text().splitlines() if line.startswith(".tran")]
    assert [line for line in lines if line.startswith(".tran")] == ramp == [".tran 200p {tstop} 0 1n"]


def test_deck_without_the_cosimulation_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "deck.sp").write_text('* title\n.model x d_cosim sim_args=["$ROOT/build/encoder.vvp"]\n')
    with pytest.raises(RecordError, match="no cosimulation image"):
        blocks.expand(tmp_path / "tb" / "deck.sp", set(), tmp_path)


@pytest.mark.parametrize("value", ["3", "1.5", "one"])
def test_segment_outside_the_ramp_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_SEGMENT", value)
    with pytest.raises(RecordError, match="segments 1 and 2"):
        bench().segment_number()
