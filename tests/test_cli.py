import pytest

from lahflash6.record import load
from synthetic import ramp_record, write

COMMANDS = {
    "ramp": ["--segment", 1, "--passes", 2, "--levels", 10, "--warm", 2, "--hold", 2],
    "step": ["--steps", "100n"],
}


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return ramp_record(tmp_path_factory.mktemp("cli") / "good.txt", 1, 2, levels=10, warm=2, hold=2)


def expect_failure(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("module", COMMANDS)
def test_good_record_passes(module, good, run_cli):
    result = run_cli(module, good, *COMMANDS[module])
    assert result.returncode == 0, result.stderr
    assert " = " in result.stdout


@pytest.mark.parametrize("module", COMMANDS)
def test_missing_record(module, tmp_path, run_cli):
    expect_failure(run_cli(module, tmp_path / "absent.txt", *COMMANDS[module]), "no such record")


@pytest.mark.parametrize("module", COMMANDS)
def test_garbled_record(module, good, tmp_path, run_cli):
    lines = good.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e-", "x-", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("".join(lines))
    expect_failure(run_cli(module, path, *COMMANDS[module]), "not numeric")


@pytest.mark.parametrize("module", COMMANDS)
def test_cut_record(module, good, tmp_path, run_cli):
    lines = good.read_text().splitlines(keepends=True)
    path = tmp_path / "cut.txt"
    path.write_text("".join(lines[:1500]) + lines[1500][:40] + "\n")
    expect_failure(run_cli(module, path, *COMMANDS[module]), "fields")


@pytest.mark.parametrize("module", COMMANDS)
def test_truncated_record(module, good, tmp_path, run_cli):
    lines = good.read_text().splitlines(keepends=True)
    path = tmp_path / "short.txt"
    path.write_text("".join(lines[:4000]))
    expect_failure(run_cli(module, path, *COMMANDS[module]), "truncated")


@pytest.mark.parametrize("module, column", [("ramp", "v(code3)"), ("ramp", "v(srcn)"), ("ramp", "i(vsense_dda)"),
                                            ("step", "v(clk)")])
def test_missing_column(module, column, good, tmp_path, run_cli):
    record = load(good)
    columns = {name: record.data[:, index] for index, name in enumerate(record.names) if name != column}
    path = write(tmp_path / "lacking.txt", columns)
    expect_failure(run_cli(module, path, *COMMANDS[module]), f"no column {column}")
