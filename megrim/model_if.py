"""The model's IF response at this corner, from its block runs, and the passband figure."""

import os
import sys
from pathlib import Path

from megrim import model, model_runs, spice, tones

# RF above the LO; rx holds transistor points at 8, 12, 32 and 48 MHz
RESPONSE_HZ = (1e6, 2e6, 4e6, 8e6, 10e6, 12e6, 16e6, 20e6, 24e6, 32e6, 40e6, 48e6)
PASSBAND_HZ = (2e6, 10e6)


def figures(folder, temperature_c):
    network, rmix, gains, shares = model_runs.response(folder, RESPONSE_HZ, temperature_c)
    low, high = PASSBAND_HZ
    result = {"passband_drop_db": min(gains[low]) - min(gains[high])}
    for freq in RESPONSE_HZ:
        result[f"gain_{freq / 1e6:g}mhz_db"] = min(gains[freq])
    for freq in RESPONSE_HZ:
        result[f"tia_share_{freq / 1e6:g}mhz"] = shares[freq]
    result["rmix_ohm"] = rmix
    result["k"] = network.share(8e6)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_if"))
    try:
        result = figures(folder, float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, OSError, ValueError, spice.SpiceError, tones.ToneError, model.ModelError) as error:
        print(f"model_if: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
