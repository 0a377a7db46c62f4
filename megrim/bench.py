"""Running a bench's post-processing the way signoff reads it."""

import os
import sys
from pathlib import Path

from megrim import tones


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
