import pytest

from lahflash6 import step
from lahflash6.record import RecordError, load
from synthetic import FIRST_FALL, PERIOD, converter_record

# Steps land 0.25 ns before sampling edges 10 and 20
STEPS = [FIRST_FALL + 10 * PERIOD - 0.25e-9, FIRST_FALL + 20 * PERIOD - 0.25e-9]


def record_of(tmp_path, first_error, second_error, count=30):
    levels = [-0.24] * 10 + [0.24] * 10 + [-0.24] * 10
    codes = [1] * 10 + [20, 63 - first_error] + [63] * 8 + [30, second_error] + [0] * 8
    return load(converter_record(tmp_path / "step.txt", levels[:count], codes[:count]))


@pytest.mark.parametrize("first, second", [(2, 1), (1, 2)])
def test_worst_step_in_both_orders(tmp_path, first, second):
    figures = step.measure(record_of(tmp_path, first, second), STEPS)
    assert figures["error_lsb"] == 2
    assert figures["worst_step_ns"] == pytest.approx(STEPS[0 if first > second else 1] * 1e9)


@pytest.mark.parametrize("first, second", [(3, 0), (0, 3)])
def test_each_step_by_label(tmp_path, first, second):
    figures = step.measure(record_of(tmp_path, first, second), STEPS, labels=["up", "down"])
    assert (figures["error_up_lsb"], figures["error_down_lsb"]) == (first, second)


def test_labels_follow_their_steps(tmp_path):
    figures = step.measure(record_of(tmp_path, 2, 0), STEPS[::-1], labels=["down", "up"])
    assert (figures["error_up_lsb"], figures["error_down_lsb"]) == (2, 0)


def test_label_count(tmp_path):
    with pytest.raises(RecordError, match="labels"):
        step.measure(record_of(tmp_path, 0, 0), STEPS, labels=["up"])


def test_settled(tmp_path):
    assert step.measure(record_of(tmp_path, 0, 0), STEPS)["error_lsb"] == 0


def test_latency_matters(tmp_path):
    assert step.measure(record_of(tmp_path, 0, 0), STEPS, latency=1)["error_lsb"] > 1


def test_truncated(tmp_path):
    with pytest.raises(RecordError, match="truncated"):
        step.measure(record_of(tmp_path, 0, 0, count=21), STEPS, conversions=4)


def test_cli(tmp_path, run_cli):
    record_of(tmp_path, 1, 0)
    times = ",".join(f"{time * 1e9:.4f}n" for time in STEPS)
    result = run_cli("step", tmp_path / "step.txt", "--steps", times, "--labels", "up,down")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "error_lsb = 1"
    assert "error_up_lsb = 1" in lines and "error_down_lsb = 0" in lines
