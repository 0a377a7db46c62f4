"""Out-of-band IIP3 from the reference, two-tone and no-tone transients of the iip3 bench."""

from megrim import tones

WINDOW = (50e-9, 175e-9)  # one period of 8 MHz, which every tone and the LO divide
# The two-tone and no-tone runs settle longer. Their start transient, from the tones starting at
# full size or from the preset operating point, decays with the TIA's feedback time constant
# (12 ns at tt), and from 50 ns it read the IM3 product 8 dB high.
TONE_WINDOW = (125e-9, 250e-9)
IF_HZ = 8e6
# Tones and LO are all multiples of 8 MHz. No product below sixth order of the two tones' IF
# images (88 and 168 MHz) lands on these bins, so with the tones on they show the simulator's own
# floor, which the run with no tone cannot show in a balanced circuit.
FLOOR_BINS_HZ = (16e6, 24e6)
REFERENCE_HZ = 2.44e9
TWO_TONES_HZ = (2.52e9, 2.60e9)
SOURCE_OHM = 100.0
SLOPE_RANGE = (2.5, 3.5)
FLOOR_MARGIN_DB = 20.0
LEVEL_STEP_DB = 3.0  # least spacing of the two tone levels for a slope
NAMES = ["v(sp3)", "v(sn3)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
# one folder a run, each written by the iip3 deck (see megrim.iip3)
FILES = {"reference": "reference/iip3.txt", "two": "two/iip3.txt", "two_low": "two_low/iip3.txt",
         "floor": "floor/iip3.txt"}
PATHS = ("i", "q")


def _phasor(columns, name, freq, window):
    return tones.tone(columns["time"], columns[name], freq, *window)


def _emf(columns, freq, window=WINDOW):
    return abs(_phasor(columns, "v(sp3)", freq, window) - _phasor(columns, "v(sn3)", freq, window))


def _outputs(columns, freq=IF_HZ, window=WINDOW):
    return {
        "i": _phasor(columns, "v(outip)", freq, window) - _phasor(columns, "v(outin)", freq, window),
        "q": _phasor(columns, "v(outqp)", freq, window) - _phasor(columns, "v(outqn)", freq, window),
    }


def _tone_dbm(columns):
    powers = [tones.available_power_dbm(_emf(columns, f, TONE_WINDOW), SOURCE_OHM) for f in TWO_TONES_HZ]
    if abs(powers[0] - powers[1]) > 0.1:
        raise tones.ToneError(f"two tones differ in power: {powers}")
    return sum(powers) / 2


def _farthest_from_three(slopes):
    return max(slopes, key=lambda slope: abs(slope - 3))


def figures(reference, two, two_low, floor):
    """IIP3 at the higher tone level, with the IM3 slope between the levels and the floor."""
    reference_dbm = tones.available_power_dbm(_emf(reference, REFERENCE_HZ), SOURCE_OHM)
    wanted = _outputs(reference)

    def equivalent_dbm(columns, freq=IF_HZ, window=TONE_WINDOW):
        # power of a 2.44 GHz tone giving the same output at 8 MHz
        return {path: reference_dbm + tones.db20(output / wanted[path])
                for path, output in _outputs(columns, freq, window).items()}

    def bin_floor_dbm(columns):
        floors = [equivalent_dbm(columns, freq) for freq in FLOOR_BINS_HZ]
        return {path: max(floor[path] for floor in floors) for path in PATHS}

    tone_dbm = _tone_dbm(two)
    low_dbm = _tone_dbm(two_low)
    step = tone_dbm - low_dbm
    if abs(step) < LEVEL_STEP_DB:
        raise tones.ToneError(f"tone levels {tone_dbm:.2f} and {low_dbm:.2f} dBm are too close for a slope")
    product = equivalent_dbm(two)
    product_low = equivalent_dbm(two_low)
    floor_dbm = equivalent_dbm(floor)
    beside = bin_floor_dbm(two)
    beside_low = bin_floor_dbm(two_low)

    result = {"tone_dbm": tone_dbm, "tone_low_dbm": low_dbm}
    intercepts, slopes, margins = [], [], []
    for path in PATHS:
        intercept = tones.iip3_dbm(tone_dbm, product[path])
        slope = (product[path] - product_low[path]) / step
        margin = min(min(product[path], product_low[path]) - floor_dbm[path],
                     product[path] - beside[path], product_low[path] - beside_low[path])
        result[f"im3_{path}_dbc"] = product[path] - tone_dbm
        result[f"iip3_{path}_dbm"] = intercept
        result[f"im3_slope_{path}"] = slope
        intercepts.append(intercept)
        slopes.append(slope)
        margins.append(margin)
    result["iip3_dbm"] = tones.worst_low(intercepts)
    result["im3_slope"] = _farthest_from_three(slopes)
    result["floor_dbm"] = tones.worst_high(floor_dbm.values())
    result["floor_tones_dbm"] = tones.worst_high([*beside.values(), *beside_low.values()])
    result["im3_margin_db"] = tones.worst_low(margins)
    return result


def check(result):
    """Refuse an intercept whose IM3 is not third-order or stands too close to the floor."""
    slope = result["im3_slope"]
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise tones.ToneError(f"IM3 slope {slope:.3f} dB/dB lies outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]} "
                              f"(I {result['im3_slope_i']:.3f}, Q {result['im3_slope_q']:.3f})")
    margin = result["im3_margin_db"]
    if margin < FLOOR_MARGIN_DB:
        raise tones.ToneError(f"IM3 stands only {margin:.1f} dB above the floor (no tone {result['floor_dbm']:.1f} dBm, "
                              f"beside the tones {result['floor_tones_dbm']:.1f} dBm), less than {FLOOR_MARGIN_DB:g} dB")
    return result


def load(folder):
    runs = {key: tones.read_wrdata(folder / name, NAMES) for key, name in FILES.items()}
    return check(figures(runs["reference"], runs["two"], runs["two_low"], runs["floor"]))
