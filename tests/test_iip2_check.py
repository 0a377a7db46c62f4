import math

import numpy as np
import pytest

from megrim import iip2_check, tones
from megrim.tones import ToneError

from test_benches_post import wave
from test_tones import uneven_time

HIGH, MIDDLE, LOW = iip2_check.LEVELS_DBM
TIME = uneven_time(start=299e-9, stop=551e-9)
REFERENCE_TIME = uneven_time(start=40e-9, stop=176e-9)


def product_volts(gain, tone_dbm, iip2_dbm):
    """Differential output at 8 MHz of an IM2 product at iip2_dbm through gain."""
    return gain * tones.emf_peak_for_dbm(2 * tone_dbm - iip2_dbm, 100.0)


def two_tone(level_dbm, outputs, second_half=None, emf_scale=1.0):
    """Port EMFs of the two tones and 8 MHz outputs {path: volts}; second_half changes them after 425 ns."""
    emf = tones.emf_peak_for_dbm(level_dbm, 100.0) * emf_scale
    parts = [(f, emf / 2) for f in iip2_check.TONES_HZ]
    columns = {"time": TIME, "v(sp3)": wave(TIME, parts), "v(sn3)": wave(TIME, [(f, -a) for f, a in parts])}
    late = TIME >= 425e-9
    for path, volts in outputs.items():
        after = volts if second_half is None else second_half[path]
        amplitude = np.where(late, after, volts)
        carrier = np.cos(2 * math.pi * 8e6 * TIME + 0.4)
        # the tones' own IF outputs sit at 40 and 48 MHz beside the product
        tones_out = wave(TIME, [(40e6, 0.05), (48e6, 0.05)])
        columns[f"v(out{path}p)"] = 0.65 + (amplitude * carrier + tones_out) / 2
        columns[f"v(out{path}n)"] = 0.65 - (amplitude * carrier + tones_out) / 2
    return columns


def check_runs(imbalance="pin_200mv", gain=(12.0, 8.0), iip2=(35.0, 45.0), slope=2.0, balanced=(70.0, 72.0),
               balanced_slope=4.5, floor_dbm=-170.0, tight_db=0.0, halves_db=0.0):
    """Runs of one imbalance and the no-imbalance case with known IIP2 at the middle level.

    The product moves by slope dB per dB of tone level around the middle level; the no-imbalance
    product by balanced_slope. floor_dbm is the floor run's product referred to the input.
    """
    gains = dict(zip(iip2_check.PATHS, gain))
    reference_emf = tones.emf_peak_for_dbm(-50.0, 100.0)
    reference = {"time": REFERENCE_TIME,
                 "v(sp3)": wave(REFERENCE_TIME, [(iip2_check.REFERENCE_HZ, reference_emf / 2)]),
                 "v(sn3)": wave(REFERENCE_TIME, [(iip2_check.REFERENCE_HZ, -reference_emf / 2)])}
    for path, value in gains.items():
        reference[f"v(out{path}p)"] = wave(REFERENCE_TIME, [(8e6, value * reference_emf / 2)], 0.65)
        reference[f"v(out{path}n)"] = wave(REFERENCE_TIME, [(8e6, -value * reference_emf / 2)], 0.65)
    runs = {"reference": reference}

    def outputs(intercepts, product_slope, level):
        # IIP2 falls by (slope - 2) dB for each dB of level above the middle one
        return {path: product_volts(gains[path], level, value - (product_slope - 2) * (level - MIDDLE))
                for path, value in zip(iip2_check.PATHS, intercepts)}

    for name, intercepts, product_slope in ((imbalance, iip2, slope), ("none", balanced, balanced_slope)):
        for level in iip2_check.LEVELS_DBM:
            volts = outputs(intercepts, product_slope, level)
            later = {path: value * 10 ** (halves_db / 20) for path, value in volts.items()}
            runs[f"{name}_{level:g}"] = two_tone(level, volts, later)
        volts = outputs(intercepts, product_slope, LOW)
        runs[f"{name}_{LOW:g}_tight"] = two_tone(LOW, {p: v * 10 ** (tight_db / 20) for p, v in volts.items()})
    floor = {path: gains[path] * tones.emf_peak_for_dbm(floor_dbm, 100.0) for path in iip2_check.PATHS}
    runs[f"{imbalance}_floor"] = two_tone(LOW, floor, emf_scale=0.0)
    return runs


# KNOWN ANSWERS

@pytest.mark.parametrize("iip2", [(35.0, 45.0), (45.0, 35.0)])
def test_known_answer(iip2):
    result = iip2_check.analyse(check_runs(iip2=iip2), "pin_200mv")
    for path, expected in zip(iip2_check.PATHS, iip2):
        figures = result[path]
        assert figures["status"] == "figure"
        assert figures["iip2_dbm"] == pytest.approx(expected, abs=0.05)
        assert figures[f"iip2_{HIGH:g}_dbm"] == pytest.approx(expected, abs=0.05)
        assert figures["slope"] == pytest.approx(2.0, abs=0.01)
        assert figures["halves_db"] < 0.01
        assert figures["tolerance_db"] == pytest.approx(0.0, abs=0.01)


def test_known_margins():
    result = iip2_check.analyse(check_runs(), "pin_200mv")
    # I at -44 dBm: IM2 at -88 - 35 = -123 dBm, 47 dB over a -170 dBm floor
    assert result["i"]["floor_margin_db"] == pytest.approx(47.0, abs=0.1)
    # no imbalance at -38 dBm: IIP2 70 against 35, so 35 dB; at -44 dBm the no-imbalance product
    # falls 2.5 dB per dB faster, so the least margin is at -38 dBm
    assert result["i"]["balanced_margin_db"] == pytest.approx(35.0, abs=0.1)


def test_gain_is_per_path():
    # unequal gains in both orders: each path is referred through its own reference gain
    for gain in ((12.0, 6.0), (6.0, 12.0)):
        result = iip2_check.analyse(check_runs(gain=gain), "pin_200mv")
        assert result["i"]["iip2_dbm"] == pytest.approx(35.0, abs=0.05)
        assert result["q"]["iip2_dbm"] == pytest.approx(45.0, abs=0.05)


# REFUSED FIGURES

def test_slope_one_product_is_refused():
    result = iip2_check.analyse(check_runs(slope=1.0), "pin_200mv")
    for path in iip2_check.PATHS:
        assert result[path]["status"].startswith("refused")
        assert "slope" in result[path]["status"]
        assert result[path]["slope"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("slope", [1.75, 2.25])
def test_slope_just_outside_the_range_is_refused(slope):
    result = iip2_check.analyse(check_runs(slope=slope), "pin_200mv")
    assert "slope" in result["i"]["status"]


def test_floor_too_close_is_refused():
    # I's IM2 at -44 dBm is -123 dBm, 11 dB over this floor; Q's is -133 dBm, 1 dB over
    result = iip2_check.analyse(check_runs(floor_dbm=-134.0), "pin_200mv")
    assert "floor" in result["i"]["status"]
    assert "floor" in result["q"]["status"]
    assert result["i"]["floor_margin_db"] == pytest.approx(11.0, abs=0.1)


def test_unsettled_window_is_refused():
    result = iip2_check.analyse(check_runs(halves_db=0.8), "pin_200mv")
    assert "halves" in result["i"]["status"]
    assert result["i"]["halves_db"] == pytest.approx(0.8, abs=0.05)


@pytest.mark.parametrize("shift", [1.5, -1.5])
def test_tolerance_not_converged_is_refused(shift):
    result = iip2_check.analyse(check_runs(tight_db=shift), "pin_200mv")
    assert "tighter" in result["i"]["status"]
    assert result["i"]["tolerance_db"] == pytest.approx(shift, abs=0.02)


# BOUNDS

def test_product_near_the_no_imbalance_product_gives_a_bound():
    # Q at 45 dBm against no-imbalance 50 dBm: only 5 dB apart at -38 dBm
    result = iip2_check.analyse(check_runs(balanced=(70.0, 50.0)), "pin_200mv")
    assert result["i"]["status"] == "figure"
    assert result["q"]["status"] == "bound"
    assert result["q"]["balanced_margin_db"] == pytest.approx(5.0, abs=0.1)
    # the imbalance's own product is at most the sum of the two magnitudes
    own = 1 + 10 ** (-5 / 20)
    assert result["q"]["iip2_dbm"] == pytest.approx(45.0 - 20 * math.log10(own), abs=0.05)


def test_near_the_no_imbalance_product_the_bound_stands_whatever_the_slope():
    # the imbalance adds little: its product follows the no-imbalance one at 4.5 dB per dB
    result = iip2_check.analyse(check_runs(iip2=(35.0, 70.0), balanced=(70.0, 72.0), slope=4.5, floor_dbm=-220.0),
                                "pin_200mv")
    assert "slope" in result["i"]["status"]
    assert result["q"]["status"] == "bound"


def test_no_imbalance_case_has_no_floor_or_bound():
    result = iip2_check.analyse(check_runs(balanced_slope=2.0), "none")
    assert result["i"]["status"] == "figure"
    assert "floor_margin_db" not in result["i"]
    assert result["i"]["iip2_dbm"] == pytest.approx(70.0, abs=0.05)
    # as the review runs found it, rising 4.5 dB per dB, the product is no second-order figure
    result = iip2_check.analyse(check_runs(), "none")
    assert "slope 4.50" in result["i"]["status"]


# GARBLED INPUT

def test_missing_run_fails():
    runs = check_runs()
    del runs["pin_200mv_floor"]
    with pytest.raises(KeyError):
        iip2_check.analyse(runs, "pin_200mv")


def test_missing_vector_fails():
    runs = check_runs()
    del runs[f"pin_200mv_{MIDDLE:g}"]["v(outqn)"]
    with pytest.raises(KeyError):
        iip2_check.analyse(runs, "pin_200mv")


def test_reference_without_gain_fails():
    runs = check_runs()
    for name in ("v(outip)", "v(outin)"):
        runs["reference"][name] = np.full_like(REFERENCE_TIME, 0.65)
    with pytest.raises(ToneError):
        iip2_check.analyse(runs, "pin_200mv")


def test_unequal_tones_fail():
    runs = check_runs()
    columns = runs[f"pin_200mv_{HIGH:g}"]
    columns["v(sp3)"] = columns["v(sp3)"] + wave(TIME, [(iip2_check.TONES_HZ[0], 0.01)])
    with pytest.raises(ToneError):
        iip2_check.analyse(runs, "pin_200mv")


def test_short_run_fails():
    runs = check_runs()
    columns = runs[f"pin_200mv_{LOW:g}"]
    keep = columns["time"] < 500e-9
    runs[f"pin_200mv_{LOW:g}"] = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(ToneError):
        iip2_check.analyse(runs, "pin_200mv")


def test_cases_name_every_run_that_analyse_reads():
    names = set(iip2_check.cases())
    for imbalance in iip2_check.IMBALANCES:
        needed = {f"{imbalance}_{level:g}" for level in iip2_check.LEVELS_DBM} | {f"{imbalance}_{LOW:g}_tight"}
        if imbalance != "none":
            needed.add(f"{imbalance}_floor")
        assert needed <= names
    assert "reference" in names
