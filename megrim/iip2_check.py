"""IIP2 of the transistors beside the model's at known imbalances (make iip2-check)."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from megrim import iip3, model, model_runs, spice, tones

# TONES
# Both tones lie outside the IF passband, so their 40 and 48 MHz outputs stay small and the TIA
# makes little IM2 of its own. All three frequencies divide 8 MHz, so each 125 ns half of the
# window is coherent.
LO_HZ = model.LO_HZ
TONES_HZ = (LO_HZ + 40e6, LO_HZ + 48e6)
IM2_HZ = TONES_HZ[1] - TONES_HZ[0]
REFERENCE_HZ = LO_HZ + IM2_HZ
SOURCE_OHM = 100.0
LEVELS_DBM = (-32.0, -38.0, -44.0)  # highest first, 6 dB apart

# RUNS
TSTOP = 550e-9
TSAVE = 299e-9
WINDOW = (300e-9, 550e-9)
HALVES = ((300e-9, 425e-9), (425e-9, 550e-9))
REFERENCE_STOP = 175e-9
REFERENCE_WINDOW = (50e-9, 175e-9)
# With the step left to the local error control, the step sequence follows the tones' 8 MHz
# beat and makes a difference-frequency product of its own, 3.6 dB above the true one at
# reltol=1e-5 and -38 dBm with switch 0p 200 mV up. A 1 ps step limit holds the step
# nearly fixed, and then reltol=1e-4 and 1e-5 agree within 0.01 dB. The lowest level is repeated
# at reltol=1e-5 to show it for every imbalance.
TMAX = 1e-12
RELTOL = 1e-4
TIGHTER_RELTOL = 1e-5
WORKERS = 8

# IMBALANCES
# Each is made by the bench alone: a gate-bias pin, the lo90 source's delay, or the RF drive
# (balance is the p side's amplitude over the n side's, tilt the p side's lead in degrees).
IMBALANCES = {
    "none": {},
    "pin_50mv": {"offset0p": 0.05},
    "pin_200mv": {"offset0p": 0.2},
    "lo90_late": {"skew90": 3e-12},
    "rf_drive": {"balance": 10 ** (1 / 20), "tilt": 5.0},
}
MODEL_IMBALANCES = {
    "none": {},
    "pin_50mv": {"offsets": {"0p": 0.05}},
    "pin_200mv": {"offsets": {"0p": 0.2}},
    "lo90_late": {"skew90_s": 3e-12},
    "rf_drive": {"balance_db": 1.0, "tilt_deg": 5.0},
}

# GATES
SLOPE_RANGE = (1.8, 2.2)     # between the two lower levels
FLOOR_MARGIN_DB = 15.0       # over the run with the same imbalance and no tones
BALANCED_MARGIN_DB = 10.0    # over the no-imbalance run at the same level; closer gives a bound
HALVES_DB = 0.5
TOLERANCE_DB = 1.0

NAMES = ["v(sp3)", "v(sn3)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
PATHS = ("i", "q")


def amplitude(level_dbm):
    """EMF per side of the 100 ohm differential source for an available power of level_dbm."""
    return tones.emf_peak_for_dbm(level_dbm, SOURCE_OHM) / 2


def cases():
    """Every run of the check: {name: (deck parameters, reltol)}."""
    two = {"aref": 0.0, "ftwo": TONES_HZ[0], "fthree": TONES_HZ[1], "tstop": TSTOP, "tsave": TSAVE,
           "tmax": TMAX}
    runs = {"reference": ({"aref": amplitude(-50.0), "atwo": 0.0, "tstop": REFERENCE_STOP}, RELTOL)}
    for imbalance, settings in IMBALANCES.items():
        for level in LEVELS_DBM:
            runs[f"{imbalance}_{level:g}"] = (dict(two, atwo=amplitude(level), **settings), RELTOL)
        runs[f"{imbalance}_{LEVELS_DBM[-1]:g}_tight"] = (dict(two, atwo=amplitude(LEVELS_DBM[-1]), **settings),
                                                         TIGHTER_RELTOL)
        if imbalance != "none":
            runs[f"{imbalance}_floor"] = (dict(two, atwo=0.0, **settings), RELTOL)
    return runs


# MEASUREMENT

def _phasor(columns, name, freq, window):
    return tones.tone(columns["time"], columns[name], freq, *window)


def _emf(columns, freq, window):
    p = _phasor(columns, "v(sp3)", freq, window)
    n = _phasor(columns, "v(sn3)", freq, window)
    return abs(p - n)


def _output(columns, path, freq, window):
    return _phasor(columns, f"v(out{path}p)", freq, window) - _phasor(columns, f"v(out{path}n)", freq, window)


def gain(reference):
    """Output at 8 MHz per volt of differential EMF at f_LO + 8 MHz, per path."""
    emf = _emf(reference, REFERENCE_HZ, REFERENCE_WINDOW)
    if not emf > 0:
        raise tones.ToneError("the reference run has no tone")
    result = {path: abs(_output(reference, path, IM2_HZ, REFERENCE_WINDOW)) / emf for path in PATHS}
    if not all(value > 0 for value in result.values()):
        raise tones.ToneError("the reference run gives no gain")
    return result


def tone_dbm(columns, window=WINDOW):
    """Available power of each of the two tones; they must agree within 0.1 dB."""
    powers = [tones.available_power_dbm(_emf(columns, f, window), SOURCE_OHM) for f in TONES_HZ]
    if abs(powers[0] - powers[1]) > 0.1:
        raise tones.ToneError(f"the two tones differ in power: {powers[0]:.2f} and {powers[1]:.2f} dBm")
    return sum(powers) / 2


def product_dbm(columns, gains, window=WINDOW):
    """IM2 at 8 MHz referred to the input: the available power of a reference tone with the same output."""
    return {path: tones.available_power_dbm(abs(_output(columns, path, IM2_HZ, window)) / gains[path], SOURCE_OHM)
            for path in PATHS}


def analyse(runs, imbalance):
    """Figures of one imbalance on both paths from its runs and the no-imbalance runs.

    runs: {case name: columns} as cases() names them. Each path gets iip2_dbm with a status:
    "figure", "bound" (a least IIP2, where the product stands near the no-imbalance product) or
    "refused" with its reason.
    """
    gains = gain(runs["reference"])
    high, middle, low = LEVELS_DBM
    measured = {level: runs[f"{imbalance}_{level:g}"] for level in LEVELS_DBM}
    levels = {level: tone_dbm(columns) for level, columns in measured.items()}
    products = {level: product_dbm(columns, gains) for level, columns in measured.items()}
    halves = {level: [product_dbm(columns, gains, half) for half in HALVES] for level, columns in measured.items()}
    tight = product_dbm(runs[f"{imbalance}_{low:g}_tight"], gains)
    if imbalance == "none":
        floor = None
        balanced = None
    else:
        floor = product_dbm(runs[f"{imbalance}_floor"], gains)
        balanced = {level: product_dbm(runs[f"none_{level:g}"], gains) for level in (middle, low)}
        balanced_columns = {level: runs[f"none_{level:g}"] for level in (middle, low)}

    result = {}
    for path in PATHS:
        figures = {f"iip2_{level:g}_dbm": tones.iip2_dbm(levels[level], products[level][path]) for level in LEVELS_DBM}
        figures["slope"] = (products[middle][path] - products[low][path]) / (levels[middle] - levels[low])
        figures["halves_db"] = max(abs(a[path] - b[path]) for a, b in halves.values())
        figures["tolerance_db"] = tight[path] - products[low][path]
        # a run that is not settled, not converged or on the floor gives nothing
        reasons = []
        if figures["halves_db"] > HALVES_DB:
            reasons.append(f"halves differ by {figures['halves_db']:.2f} dB")
        if abs(figures["tolerance_db"]) > TOLERANCE_DB:
            reasons.append(f"one step tighter moves it {figures['tolerance_db']:+.2f} dB")
        if floor is not None:
            figures["floor_margin_db"] = min(products[level][path] for level in LEVELS_DBM) - floor[path]
            if figures["floor_margin_db"] < FLOOR_MARGIN_DB:
                reasons.append(f"{figures['floor_margin_db']:.1f} dB over the floor")
            figures["balanced_margin_db"] = min(products[level][path] - balanced[level][path] for level in (middle, low))
        near_balanced = floor is not None and figures["balanced_margin_db"] < BALANCED_MARGIN_DB
        # near the no-imbalance product the slope is that product's, so a bound stands in its place
        if not near_balanced and not SLOPE_RANGE[0] <= figures["slope"] <= SLOPE_RANGE[1]:
            reasons.append(f"slope {figures['slope']:.2f} dB/dB")
        figures["iip2_dbm"] = figures[f"iip2_{middle:g}_dbm"]
        if reasons:
            figures["status"] = "refused: " + ", ".join(reasons)
        elif near_balanced:
            # the two products add as phasors, so the imbalance's own product is at most their sum
            own = abs(_output(measured[middle], path, IM2_HZ, WINDOW)) + abs(
                _output(balanced_columns[middle], path, IM2_HZ, WINDOW))
            equivalent = tones.available_power_dbm(own / gains[path], SOURCE_OHM)
            figures["iip2_dbm"] = tones.iip2_dbm(levels[middle], equivalent)
            figures["status"] = "bound"
        else:
            figures["status"] = "figure"
        result[path] = figures
    return result


# RUNS

def transistors(folder, names=None):
    """Run the chosen cases, WORKERS at a time, and read them back: {case: columns}."""
    text = iip3.DECK.read_text()
    chosen = cases()
    if names is not None:
        chosen = {name: chosen[name] for name in names}

    def one(name):
        parameters, reltol = chosen[name]
        sub = folder / name
        spice.prepare(sub)
        spice.run(sub, "iip3", spice.with_reltol(iip3.case_deck(text, parameters), reltol))
        return name, tones.read_wrdata(sub / "iip3.txt", NAMES)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, chosen))


def modelled(folder):
    """The model's IIP2 at every imbalance: {imbalance: {"i": dBm, "q": dBm, ...}}."""
    return {name: model_runs.iip2_at(folder / f"model_{name}", settings)
            for name, settings in MODEL_IMBALANCES.items()}


def table(results, models):
    """README rows: transistors beside the model at each imbalance and path."""
    lines = ["| Imbalance | Path | Transistors (dBm) | Status | Model (dBm) | Difference (dB) | Slope | "
             "Over floor (dB) | Over no imbalance (dB) | Halves (dB) | Tighter (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, paths in results.items():
        for path, figures in paths.items():
            modelled_dbm = models.get(name, {}).get(path, math.nan)
            measured = figures["iip2_dbm"]
            mark = ">= " if figures["status"] == "bound" else ""
            lines.append(
                f"| {name} | {path.upper()} | {mark}{measured:+.1f} | {figures['status']} | {modelled_dbm:+.1f} | "
                f"{modelled_dbm - measured:+.1f} | {figures['slope']:.2f} | "
                f"{figures.get('floor_margin_db', math.nan):.1f} | {figures.get('balanced_margin_db', math.nan):.1f} | "
                f"{figures['halves_db']:.2f} | {figures['tolerance_db']:+.2f} |")
    return "\n".join(lines) + "\n"


def results_json(folder, results):
    (folder / "results.json").write_text(json.dumps(results, indent=1))


def recorded(folder):
    """The runs of an earlier check, read back from its run folders."""
    return {name: tones.read_wrdata(Path(folder) / name / "iip3.txt", NAMES) for name in cases()}


def main_transistors(folder=None):
    """Run the check, or with folder, read an earlier check's runs again and print its figures."""
    again = folder is not None
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/iip2-check"))
    try:
        runs = recorded(folder) if again else transistors(folder)
        results = {name: analyse(runs, name) for name in IMBALANCES}
    except (KeyError, OSError, ValueError, spice.SpiceError, tones.ToneError) as error:
        print(f"iip2_check: {error}", file=sys.stderr)
        return 1
    results_json(folder, results)
    levels = ", ".join(f"{level:g}" for level in LEVELS_DBM)
    print(f"note: tones at f_LO + 40 and + 48 MHz, {levels} dBm; reltol {RELTOL:g} with a {TMAX * 1e12:g} ps "
          f"step limit, lowest level repeated at reltol {TIGHTER_RELTOL:g}; the figure is taken at {LEVELS_DBM[1]:g} dBm")
    for name, paths in results.items():
        for path, figures in paths.items():
            if figures["status"] != "figure":
                print(f"note: {name} {path.upper()}: {figures['status']}")
            for key, value in figures.items():
                # a refused product gives no intercept, only the figures that refused it
                if key == "status" or (figures["status"].startswith("refused") and key.startswith("iip2")):
                    continue
                print(f"{name}_{path}_{key} = {value:.6g}")
    return 0


def main_model():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/iip2-check-model"))
    try:
        models = modelled(folder)
    except (KeyError, OSError, ValueError, spice.SpiceError, tones.ToneError, model.ModelError) as error:
        print(f"iip2_check_model: {error}", file=sys.stderr)
        return 1
    results_json(folder, models)
    for name, figures in models.items():
        for path in PATHS:
            print(f"{name}_{path}_dbm = {min(figures[path], 200.0):.6g}")
            for term, paths in figures["terms"].items():
                print(f"{name}_{path}_{term}_dbm = {min(paths[path], 200.0):.6g}")
    return 0


def load_results(out):
    """results.json of the one run under a signoff output folder."""
    found = sorted(Path(out).glob("spec/**/results.json"))
    if len(found) != 1:
        raise OSError(f"{out}: {len(found)} results.json files, one expected")
    return json.loads(found[0].read_text())


def main_table(transistor_out, model_out):
    try:
        print(table(load_results(transistor_out), load_results(model_out)), end="")
    except (OSError, ValueError, KeyError) as error:
        print(f"iip2_check table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["model"]:
        sys.exit(main_model())
    if sys.argv[1:2] == ["table"] and len(sys.argv) == 4:
        sys.exit(main_table(*sys.argv[2:]))
    if sys.argv[1:2] == ["again"] and len(sys.argv) == 3:
        sys.exit(main_transistors(sys.argv[2]))
    sys.exit(main_transistors())
