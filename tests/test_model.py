import math

import numpy as np
import pytest

from megrim import model, model_gain, tones
from megrim.spice import SpiceError
from megrim.tones import ToneError

from test_benches_post import wave
from test_tones import uneven_time

PERIOD = 1 / model.LO_HZ
R_DEG = 300.0
R_ON = 100.0


# SYNTHETIC BLOCKS

def ideal_gates(lead=0.0):
    """Gates that conduct for exactly a quarter period each, phase 0 first."""
    middles = (np.arange(model.STEPS) + 0.5) / model.STEPS
    gates = {}
    for switch in model.SWITCHES:
        quarter = {"0": 0, "90": 1, "180": 2, "270": 3}[switch[:-1]]
        on = (middles * 4 - quarter - lead) % 4 < 1
        gates[switch] = np.where(on, 1.5, 0.5)
    return gates


def synthetic_blocks(even=None, c_node=1e-18, c_ac=1e-9, r_drain=1e12, second=(0.0, 0.0)):
    channel = (np.linspace(0.0, 2.0, 21), np.clip(np.linspace(0.0, 2.0, 21) - 1.0, 0.0, None))
    gates = ideal_gates()
    branches = {}
    for switch in model.SWITCHES:
        branches[switch] = model.Branch(switch, model.ROUTE[switch], R_DEG + R_ON, R_ON,
                                        (even or {}).get(switch, 0.0), gates[switch], 1.5)
    source = model.Source(r_drain, 1e-18, c_ac, 1e-18)
    return model.Blocks(PERIOD, branches, c_node, 1e-18, source, channel, 1.0 + 0j, 1.0 + 0j, 0j, 1.0,
                        {"p": second[0], "n": second[1]})


# FIGURES AND FITS

def test_read_figures(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("period_s = 4.1e-10\nron_0p = 80.5\n")
    assert model.read_figures(path, ["ron_0p"]) == {"period_s": 4.1e-10, "ron_0p": 80.5}
    with pytest.raises(model.ModelError):
        model.read_figures(path, ["ron_0n"])
    path.write_text("period_s = 4.1e-10\nron_0p 80.5\n")
    with pytest.raises(model.ModelError):
        model.read_figures(path)
    path.write_text("ron_0p = nan\n")
    with pytest.raises(model.ModelError):
        model.read_figures(path)
    with pytest.raises(model.ModelError):
        model.read_figures(tmp_path / "none.txt")


def test_core_capacitance_known_answer():
    omega = 2 * math.pi * model.LO_HZ
    c_node, c_deg = 15e-15, 26e-15
    admittance = 1j * omega * c_node + 4 / (R_DEG + 1 / (1j * omega * c_deg))
    assert model.core_capacitance(admittance, omega, R_DEG) == pytest.approx((c_node, c_deg), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.core_capacitance(-admittance.conjugate(), omega, R_DEG)


def test_fit_source_recovers_the_stage():
    stage = model.Source(480.0, 40e-15, 2e-12, 45e-15)
    impedances = {f: 1 / stage.admittance(2 * math.pi * f) for f in (8e6, 2.432e9, 7.296e9)}
    fitted = model.fit_source(impedances)
    for f in (8e6, 2.44e9, 7.296e9):
        omega = 2 * math.pi * f
        assert fitted.admittance(omega) == pytest.approx(stage.admittance(omega), rel=1e-3)


# SWITCHED NETWORK

def test_ideal_commutation_gives_sqrt2_over_pi():
    # the whole drain current through each switch in turn: k = 1
    network = model.Model(synthetic_blocks())
    assert network.share(8e6) == pytest.approx(1.0, rel=0.02)
    current, quadrature = network.norton(8e6)
    assert abs(quadrature) == pytest.approx(abs(current), rel=0.02)


def test_quadrature_leads_for_rf_above_the_lo():
    current, quadrature = model.Model(synthetic_blocks()).norton(8e6)
    assert math.degrees(np.angle(quadrature / current)) == pytest.approx(90.0, abs=3.0)


def test_mixer_resistance_of_a_held_node():
    # the core node held by a large capacitor at a low IF: each IF node sees the branch for a
    # quarter of the period from both sides, so R_mix = R_branch / 0.25
    blocks = synthetic_blocks(c_node=100e-12)
    assert model.Model(blocks).mixer_resistance(1e3) == pytest.approx(4 * (R_DEG + R_ON), rel=0.03)


# SECOND ORDER

def test_balanced_branches_give_no_im2():
    even = {switch: 8000.0 for switch in model.SWITCHES}
    terms = model.Model(synthetic_blocks(even=even, r_drain=500.0)).im2_terms()
    assert abs(terms["switch"][0]) < 1e-9 * abs(model.Model(synthetic_blocks(even={"0p": 8000.0},
                                                                                r_drain=500.0)).im2_terms()["switch"][0])


def test_switch_term_sign_and_scale():
    one = model.Model(synthetic_blocks(even={"0p": 800.0}, r_drain=500.0)).im2_terms()["switch"][0]
    other = model.Model(synthetic_blocks(even={"0n": 800.0}, r_drain=500.0)).im2_terms()["switch"][0]
    double = model.Model(synthetic_blocks(even={"0p": 1600.0}, r_drain=500.0)).im2_terms()["switch"][0]
    assert other == pytest.approx(-one, rel=1e-6)
    assert double == pytest.approx(2 * one, rel=1e-6)
    assert abs(one) > 0


def test_stage_term_needs_unequal_sides():
    blocks = synthetic_blocks(r_drain=500.0, second=(3e-3, 3e-3))
    assert abs(model.Model(blocks).im2_terms()["gm"][0]) == 0
    blocks = synthetic_blocks(r_drain=500.0, second=(3e-3, 2e-3))
    balanced = abs(model.Model(blocks).im2_terms()["gm"][0])  # equal windows still cancel it
    gate = blocks.branches["0p"].gate.copy()
    last = np.where(gate > 1.0)[0][-1]
    gate[last + 1:last + 5] = 1.5  # switch 0p conducts 4 steps longer
    blocks.branches["0p"].gate = gate
    assert balanced < 1e-6 * abs(model.Model(blocks).im2_terms()["gm"][0])


def test_intercept_known_answer():
    # equal at 1 V of EMF per side: a 100 ohm differential source then has 1/200 W
    assert model.intercept_dbm(1.0, 1.0) == pytest.approx(10 * math.log10(5.0), abs=1e-9)
    assert model.intercept_dbm(1.0, 2.0) == pytest.approx(10 * math.log10(5.0) - 6.0206, abs=1e-3)
    assert model.intercept_dbm(1.0, 0.0) == math.inf


# IIP2 FROM TRANSIENT TONES



def test_iip2_intercept_formula():
    assert tones.iip2_dbm(-20.0, -90.0) == pytest.approx(50.0)
    assert tones.iip2_dbm(-90.0, -20.0) == pytest.approx(-160.0)


# MODEL AGAINST TRANSISTORS

def test_gain_error_worst_path_both_orders():
    assert model_gain.gain_error_db([25.0, 24.0], [24.5, 24.9]) == pytest.approx(0.9)
    assert model_gain.gain_error_db([24.0, 25.0], [24.9, 24.5]) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        model_gain.gain_error_db([25.0], [24.5, 24.9])


def test_transistor_gains_known_answer(tmp_path):
    time = uneven_time(stop=180e-9)
    port = 0.004
    columns = {"v(rfp)": wave(time, [(model_gain.RF_HZ, port / 2)], 0.2),
               "v(rfn)": wave(time, [(model_gain.RF_HZ, -port / 2)], 0.2),
               "v(outip)": wave(time, [(8e6, 8 * port)]), "v(outin)": wave(time, [(8e6, -8 * port)]),
               "v(outqp)": wave(time, [(8e6, 4 * port)]), "v(outqn)": wave(time, [(8e6, -4 * port)])}
    path = tmp_path / "iip3.txt"
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    assert model_gain.transistor_gains(path) == pytest.approx((16.0, 8.0), rel=2e-3)
    path.write_text("time v(rfp)\n0 0.2\n")
    with pytest.raises(ToneError):
        model_gain.transistor_gains(path)


def test_stage_iip3_is_read_once():
    assert model_gain.stage_iip3("fund_ua = 1.3e+02\niip3_dbm = 7.118e+00\n") == pytest.approx(7.118)
    with pytest.raises(SpiceError):
        model_gain.stage_iip3("iip3_dbm = 7\niip3_dbm = 8\n")
    with pytest.raises(SpiceError):
        model_gain.stage_iip3("no figure\n")


def test_tia_share_known_answer():
    # 1 V/V from EMF to output: the source gives 2 * 4kT * 100 * 1 at the output
    source = 2 * 4 * model.BOLTZMANN * 300.0 * 100.0
    assert model.tia_share(3 * source, 1.0, 2.0, 300.0 - 273.15) == pytest.approx(3.0)
    assert model.tia_share(3 * source, 2.0, 2.0, 300.0 - 273.15) == pytest.approx(0.75)
    with pytest.raises(model.ModelError):
        model.tia_share(source, 0.0, 2.0, 27.0)


def test_command_prints_figures_and_refuses_bad_ones(tmp_path, monkeypatch, capsys):
    from megrim import bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.command("demo", lambda folder: {"gain_db": 24.5}) == 0
    assert "gain_db = 24.5" in capsys.readouterr().out
    assert bench.command("demo", lambda folder: {"gain_db": math.inf}) == 1
    assert bench.command("demo", lambda folder: {"gain_db": math.nan}) == 1

    def broken(folder):
        raise model.ModelError("no figures")

    assert bench.command("demo", broken) == 1
    assert "gain_db" not in capsys.readouterr().out
