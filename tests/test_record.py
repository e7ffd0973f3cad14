from pathlib import Path

import numpy as np
import pytest

from lahflash6.record import RecordError, load

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_wrdata():
    record = load(CASES / "ngspice_wrdata.txt")
    assert record.names == ["time", "v(a)", "v(b)", "i(v1)"]
    assert record.data.shape == (114, 4)
    assert np.array_equal(record.column("a"), record.column("v(a)"))
    assert record.column("V(A)").max() == pytest.approx(1.2)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        load(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(RecordError, match="no column v\\(clk\\)"):
        load(CASES / "ngspice_wrdata.txt").column("v(clk)")


def test_current_is_not_taken_for_a_node():
    with pytest.raises(RecordError):
        load(CASES / "ngspice_wrdata.txt").column("i(a)")


@pytest.mark.parametrize(
    "line, message",
    [
        (" 1.0e-9  0.5  0.4\n", "has 3 fields"),
        (" 1.0e-9  0.5  0.4  1.0  7\n", "has 5 fields"),
        (" 1.0e-9  0.5  garbage  1.0\n", "not numeric"),
        (" 1.0e-9  0.5  nan  1.0\n", "non-finite"),
    ],
)
def test_garbled_line(tmp_path, line, message):
    text = (CASES / "ngspice_wrdata.txt").read_text().splitlines(keepends=True)
    text.insert(20, line)
    path = tmp_path / "garbled.txt"
    path.write_text("".join(text))
    with pytest.raises(RecordError, match=message):
        load(path)


def test_header_only(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time  v(clk)\n")
    with pytest.raises(RecordError, match="fewer than two"):
        load(path)


def test_header_without_time(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(RecordError, match="header"):
        load(path)
