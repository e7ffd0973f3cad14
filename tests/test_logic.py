import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from lahflash6.logic import RUNS, LogicError, failure_lines, parse

CASES = ROOT / "tests" / "cases"
CHECK = RUNS["encoder_check"]
RESET = RUNS["encoder_reset"]


def case(name):
    return (CASES / name).read_text()


# PARSING
def test_check_output_known_answer():
    assert parse(case("logic_check_top_dropped.log"), "encoder_check", CHECK) == {"checks": 131194, "failures": 6922}


def test_reset_output_known_answer():
    found = parse(case("logic_reset_code_not_reset.log"), "encoder_reset", RESET)
    assert found == {"samples": 17, "reset_unknowns": 66}


def test_figures_in_either_order():
    text = "failures = 7\nchecks = 12\nencoder_check finished\n"
    assert parse(text, "encoder_check", CHECK) == {"checks": 12, "failures": 7}


def test_cut_output_fails():
    lines = case("logic_check_top_dropped.log").splitlines()
    cut = "\n".join(line for line in lines if not line.startswith("failures"))
    with pytest.raises(LogicError, match="no figure failures"):
        parse(cut, "encoder_check", CHECK)

    early = "\n".join(lines[:10])
    with pytest.raises(LogicError, match="cut short"):
        parse(early, "encoder_check", CHECK)


def test_garbled_count_fails():
    text = case("logic_reset_code_not_reset.log").replace("reset_unknowns = 66", "reset_unknowns = 6x6")
    with pytest.raises(LogicError, match="not a count"):
        parse(text, "encoder_reset", RESET)


def test_repeated_figure_fails():
    text = "checks = 3\nfailures = 0\nfailures = 2\nencoder_check finished\n"
    with pytest.raises(LogicError, match="twice"):
        parse(text, "encoder_check", CHECK)


def test_failure_lines_known_answer():
    lines = failure_lines(case("logic_check_top_dropped.log"))
    assert len(lines) == 20
    assert lines[0].startswith("FAIL at 685.0 ns: code 111110, model 63, therm 1111")
    assert failure_lines(case("logic_reset_code_not_reset.log"))[-1].endswith("after release at 56.0 ns")


def test_other_bench_output_fails():
    with pytest.raises(LogicError):
        parse(case("logic_reset_code_not_reset.log"), "encoder_check", CHECK)


# SIMULATION
def project_copy(folder, patch=None):
    for part in ("rtl", "tb/logic", "lahflash6"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder


def run_bench(folder, work, *options):
    return subprocess.run([sys.executable, "-m", "lahflash6.logic", "--work", str(work), *options], cwd=folder,
                          capture_output=True, text=True, timeout=600)


def bench(folder, work, *options):
    result = run_bench(folder, work, *options)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return result, figures


def test_encoder_passes(tmp_path):
    result, figures = bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "FAIL" not in result.stderr
    assert figures["failures"] == 0 and figures["reset_unknowns"] == 0
    assert figures["checks"] > 130000 and figures["reset_samples"] > 10


@pytest.fixture(scope="module")
def dropped_top(tmp_path_factory):
    """One bench run on a copy with the planted encoder fault, shared by the tests that read it."""
    folder = tmp_path_factory.mktemp("dropped_top")
    copy = project_copy(folder / "copy", ROOT / "tests" / "faults" / "encoder_count_skips_top.patch")
    result, figures = bench(copy, folder / "work")
    return result, figures, folder / "work"


def test_dropped_top_point_is_caught(dropped_top):
    result, figures, _ = dropped_top
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert figures["reset_unknowns"] == 0
    assert "encoder_check: FAIL at 685.0 ns: code 111110, model 63" in result.stderr
    assert "15 more failure lines" in result.stderr


def test_failure_lines_name_the_word_behind_the_code(dropped_top):
    _, _, work = dropped_top
    lines = failure_lines((work / "encoder_check.log").read_text())
    assert len(lines) == 20
    for line in lines:
        model = int(line.split("model ")[1].split(",")[0])
        word = line.split("from therm ")[1]
        assert len(word) == 63 and set(word) <= {"0", "1"}, line
        assert word.count("1") == model, line


def test_unreset_code_register_is_caught(tmp_path):
    # The reset test alone: the check bench takes about 40 s and bears on nothing here.
    folder = project_copy(tmp_path / "copy", CASES / "encoder_code_not_reset.patch")
    result, figures = bench(folder, tmp_path / "work", "--bench", "encoder_reset")
    assert result.returncode == 0, result.stderr
    assert figures["reset_unknowns"] > 0
    assert set(figures) == {"reset_samples", "reset_unknowns"}


def test_one_bench_alone_on_the_clean_logic(tmp_path):
    result, figures = bench(ROOT, tmp_path, "--bench", "encoder_reset")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"reset_samples", "reset_unknowns"}
    assert figures["reset_unknowns"] == 0 and figures["reset_samples"] > 10


def test_unknown_bench_name_fails(tmp_path):
    result = run_bench(ROOT, tmp_path, "--bench", "encoder_nothing")
    assert result.returncode != 0 and result.stdout == ""


def test_broken_bench_fails(tmp_path):
    folder = project_copy(tmp_path / "copy")
    source = folder / "tb" / "logic" / "encoder_check.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_bench(folder, tmp_path / "work")
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr and result.stdout == ""


def test_unfinished_bench_fails(tmp_path):
    folder = project_copy(tmp_path / "copy")
    source = folder / "tb" / "logic" / "encoder_check.sv"
    text = source.read_text()
    assert "\n        // Every thermometer code, rising and falling" in text
    source.write_text(text.replace("\n        // Every thermometer code, rising and falling", "\n        $finish;", 1))
    result = run_bench(folder, tmp_path / "work")
    assert result.returncode != 0
    assert "cut short" in result.stderr and result.stdout == ""

