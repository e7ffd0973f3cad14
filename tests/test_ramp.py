import numpy as np
import pytest

from lahflash6 import ramp
from lahflash6.conversion import ideal_codes
from lahflash6.record import load
from synthetic import converter_record, ideal_reference, ramp_levels, write

CONVERSIONS = 132


@pytest.fixture(scope="module")
def ideal_ramp(tmp_path_factory):
    path = tmp_path_factory.mktemp("ramp") / "ramp.txt"
    return converter_record(path, ramp_levels(CONVERSIONS))


def ideal_list(levels, vrefh=0.925, vrefl=0.675):
    return [ideal_reference(level, vrefh, vrefl) for level in levels]


def test_ideal_codes_count_thresholds():
    lsb = 0.25 / 32
    levels = np.array([-40, -31.5, -30.9, -0.2, 0.1, 17.3, 30.99, 31.01, 40]) * lsb
    expected = [ideal_reference(level) for level in levels]
    assert list(ideal_codes(levels, lsb)) == expected
    assert expected[:2] == [0, 0] and expected[-2:] == [63, 63]


def test_ladder_drop_moves_end_codes():
    nominal = (0.925 - 0.675) / 32
    dropped = (0.9219 - 0.6781) / 32
    levels = np.array([-0.2400, 0.2400, 0.0030])
    assert list(ideal_codes(levels, nominal)) == [1, 62, 32]
    assert list(ideal_codes(levels, dropped)) == [0, 63, 32]


def test_ideal_ramp(ideal_ramp):
    figures = ramp.measure(load(ideal_ramp), CONVERSIONS)
    assert figures == {"max_error_lsb": 0, "missing_codes": 0, "code_reversals": 0}


def test_latency_matters(ideal_ramp):
    assert ramp.measure(load(ideal_ramp), CONVERSIONS, latency=1)["max_error_lsb"] == 1
    assert ramp.measure(load(ideal_ramp), CONVERSIONS, latency=3)["max_error_lsb"] == 1


def test_rising_edge_gives_other_answer(ideal_ramp, tmp_path):
    record = load(ideal_ramp)
    columns = dict(zip(record.names, record.data.T))
    columns["v(clk)"] = 1.2 - columns["v(clk)"]
    swapped = load(write(tmp_path / "swapped.txt", columns))
    assert ramp.measure(swapped, CONVERSIONS)["max_error_lsb"] >= 1


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_worst_error_in_both_orders(tmp_path, first, second):
    levels = ramp_levels(CONVERSIONS)
    codes = ideal_list(levels)
    codes[40] += first
    codes[90] -= second
    figures = ramp.measure(load(converter_record(tmp_path / "r.txt", levels, codes)), CONVERSIONS)
    assert figures["max_error_lsb"] == 3


def test_missing_code_and_reversal(tmp_path):
    levels = ramp_levels(CONVERSIONS)
    codes = ideal_list(levels)
    codes = [16 if code == 17 else code for code in codes]
    codes[100], codes[101] = codes[101] + 1, codes[100]
    figures = ramp.measure(load(converter_record(tmp_path / "r.txt", levels, codes)), CONVERSIONS)
    assert figures["missing_codes"] == 1
    assert figures["code_reversals"] == 1
    assert figures["max_error_lsb"] == 2


def test_codes_follow_reference_pins(tmp_path):
    levels = ramp_levels(CONVERSIONS)
    codes = ideal_list(levels, 0.9219, 0.6781)
    assert codes != ideal_list(levels)
    dropped = converter_record(tmp_path / "dropped.txt", levels, codes, vrefh=0.9219, vrefl=0.6781)
    assert ramp.measure(load(dropped), CONVERSIONS)["max_error_lsb"] == 0
    nominal = converter_record(tmp_path / "nominal.txt", levels, codes)
    assert ramp.measure(load(nominal), CONVERSIONS)["max_error_lsb"] == 1


def test_cli_prints_figures(ideal_ramp, run_cli):
    result = run_cli("ramp", ideal_ramp, "--conversions", CONVERSIONS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["max_error_lsb = 0", "missing_codes = 0", "code_reversals = 0"]


def test_cli_truncated(ideal_ramp, run_cli):
    result = run_cli("ramp", ideal_ramp, "--conversions", CONVERSIONS + 2)
    assert result.returncode != 0
    assert "truncated" in result.stderr and result.stdout == ""


def test_cli_start_skips_conversions(ideal_ramp, run_cli):
    result = run_cli("ramp", ideal_ramp, "--conversions", CONVERSIONS, "--start", "60n")
    assert result.returncode != 0 and result.stdout == ""
