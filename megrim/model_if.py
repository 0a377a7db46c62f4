"""The model's IF response at this corner, from its block runs, its noise figure and the passband figure."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from megrim import bench, model, model_runs

# RF above the LO; rx holds transistor points at 8, 12, 32 and 48 MHz
RESPONSE_HZ = (1e6, 2e6, 4e6, 8e6, 10e6, 12e6, 16e6, 20e6, 24e6, 32e6, 40e6, 48e6)
PASSBAND_HZ = (2e6, 10e6)
NOISE_HZ = (2e6, 8e6)
SHARES = ("source_folding", "r_deg", "switches", "pair", "r_l", "r_s", "stage_other", "tia")
# the I output at 2 MHz, by LO harmonic, for the sources that make nf-check injects
TABLE_HZ = 2e6
TABLE_HARMONICS = 7


def by_harmonic(orders, density, highest=TABLE_HARMONICS):
    """Density summed over both sidebands of each harmonic n = |k| up to highest, and over every order."""
    orders = np.asarray(orders)
    density = np.asarray(density, dtype=float)
    if orders.shape != density.shape or not np.all(np.isfinite(density)):
        raise ValueError("the density does not match its orders")
    return [float(density[np.abs(orders) == n].sum()) for n in range(highest + 1)], float(density.sum())


def noise_table(orders, split):
    """Output density at the I output by harmonic, nV/rtHz, for one source resistor and the R_deg of 0p."""
    rows = [("one source resistor (50 ohm)", split["stage", "source"][0] / 2),
            ("R_deg of switch 0p", split["r_deg", "0p"][0])]
    header = ["Source"] + [str(n) for n in range(TABLE_HARMONICS + 1)] + ["all"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, density in rows:
        harmonics, total = by_harmonic(orders, density)
        values = [f"{math.sqrt(value) * 1e9:.3f}" for value in harmonics + [total]]
        lines.append("| " + " | ".join([name] + values) + " |")
    return "\n".join(lines) + "\n"


def figures(folder, temperature_c):
    folder = Path(folder)
    response = model_runs.response(folder, RESPONSE_HZ, temperature_c, noise_orders=model_runs.NOISE_ORDERS)
    low, high = PASSBAND_HZ
    result = {"passband_drop_db": min(response.gains[low]) - min(response.gains[high])}
    for freq in RESPONSE_HZ:
        result[f"gain_{freq / 1e6:g}mhz_db"] = min(response.gains[freq])
    for freq in RESPONSE_HZ:
        result[f"tia_share_{freq / 1e6:g}mhz"] = response.shares[freq]
    result["rmix_ohm"] = response.rmix
    result["k"] = response.network.share(8e6)

    # NOISE
    worst = -math.inf
    for freq in NOISE_HZ:
        tag = f"{freq / 1e6:g}mhz"
        factor, shares, (orders, split) = model_runs.noise_figure(folder, response, freq, temperature_c)
        figure = 10 * math.log10(factor)
        worst = max(worst, figure)
        result[f"model_nf_{tag}_db"] = figure
        if set(shares) != set(SHARES):
            raise model.ModelError(f"noise shares {', '.join(sorted(set(shares) ^ set(SHARES)))} unexpected or missing")
        for name in SHARES:
            result[f"model_share_{name}_{tag}"] = shares[name]
        if freq == TABLE_HZ:
            (folder / "model_noise.md").write_text(noise_table(orders, split))
    result["model_nf_dsb_db"] = worst
    return result


def main():
    return bench.command("model_if", lambda folder: figures(folder, float(os.environ["SIGNOFF_TEMP"])), notes=(
        "the model's noise figure is an estimate from its linear periodic network and its block decks",))


if __name__ == "__main__":
    sys.exit(main())
