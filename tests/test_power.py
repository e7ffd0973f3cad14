import numpy as np
import pytest

from lahflash6 import power
from lahflash6.record import RecordError, load
from synthetic import FIRST_FALL, PERIOD, converter_record

PAIRS = [("v(vdda)", "i(vdda)"), ("v(vrefh)", "i(vrefh)"), ("v(vrefl)", "i(vrefl)")]


def supplies(time):
    ripple = 4e-3 * np.sin(2 * np.pi * (time - FIRST_FALL) / PERIOD)
    return {
        "v(vdda)": np.full_like(time, 1.2),
        "i(vdda)": 5e-3 + ripple,
        "i(vrefh)": np.full_like(time, 0.1e-3),
        "i(vrefl)": np.full_like(time, -0.1e-3),
        "i(vsource)": -(5e-3 + ripple),
    }


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    path = tmp_path_factory.mktemp("power") / "power.txt"
    return load(converter_record(path, [0.0] * 40, extra=supplies))


def test_whole_periods(record):
    figures = power.measure(record, PAIRS, periods=20, start=57e-9)
    assert figures["analog_mw"] == pytest.approx(1.2 * 5 + 0.925 * 0.1 - 0.675 * 0.1, abs=2e-3)


def test_supply_alone_and_sign(record):
    plain = power.measure(record, [("v(vdda)", "i(vdda)")], periods=20)
    negated = power.measure(record, [("v(vdda)", "-i(vsource)")], periods=20)
    assert plain["analog_mw"] == pytest.approx(6.0, abs=2e-3)
    assert negated["analog_mw"] == pytest.approx(plain["analog_mw"])


def test_truncated(record):
    with pytest.raises(RecordError, match="truncated"):
        power.measure(record, PAIRS, periods=100)


def test_missing_column(record):
    with pytest.raises(RecordError, match="no column"):
        power.measure(record, [("v(vdda)", "i(vddd)")], periods=10)


def test_cli(record, run_cli):
    result = run_cli("power", record.path, "--periods", 30, "--start", "25n",
                     *[item for pair in PAIRS for item in ("--pair", *pair)])
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "analog_mw" and float(value) == pytest.approx(6.025, abs=2e-3)
