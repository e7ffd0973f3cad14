import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "balance.py"
SCHEMATIC = CASES / "balance_schematic.spice"

spec = importlib.util.spec_from_file_location("balance", SCRIPT)
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)


def rows_of(name):
    top, capacitors = balance.read_extraction((CASES / name).read_text(), name)
    pairs = balance.latch_pairs([SCHEMATIC], top)
    return {row[1]: row for row in balance.balance(capacitors, pairs)}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_known_answer():
    rows = rows_of("balance_known.spice")
    latch, label, net, partner, first, second, tail_first, tail_second, mutual = rows["gp/gn"]
    assert (latch, net, partner) == ("xa", "xa_gp", "xa_gn")
    # the self capacitor C20 counts for nothing
    assert first == pytest.approx(3.25) and second == pytest.approx(1.90)
    assert (tail_first, tail_second, mutual) == pytest.approx((0.40, 0.05, 0.25))
    assert rows["out/outb"][2:6] == ("q", "qb", pytest.approx(1.0), pytest.approx(1.4))
    assert rows["inp/inn"][2:6] == ("p", "n", pytest.approx(8.1), pytest.approx(8.1))
    assert rows["fa/fb"][4:] == pytest.approx((3.0, 3.0, 0.0, 0.0, 0.0))


def test_unequal_values_in_both_orders():
    known, swapped = rows_of("balance_known.spice"), rows_of("balance_swapped.spice")
    assert known["gp/gn"][4] - known["gp/gn"][5] == pytest.approx(1.35)
    assert swapped["gp/gn"][4] - swapped["gp/gn"][5] == pytest.approx(-1.35)
    assert known["gp/gn"][6] - known["gp/gn"][7] == pytest.approx(0.35)
    assert swapped["gp/gn"][6] - swapped["gp/gn"][7] == pytest.approx(-0.35)
    for name in ("balance_known.spice", "balance_swapped.spice"):
        report = balance.report(list(rows_of(name).values()), 0.3).splitlines()
        marked = [line.split()[1] for line in report[1:-1] if line.endswith("over")]
        assert marked == ["gp/gn", "out/outb"]
        assert report[-1].startswith("4 of 6 pairs within 0.3 fF")


def test_command_line_prints_every_pair():
    result = run(CASES / "balance_known.spice", "--schematic", SCHEMATIC)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 8
    assert lines[2].split()[:7] == ["xa", "gp/gn", "xa_gp", "3.25", "xa_gn", "1.90", "+1.35"]


@pytest.mark.parametrize("name, message", [
    ("balance_missing.spice", "No such file"),
    ("balance_empty.spice", "is empty"),
    ("balance_garbled.spice", "not a number"),
    ("balance_truncated.spice", "truncated"),
])
def test_bad_netlists_fail(name, message):
    result = run(CASES / name, "--schematic", SCHEMATIC)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_a_pair_net_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    text = (CASES / "balance_known.spice").read_text()
    netlist.write_text("\n".join(line for line in text.splitlines() if "xa_qy" not in line) + "\n")
    result = run(netlist, "--schematic", SCHEMATIC)
    assert result.returncode == 1
    assert "xa_qy" in result.stderr
