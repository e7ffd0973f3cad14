from pathlib import Path

import numpy as np
import pytest

from lahflash6 import blocks, model
from lahflash6.record import RecordError

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.25 / 32
TEXTBOOK_DB = 6.02 * model.BITS + 1.76 + model.LEVEL_DBFS


def ideal_record(amplitude_dbfs=model.LEVEL_DBFS, samples=model.SAMPLES, cycles=model.CYCLES, thresholds=None):
    """Codes of a coherent sine through a quantiser with the given thresholds, ideal by default."""
    if thresholds is None:
        thresholds = model.ideal_thresholds(LSB)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    level = model.MIDDLE * LSB * 10 ** (amplitude_dbfs / 20) * np.sin(phase + 0.1)
    return np.searchsorted(thresholds, level, side="left")


def dc(level):
    return lambda time: np.full_like(time, level)


# IDEAL QUANTISER
def test_textbook_sndr_of_ideal_quantiser():
    figures = model.spectrum_figures(ideal_record())
    assert figures["sndr_db"] == pytest.approx(TEXTBOOK_DB, abs=0.5)
    assert figures["enob"] == pytest.approx(model.BITS - 1 / 6.02, abs=0.1)


def test_textbook_sndr_through_the_model():
    parameters = model.Parameters.ideal(LSB)
    source, frequency = model.coherent_sine(LSB)
    codes = model.convert(parameters, source, model.SAMPLES, noise=False)
    assert frequency == pytest.approx(9.956e6, rel=1e-3)
    assert model.spectrum_figures(codes)["sndr_db"] == pytest.approx(TEXTBOOK_DB, abs=0.5)


def test_sndr_follows_the_level():
    # Six dB less signal over the same quantisation noise
    assert model.spectrum_figures(ideal_record(-7.0))["sndr_db"] == pytest.approx(TEXTBOOK_DB - 6, abs=0.5)


def test_five_bit_steps_lose_six_db():
    thresholds = np.repeat(model.ideal_thresholds(LSB)[1::2], 2)[:model.POINTS]
    figures = model.spectrum_figures(ideal_record(thresholds=thresholds))
    assert figures["sndr_db"] == pytest.approx(TEXTBOOK_DB - 6.02, abs=0.6)


def test_harmonics_stay_away_from_the_tone():
    bins = model.harmonic_bins(model.CYCLES, model.SAMPLES)
    assert np.all(np.abs(bins - model.CYCLES) > 2)


# RECORD CHECKS
def test_truncated_record_fails():
    with pytest.raises(RecordError, match="holds 16000 codes, expected 16384"):
        model.spectrum_figures(ideal_record()[:16000])


def test_record_of_another_length_fails():
    with pytest.raises(RecordError, match="expected 16384"):
        model.spectrum_figures(ideal_record(samples=8192, cycles=1019))


def test_non_coherent_record_fails():
    phase = 2 * np.pi * (model.CYCLES + 0.05) * np.arange(model.SAMPLES) / model.SAMPLES
    codes = np.searchsorted(model.ideal_thresholds(LSB), 0.22 * np.sin(phase))
    with pytest.raises(RecordError, match="not coherent"):
        model.spectrum_figures(codes)


def test_tone_off_its_bin_fails():
    codes = ideal_record(cycles=2041)
    with pytest.raises(RecordError, match="largest bin is 2041"):
        model.spectrum_figures(codes)


def test_even_cycle_count_fails():
    with pytest.raises(RecordError, match="no coherent record"):
        model.spectrum_figures(ideal_record(cycles=2040), cycles=2040)


@pytest.mark.parametrize("bad", [64, -1])
def test_garbled_codes_fail(bad):
    codes = ideal_record()
    codes[100] = bad
    with pytest.raises(RecordError, match="no codes"):
        model.spectrum_figures(codes)


def test_fractional_codes_fail():
    with pytest.raises(RecordError, match="no codes"):
        model.spectrum_figures(ideal_record() + 0.5)


# HISTOGRAM
def known_dnl(seed=3):
    """DNL of codes 1..62 with both signs, a missing code and a double-width code, mean zero."""
    rng = np.random.default_rng(seed)
    dnl = rng.uniform(-0.45, 0.45, model.POINTS - 1)
    dnl[9], dnl[40] = -1.0, 1.0
    dnl[20], dnl[21] = 0.3, -0.3
    free = np.ones(dnl.size, dtype=bool)
    free[[9, 40, 20, 21]] = False
    dnl[free] -= dnl.sum() / np.count_nonzero(free)
    return dnl


def thresholds_of(dnl):
    return (-31 + np.concatenate([[0], np.cumsum(1 + dnl)])) * LSB


def test_histogram_gives_known_dnl_of_every_code():
    dnl = known_dnl()
    codes = ideal_record(amplitude_dbfs=20 * np.log10(31.6 / 32), thresholds=thresholds_of(dnl))
    measured, inl = model.sine_histogram(codes)
    assert np.isnan(measured[0]) and np.isnan(measured[63])
    np.testing.assert_allclose(measured[1:63], dnl, atol=0.02)
    np.testing.assert_allclose(inl, np.concatenate([[0], np.cumsum(dnl)]), atol=0.03)


def test_histogram_sign_follows_the_dnl():
    dnl = -known_dnl()
    codes = ideal_record(amplitude_dbfs=20 * np.log10(31.6 / 32), thresholds=thresholds_of(dnl))
    measured, _ = model.sine_histogram(codes)
    np.testing.assert_allclose(measured[1:63], dnl, atol=0.02)
    assert measured[10] == pytest.approx(1.0, abs=0.02) and measured[41] == pytest.approx(-1.0, abs=0.02)


def test_histogram_of_ideal_quantiser_is_flat():
    dnl, inl = model.sine_histogram(ideal_record())
    assert np.nanmax(np.abs(dnl)) < 0.02 and np.nanmax(np.abs(inl)) < 0.02
    assert np.isnan(dnl[3]) and not np.isnan(dnl[5])


def test_histogram_of_truncated_record_fails():
    with pytest.raises(RecordError, match="expected 16384"):
        model.sine_histogram(ideal_record()[:-1])


@pytest.mark.parametrize("values, expected", [([0.2, -0.5, np.nan], 0.5), ([-0.5, 0.2], 0.5),
                                              ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_worst_takes_the_largest_magnitude(values, expected):
    assert model.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        model.worst([np.nan, np.nan])


# MODEL EQUATIONS
def test_latch_inputs_follow_the_top():
    assert model.latch_inputs(0) == (("p", 0), ("n", 0))
    assert model.latch_inputs(1) == (("p", 0), ("n", 1))
    assert model.latch_inputs(2) == (("p", 1), ("n", 1))
    assert model.latch_inputs(61) == (("p", 30), ("n", 31))
    assert model.latch_inputs(62) == (("p", 31), ("n", 31))


def test_pole_delays_a_ramp_by_its_time_constant():
    parameters = model.Parameters.ideal(LSB, clamp=10.0, time_constant=2e-9)
    slope = 0.3 * LSB / 1e-9
    ramp = lambda time: -30 * LSB + slope * time
    codes = model.convert(parameters, ramp, 16, noise=False)
    instants = np.arange(16) / model.CLOCK

    def expected(delay):
        return model.ideal_thresholds(LSB).searchsorted(ramp(instants - delay))

    assert list(codes) == list(expected(2e-9))
    assert list(codes) != list(expected(4e-9)) and list(codes) != list(expected(0))


def test_clamp_shortens_recovery():
    # 6.25 ns after a step from -0.2 V to 0.1 V, an unclamped point 9 LSB below
    # the new level still reads low, while a clamp at 50 mV has let every point recover.
    free = model.Parameters.ideal(LSB, clamp=10.0, time_constant=2.5e-9)
    clamped = model.Parameters.ideal(LSB, clamp=0.05, time_constant=2.5e-9)
    step = lambda time: np.where(time < 0.5 / model.CLOCK, -0.2, 0.1)
    slow = model.convert(free, step, 3, noise=False)
    fast = model.convert(clamped, step, 3, noise=False)
    assert slow[0] == fast[0] == 6
    assert 38 <= slow[1] <= 42 and fast[1] == 44
    assert slow[2] == fast[2] == 44


def test_latch_offset_moves_the_trip_point_up():
    parameters = model.Parameters.ideal(LSB)
    parameters.latch_offsets[31] = 0.5 * LSB * parameters.gains[31]
    assert parameters.trip_points()[31] == pytest.approx(0.5 * LSB)
    assert model.convert(parameters, dc(0.3 * LSB), 4, noise=False)[-1] == 31
    assert model.convert(parameters, dc(0.7 * LSB), 4, noise=False)[-1] == 32


def test_supply_sensitivity_moves_the_threshold_up_on_vdda():
    parameters = model.Parameters.ideal(LSB)
    parameters.supply_vdda[31] = 0.4 * LSB / 10e-3
    parameters.supply_vssa[31] = -3 * LSB / 10e-3
    supply = lambda time: (np.full_like(time, 10e-3), np.zeros_like(time))
    assert model.convert(parameters, dc(0.3 * LSB), 4, supply=supply, noise=False)[-1] == 31
    assert model.convert(parameters, dc(0.6 * LSB), 4, supply=supply, noise=False)[-1] == 32


def test_noise_is_referred_to_the_input():
    parameters = model.Parameters.ideal(LSB)
    parameters.noise_rms = 1e-3
    codes = model.convert(parameters, dc(1e-3), model.SAMPLES, seed=5)
    ones = np.mean(codes == 32)
    assert ones == pytest.approx(0.8413, abs=0.015)
    assert np.all((codes == 31) | (codes == 32))


def test_noise_off_is_silent():
    parameters = model.Parameters.ideal(LSB)
    parameters.noise_rms = 1e-3
    assert np.all(model.convert(parameters, dc(1e-3), 64, noise=False) == 32)


def test_square_supply_levels():
    wave = model.square_supply(np.array([0.2, 10, 24.0, 26, 49.0]) * 1e-9)
    np.testing.assert_allclose(wave, [-0.009, 0.015, 0.015, -0.015, -0.015], atol=1e-3)


@pytest.mark.parametrize("name, value, message", [
    ("gains", -8.0, "crossed"), ("clamp_low", 0.1, "clamp"), ("thresholds", np.nan, "non-finite")])
def test_unsound_parameters_fail(name, value, message):
    parameters = model.Parameters.ideal(LSB)
    values = getattr(parameters, name).copy()
    values[5] = value
    arguments = {key: getattr(parameters, key) for key in (
        "lsb", "thresholds", "gains", "clamp_low", "clamp_high", "latch_offsets", "time_constant",
        "noise_rms", "supply_vdda", "supply_vssa")}
    arguments[name] = values
    with pytest.raises(RecordError, match=message):
        model.Parameters(**arguments)


def test_parameter_figures():
    parameters = model.Parameters.ideal(LSB)
    parameters.thresholds[10] += 2e-3
    parameters.latch_offsets[20] = -8 * 3e-3
    parameters.gains[7] = 11.0
    parameters.gains[8] = 6.5
    parameters.supply_vdda[:2] = [-4e-3, 3e-3]
    parameters.supply_vssa[:2] = [3e-3, -4e-3]
    figures = model.parameter_figures(parameters)
    assert figures["trip_offset_max_mv"] == pytest.approx(3.0)
    assert figures["gain_direct_min"] == 6.5 and figures["gain_interpolated_min"] == 8.0
    assert figures["supply_vdda_max_mv_per_v"] == pytest.approx(4.0)
    assert figures["supply_vssa_max_mv_per_v"] == pytest.approx(4.0)
    assert figures["clamp_min_mv"] == pytest.approx(600)


# ARRAY SWEEP
def write_sweep(path, references, gain=8.0, clamp=0.6, lsb=LSB, vdda=1.2, vssa=0.0, swap=False):
    """wrdata file of a preamp array with tanh outputs balanced at the given references."""
    level = np.linspace(-blocks.SWEEP_SPAN, blocks.SWEEP_SPAN, blocks.sweep_points())
    columns = {"v-sweep": level}
    output = clamp * np.tanh(gain * (level[:, None] - references[None, :]) / clamp)
    p, n = 0.8 + output / 2, 0.8 - output / 2
    if swap:
        p, n = n, p
    for j in range(model.PREAMPS):
        columns[f"v(p{j})"] = p[:, j]
    for j in range(model.PREAMPS):
        columns[f"v(n{j})"] = n[:, j]
    flat = np.ones_like(level)
    columns.update({"v(vrefh)": 0.8 + 16 * lsb * flat, "v(vrefl)": 0.8 - 16 * lsb * flat, "v(vbn)": 0.4 * flat,
                    "v(vbp)": 0.5 * flat, "v(vdda)": vdda * flat, "v(vssa)": vssa * flat})
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.10e", header=" ".join(columns), comments="")
    return path


def references(shift=None):
    values = (2 * np.arange(model.PREAMPS) - 31) * LSB
    return values if shift is None else values + shift


def sweeps_of(tmp_path, nominal, vdda, vssa, **options):
    return {
        "nominal": blocks.read_sweep(write_sweep(tmp_path / "nominal.txt", nominal, **options)),
        "vdda": blocks.read_sweep(write_sweep(tmp_path / "vdda.txt", vdda, vdda=1.21, **options)),
        "vssa": blocks.read_sweep(write_sweep(tmp_path / "vssa.txt", vssa, vssa=0.01, **options)),
    }


def test_sweep_gives_thresholds_gains_and_sensitivities(tmp_path):
    offsets = np.zeros(model.PREAMPS)
    offsets[4], offsets[20] = 2e-3, -3e-3
    nominal = references(offsets)
    points = blocks.preamp_points(sweeps_of(tmp_path, nominal, nominal + 0.5e-3, nominal - 0.2e-3))

    expected = np.empty(model.POINTS)
    expected[0::2] = nominal
    expected[1::2] = (nominal[:-1] + nominal[1:]) / 2
    np.testing.assert_allclose(points["thresholds"], expected, atol=2e-6)
    assert points["lsb"] == pytest.approx(LSB)
    np.testing.assert_allclose(points["gains"][0::2], 8.0, rtol=0.01)
    assert np.all(points["gains"][1::2] < 8.0) and np.all(points["gains"][1::2] > 4.0)
    np.testing.assert_allclose(points["supply_vdda"], 0.05, atol=1e-3)
    np.testing.assert_allclose(points["supply_vssa"], -0.02, atol=1e-3)
    # Interpolated latches sit above the direct ones, by half of one preamp's output a LSB away
    np.testing.assert_allclose(points["common_modes"][0::2], 0.8, atol=1e-6)
    assert points["common_modes"][1] == pytest.approx(0.8 + 0.3 * np.tanh(8 * LSB / 0.6), abs=1e-5)
    top = 0.6 * np.tanh(8 * (blocks.SWEEP_SPAN - 31 * LSB) / 0.6)
    assert points["clamp_high"][62] == pytest.approx(top, rel=1e-6)
    assert points["clamp_low"][62] == pytest.approx(-0.6, abs=1e-3)


def test_swapped_outputs_fail(tmp_path):
    sweeps = sweeps_of(tmp_path, references(), references(), references(), swap=True)
    with pytest.raises(RecordError, match="crosses zero 0 times upwards"):
        blocks.preamp_points(sweeps)


def test_sweep_with_bias_off_the_rails_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", references())
    text = path.read_text().splitlines()
    fields = text[5].split()
    fields[-3] = "2.0"
    text[5] = " ".join(fields)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(RecordError, match="v\\(vbp\\) leaves the rails"):
        blocks.read_sweep(path)


def test_truncated_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", references())
    path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")
    with pytest.raises(RecordError, match="499 rows, expected 541"):
        blocks.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(RecordError, match="no such table"):
        blocks.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("case, message", [
    ("model_table_short_line.txt", "line 4 has 2 fields"),
    ("model_table_garbled.txt", "line 3 is not numeric"),
    ("model_table_empty.txt", "empty table"),
])
def test_garbled_tables_fail(case, message):
    with pytest.raises(RecordError, match=message):
        blocks.read_table(CASES / case, ["v-sweep", "v(p0)"])


# LATCH AND NOISE LOGS
def log_lines(case):
    return (CASES / case).read_text().splitlines()


def test_latch_log():
    offsets, delay, undecided = blocks.read_latch_log(log_lines("model_latches.log"))
    assert offsets[0] == pytest.approx(-1.5e-3) and offsets[62] == pytest.approx(2.25e-3)
    assert delay == pytest.approx(358.5e-12) and undecided == 2


def test_truncated_latch_log_fails():
    lines = log_lines("model_latches.log")
    with pytest.raises(RecordError, match="latch_trip: 62 lines of 63"):
        blocks.read_latch_log([line for line in lines if not line.startswith("latch_trip 40 ")])


def test_latch_outside_bracket_fails():
    lines = [line.replace("latch_trip 62 2000 2500", "latch_trip 62 23800 24000") for line in log_lines("model_latches.log")]
    with pytest.raises(RecordError, match="points 63 have latch trip points outside"):
        blocks.read_latch_log(lines)


def test_noise_log():
    preamp = blocks.read_noise_log(log_lines("model_noise.log"))
    assert preamp["time_constant"] == pytest.approx(2.114e-9)
    assert preamp["noise_rms"] == pytest.approx(1394.2e-6 / 8.74, rel=1e-3)


def test_silent_poly_resistor_fails():
    lines = [line.replace("rppd_noise 0 1.00245", "rppd_noise 0 0") for line in log_lines("model_noise.log")]
    with pytest.raises(RecordError, match="rppd resistor gives 0 of its thermal noise"):
        blocks.read_noise_log(lines)


def test_garbled_noise_log_fails():
    lines = [line.replace("held_noise 0 1394.2", "held_noise 0 nan%") for line in log_lines("model_noise.log")]
    with pytest.raises(RecordError, match="unreadable line"):
        blocks.read_noise_log(lines)


# NGSPICE RUNS
@pytest.fixture
def runs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return blocks.Blocks(header, netlist, tmp_path / "run", 1.2)


def test_deck_that_ends_runs(runs):
    lines = runs.run("good", runs.deck("good", ["r1 a 0 1k", "i1 0 a 1m", ".control", "op", "let va = v(a)",
                                                    "echo value 0 $&va", f"echo {blocks.DONE}", ".endc"]))
    assert blocks.read_values(lines, "value", 1)[0, 0] == pytest.approx(1.0)


def test_deck_with_error_fails(runs):
    with pytest.raises(RecordError, match="bad.log"):
        runs.run("bad", runs.deck("bad", ["r1 a 0 1k", ".control", "op", "let x = v(nowhere)",
                                              f"echo {blocks.DONE}", ".endc"]))


def test_deck_without_end_mark_fails(runs):
    with pytest.raises(RecordError, match="no end mark"):
        runs.run("short", runs.deck("short", ["r1 a 0 1k", ".control", "op", ".endc"]))


def test_missing_header_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        blocks.Blocks(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2)


# SCHEMATIC OR DRAWN SLICE
SCHEMATIC_NETLIST = """.subckt preamp vinp vinn vrp vrn outp outn vbn vbp vcl vdda vssa
.ends preamp
.subckt slice vinp vinn rp0 rn0 rp1 rn1 vbn vbp vcl s sb l lb p0 n0 p1 n1 d0 i0 d1 vdda vssa
xpre0 vinp vinn rp0 rn0 p0 n0 vbn vbp vcl vdda vssa preamp
.ends slice
"""
FLAT_NETLIST = """.subckt slice vinp vinn rp0 rn0 rp1 rn1 vbn vbp vcl s sb l lb p0 n0 p1 n1 d0 i0 d1 vdda vssa
X20 xd1_t1 xd1_gp xd1_fa vssa sg13_lv_nmos w=6u l=0.8u ng=2
.ends slice
"""


def test_a_schematic_slice_keeps_its_hierarchy_and_its_own_preamp(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_NETLIST)
    assert not blocks.flat_slice(netlist)
    assert blocks.preamp_source(netlist) == []
    assert blocks.latch_gate(netlist, "xs", "xd1", "gp") == "xs.xd1.gp"


def test_a_flat_extraction_reads_the_schematic_preamp_and_flat_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_NETLIST)
    assert blocks.flat_slice(netlist)
    assert blocks.preamp_source(netlist) == [f".include {blocks.PREAMP_CELL}"]
    assert blocks.PREAMP_CELL.is_file()
    assert blocks.latch_gate(netlist, "xs", "xd1", "gn") == "xs.xd1_gn"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.flat_slice(tmp_path / "none.spice")


# DRAWN SLICE'S OWN TRIP POINTS
def test_offset_log():
    values = blocks.read_offset_log(log_lines("model_offset.log"))
    np.testing.assert_allclose(values, [0.1875e-3, -0.0625e-3, -0.1875e-3, -0.0625e-3])


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("bridge_mv")], "printed no bridge_mv"),
    (lambda lines: [line.replace("= -0.1875", "= failed") for line in lines], "direct_second failed"),
    (lambda lines: lines + ["interpolated_mv = 0.5"], "interpolated_mv is printed twice"),
    # Cut off after interpolated_mv: both points that follow are named
    (lambda lines: lines[:4], "printed no direct_second_mv, bridge_mv$"),
    (lambda lines: lines[:2], "printed no interpolated_mv, direct_second_mv, bridge_mv$"),
    (lambda lines: [], "printed no direct_first_mv, interpolated_mv, direct_second_mv, bridge_mv$"),
])
def test_broken_offset_log_fails(edit, message):
    with pytest.raises(RecordError, match=message):
        blocks.read_offset_log(edit(log_lines("model_offset.log")))


def test_slice_period_puts_the_bridge_on_every_fourth_point():
    values = blocks.slice_period([1.0, 2.0, 3.0, 4.0])
    assert values.shape == (model.POINTS,)
    assert list(values[:8]) == [1, 2, 3, 4, 1, 2, 3, 4]
    # Bridges are I_1 of each slice at thresholds 4, 8, ..., 60, and the top point is D_31
    assert np.all(values[3::4] == 4) and len(values[3::4]) == 15
    assert values[62] == 3
    with pytest.raises(RecordError, match="3 trip points"):
        blocks.slice_period([1.0, 2.0, 3.0])


def test_the_static_part_is_taken_off_once(tmp_path, monkeypatch):
    runs = blocks.Blocks(*headers(tmp_path, mismatch=False), tmp_path / "run", 1.2)
    monkeypatch.setattr(blocks.Blocks, "run", lambda self, name, text: log_lines("model_offset.log"))
    monkeypatch.setattr(blocks, "project_deck", lambda *arguments: "let half = 16m\nlet bisections = 8")
    static = np.full(model.POINTS, 0.05e-3)
    drawn = blocks.drawn_trip_points(runs, static)
    np.testing.assert_allclose(drawn["added"], np.array([0.1375, -0.1125, -0.2375, -0.1125]) * 1e-3)


def bracket(deck):
    """Half bracket in volts and the number of trials that a deck's lines set."""
    values = {}
    for line in deck.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "let" and words[1] in ("half", "bisections") and words[2] == "=":
            values[words[1]] = float(words[3].replace("m", "e-3"))
    return values["half"], int(values["bisections"])


def test_the_mismatch_free_offset_run_narrows_its_bracket():
    deck = (blocks.ROOT / "tb" / "offset.sp").read_text()
    wide, narrow = bracket(deck), bracket(blocks.narrowed(deck))
    assert wide == (pytest.approx(16e-3), 8) and narrow == (pytest.approx(2e-3), 5)
    # The final interval is the same 0.125 mV, so the narrow run resolves as finely.
    assert 2 * narrow[0] / 2 ** narrow[1] == pytest.approx(2 * wide[0] / 2 ** wide[1]) == pytest.approx(0.125e-3)


@pytest.mark.parametrize("line", ["let half = 16m", "let bisections = 8"])
def test_an_offset_deck_without_its_bracket_line_fails(line):
    deck = (blocks.ROOT / "tb" / "offset.sp").read_text()
    with pytest.raises(RecordError, match=line):
        blocks.narrowed(deck.replace(line, "* no bracket here"))
    with pytest.raises(RecordError, match="2 lines"):
        blocks.narrowed(deck.replace(line, line + "\n" + line))


def headers(tmp_path, mismatch=True):
    section = "_mismatch" if mismatch else ""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f"* corner\n.lib /kit/cornerMOSlv.lib mos_ss{section}\n.lib /kit/cornerRES.lib res_wcs{section}\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1\n")
    netlist.write_text("* cells\n")
    return header, netlist


def test_mismatch_sections_are_replaced_by_the_plain_ones(tmp_path):
    runs = blocks.Blocks(*headers(tmp_path), tmp_path / "run", 1.2)
    assert runs.mismatched()
    plain = runs.without_mismatch()
    assert plain is not runs and not plain.mismatched()
    assert plain.folder != runs.folder
    text = plain.header.read_text()
    assert "mos_ss\n" in text and "res_wcs\n" in text and "dio_ss\n" in text and "_mismatch" not in text


def test_a_header_without_mismatch_is_kept(tmp_path):
    runs = blocks.Blocks(*headers(tmp_path, mismatch=False), tmp_path / "run", 1.2)
    assert not runs.mismatched()
    assert runs.without_mismatch() is runs


def test_drawn_offsets_move_the_trip_points_in_both_signs():
    parameters = model.Parameters.ideal(LSB)
    ideal = parameters.trip_points()
    shift = np.zeros(model.POINTS)
    shift[0], shift[2] = 0.3 * LSB, -0.3 * LSB
    parameters.drawn_offsets = shift
    np.testing.assert_allclose(parameters.trip_points() - ideal, shift)

    # Threshold 1 moves up, so a level 0.2 LSB above it no longer counts it;
    # threshold 3 moves down, so a level 0.2 LSB below it now does.
    above_first = (1 - 32 + 0.2) * LSB
    below_third = (3 - 32 - 0.2) * LSB
    assert model.convert(parameters, dc(above_first), 4, noise=False).tolist() == [0] * 4
    assert model.convert(parameters, dc(below_third), 4, noise=False).tolist() == [3] * 4
    assert model.convert(model.Parameters.ideal(LSB), dc(above_first), 4, noise=False).tolist() == [1] * 4
    assert model.convert(model.Parameters.ideal(LSB), dc(below_third), 4, noise=False).tolist() == [2] * 4


# INPUT NETWORK
def test_input_log():
    network = blocks.read_input_log(log_lines("model_input.log"))
    assert network["time_constant"] == pytest.approx(1498.03e-12, rel=1e-4)
    assert network["spread"] == pytest.approx(0.2e-12, abs=1e-15)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("input_pole 2")], "input_pole: 2 lines of 3"),
    (lambda lines: [line.replace("input_pole 1 0.999947 1498.16", "input_pole 1 0.999947 x") for line in lines],
     "unreadable line"),
    (lambda lines: [line.replace("input_pole 0 0.999947", "input_pole 0 0.5") for line in lines], "no usable pole"),
])
def test_broken_input_log_fails(edit, message):
    with pytest.raises(RecordError, match=message):
        blocks.read_input_log(edit(log_lines("model_input.log")))


def stepped(level_from, level_to, at):
    return lambda time: np.where(time < at, level_from, level_to)


@pytest.mark.parametrize("direction", [1, -1])
def test_input_pole_known_answer(direction):
    # A step of 40 LSB at sample 2; sample 3 comes one period later and sees
    # 1 - exp(-T/tau) of it through the input pole, with a fast preamp.
    tau, period = 2e-9, 1 / model.CLOCK
    parameters = model.Parameters.ideal(LSB, time_constant=1e-12)
    parameters.input_time_constant = tau
    start, end = -20.25 * LSB * direction, 20.25 * LSB * direction
    codes = model.convert(parameters, stepped(start, end, 2 * period), 6, noise=False, substeps=512)
    reached = start + (end - start) * (1 - np.exp(-period / tau))
    expected = int(np.sum(model.ideal_thresholds(LSB) < reached))
    assert codes[3] == expected
    assert codes[5] == (52 if direction > 0 else 11)
    without = model.Parameters.ideal(LSB, time_constant=1e-12)
    assert model.convert(without, stepped(start, end, 2 * period), 6, noise=False, substeps=512)[3] == codes[5]


def preamp_step_codes(time_constant, start, end, samples, gain=8.0, clamp=0.6):
    """Codes of an ideal array after a step at sample 2, from the pole's closed form:
    each latch input leaves its clipped value before the step, x0 = clip(A (start - T)),
    for its clipped value after it, x1 = clip(A (end - T)), as x1 + (x0 - x1) exp(-t/tau),
    t counted from the step. Nothing resets the preamp between conversions."""
    period = 1 / model.CLOCK
    thresholds = model.ideal_thresholds(LSB)
    before = np.clip(gain * (start - thresholds), -clamp, clamp)
    after = np.clip(gain * (end - thresholds), -clamp, clamp)
    codes = []
    for sample in range(samples):
        x = before if sample <= 2 else after + (before - after) * np.exp(-(sample - 2) * period / time_constant)
        codes.append(int(np.sum(x > 0)))
    return codes


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("periods", [1, 2])
def test_the_preamp_state_runs_on_between_conversions(direction, periods):
    # The drawn slice has no preamp reset, so the clipped preamp's pole carries a
    # full-scale step over several conversions: with tau = T, up the codes read
    # 11 11 11 46 50 51 52 52 and down 52 52 52 17 13 12 11 11.
    period = 1 / model.CLOCK
    start, end = -20.25 * LSB * direction, 20.25 * LSB * direction
    expected = preamp_step_codes(periods * period, start, end, 8)
    parameters = model.Parameters.ideal(LSB, time_constant=periods * period)
    codes = model.convert(parameters, stepped(start, end, 2 * period), 8, noise=False)
    assert codes.tolist() == expected
    if periods == 1:
        assert expected == ([11, 11, 11, 46, 50, 51, 52, 52] if direction > 0 else [52, 52, 52, 17, 13, 12, 11, 11])
    # A pole started from zero each period would read the final code at once, and
    # half or twice the time constant reads other codes.
    final = 52 if direction > 0 else 11
    assert codes[3] != final
    assert expected != preamp_step_codes(2 * periods * period, start, end, 8)
    assert expected != preamp_step_codes(periods * period / 2, start, end, 8)


# PARAMETER FILE
def test_parameters_survive_their_file(tmp_path):
    parameters = model.Parameters.ideal(LSB)
    parameters.drawn_offsets = blocks.slice_period([1e-4, -2e-4, 3e-4, -4e-4])
    parameters.input_time_constant = 1.5e-9
    parameters.sampling_delay = 226e-12
    path = tmp_path / "parameters.json"
    model.write_parameters(path, parameters)
    again = model.read_parameters(path)
    for name in model.ARRAYS:
        np.testing.assert_array_equal(getattr(again, name), getattr(parameters, name))
    for name in model.SCALARS:
        assert getattr(again, name) == getattr(parameters, name)


def test_broken_parameter_files_fail(tmp_path):
    path = tmp_path / "parameters.json"
    with pytest.raises(RecordError, match="no such parameter file"):
        model.read_parameters(path)
    model.write_parameters(path, model.Parameters.ideal(LSB))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(RecordError, match="not a parameter file"):
        model.read_parameters(path)
    path.write_text(text.replace('"input_time_constant"', '"input_tau"'))
    with pytest.raises(RecordError, match="no parameter input_time_constant"):
        model.read_parameters(path)
    path.write_text(text.replace('"lsb": 0.0078125', '"lsb": "x"'))
    with pytest.raises(RecordError, match="not numeric"):
        model.read_parameters(path)
