import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from lahflash6.conversion import falling_edges, read_codes
from lahflash6.record import load

RTL = [ROOT / "rtl" / "encoder.sv", ROOT / "rtl" / "encoder_cosim.sv"]
PERIOD = 12.5e-9
FIRST_FALL = 5e-9


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_rtl_bench(tmp_path):
    image = tmp_path / "encoder_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "encoder_tb", "-o", image,
                    RTL[0], ROOT / "tests" / "encoder_tb.sv"], check=True)
    output = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True, timeout=60).stdout
    assert "FAIL" not in output and "PASS" in output, output


def words():
    """Thermometer words with a bubble at conversions 3 and 10."""
    counts = [0, 5, 63, 4, 32, 1, 62, 17, 0, 63, 40, 4]
    result = [[1 if k < count else 0 for k in range(63)] for count in counts]
    result[3] = [1, 1, 1, 0, 1, 0, 0] + [0] * 56
    result[10] = [1 if k < 41 else 0 for k in range(63)]
    result[10][38] = 0
    return result


def deck(folder):
    lines = [
        "* encoder cosimulation check",
        ".param vdd=1.2 vddd=1.2",
        f"vclk clk_source 0 pulse({{vdd}} 0 {FIRST_FALL - 50e-12:g} 100p 100p 6.15n {PERIOD:g})",
        "rclk clk_source clk 50",
        "vreset rstn 0 pwl(0 0 20n 0 20.1n {vddd})",
    ]
    sequence = words()
    for k in range(63):
        points = ["0 0"]
        for n, word in enumerate(sequence):
            change = FIRST_FALL + n * PERIOD + 0.5e-9
            before = sequence[n - 1][k] if n else 0
            points += [f"{change:g} {1.2 * before:g}", f"{change + 100e-12:g} {1.2 * word[k]:g}"]
        lines.append(f"vtherm{k} therm{k} 0 pwl({' '.join(points)})")

    fragment = (ROOT / "tb" / "encoder_cosim.inc").read_text()
    assert '"$ROOT/build/encoder.vvp"' in fragment
    (folder / "encoder_cosim.inc").write_text(fragment.replace("$ROOT/build/encoder.vvp", "encoder.vvp"))
    lines += [
        ".include encoder_cosim.inc",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {FIRST_FALL + (len(sequence) + 2) * PERIOD:g}",
        "wrdata cosim.txt v(clk) " + " ".join(f"v(code{bit})" for bit in range(6)),
        ".endc",
        ".end",
    ]
    (folder / "cosim.sp").write_text("\n".join(lines) + "\n")


def test_cosimulation(tmp_path):
    subprocess.run([tool("iverilog"), "-g2012", "-s", "encoder_cosim", "-o", tmp_path / "encoder.vvp", *RTL],
                   check=True)
    deck(tmp_path)
    run = subprocess.run([tool("ngspice"), "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "Unable to open" not in log and "mismatched" not in log, log[-2000:]

    record = load(tmp_path / "cosim.txt")
    edges = falling_edges(record.time, record.column("v(clk)"))
    codes = read_codes(record, edges)
    expected = [sum(word) for word in words()]

    # Reset releases at 20 ns and its synchroniser takes two edges, so the first three words are lost
    assert len(edges) == len(expected) + 2
    assert list(codes[:5]) == [0] * 5
    assert list(codes[5:]) == expected[3:]
    assert 63 in codes[5:] and 4 in codes[5:]
