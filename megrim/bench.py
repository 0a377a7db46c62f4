"""Running a bench's post-processing or command the way signoff reads it."""

import os
import sys
from pathlib import Path

import math

from megrim import model, spice, tones


def post(bench, compute):
    """Call compute(folder) on the run folder and print its figures as "name = value".

    A measurement that cannot be made prints its reason and exits non-zero, which voids the run.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = compute(folder)
    except tones.ToneError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def command(bench, compute, notes=()):
    """Call compute(folder) in a command bench's run folder and print its figures.

    A simulation or measurement that fails, or a figure that is not finite, prints its reason and
    exits non-zero, which voids the run.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/{bench}"))
    try:
        result = compute(folder)
    except (KeyError, OSError, ValueError, spice.SpiceError, tones.ToneError, model.ModelError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0

