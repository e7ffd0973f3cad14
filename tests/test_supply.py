import numpy as np
import pytest

from lahflash6 import supply
from lahflash6.record import RecordError, load
from synthetic import ideal_reference

LEVELS = np.linspace(-0.2, 0.2, 20) + 0.001


def record_of(tmp_path, shifts, groups=3, gap=0):
    from synthetic import converter_record

    quiet = [ideal_reference(level) for level in LEVELS]
    levels, codes = [], []
    for group in range(groups):
        group_codes = list(quiet)
        for (where, index), shift in shifts.items():
            if where == group:
                group_codes[index] += shift
        levels += list(LEVELS) + [0.0] * gap
        codes += group_codes + [32] * gap
    return load(converter_record(tmp_path / "supply.txt", levels[: len(levels) - gap], codes[: len(codes) - gap]))


def test_quiet_equals_noisy(tmp_path):
    figures = supply.measure(record_of(tmp_path, {}), len(LEVELS), groups=3)
    assert figures["max_shift_lsb"] == 0


@pytest.mark.parametrize(
    "shifts, worst",
    [
        ({(1, 5): 2, (2, 12): -3}, (3, 2, 12)),
        ({(1, 12): -3, (2, 5): 2}, (3, 1, 12)),
        ({(1, 3): 1, (1, 15): -2}, (2, 1, 15)),
        ({(1, 3): -2, (1, 15): 1}, (2, 1, 3)),
    ],
)
def test_worst_in_both_orders(tmp_path, shifts, worst):
    figures = supply.measure(record_of(tmp_path, shifts), len(LEVELS), groups=3)
    assert (figures["max_shift_lsb"], figures["worst_group"], figures["worst_conversion"]) == worst


def test_quiet_group_shift_counts(tmp_path):
    figures = supply.measure(record_of(tmp_path, {(0, 7): 1}), len(LEVELS), groups=3)
    assert figures["max_shift_lsb"] == 1 and figures["worst_conversion"] == 7


def test_gap_between_groups(tmp_path):
    record = record_of(tmp_path, {(1, 9): 2}, groups=2, gap=3)
    assert supply.measure(record, len(LEVELS), groups=2, gap=3)["max_shift_lsb"] == 2
    assert supply.measure(record, len(LEVELS), groups=2, gap=0)["max_shift_lsb"] > 2


def test_truncated(tmp_path):
    with pytest.raises(RecordError, match="truncated"):
        supply.measure(record_of(tmp_path, {}, groups=2), len(LEVELS), groups=3)


def test_cli(tmp_path, run_cli):
    record_of(tmp_path, {(1, 4): -1})
    result = run_cli("supply", tmp_path / "supply.txt", "--conversions", len(LEVELS), "--groups", 3)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["max_shift_lsb = 1", "worst_group = 1", "worst_conversion = 4"]
