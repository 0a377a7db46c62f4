"""Current share k of the common-gate stage into the switched core."""

import math
import os
import sys
from pathlib import Path

from megrim import tones

WINDOW = (15e-9, 140e-9)
RF_HZ = 2.44e9
IF_HZ = 8e6


def share(columns, drain_siemens):
    """k = I_IF / ((sqrt(2)/pi) Gm v), with I_IF the differential IF current and v the port voltage per side."""
    if not drain_siemens > 0:
        raise tones.ToneError("drain transconductance is not positive")
    time = columns["time"]
    side = (tones.tone(time, columns["v(rfkp)"], RF_HZ, *WINDOW)
            - tones.tone(time, columns["v(rfkn)"], RF_HZ, *WINDOW)) / 2
    current = (tones.tone(time, columns["i(vkifip)"], IF_HZ, *WINDOW)
               - tones.tone(time, columns["i(vkifin)"], IF_HZ, *WINDOW)) / 2
    return abs(current) / (math.sqrt(2) / math.pi * drain_siemens * abs(side))


def read_drain(path):
    try:
        text = Path(path).read_text().split()
        return float(text[0])
    except (OSError, IndexError, ValueError) as error:
        raise tones.ToneError(f"no drain transconductance in {path}: {error}") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        drain = read_drain(folder / "gm_drain.txt")
        columns = tones.read_wrdata(folder / "gm_k.txt", ["v(rfkp)", "v(rfkn)", "i(vkifip)", "i(vkifin)"])
        k = share(columns, drain)
    except tones.ToneError as error:
        print(f"gm: {error}", file=sys.stderr)
        return 1
    print(f"gm_drain_ms = {drain * 1e3:.6g}")
    print(f"k = {k:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
