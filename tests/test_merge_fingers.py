"""Tests of layout/merge_fingers.py on a made-up extraction with a known answer."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            found[fields[0]] = (fields[1:6], {k: merge_fingers.value(v) for k, v in params.items()
                                              if k != "pre_layout"} | {"pre_layout": params["pre_layout"]})
    return found


def test_parallel_fingers_in_either_order_become_one_device():
    text, before, after = merge_fingers.rewrite(CASE.read_text())
    found = devices(text)
    assert (before, after) == (7, 4)
    nets, p = found["X0"]
    assert nets == ["a", "g", "t", "vss", "sg13_lv_nmos"]
    assert p["w"] == pytest.approx(15e-6) and p["ng"] == 3 and p["l"] == pytest.approx(2e-6)
    # X1 has its drain on t: its as and ps go to the merged drain side a
    assert p["ad"] == pytest.approx(0.1e-12 + 0.2e-12 + 0.1e-12)
    assert p["as"] == pytest.approx(0.3e-12 + 0.5e-12 + 0.3e-12)
    assert p["pd"] == pytest.approx(1e-6 + 2e-6 + 1e-6)
    assert p["ps"] == pytest.approx(3e-6 + 5e-6 + 3e-6)
    assert p["pre_layout"] == "0"


def test_other_lengths_stay_apart_and_capacitor_like_devices_stay():
    text, _, _ = merge_fingers.rewrite(CASE.read_text())
    found = devices(text)
    assert found["X3"][1]["l"] == pytest.approx(1e-6) and found["X3"][1]["ng"] == 1
    assert found["X6"][0][:4] == ["vdd", "b", "vdd", "vdd"]
    assert "X5" in found  # bulk on vss: a junction on t, kept


def test_a_device_on_one_net_is_dropped_and_every_capacitor_kept():
    text, _, _ = merge_fingers.rewrite(CASE.read_text())
    assert "X4" not in devices(text)
    assert "Cw0 a b 1.5e-15" in text and "Cw1 a vss 2.25e-15" in text
    assert text.splitlines()[-1] == ".ends pair"


@pytest.mark.parametrize("change", [
    lambda t: t.replace(".ends pair\n", ""),
    lambda t: t.replace("w=5u l=2u pre_layout=0\nX1", "w=5u l=2u pre_layout=0\n+ m=2\nX1"),
    lambda t: t.replace("ad=0.1p pd=1u as=0.3p ps=3u w=5u l=1u", "ad=0.1p pd=1u ps=3u w=5u l=1u"),
    lambda t: t.replace("w=5u l=1u", "w=5x l=1u"),
    lambda t: t.replace("Cw1 a vss 2.25e-15", "Cw1 a vss"),
    lambda t: t.replace("Cw1 a vss 2.25e-15", "R1 a vss 100"),
    lambda t: t.replace("X6 vdd b vdd vdd sg13_lv_pmos", "X6 vdd b vdd"),
])
def test_garbled_or_truncated_netlists_fail(change):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.rewrite(change(CASE.read_text()))


def test_the_command_fails_on_a_missing_file_and_writes_a_good_one(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out")],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and not (tmp_path / "out").exists()
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "7 fingers as 4 devices" in good.stdout
