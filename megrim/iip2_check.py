"""IIP2 of the transistors beside the model's at one known switch imbalance (make iip2-check)."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from megrim import iip3, model, model_runs, spice, tones

OFFSET_V = 0.2               # on switch 0p's gate-bias pin
TONES_HZ = model.IIP2_TONES_HZ
IM2_HZ = TONES_HZ[1] - TONES_HZ[0]
REFERENCE_HZ = model.LO_HZ + IM2_HZ
SOURCE_OHM = 100.0
# The tones sit in the passband, so their 4 and 12 MHz outputs take the full gain. At -20 dBm
# each the TIA outputs swing 0.8 V and make IM2 of their own, so the tones run at -30 dBm
# (14.14 mV per side from the 100 ohm differential source), and at -40 dBm (4.472 mV) for the
# slope.
TWO = {"aref": 0.0, "ftwo": TONES_HZ[0], "fthree": TONES_HZ[1], "tstop": 300e-9}
CASES = {
    "reference": {"aref": 1.414e-3, "atwo": 0.0, "tstop": 175e-9},
    "imbalanced": dict(TWO, atwo=14.14e-3, offset0p=OFFSET_V),
    "imbalanced_low": dict(TWO, atwo=4.472e-3, offset0p=OFFSET_V),
    "balanced": dict(TWO, atwo=14.14e-3, offset0p=0.0),
}
TWO_TONE_CASES = ("imbalanced", "imbalanced_low", "balanced")
# the IF tones at 4 and 12 MHz need a 250 ns window; the reference at 8 MHz needs 125 ns
WINDOWS = dict({case: (50e-9, 300e-9) for case in TWO_TONE_CASES}, reference=(50e-9, 175e-9))
NAMES = ["v(sp3)", "v(sn3)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]


def _phasor(columns, name, freq, window):
    return tones.tone(columns["time"], columns[name], freq, *window)


def _emf(columns, freq, window):
    return abs(_phasor(columns, "v(sp3)", freq, window) - _phasor(columns, "v(sn3)", freq, window))


def _output(columns, path, freq, window):
    return abs(_phasor(columns, f"v(out{path}p)", freq, window) - _phasor(columns, f"v(out{path}n)", freq, window))


def intercepts(runs):
    """IIP2 of each path from the reference and two-tone runs: {case_path: dBm}.

    runs: {case: columns}. The IM2 at 8 MHz is referred to the input as the available power of a
    tone at the reference frequency that gives the same output.
    """
    reference = runs["reference"]
    result = {}
    for path in ("i", "q"):
        gain = _output(reference, path, IM2_HZ, WINDOWS["reference"]) / _emf(reference, REFERENCE_HZ,
                                                                                WINDOWS["reference"])
        if not gain > 0:
            raise tones.ToneError("the reference run gives no gain")
        for case in TWO_TONE_CASES:
            columns, window = runs[case], WINDOWS[case]
            tone = min(tones.available_power_dbm(_emf(columns, f, window), SOURCE_OHM) for f in TONES_HZ)
            equivalent = tones.available_power_dbm(_output(columns, path, IM2_HZ, window) / gain, SOURCE_OHM)
            result[f"{case}_{path}"] = tones.iip2_dbm(tone, equivalent)
            result[f"{case}_{path}_tone_dbm"] = tone
            result[f"{case}_{path}_im2_dbm"] = equivalent
    return result


def slope(result, path):
    """IM2 slope between the two tone levels of the imbalanced runs, dB per dB (2 for true IM2)."""
    rise = result[f"imbalanced_{path}_tone_dbm"] - result[f"imbalanced_low_{path}_tone_dbm"]
    if not rise > 1.0:
        raise tones.ToneError("the two tone levels are too close for a slope")
    return (result[f"imbalanced_{path}_im2_dbm"] - result[f"imbalanced_low_{path}_im2_dbm"]) / rise


def transistors(folder):
    text = iip3.DECK.read_text()

    def one(case):
        sub = folder / case
        spice.prepare(sub)
        spice.run(sub, "iip3", iip3.case_deck(text, CASES[case]))
        return case, tones.read_wrdata(sub / "iip3.txt", NAMES)

    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        return dict(pool.map(one, CASES))


def modelled(folder, offset):
    blocks, _ = model_runs.blocks(folder, {"0p": offset} if offset else None)
    network = model.Model(blocks)
    wanted = network.norton(IM2_HZ)
    terms = network.im2_terms()
    total = [sum(terms[name][path] for name in ("switch", "duty", "gm")) for path in (0, 1)]
    return {path: model.intercept_dbm(wanted[index], total[index]) for index, path in enumerate("iq")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/iip2_check"))
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            runs = pool.submit(transistors, folder)
            imbalanced = modelled(folder / "model_imbalanced", OFFSET_V)
            balanced = modelled(folder / "model_balanced", 0.0)
            measured = intercepts(runs.result())
    except (OSError, ValueError, spice.SpiceError, tones.ToneError, model.ModelError) as error:
        print(f"iip2_check: {error}", file=sys.stderr)
        return 1
    print(f"note: switch 0p's gate-bias pin {OFFSET_V * 1e3:.0f} mV above vgb, tones at -30 and -40 dBm")
    for path in ("i", "q"):
        print(f"transistor_iip2_{path}_dbm = {measured[f'imbalanced_{path}']:.6g}")
        print(f"transistor_iip2_low_{path}_dbm = {measured[f'imbalanced_low_{path}']:.6g}")
        print(f"im2_slope_{path} = {slope(measured, path):.6g}")
        print(f"model_iip2_{path}_dbm = {imbalanced[path]:.6g}")
        print(f"transistor_balanced_iip2_{path}_dbm = {measured[f'balanced_{path}']:.6g}")
        print(f"model_balanced_iip2_{path}_dbm = {min(balanced[path], 200.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
