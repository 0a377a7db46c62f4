import math

import numpy as np
import pytest

from megrim import blocker, blocker_check, iip3, spice, tones
from megrim.tones import ToneError

from test_benches_post import wave
from test_tones import uneven_time

LO = blocker.LO_HZ
REFERENCE_TIME = uneven_time(start=blocker.WINDOWS["reference"][0] - 1e-9,
                              stop=blocker.WINDOWS["reference"][1] + 1e-9)
TIME = uneven_time(start=blocker.WINDOWS["blocked"][0] - 1e-9, stop=blocker.WINDOWS["blocked"][1] + 1e-9)
# port voltage over source EMF, so that the printed port gain and the EMF gain differ
PORT_SHARE = 0.6


def source(time, tones_dbm):
    """Source EMFs and port voltages of a set of {rf_hz: dBm} tones."""
    parts = [(f, tones.emf_peak_for_dbm(level, 100.0) / 2) for f, level in tones_dbm.items()]
    return {"time": time,
            "v(sp3)": wave(time, parts), "v(sn3)": wave(time, [(f, -a) for f, a in parts]),
            "v(rfp)": wave(time, [(f, PORT_SHARE * a) for f, a in parts], 0.21),
            "v(rfn)": wave(time, [(f, -PORT_SHARE * a) for f, a in parts], 0.21)}


def differential(columns, prefix, outputs, time):
    """Differential outputs {path: [(if_hz, volts), ...]} about 0.65 V on nodes prefix{path}p/n."""
    for path, parts in outputs.items():
        columns[f"v({prefix}{path}p)"] = wave(time, [(f, a / 2) for f, a in parts], 0.65)
        columns[f"v({prefix}{path}n)"] = wave(time, [(f, -a / 2) for f, a in parts], 0.65)
    return columns


def emf(level_dbm):
    return tones.emf_peak_for_dbm(level_dbm, 100.0)


def runs(gain8=(14.0, 10.0), gain12=(13.0, 9.0), im2=(-95.0, -92.0), desense=(0.5, 1.5), swing=(0.33, 0.30),
         if_swing=(0.012, 0.020)):
    """Reference, blocked and blocked IF columns with known figures.

    Gains are output volts per volt of source EMF; im2 in dBm referred through gain8; desense in dB
    of the 12 MHz gain; swing and if_swing in volts at 40 MHz.
    """
    wanted = {LO + 8e6: blocker.WANTED_DBM, LO + 12e6: blocker.WANTED_DBM}
    reference = source(REFERENCE_TIME, wanted)
    differential(reference, "out", {path: [(8e6, gain8[index] * emf(blocker.WANTED_DBM)),
                                           (12e6, gain12[index] * emf(blocker.WANTED_DBM))]
                                    for index, path in enumerate(blocker.PATHS)}, REFERENCE_TIME)

    blocked = source(TIME, {LO + 12e6: blocker.WANTED_DBM, LO + 40e6: blocker.BLOCKER_DBM,
                            LO + 48e6: blocker.BLOCKER_DBM})
    outputs = {}
    for index, path in enumerate(blocker.PATHS):
        outputs[path] = [(8e6, gain8[index] * emf(im2[index])),
                         (12e6, gain12[index] * emf(blocker.WANTED_DBM) * 10 ** (-desense[index] / 20)),
                         (40e6, swing[index]), (48e6, 0.8 * swing[index])]
    differential(blocked, "out", outputs, TIME)
    if_nodes = differential({"time": TIME}, "xdut.if",
                            {path: [(40e6, if_swing[index]), (48e6, 0.5 * if_swing[index])]
                             for index, path in enumerate(blocker.PATHS)}, TIME)
    return reference, blocked, if_nodes


# KNOWN ANSWERS

@pytest.mark.parametrize("im2", [(-95.0, -92.0), (-92.0, -95.0)])
def test_product_referred_to_the_input(im2):
    result = blocker.figures(*runs(im2=im2))
    assert result["im2_i_dbm"] == pytest.approx(im2[0], abs=0.02)
    assert result["im2_q_dbm"] == pytest.approx(im2[1], abs=0.02)
    assert result["im2_dbm"] == pytest.approx(-92.0, abs=0.02)


def test_product_is_referred_through_each_path_own_gain():
    # the product volts stay, the reference gain doubles: the referred product falls by 6 dB
    reference, blocked, if_nodes = runs(gain8=(14.0, 10.0))
    doubled, _, _ = runs(gain8=(28.0, 10.0))
    result = blocker.figures(doubled, blocked, if_nodes)
    assert result["im2_i_dbm"] == pytest.approx(-95.0 - 20 * math.log10(2), abs=0.02)
    assert result["im2_q_dbm"] == pytest.approx(-92.0, abs=0.02)


def test_product_twice_the_amplitude_reads_six_db_higher():
    base = blocker.figures(*runs(im2=(-95.0, -95.0)))
    twice = blocker.figures(*runs(im2=(-95.0 + 20 * math.log10(2), -95.0)))
    assert twice["im2_i_dbm"] - base["im2_i_dbm"] == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("desense", [(0.5, 1.5), (1.5, 0.5)])
def test_desense_takes_the_larger_loss(desense):
    result = blocker.figures(*runs(desense=desense))
    assert result["desense_i_db"] == pytest.approx(desense[0], abs=0.01)
    assert result["desense_q_db"] == pytest.approx(desense[1], abs=0.01)
    assert result["desense_db"] == pytest.approx(1.5, abs=0.01)


def test_gain_rise_is_negative_desense():
    result = blocker.figures(*runs(desense=(-0.4, -0.8)))
    assert result["desense_db"] == pytest.approx(-0.4, abs=0.01)


@pytest.mark.parametrize("swing, if_swing", [((0.33, 0.30), (0.012, 0.020)), ((0.30, 0.33), (0.020, 0.012))])
def test_swings_at_40_mhz(swing, if_swing):
    result = blocker.figures(*runs(swing=swing, if_swing=if_swing))
    assert result["tia_swing_40mhz_v"] == pytest.approx(0.33, rel=1e-3)
    assert result["if_swing_40mhz_mv"] == pytest.approx(20.0, rel=1e-3)
    assert result["tia_swing_40mhz_i_v"] == pytest.approx(swing[0], rel=1e-3)


def test_printed_gains_are_port_to_output():
    result = blocker.figures(*runs(gain8=(14.0, 10.0), gain12=(13.0, 9.0)))
    assert result["gain_8mhz_i_db"] == pytest.approx(20 * math.log10(14.0 / PORT_SHARE), abs=0.01)
    assert result["gain_12mhz_q_db"] == pytest.approx(20 * math.log10(9.0 / PORT_SHARE), abs=0.01)


# MISSING OR GARBLED INPUT

def test_missing_vector_fails():
    reference, blocked, if_nodes = runs()
    del if_nodes["v(xdut.ifqn)"]
    with pytest.raises(KeyError):
        blocker.figures(reference, blocked, if_nodes)


def test_reference_without_tones_fails():
    reference, blocked, if_nodes = runs()
    for name in ("v(sp3)", "v(sn3)"):
        reference[name] = np.zeros_like(REFERENCE_TIME)
    with pytest.raises(ToneError):
        blocker.figures(reference, blocked, if_nodes)


def test_swapped_runs_fail():
    reference, blocked, if_nodes = runs()
    with pytest.raises(ToneError):
        blocker.figures(blocked, reference, if_nodes)


def test_weak_blockers_fail():
    reference, _, if_nodes = runs()
    blocked = source(TIME, {LO + 12e6: blocker.WANTED_DBM, LO + 40e6: -26.0, LO + 48e6: -26.0})
    differential(blocked, "out", {path: [(8e6, 1e-5), (12e6, 1e-2)] for path in blocker.PATHS}, TIME)
    with pytest.raises(ToneError, match="expected"):
        blocker.figures(reference, blocked, if_nodes)


def test_short_run_fails():
    reference, blocked, if_nodes = runs()
    keep = TIME < blocker.WINDOWS["blocked"][1] - 20e-9
    blocked = {name: values[keep] for name, values in blocked.items()}
    with pytest.raises(ToneError):
        blocker.figures(reference, blocked, if_nodes)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "blocked").mkdir()
    (tmp_path / "blocked" / "iip3.txt").write_text("time v(sp3)\n1e-9 0.1\n2e-9 nonsense\n")
    with pytest.raises(ToneError):
        blocker.read_run(tmp_path, "blocked")


# DECK

def test_cases_set_parameters_the_deck_has():
    text = iip3.DECK.read_text()
    for parameters, reltol in blocker.check_cases().values():
        spice.with_params(text, parameters)
        assert reltol in (blocker.RELTOL, blocker.TIGHTER_RELTOL)


def test_cases_put_the_tones_in_place():
    cases = blocker.check_cases()
    reference, _ = cases["reference"]
    blocked, _ = cases["blocked"]
    assert (reference["ftwo"], reference["fthree"]) == (2.440e9, 2.444e9)
    assert reference["aref"] == 0.0
    assert (blocked["fref"], blocked["ftwo"], blocked["fthree"]) == (2.444e9, 2.472e9, 2.480e9)
    # -20 dBm available from 100 ohm differential is 44.7 mV of EMF per side
    assert blocked["atwo"] == pytest.approx(44.72e-3, rel=1e-3)
    assert reference["atwo"] == pytest.approx(1.414e-3, rel=1e-3)
    assert cases["floor"][0]["atwo"] == cases["floor"][0]["aref"] == 0.0
    assert cases["blocked_tight"][1] < cases["blocked"][1]


def test_iip3_cases_keep_their_reference_tone():
    # the blocker bench moves fref; every other bench keeps the deck's default
    text = iip3.DECK.read_text()
    assert "fref=2.44e9" in text
    for parameters in iip3.CASES.values():
        assert "fref" not in parameters


# CHECK GATES

def check_result(tolerance_db=0.1, floor_margin_db=30.0):
    reference, blocked, if_nodes = runs()
    _, tight, _ = runs(im2=(-95.0 + tolerance_db, -92.0))
    floor_level = -95.0 - floor_margin_db
    _, floor, _ = runs(im2=(floor_level, floor_level + 3.0))
    return blocker_check.analyse({"reference": reference, "blocked": blocked, "blocked_tight": tight,
                                  "floor": floor}, {"blocked": if_nodes, "blocked_tight": if_nodes})


def test_check_accepts_a_converged_product():
    result = check_result()
    assert blocker_check.refusals(result) == []
    assert result["floor"]["tolerance_i_db"] == pytest.approx(0.1, abs=0.02)
    assert result["floor"]["floor_margin_i_db"] == pytest.approx(30.0, abs=0.02)
    assert "the product stands" in blocker_check.table(result)


@pytest.mark.parametrize("shift", [1.2, -1.2])
def test_check_refuses_a_moving_product(shift):
    reasons = blocker_check.refusals(check_result(tolerance_db=shift))
    assert len(reasons) == 1 and "tighter" in reasons[0] and reasons[0].startswith("I")


def test_check_refuses_a_product_near_its_floor():
    reasons = blocker_check.refusals(check_result(floor_margin_db=12.0))
    assert any("floor" in reason and reason.startswith("I") for reason in reasons)
    assert "refused" in blocker_check.table(check_result(floor_margin_db=12.0))


def test_check_table_needs_one_result(tmp_path, capsys):
    assert blocker_check.main_table(tmp_path) == 1
    assert "results.json" in capsys.readouterr().err
