"""Out-of-band IIP3 from the reference and two-tone transients of the iip3 bench."""

import sys

from megrim import bench, tones

WINDOW = (100e-9, 350e-9)
IF_HZ = 8e6
REFERENCE_HZ = 2.44e9
TWO_TONES_HZ = (2.52e9, 2.60e9)
SOURCE_OHM = 100.0
NAMES = ["v(sp3)", "v(sn3)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]


def _phasor(columns, name, freq):
    return tones.tone(columns["time"], columns[name], freq, *WINDOW)


def _emf(columns, freq):
    return abs(_phasor(columns, "v(sp3)", freq) - _phasor(columns, "v(sn3)", freq))


def _outputs(columns):
    return {
        "i": _phasor(columns, "v(outip)", IF_HZ) - _phasor(columns, "v(outin)", IF_HZ),
        "q": _phasor(columns, "v(outqp)", IF_HZ) - _phasor(columns, "v(outqn)", IF_HZ),
    }


def figures(reference, two_tone):
    reference_dbm = tones.available_power_dbm(_emf(reference, REFERENCE_HZ), SOURCE_OHM)
    powers = [tones.available_power_dbm(_emf(two_tone, f), SOURCE_OHM) for f in TWO_TONES_HZ]
    if abs(powers[0] - powers[1]) > 0.1:
        raise tones.ToneError(f"two tones differ in power: {powers}")
    tone_dbm = sum(powers) / 2
    wanted = _outputs(reference)
    product = _outputs(two_tone)
    result = {"tone_dbm": tone_dbm}
    intercepts = []
    for path in ("i", "q"):
        # power of a 2.44 GHz tone giving the same 8 MHz output as the IM3 product
        equivalent_dbm = reference_dbm + tones.db20(product[path] / wanted[path])
        intercept = tones.iip3_dbm(tone_dbm, equivalent_dbm)
        result[f"im3_{path}_dbc"] = equivalent_dbm - tone_dbm
        result[f"iip3_{path}_dbm"] = intercept
        intercepts.append(intercept)
    result["iip3_dbm"] = tones.worst_low(intercepts)
    return result


def main():
    return bench.post("iip3", lambda folder: figures(tones.read_wrdata(folder / "iip3_ref.txt", NAMES),
                                                     tones.read_wrdata(folder / "iip3_two.txt", NAMES)))


if __name__ == "__main__":
    sys.exit(main())
