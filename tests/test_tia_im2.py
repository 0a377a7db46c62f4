import cmath
import math

import numpy as np
import pytest

from megrim import model, tia_im2
from megrim.tones import ToneError

from test_model import R_DEG, R_ON, flat_load, ideal_gates, synthetic_blocks

LOW, HIGH = model.IIP2_TONES_HZ
ORDER = 1                    # the tones' IF lies at order -1
R_DRAIN = 500.0


def products(**values):
    """TiaProducts with every coefficient zero except those given as quantity_product=phasor."""
    fits = {quantity: dict.fromkeys(model.PRODUCTS, 0j) for quantity in ("output", "differential", "common")}
    for key, value in values.items():
        quantity, product = key.rsplit("_", 1)
        fits[quantity][product] = value
    return model.TiaProducts(40e6, 48e6, **fits)


def solution(network, currents):
    """A Solution whose only IF currents are {node index: phasor} at the tone's 40 or 48 MHz."""
    grid = np.zeros((len(model.IF_NODES), len(network.orders)), dtype=complex)
    for node, value in currents.items():
        grid[node, network.orders[-1] - ORDER] = value
    return model.Solution(grid, np.zeros_like(grid), {}, {})


def off_gates():
    return {switch: np.full(model.STEPS, 0.5) for switch in model.SWITCHES}


# TERM

def test_output_product_with_the_core_off_known_answer():
    # core off: nothing loads the inputs, so the term is the open output over Z_T
    tia = products(output_dc=2e5 * (1 + 1j), output_cd=-3e5)
    transimpedance = 9e3 - 2e3j
    network = model.Model(synthetic_blocks(gates=off_gates()), flat_load(own=100.0, transimpedance=transimpedance),
                          tia=tia)
    low = solution(network, {0: 3e-6, 1: -1e-6, 2: 1e-6, 3: 1e-6})     # I: D 2u, C 1u; Q: C 1u
    high = solution(network, {0: 2e-6j, 2: 4e-6, 3: -2e-6})             # I: D 1uj, C 1uj; Q: D 3u, C 1u
    current, quadrature = network.tia_term((LOW, low), (HIGH, high), HIGH - LOW)
    expected_i = (2e5 * (1 + 1j) * 2e-6 * 1e-6j - 3e5 * 1e-6 * 1e-6j) / transimpedance
    expected_q = -3e5 * 1e-6 * 3e-6 / transimpedance
    assert current == pytest.approx(expected_i, rel=1e-9)
    assert quadrature == pytest.approx(expected_q, rel=1e-9)


def test_input_product_loaded_by_a_switch_held_on():
    # 0p held on ties ifip to the drain resistance through R_deg + R_on, so the open common-mode
    # voltage v drives -v / (900 + R_L) into the load at ifip and nothing at ifin
    gates = off_gates()
    gates["0p"] = np.full(model.STEPS, 1.5)
    r_load = 200.0
    tia = products(common_dd=4e5 * cmath.exp(0.5j))
    network = model.Model(synthetic_blocks(r_drain=R_DRAIN, c_ac=1e-6, gates=gates), flat_load(own=r_load), tia=tia)
    low = solution(network, {0: 1e-6, 1: -1e-6})
    high = solution(network, {0: 2e-6, 1: -2e-6})
    current, quadrature = network.tia_term((LOW, low), (HIGH, high), HIGH - LOW)
    common = 4e5 * cmath.exp(0.5j) * 1e-6 * 2e-6
    assert current == pytest.approx(-common / (R_DRAIN + R_DEG + R_ON + r_load) / 2, rel=2e-3)
    assert abs(quadrature) < 1e-9 * abs(current)


def test_zero_coefficients_give_zero():
    network = model.Model(synthetic_blocks(r_drain=500.0), flat_load(own=150.0, cross=20.0), tia=products())
    terms = network.im2_terms()
    assert terms["tia"] == (0, 0)
    assert set(terms) == set(model.TERMS)


def test_term_follows_the_solved_currents():
    load = flat_load(own=150.0, cross=20.0, transimpedance=9e3)
    gates = ideal_gates()
    gates["0p"] = np.where(gates["0p"] > 1.0, 1.7, 0.5)
    blocks = synthetic_blocks(r_drain=500.0, gates=gates)
    one = model.Model(blocks, load, tia=products(output_dc=1e5, common_dd=2e5)).im2_terms()["tia"]
    double = model.Model(blocks, load, tia=products(output_dc=2e5, common_dd=4e5)).im2_terms()["tia"]
    negated = model.Model(blocks, load, tia=products(output_dc=-1e5, common_dd=-2e5)).im2_terms()["tia"]
    assert abs(one[0]) > 0
    assert double[0] == pytest.approx(2 * one[0], rel=1e-9)
    assert negated[0] == pytest.approx(-one[0], rel=1e-9)
    assert model.Model(blocks, None, tia=products(output_dc=1e5)).im2_terms()["tia"] == (0, 0)


def test_products_at_other_tones_are_refused():
    network = model.Model(synthetic_blocks(gates=off_gates()), flat_load(own=100.0), tia=products(output_dd=1e3))
    low = solution(network, {0: 1e-6})
    with pytest.raises(model.ModelError):
        network.tia_term((LOW - 4e6, low), (HIGH, low), HIGH - LOW + 4e6)


def test_garbled_products_are_refused():
    with pytest.raises(model.ModelError):
        model.TiaProducts(40e6, 48e6, {"dd": 1.0}, dict.fromkeys(model.PRODUCTS, 0j), dict.fromkeys(model.PRODUCTS, 0j))
    with pytest.raises(model.ModelError):
        products(output_dc=complex(math.nan, 0))


# FIT FROM THE DECK'S FILES

def write_runs(folder, amplitude, beat, leak=0j, skip=None, garble=None):
    """Deck files whose 8 MHz output is beat a^2 in every run, plus a leak that flips with the sign."""
    time = np.arange(120e-9, 252.2e-9, 0.1e-9)
    for product in model.PRODUCTS:
        for sign, flip in (("plus", 1.0), ("minus", -1.0)):
            name = f"model_tia_im2_{product}_{sign}.txt"
            if name == skip:
                continue
            tone = flip * amplitude * 700.0 * np.sin(2 * math.pi * tia_im2.LOW_HZ * time)
            phasor = beat * amplitude**2 + flip * leak
            output = abs(phasor) * np.cos(2 * math.pi * tia_im2.BEAT_HZ * time + cmath.phase(phasor))
            columns = [time, tone, -tone if product[0] == "d" else tone, output / 2, -output / 2]
            lines = ["time v(inp) v(inn) v(outp) v(outn)"]
            lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
            if name == garble:
                lines[40] = "1.2e-07 0.65 garbled 0.6 0.6"
            (folder / name).write_text("\n".join(lines) + "\n")


def test_fit_known_answer(tmp_path):
    beat = 3e5 * cmath.exp(-1.1j)
    write_runs(tmp_path, 20e-6, beat, leak=4e-8)
    fit = tia_im2.products(tmp_path, 20e-6)
    for product in model.PRODUCTS:
        assert fit.output[product] == pytest.approx(beat, rel=1e-4)
        assert abs(fit.common[product]) < 1e-6 * abs(beat)


def test_missing_or_garbled_run_fails(tmp_path):
    write_runs(tmp_path, 20e-6, 3e5, skip="model_tia_im2_cd_minus.txt")
    with pytest.raises(ToneError):
        tia_im2.products(tmp_path, 20e-6)
    write_runs(tmp_path, 20e-6, 3e5, garble="model_tia_im2_dc_plus.txt")
    with pytest.raises(ToneError):
        tia_im2.products(tmp_path, 20e-6)


def test_nominal_header_drops_mismatch_and_seed():
    header = ("* tt sample 7\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
              ".option seed=7 reltol=1e-4 method=gear\n.temp 27\n")
    assert tia_im2.nominal_header(header) == (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                                              ".option reltol=1e-4 method=gear\n.temp 27\n")
