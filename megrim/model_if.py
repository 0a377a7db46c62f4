"""The model's IF response at this corner, from its block runs, and the passband figure."""

import os
import sys

from megrim import bench, model_runs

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
    return bench.command("model_if", lambda folder: figures(folder, float(os.environ["SIGNOFF_TEMP"])))


if __name__ == "__main__":
    sys.exit(main())
