"""Current share k of the common-gate stage into the switched core."""

import math
import sys
from pathlib import Path

from megrim import bench, tones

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


def figures(folder):
    drain = read_drain(folder / "gm_drain.txt")
    columns = tones.read_wrdata(folder / "gm_k.txt", ["v(rfkp)", "v(rfkn)", "i(vkifip)", "i(vkifin)"])
    return {"gm_drain_ms": drain * 1e3, "k": share(columns, drain)}


def main():
    return bench.post("gm", figures)


if __name__ == "__main__":
    sys.exit(main())
