import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from lahflash6 import model, plots, ramp
from lahflash6.conversion import ideal_codes
from lahflash6.record import RecordError
from synthetic import ramp_record

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "typ_1p20V_27C"
LEVELS = plots.FIRST + plots.STEP * np.arange(ramp.STAIRCASE)
K = np.arange(1, 64)


def staircase_codes(moved=0, shift=0.0):
    """Codes of the joined staircase for thresholds k - 32, transition moved shifted by shift LSB."""
    thresholds = (K - 32).astype(float)
    if moved:
        thresholds[moved - 1] += shift
    return np.sum(thresholds[None, :] < LEVELS[:, None], axis=1)


# RAMP HISTOGRAM
def test_ideal_staircase():
    codes = staircase_codes()
    assert np.array_equal(codes, ideal_codes(LEVELS, 1.0))
    t, dnl, inl = plots.linearity(codes)
    assert np.array_equal(t, K - 32.0)
    assert np.array_equal(dnl, np.zeros(62)) and np.array_equal(inl, np.zeros(63))
    figures = plots.ramp_figures(codes)
    assert figures["ramp_max_dnl_lsb"] == 0 and figures["ramp_max_inl_lsb"] == 0
    assert figures["ramp_uncrossed_transitions"] == "none" and figures["ramp_missing_codes"] == "none"


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_one_transition_moved(shift):
    moved = 40
    _, dnl, inl = plots.linearity(staircase_codes(moved, shift))
    expected_dnl = np.zeros(62)
    expected_dnl[moved - 2] = shift  # code 39, below the transition, widens when it moves up
    expected_dnl[moved - 1] = -shift  # code 40 narrows
    expected_inl = np.zeros(63)
    expected_inl[moved - 1] = shift
    assert np.array_equal(dnl, expected_dnl) and np.array_equal(inl, expected_inl)


def test_moved_up_by_one_lsb_misses_its_code():
    figures = plots.ramp_figures(staircase_codes(40, 1.0))
    assert figures["ramp_missing_codes"] == "40" and figures["ramp_uncrossed_transitions"] == "none"


@pytest.mark.parametrize("codes, uncrossed", [
    (np.minimum(staircase_codes(), 62), "63"),
    (np.maximum(staircase_codes(), 1), "1"),
    (np.clip(staircase_codes(), 3, 60), "1 2 3 61 62 63"),
])
def test_uncrossed_transition_is_reported(codes, uncrossed):
    t, dnl, inl = plots.linearity(codes)
    assert plots.ramp_figures(codes)["ramp_uncrossed_transitions"] == uncrossed
    gone = [int(k) - 1 for k in uncrossed.split()]
    assert np.all(np.isnan(t[gone])) and np.all(np.isnan(inl[gone]))
    assert np.count_nonzero(np.isfinite(t)) == 63 - len(gone)


def test_code_never_left_fails():
    with pytest.raises(RecordError, match="crosses no transition"):
        plots.linearity(np.full(ramp.STAIRCASE, 20))


def test_join_takes_the_overlap_from_segment_one():
    codes = staircase_codes()
    lower = LEVELS[:67], codes[:67]
    upper = LEVELS[65:], codes[65:] + 5  # the overlap differs in code
    level, code = plots.join(lower, upper)
    assert np.array_equal(level, LEVELS) and np.array_equal(code[:67], codes[:67])
    assert np.array_equal(code[67:], codes[67:] + 5)


def test_segments_apart_in_level_fail():
    codes = staircase_codes()
    with pytest.raises(RecordError, match="do not overlap"):
        plots.join((LEVELS[:67], codes[:67]), (LEVELS[65:] + 0.3, codes[65:]))


# MODEL SPECTRUM
def sine_codes(noise, seed=1):
    """Codes of a coherent -1 dBFS sine through an ideal quantiser, with noise codes rms added."""
    phase = 2 * np.pi * model.CYCLES * np.arange(model.SAMPLES) / model.SAMPLES
    level = 32 * 10 ** (-1 / 20) * np.sin(phase + 0.1)
    level = level + noise * np.random.default_rng(seed).standard_normal(model.SAMPLES)
    return ideal_codes(level, 1.0)


def write_model(run, corner, sample, codes):
    folder = run / "spec" / "model" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    path = folder / "model_codes.txt"
    np.savetxt(path, np.column_stack([codes, codes, codes]), fmt="%d", header="supply_noise quiet noiseless",
               comments="")
    return path


@pytest.mark.parametrize("worst", [0, 2])
def test_worst_sndr_in_both_orders(tmp_path, worst):
    corners = ["fast_1p32V_85C", "slow_1p08V_m40C", CORNER]
    for index, corner in enumerate(corners):
        write_model(tmp_path, corner, 1, sine_codes(1.0 if index == worst else 0.0))
    runs = plots.read_models(tmp_path)
    assert [run["corner"] for run in runs] == corners
    pick = plots.worst_sndr(runs)
    assert pick["corner"] == corners[worst]
    assert pick["sndr_db"] < min(run["sndr_db"] for run in runs if run is not pick) - 3


def test_spectrum_in_dbfs():
    dbfs = plots.spectrum_dbfs(sine_codes(0.0))
    assert np.argmax(dbfs) + 1 == model.CYCLES and dbfs.max() == pytest.approx(-1.0, abs=0.05)


def test_truncated_model_codes_fail(tmp_path):
    path = write_model(tmp_path, CORNER, 1, sine_codes(0.0)[:16000])
    with pytest.raises(RecordError, match=f"{path}: record holds 16000 codes, expected 16384"):
        plots.read_models(tmp_path)


def test_cut_model_line_fails(tmp_path):
    path = write_model(tmp_path, CORNER, 1, sine_codes(0.0))
    path.write_text(path.read_text()[:-3])
    with pytest.raises(RecordError, match="line 16385 is not three codes"):
        plots.read_models(tmp_path)


def test_no_model_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="spec/model: no such folder"):
        plots.read_models(tmp_path)


# OFFSETS
def write_offsets(run, samples=3, change=None):
    for sample in range(1, samples + 1):
        folder = run / "spec" / "offset" / f"{CORNER}_sample_{sample}"
        folder.mkdir(parents=True)
        text = (CASES / "plots_offset_run.log").read_text()
        if sample == samples and change:
            text = change(text)
        (folder / "run.log").write_text(text)


def test_offsets(tmp_path):
    write_offsets(tmp_path)
    offsets = plots.read_offsets(tmp_path, CORNER)
    assert offsets["direct_first"].tolist() == [0.6875] * 3 and offsets["bridge"].tolist() == [-0.9375] * 3
    figures = plots.offset_figures({"direct_first": np.array([1.0, -1.0, 0.0])})
    assert figures["offset_direct_first_sigma_mv"] == pytest.approx(1.0)  # sample sigma, as signoff


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("interpolated_mv = 0.3125", "interpolated_mv = failed"), "interpolated_mv = failed"),
    (lambda text: text.replace("direct_second_mv = -0.3125\n", ""), "0 lines direct_second_mv"),
])
def test_bad_offset_log_fails(tmp_path, change, message):
    write_offsets(tmp_path, change=change)
    with pytest.raises(RecordError, match=f"sample_3/run.log: {message}"):
        plots.read_offsets(tmp_path, CORNER)


def test_missing_offset_folders_fail(tmp_path):
    with pytest.raises(RecordError, match="spec/offset: no such folder"):
        plots.read_offsets(tmp_path, CORNER)
    write_offsets(tmp_path)
    with pytest.raises(RecordError, match=f"no folder slow_1p08V_m40C_sample_<n>"):
        plots.read_offsets(tmp_path, "slow_1p08V_m40C")
    shutil.rmtree(tmp_path / "spec" / "offset" / f"{CORNER}_sample_2")
    with pytest.raises(RecordError, match="are not 1 to 3: 1 3"):
        plots.read_offsets(tmp_path, CORNER)


# WHOLE RUN
def png_width(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">I", data[16:20])[0]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    run = tmp_path_factory.mktemp("plots") / "lahflash6"
    for segment in (1, 2):
        folder = plots.segment_folders(run, CORNER, segment)[0]
        folder.mkdir(parents=True)
        ramp_record(folder / "ramp.txt", segment, 2, ramp.LEVELS, ramp.WARM, ramp.HOLD)
    write_model(run, CORNER, 1, sine_codes(0.0))
    write_model(run, CORNER, 2, sine_codes(0.3))
    write_offsets(run)
    return run


def test_whole_run(run, tmp_path, run_cli):
    result = run_cli("plots", "--run", run, "--corner", CORNER, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for line in ["ramp_max_dnl_lsb = 0", "ramp_max_inl_lsb = 0", "ramp_uncrossed_transitions = none",
                 f"model_worst = {CORNER} sample 2", "offset_samples = 3", "offset_direct_first_sigma_mv = 0"]:
        assert line in result.stdout.splitlines()
    for name in ("ramp_transfer.png", "model_spectrum.png", "offset_histogram.png"):
        path = tmp_path / name
        assert 600 <= png_width(path) <= 800 and path.stat().st_size < 100e3


def test_missing_ramp_folder_fails(run, tmp_path, run_cli):
    result = run_cli("plots", "--run", run, "--corner", "slow_1p08V_m40C", "--out", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "plots: error: 0 ramp folders of segment 1 at slow_1p08V_m40C" in result.stderr
    assert not list(tmp_path.iterdir())


def test_ramp_folder_of_make_ramp(run, tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(run / "spec" / "ramp", copy / "spec" / "ramp")
    signoff_name, sim_name = plots.segment_folders(copy, CORNER, 2)
    signoff_name.rename(sim_name)
    level, code = plots.read_segment(copy, CORNER, 2)
    assert level[0] == pytest.approx(plots.FIRST + plots.STEP * 65)
    shutil.copytree(sim_name, signoff_name)
    with pytest.raises(RecordError, match="2 ramp folders of segment 2"):
        plots.read_segment(copy, CORNER, 2)
