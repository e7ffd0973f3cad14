import argparse
import os
import sys

from .record import RecordError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A time such as 250n or 2.5e-7."""
    text = text.strip().lower().removesuffix("s")
    scale = 1.0
    if text and text[-1] in SUFFIXES:
        scale = SUFFIXES[text[-1]]
        text = text[:-1]
    try:
        return float(text) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text}") from None


def parser(program, description):
    arguments = argparse.ArgumentParser(prog=f"python3 -m lahflash6.{program}", description=description)
    arguments.add_argument("record", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    return arguments


def work_parser(program, description, work, purpose):
    """Parser of a command bench that works in SIGNOFF_DIR, or in work outside signoff."""
    arguments = argparse.ArgumentParser(prog=f"python3 -m lahflash6.{program}", description=description)
    arguments.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(work)), help=purpose)
    return arguments


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def run(program, measure, errors=(RecordError,)):
    """Print the figures of measure(), or one error line and exit status 1."""
    try:
        figures = measure()
    except errors as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
