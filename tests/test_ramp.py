import numpy as np
import pytest

from lahflash6 import ramp
from lahflash6.conversion import Conversions, ideal_codes
from lahflash6.record import RecordError, load
from synthetic import FIRST_FALL, PERIOD, ideal_reference, pin_columns, ramp_codes, ramp_record

LEVELS, WARM, HOLD = 12, 3, 2
STRIDE = HOLD + LEVELS


def judged(number, step=0):
    """Index of a judged conversion of pass number in the run."""
    return WARM + (number - 1) * STRIDE + HOLD + step


def held(number, step=0):
    return WARM + (number - 1) * STRIDE + step


def measure(path, segment=1, passes=2):
    return ramp.measure(load(path), segment, passes, LEVELS, WARM, HOLD)


def run_of(tmp_path, segment=1, passes=2, changes=(), **pins):
    codes = ramp_codes(segment, passes, LEVELS, WARM, HOLD, **pins)
    for index, change in changes:
        codes[index] += change
    return ramp_record(tmp_path / "ramp.txt", segment, passes, LEVELS, WARM, HOLD, codes, **pins)


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    return run_of(tmp_path_factory.mktemp("ramp"), passes=3)


# IDEAL CONVERTER
def test_ideal_codes_count_thresholds():
    lsb = 0.25 / 32
    levels = np.array([-40, -31.5, -30.9, -0.2, 0.1, 17.3, 30.99, 31.01, 40]) * lsb
    expected = [ideal_reference(level) for level in levels]
    assert list(ideal_codes(levels, lsb)) == expected
    assert expected[:2] == [0, 0] and expected[-2:] == [63, 63]


def test_ideal_run(ideal_run):
    figures = ramp.measure(load(ideal_run), 1, 3, LEVELS, WARM, HOLD)
    assert figures == pytest.approx({
        "max_error_lsb": 0, "missing_codes": 0, "code_reversals": 0, "max_shift_lsb": 0,
        "pass2_shift_lsb": 0, "pass2_moves": 0, "pass3_shift_lsb": 0, "pass3_moves": 0, "analog_mw": 6.085,
    })


def test_one_pass_has_no_shift(tmp_path):
    figures = measure(run_of(tmp_path, passes=1), passes=1)
    assert "max_shift_lsb" not in figures and figures["max_error_lsb"] == 0


def test_wrong_latency_fails(ideal_run):
    record = load(ideal_run)
    with pytest.raises(RecordError):
        ramp.measure(record, 1, 3, LEVELS, WARM, HOLD, latency=3)


# STATIC FIGURES
@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_worst_error_in_both_orders(tmp_path, first, second):
    record = run_of(tmp_path, changes=[(judged(1, 3), first), (judged(1, 9), -second)])
    assert measure(record)["max_error_lsb"] == 3


def test_reversal(tmp_path):
    figures = measure(run_of(tmp_path, changes=[(judged(1, 6), 1), (judged(1, 7), -1)]))
    assert figures["code_reversals"] == 1 and figures["max_error_lsb"] == 1


def test_missing_code_inside_the_segment_counts(tmp_path):
    codes = ramp_codes(1, 2, LEVELS, WARM, HOLD)
    quiet = slice(judged(1), judged(1) + LEVELS)
    assert 3 in codes[quiet] and 40 not in codes[quiet]
    codes[quiet] = [4 if code == 3 else code for code in codes[quiet]]
    assert measure(ramp_record(tmp_path / "r.txt", 1, 2, LEVELS, WARM, HOLD, codes))["missing_codes"] == 1


def test_codes_outside_the_segment_are_not_missing(tmp_path):
    # Segment 1 of 12 levels reaches codes 0 to 4 only, and segment 2 codes 59 to 63
    assert measure(run_of(tmp_path, 1))["missing_codes"] == 0
    assert measure(run_of(tmp_path, 2), segment=2)["missing_codes"] == 0
    assert ramp.static_figures([0, 1, 3], [0, 1, 2])["missing_codes"] == 1
    assert ramp.static_figures([0, 1, 2], [0, 1, 2])["missing_codes"] == 0


def test_held_and_warm_up_conversions_do_not_count(tmp_path):
    wrong = [(0, 5), (held(1), 5), (held(1, 1), 5), (held(2), 5), (held(2, 1), 5)]
    figures = measure(run_of(tmp_path, changes=wrong))
    assert figures["max_error_lsb"] == 0 and figures["max_shift_lsb"] == 0


@pytest.mark.parametrize("where, figure", [(judged(1), "max_error_lsb"), (judged(2), "max_shift_lsb")])
def test_same_code_in_a_judged_conversion_counts(tmp_path, where, figure):
    assert measure(run_of(tmp_path, changes=[(where, 5)]))[figure] == 5


# SUPPLY NOISE
@pytest.mark.parametrize("second, third", [(2, 1), (1, 2)])
def test_worst_shift_in_both_orders(tmp_path, second, third):
    changes = [(judged(2, 4), second), (judged(3, 8), -third), (judged(3, 9), 1)]
    figures = measure(run_of(tmp_path, passes=3, changes=changes), passes=3)
    assert figures["max_shift_lsb"] == 2
    assert (figures["pass2_shift_lsb"], figures["pass3_shift_lsb"]) == (second, third)
    assert (figures["pass2_moves"], figures["pass3_moves"]) == (1, 2)


def test_quiet_pass_error_moves_every_pass(tmp_path):
    figures = measure(run_of(tmp_path, changes=[(judged(1, 5), 1)]))
    assert figures["max_error_lsb"] == 1 and figures["max_shift_lsb"] == 1


def test_shift_pairs_conversion_by_conversion():
    assert ramp.shift_figures([3, 4, 5], {2: [4, 5, 6]})["max_shift_lsb"] == 1
    assert ramp.shift_figures([3, 4, 5], {2: [5, 3, 4]})["max_shift_lsb"] == 2


# RATIOMETRIC LEVELS
DROPPED = {"vrefh": 0.922, "vrefl": 0.678}  # 2.4 % of the span inside the nominal ends


def test_levels_follow_the_pins(tmp_path):
    assert measure(run_of(tmp_path, 2, **DROPPED), segment=2)["max_error_lsb"] == 0
    assert measure(run_of(tmp_path, 1, **DROPPED), segment=1)["max_error_lsb"] == 0


def test_nominal_ends_would_misjudge_the_same_codes(tmp_path):
    record = load(run_of(tmp_path, 2, **DROPPED))
    result = Conversions(record)
    quiet = np.arange(LEVELS) + judged(1)
    pins = ideal_codes(result.level[quiet], result.lsb[quiet])
    nominal = ideal_codes(result.level[quiet], np.full(LEVELS, 0.25 / 32))
    assert ramp.static_figures(result.code[quiet], pins)["max_error_lsb"] == 0
    assert ramp.static_figures(result.code[quiet], nominal)["max_error_lsb"] == 1


def test_levels_off_the_pin_lsb_fail(tmp_path):
    codes = ramp_codes(2, 2, LEVELS, WARM, HOLD, **DROPPED)
    record = ramp_record(tmp_path / "r.txt", 2, 2, LEVELS, WARM, HOLD, codes, **DROPPED)
    columns = load(record)
    columns.data[:, columns.names.index("v(vrefh)")] = 0.925
    columns.data[:, columns.names.index("v(vrefl)")] = 0.675
    with pytest.raises(RecordError, match="pin LSB"):
        ramp.measure(columns, 2, 2, LEVELS, WARM, HOLD)


def test_shorted_reference_pins_fail(tmp_path):
    record = load(run_of(tmp_path))
    record.data[:, record.names.index("v(vrefl)")] = record.column("v(vrefh)")
    with pytest.raises(RecordError, match="vrefh"):
        ramp.measure(record, 1, 2, LEVELS, WARM, HOLD)


# ANALOG POWER
def noisy_pins(time):
    """Quiet-pass power of 6.0 - 0.25 + 0.2775 - 0.2025 + 0.01 = 5.835 mW, with a ripple
    at the clock period and more supply current once the quiet pass is over."""
    columns = pin_columns(time)
    ripple = 4e-3 * np.sin(2 * np.pi * (time - FIRST_FALL) / PERIOD + 0.4)
    later = np.where(time > FIRST_FALL + (judged(1, LEVELS) - 0.5) * PERIOD, 3e-3, 0.0)
    columns["i(vsense_dda)"] = 5e-3 + ripple + later
    columns["v(vssa)"] = np.full_like(time, 0.05)
    return columns


def test_power_of_the_quiet_pass(tmp_path):
    codes = ramp_codes(1, 2, LEVELS, WARM, HOLD)
    record = ramp_record(tmp_path / "r.txt", 1, 2, LEVELS, WARM, HOLD, codes, pins=noisy_pins)
    assert measure(record)["analog_mw"] == pytest.approx(5.835, abs=1e-3)


def test_power_window_is_whole_periods(tmp_path):
    record = load(run_of(tmp_path))
    record.data[:, record.names.index("i(vsense_dda)")] += 4e-3 * np.sin(2 * np.pi * (record.time - FIRST_FALL) / PERIOD)
    edges = Conversions(record).edges
    assert ramp.analog_power(record, edges[3], edges[10]) == pytest.approx(6.085, abs=1e-4)
    assert ramp.analog_power(record, edges[3], edges[10] - PERIOD / 4) != pytest.approx(6.085, abs=0.05)


def test_missing_pin_column(tmp_path):
    record = load(run_of(tmp_path))
    record.names[record.names.index("i(vsense_refl)")] = "i(vsense_other)"
    with pytest.raises(RecordError, match="no column i\\(vsense_refl\\)"):
        ramp.measure(record, 1, 2, LEVELS, WARM, HOLD)


# RECORDS THAT DO NOT MATCH
@pytest.mark.parametrize("made, told, message", [(2, 3, "2 passes"), (3, 2, "3 passes"), (4, 1, "4 passes")])
def test_passes_not_as_told(tmp_path, made, told, message):
    record = run_of(tmp_path, passes=made)
    with pytest.raises(RecordError, match=message):
        measure(record, passes=told)


def test_segment_not_as_told(tmp_path):
    with pytest.raises(RecordError, match="segment 2"):
        measure(run_of(tmp_path, 1), segment=2)


def test_truncated_run(tmp_path):
    record = load(run_of(tmp_path))
    record.data = record.data[: len(record.data) - 3 * int(PERIOD / 25e-12)]
    with pytest.raises(RecordError, match="truncated"):
        ramp.measure(record, 1, 2, LEVELS, WARM, HOLD)


@pytest.mark.parametrize("segment, passes", [(3, 2), (1, 0), (1, 5)])
def test_no_such_layout(ideal_run, segment, passes):
    with pytest.raises(RecordError, match="segment|passes"):
        measure(ideal_run, segment, passes)


# COMMAND LINE
def test_cli_prints_figures(ideal_run, run_cli):
    result = run_cli("ramp", ideal_run, "--segment", "1.0", "--passes", 3, "--levels", LEVELS, "--warm", WARM,
                     "--hold", HOLD)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["max_error_lsb", "missing_codes", "code_reversals", "max_shift_lsb", "pass2_shift_lsb",
                     "pass2_moves", "pass3_shift_lsb", "pass3_moves", "analog_mw"]


def test_cli_passes_not_as_told(ideal_run, run_cli):
    result = run_cli("ramp", ideal_run, "--segment", 1, "--passes", 2, "--levels", LEVELS, "--warm", WARM,
                     "--hold", HOLD)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "3 passes" in result.stderr


def test_whole_numbers():
    assert ramp.whole("2") == 2 and ramp.whole("2.0") == 2
    with pytest.raises(Exception):
        ramp.whole("2.5")
