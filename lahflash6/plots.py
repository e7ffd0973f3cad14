import argparse
import os
import re
import statistics
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import cli, model, ramp
from .conversion import ideal_codes
from .record import RecordError, load

POINTS = 63
MIDDLE = 32
FIRST = -32.75  # first level of the ramp's staircase, pin LSB
STEP = 0.5  # its step, pin LSB
FULL_SCALE = 32  # codes, amplitude of a full-scale sine
OFFSET_POINTS = ("direct_first", "interpolated", "direct_second", "bridge")
PLOTTED_POINTS = OFFSET_POINTS[:3]  # the slice's own points
OFFSET_BIN = 0.5  # mV
SIZE = (7.0, 6.0)  # inches at DPI
DPI = 100


# RAMP
def segment_folders(run, corner, segment):
    """Where a two-pass ramp segment lies: signoff run names it by corner and segment,
    and signoff sim with make ramp's --at values by fclk and passes as well."""
    parent = Path(run) / "spec" / "ramp"
    return [parent / f"{corner}_segment_{segment}",
            parent / f"{corner}_fclk_80000000.0_passes_2.0_segment_{segment}.0"]


def read_segment(run, corner, segment, passes=2, latency=2):
    """Levels in pin LSB and codes of the quiet pass of one ramp segment, checked as
    ramp.measure checks them."""
    found = [folder for folder in segment_folders(run, corner, segment) if folder.is_dir()]
    if len(found) != 1:
        names = " or ".join(str(folder) for folder in segment_folders(run, corner, segment))
        raise RecordError(f"{len(found)} ramp folders of segment {segment} at {corner}, expected one of {names}")
    folder = found[0]
    record = load(folder / "ramp.txt")
    layout = ramp.Layout(segment, passes)
    result = ramp.conversions(record, layout, latency)
    quiet = layout.judged(1)
    return (result.level / result.lsb)[quiet], result.code[quiet]


def join(lower, upper, tolerance=ramp.LEVEL_TOLERANCE):
    """One staircase from segment 1 and segment 2, the overlap taken from segment 1."""
    (level1, code1), (level2, code2) = lower, upper
    overlap = int(np.count_nonzero(level2 < level1[-1] + tolerance))
    if overlap == 0 or not np.allclose(level2[:overlap], level1[-overlap:], rtol=0, atol=tolerance):
        raise RecordError("the two ramp segments do not overlap in level")
    level = np.concatenate((level1, level2[overlap:]))
    code = np.concatenate((code1, code2[overlap:]))
    if len(level) != ramp.STAIRCASE:
        raise RecordError(f"the joined ramp holds {len(level)} levels, not {ramp.STAIRCASE}")
    return level, code


def transitions(codes, first=FIRST, step=STEP):
    """Transition k = 1..63 by the ramp histogram method, in pin LSB:
    T(k) = first + step * (levels whose code is below k) - step / 2.
    A transition that the staircase does not cross reads nan."""
    codes = np.asarray(codes)
    k = np.arange(1, POINTS + 1)
    below = np.sum(codes[None, :] < k[:, None], axis=1)
    crossed = (below > 0) & (below < codes.size)
    return np.where(crossed, first + step * below - step / 2, np.nan)


def linearity(codes, first=FIRST, step=STEP):
    """Transitions, DNL of codes 1..62 and INL of transitions 1..63, in LSB."""
    t = transitions(codes, first, step)
    if np.all(np.isnan(t)):
        raise RecordError("the ramp crosses no transition")
    dnl = t[1:] - t[:-1] - 1
    inl = t - (np.arange(1, POINTS + 1) - MIDDLE)
    return t, dnl, inl


def listed(numbers):
    return " ".join(str(number) for number in numbers) or "none"


def ramp_figures(codes):
    t, dnl, inl = linearity(codes)
    return {
        "ramp_max_dnl_lsb": float(np.nanmax(np.abs(dnl))),
        "ramp_max_inl_lsb": float(np.nanmax(np.abs(inl))),
        "ramp_resolution_lsb": STEP,
        "ramp_uncrossed_transitions": listed(np.nonzero(np.isnan(t))[0] + 1),
        "ramp_missing_codes": listed(sorted(set(range(1, POINTS)) - set(np.asarray(codes).tolist()))),
    }


# MODEL
def read_model_codes(path):
    """The supply_noise column of a model_codes.txt."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != ["supply_noise", "quiet", "noiseless"]:
        raise RecordError(f"{path}: line 1 is not the header supply_noise quiet noiseless")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise RecordError(f"{path}: line {number} is not three codes")
        codes.append(int(fields[0]))
    return np.array(codes)


def sample_folders(parent):
    """Folders <corner>_sample_<n> of parent as (corner, sample, folder), in order."""
    if not Path(parent).is_dir():
        raise RecordError(f"{parent}: no such folder")
    found = []
    for folder in Path(parent).glob("*_sample_*"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
        if folder.is_dir() and match:
            found.append((match[1], int(match[2]), folder))
    return sorted(found)


def read_models(run):
    """Codes and spectrum figures of every model folder of a run."""
    parent = Path(run) / "spec" / "model"
    runs = []
    for corner, sample, folder in sample_folders(parent):
        path = folder / "model_codes.txt"
        codes = read_model_codes(path)
        try:
            figures = model.spectrum_figures(codes)
        except RecordError as error:
            raise RecordError(f"{path}: {error}") from None
        runs.append({"corner": corner, "sample": sample, "codes": codes, **figures})
    if not runs:
        raise RecordError(f"{parent}: no model folder <corner>_sample_<n>")
    return runs


def worst_sndr(runs):
    return min(runs, key=lambda run: run["sndr_db"])


def spectrum_dbfs(codes, samples=model.SAMPLES):
    """Power of bins 1..samples/2 against a full-scale sine of FULL_SCALE codes, no window."""
    power = model.power_spectrum(codes)[1:]
    full_scale = FULL_SCALE**2 * samples**2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


# OFFSET
def read_offset_log(path):
    """Trip-point offsets in mV of one offset run's log, by point."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    values = {}
    for point in OFFSET_POINTS:
        found = re.findall(rf"^{point}_mv = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{path}: {len(found)} lines {point}_mv = ..., expected one")
        if found[0] == "failed":
            raise RecordError(f"{path}: {point}_mv = failed")
        try:
            values[point] = float(found[0])
        except ValueError:
            raise RecordError(f"{path}: {point}_mv = {found[0]} is no number") from None
    return values


def read_offsets(run, corner):
    """Offsets of each point over the samples 1..n of corner, in mV."""
    parent = Path(run) / "spec" / "offset"
    folders = [entry for entry in sample_folders(parent) if entry[0] == corner]
    if not folders:
        raise RecordError(f"{parent}: no folder {corner}_sample_<n>")
    samples = [sample for _, sample, _ in folders]
    if samples != list(range(1, len(samples) + 1)):
        raise RecordError(f"{parent}: samples of {corner} are not 1 to {max(samples)}: {listed(samples)}")
    logs = [read_offset_log(folder / "run.log") for _, _, folder in folders]
    return {point: np.array([log[point] for log in logs]) for point in OFFSET_POINTS}


def offset_figures(offsets):
    figures = {"offset_samples": len(offsets[OFFSET_POINTS[0]])}
    for point, values in offsets.items():
        figures[f"offset_{point}_mean_mv"] = statistics.fmean(values)
        figures[f"offset_{point}_sigma_mv"] = statistics.stdev(values) if len(values) > 1 else float("nan")
    return figures


# DRAWING
def footer(figure, label, corner):
    figure.text(0.01, 0.01, f"lahflash6/plots.py, {label}, {corner}", fontsize=7, color="0.4")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def draw_ramp(path, label, corner, level, code):
    t, dnl, inl = linearity(code)
    figure = Figure(figsize=(7.0, 7.0))
    top, middle, bottom = figure.subplots(3, 1, gridspec_kw={"height_ratios": [2, 1, 1]})
    ideal_level = np.linspace(-34, 34, 1361)
    top.step(ideal_level, ideal_codes(ideal_level, 1.0), where="post", color="0.6", lw=1, label="ideal")
    top.plot(level, code, ".", ms=3, color="C0", label="transistor ramp, quiet pass")
    top.set(xlabel="input level (pin LSB)", ylabel="code", xlim=(-34, 34), ylim=(-2, 65))
    top.legend(loc="upper left", fontsize=8)
    top.set_title(f"{corner}: transistor ramp", fontsize=10)
    middle.step(np.arange(1, POINTS), dnl, where="mid", color="C1")
    middle.set(ylabel="DNL (LSB)", xlim=(0, POINTS))
    middle.set_title("DNL of code k and INL of transition k, resolution 0.5 LSB", fontsize=9)
    bottom.step(np.arange(1, POINTS + 1), inl, where="mid", color="C2")
    bottom.set(xlabel="code k", ylabel="INL (LSB)", xlim=(0, POINTS))
    uncrossed = np.nonzero(np.isnan(t))[0] + 1
    if uncrossed.size:
        bottom.text(0.01, 0.05, f"not crossed: transition {listed(uncrossed)}", transform=bottom.transAxes,
                    fontsize=7, color="C3")
    for axes in (middle, bottom):
        axes.axhline(0, color="0.6", lw=0.8)
        axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, label, corner)
    return save(figure, path)


def draw_spectrum(path, label, worst, count):
    dbfs = spectrum_dbfs(worst["codes"])
    frequency = np.arange(1, len(dbfs) + 1) * model.CLOCK / model.SAMPLES / 1e6
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.plot(frequency, dbfs, lw=0.5, color="C0", label="model, supply noise on")
    axes.set(xlabel="frequency (MHz)", ylabel="power (dBFS)", xlim=(0, model.CLOCK / 2e6), ylim=(-120, 5))
    axes.set_title(f"Model output spectrum, lowest SNDR of {count} runs: {worst['corner']} "
                   f"sample {worst['sample']}", fontsize=10)
    axes.text(0.98, 0.97, f"SNDR {worst['sndr_db']:.1f} dB\nSFDR {worst['sfdr_db']:.1f} dB\n"
              f"{model.SAMPLES} samples, no window", transform=axes.transAxes, ha="right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, label, f"{worst['corner']} sample {worst['sample']}")
    return save(figure, path)


def draw_offsets(path, label, corner, offsets):
    values = np.concatenate([offsets[point] for point in PLOTTED_POINTS])
    low = np.floor(values.min() / OFFSET_BIN) - 1
    high = np.ceil(values.max() / OFFSET_BIN) + 1
    bins = np.arange(low, high + 1) * OFFSET_BIN
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for point in PLOTTED_POINTS:
        sigma = statistics.stdev(offsets[point]) if len(offsets[point]) > 1 else float("nan")
        axes.hist(offsets[point], bins=bins, histtype="step", lw=1.5,
                  label=f"{point.replace('_', ' ')}, σ = {sigma:.2f} mV")
    axes.set(xlabel="trip-point offset (mV)", ylabel="samples")
    axes.set_title(f"Slice trip-point offsets at {corner}, {len(values) // len(PLOTTED_POINTS)} samples",
                   fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, label, corner)
    return save(figure, path)


def make(options):
    ramp_run = options.ramp_run or options.run
    model_run = options.model_run or options.run
    offset_run = options.offset_run or options.run

    # Everything is read before any picture is drawn, so a failure leaves none.
    level, code = join(read_segment(ramp_run, options.corner, 1), read_segment(ramp_run, options.corner, 2))
    runs = read_models(model_run)
    offsets = read_offsets(offset_run, options.corner)
    worst = worst_sndr(runs)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    label = options.label or Path(os.path.abspath(options.run)).name
    draw_ramp(out / "ramp_transfer.png", label, options.corner, level, code)
    draw_spectrum(out / "model_spectrum.png", label, worst, len(runs))
    draw_offsets(out / "offset_histogram.png", label, options.corner, offsets)

    figures = ramp_figures(code)
    figures |= {f"model_sndr_db.{run['corner']}_sample_{run['sample']}": run["sndr_db"] for run in runs}
    figures |= {
        "model_runs": len(runs),
        "model_worst": f"{worst['corner']} sample {worst['sample']}",
        "model_worst_sndr_db": worst["sndr_db"],
        "model_worst_sfdr_db": worst["sfdr_db"],
        "model_worst_enob": worst["enob"],
    }
    return figures | offset_figures(offsets)


def main(argv=None):
    description = "The datasheet's ramp transfer, model spectrum and offset histogram from one sign-off run."
    arguments = argparse.ArgumentParser(prog="python3 -m lahflash6.plots", description=description)
    arguments.add_argument("--run", required=True, help="sign-off run folder holding spec/")
    arguments.add_argument("--corner", required=True, help="corner of the ramp and the offsets")
    arguments.add_argument("--out", required=True, help="folder for the three PNGs")
    arguments.add_argument("--ramp-run", help="run folder of the ramp, --run by default")
    arguments.add_argument("--model-run", help="run folder of the model, --run by default")
    arguments.add_argument("--offset-run", help="run folder of the offsets, --run by default")
    arguments.add_argument("--label", help="name of the run in each picture's footer, the folder's name by default")
    options = arguments.parse_args(argv)
    cli.run("plots", lambda: make(options))


if __name__ == "__main__":
    main()
