import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import cli

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "encoder.sv"
BENCHES = ROOT / "tb" / "logic"

# figures of each bench, by the name it prints and the name reported
RUNS = {
    "encoder_check": {"checks": "checks", "failures": "failures"},
    "encoder_reset": {"samples": "reset_samples", "reset_unknowns": "reset_unknowns"},
}
TIMEOUT_S = 600
SHOWN_FAILURES = 5

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class LogicError(Exception):
    pass


def parse(text, bench, names):
    """Integer figures that the bench printed once each, after which it must print its last line."""
    lines = text.splitlines()
    if f"{bench} finished" not in (line.strip() for line in lines):
        raise LogicError(f"{bench}: no line '{bench} finished' (run cut short?)")

    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{bench}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{bench}: {name} is not a count: {value}")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{bench}: no figure {', '.join(missing)}")
    return found


def failure_lines(text):
    """The bench's own lines for each failed check, as printed."""
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL")]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed")
    return path


def simulate(bench, folder):
    """Build and run one bench under Icarus, and return what it printed."""
    image = folder / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", bench, "-o", str(image), str(RTL), str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (folder / f"{bench}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"{bench}: iverilog failed\n{build.stderr.strip()[-2000:]}")

    try:
        run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{bench}: vvp ran past {TIMEOUT_S} s") from None
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{bench}: vvp exited with {run.returncode}\n{run.stderr.strip()[-2000:]}")
    return run.stdout


def measure(folder, benches=tuple(RUNS)):
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for bench in benches:
        names = RUNS[bench]
        text = simulate(bench, folder)
        found = parse(text, bench, names)
        for name, printed in names.items():
            figures[printed] = found[name]

        # The figures go to stdout for signoff, so the first failures go to stderr.
        shown = failure_lines(text)
        for line in shown[:SHOWN_FAILURES]:
            print(f"{bench}: {line}", file=sys.stderr)
        if len(shown) > SHOWN_FAILURES:
            print(f"{bench}: {len(shown) - SHOWN_FAILURES} more failure lines in {folder / (bench + '.log')}",
                  file=sys.stderr)

    if any(figures.get(name, 1) == 0 for name in ("checks", "reset_samples")):
        raise LogicError("a bench made no check")
    return figures


def main(argv=None):
    arguments = cli.work_parser("logic", "Encoder logic bench and reset test under Icarus.",
                                ROOT / "build" / "logic", "folder for the images and logs")
    arguments.add_argument("--bench", choices=tuple(RUNS), action="append",
                           help="run this bench alone (may be given twice); both run without it")
    options = arguments.parse_args(argv)
    benches = tuple(options.bench) if options.bench else tuple(RUNS)

    cli.run("logic", lambda: measure(Path(options.work), benches), (LogicError, OSError, subprocess.SubprocessError))


if __name__ == "__main__":
    main()
