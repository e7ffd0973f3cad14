import numpy as np
import pytest

from lahflash6 import model, model_step
from lahflash6.record import RecordError, load
from synthetic import FIRST_FALL, PERIOD, converter_record

LSB = 0.25 / 32
LOW, HIGH = -0.24, 0.24  # 30.72 LSB either side, codes 1 and 62
# The synthetic input moves a quarter period after a sampling edge, so the steps
# fall after edges 9 and 19, and conversions 11 and 21 are the second after each.
STEPS = [FIRST_FALL + 9.25 * PERIOD, FIRST_FALL + 19.25 * PERIOD]
LEVELS = [LOW] * 10 + [HIGH] * 10 + [LOW] * 10
IDEAL = [1] * 10 + [62] * 10 + [1] * 10


def record_of(tmp_path, codes=IDEAL, levels=LEVELS):
    return load(converter_record(tmp_path / "step.txt", levels, codes))


def fast(input_time_constant=0.0):
    parameters = model.Parameters.ideal(LSB, time_constant=1e-12)
    parameters.input_time_constant = input_time_constant
    return parameters


def test_an_ideal_model_meets_ideal_transistor_codes(tmp_path):
    figures, transistor, modelled, rows = model_step.compare(fast(), record_of(tmp_path), STEPS)
    assert figures["equal_pct"] == 100.0 and figures["max_diff_lsb"] == 0
    # The record's tail holds one more conversion at the last level: 31 in all.
    assert figures["compared"] == 31 - model_step.WARM
    assert transistor == [0, 0] and modelled == [0, 0]
    assert [row[0] for row in rows] == list(range(model_step.WARM, 31))


def test_transistor_step_errors_keep_their_sign(tmp_path):
    # Two short after the up step and one high after the down step.
    codes = list(IDEAL)
    codes[11], codes[21] = 60, 2
    figures, transistor, modelled, _ = model_step.compare(fast(), record_of(tmp_path, codes), STEPS)
    assert transistor == [-2, 1] and modelled == [0, 0]
    assert figures["max_diff_lsb"] == 2
    assert figures["equal"] == figures["compared"] - 2
    assert (figures["model_above"], figures["model_below"]) == (1, 1)


def test_the_input_pole_shows_in_the_model_step_error(tmp_path):
    # Conversion 11 comes 1.75 periods after the step, where the input pole has
    # left exp(-1.75 T / tau_in) of the step: 2.12 LSB with tau_in = 6.5 ns, so the
    # code reads 60 for 62 after the up step and 3 for 1 after the down step.
    tau = 6.5e-9
    left = (HIGH - LOW) * np.exp(-1.75 * PERIOD / tau)
    up = int(np.sum(model.ideal_thresholds(LSB) < HIGH - left))
    down = int(np.sum(model.ideal_thresholds(LSB) < LOW + left))
    assert (up, down) == (60, 3)
    _, transistor, modelled, rows = model_step.compare(fast(tau), record_of(tmp_path), STEPS)
    assert transistor == [0, 0]
    assert modelled == [up - 62, down - 1] == [-2, 2]
    assert rows[11 - model_step.WARM][4] == up and rows[21 - model_step.WARM][4] == down


def test_second_errors_in_either_order_of_the_steps():
    edges = np.arange(12) * 1.0
    codes = np.array([0, 0, 0, 9, 7, 8, 8, 8, 1, 3, 2, 2])
    assert model_step.second_errors(codes, edges, [2.5, 7.5]) == [-1, 1]
    assert model_step.second_errors(codes, edges, [7.5, 2.5]) == [-1, 1]


def test_a_step_with_one_conversion_after_it_fails():
    edges = np.arange(10) * 1e-9
    with pytest.raises(RecordError, match="fewer than two conversions after the step at 8.5 ns"):
        model_step.second_errors(np.zeros(10, dtype=int), edges, [2.5e-9, 8.5e-9])


def test_truncated_step_record_fails(tmp_path):
    record = load(converter_record(tmp_path / "step.txt", LEVELS[:6], IDEAL[:6]))
    with pytest.raises(RecordError, match="complete conversions, 8 asked"):
        model_step.compare(fast(), record, STEPS)


def test_missing_parameter_file_fails(tmp_path, capsys):
    path = converter_record(tmp_path / "step.txt", LEVELS, IDEAL)
    with pytest.raises(SystemExit) as stop:
        model_step.main([str(path), "--steps", "106.05e-9,206.05e-9", "--parameters", str(tmp_path / "none.json")])
    assert stop.value.code == 1
    assert "no such parameter file" in capsys.readouterr().err
