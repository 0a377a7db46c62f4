import cmath
import math

import numpy as np
import pytest

from megrim import model, model_gain, model_iip2, model_runs, tones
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


def synthetic_stage(second=(0.0, 0.0)):
    # the port follows its own EMF, the gate stays put, so |v_gs| is the port voltage
    short = {("dm", "p"): 1.0 + 0j, ("dm", "n"): -1.0 + 0j, ("cm", "p"): 1.0 + 0j, ("cm", "n"): 1.0 + 0j}
    return model.Stage(short, dict(short), {key: 0j for key in short}, {"p": (0j, 0j), "n": (0j, 0j)},
                       {"p": second[0], "n": second[1]})


def synthetic_blocks(even=None, c_node=1e-18, c_ac=1e-9, r_drain=1e12, second=(0.0, 0.0), gates=None,
                     resistance=R_DEG + R_ON):
    levels = np.linspace(0.0, 2.0, 21)
    channel = (levels, np.clip(levels - 1.0, 0.0, None), -(levels > 1.0).astype(float))
    gates = gates or ideal_gates()
    branches = {}
    for switch in model.SWITCHES:
        branches[switch] = model.Branch(switch, model.ROUTE[switch], resistance, R_ON,
                                        (even or {}).get(switch, 0.0), gates[switch], 1.5)
    source = model.Source(r_drain, 1e-18, c_ac, 1e-18)
    return model.Blocks(PERIOD, branches, c_node, 1e-18, source, channel, synthetic_stage(second))


def flat_load(own=0.0, cross=0.0, transimpedance=1.0):
    """A load equal at every frequency: own and cross impedance of the two inputs of each path."""
    hz = np.logspace(5, 12, 15)
    ones = np.ones_like(hz)
    return model.Load(hz, 2 * (own - cross) * ones, (own + cross) * ones, transimpedance * ones)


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


# IF LOAD AND ITS CLOSURE

def test_load_matrix_known_answer():
    load = flat_load(own=30.0 - 5j, cross=10.0 + 2j)
    matrix = load.matrix(40e6)
    assert matrix @ np.array([1.0, 1.0]) == pytest.approx([40.0 - 3j, 40.0 - 3j])
    assert (matrix @ np.array([1.0, -1.0]))[0] - (matrix @ np.array([1.0, -1.0]))[1] == pytest.approx(40.0 - 14j)
    assert load.matrix(-40e6) == pytest.approx(matrix.conj())


def test_load_interpolates_between_points():
    hz = np.array([1e6, 1e7, 1e8])
    load = model.Load(hz, np.array([10.0, 20.0, 40.0]), np.ones(3), np.array([1.0, 1.0j, -1.0]))
    assert load.matrix(math.sqrt(1e6 * 1e7))[0, 0] - load.matrix(math.sqrt(1e6 * 1e7))[0, 1] == pytest.approx(7.5)
    assert load.transimpedance_at(-1e7) == pytest.approx(-1j)


def test_load_outside_its_sweep_raises():
    load = flat_load(own=50.0)
    for freq in (0.0, 5e4, -5e4, 2e12):
        with pytest.raises(model.ModelError):
            load.matrix(freq)
    with pytest.raises(model.ModelError):
        model.Model(synthetic_blocks(r_drain=500.0), load, harmonics=450).norton(8e6)


def test_garbled_load_is_refused():
    hz = np.array([1e6, 1e7, 1e8])
    with pytest.raises(model.ModelError):
        model.Load(hz[::-1], np.ones(3), np.ones(3), np.ones(3))
    with pytest.raises(model.ModelError):
        model.Load(hz, np.ones(2), np.ones(3), np.ones(3))
    with pytest.raises(model.ModelError):
        model.Load(hz, np.array([1.0, math.nan, 1.0]), np.ones(3), np.ones(3))


def test_load_from_the_deck_rows():
    hz = np.array([1e6, 1e7])
    # v_p, v_n and the output as real and imaginary pairs
    differential = np.column_stack([hz, [60, 70], [5, 6], [-60, -70], [-5, -6], [11e3, 10e3], [0, -1e3]])
    common = np.column_stack([hz, [3e3, 2e3], [0, -1e3], [3e3, 2e3], [0, -1e3], [0, 0], [0, 0]])
    load = model_runs.load_from(differential, common)
    assert load.differential == pytest.approx([120 + 10j, 140 + 12j])
    assert load.common == pytest.approx([3e3, 2e3 - 1e3j])
    assert load.transimpedance == pytest.approx([11e3, 10e3 - 1e3j])


def test_closure_tends_to_ideal_grounds():
    blocks = synthetic_blocks(even={"0p": 800.0}, r_drain=500.0, c_node=20e-15)
    ideal = model.Model(blocks)
    small = model.Model(blocks, flat_load(own=1e-6, cross=2e-7))
    larger = model.Model(blocks, flat_load(own=1e-3, cross=2e-4))
    for network in (small, larger):
        assert network.norton(8e6) == pytest.approx(ideal.norton(8e6), rel=1e-3)
    assert small.norton(8e6)[0] == pytest.approx(ideal.norton(8e6)[0], rel=1e-8)
    assert small.im2_terms()["switch"][0] == pytest.approx(ideal.im2_terms()["switch"][0], rel=1e-6)
    assert small.mixer_resistance(8e6) == pytest.approx(ideal.mixer_resistance(8e6), rel=1e-8)
    # the departure grows with the load
    gap_small = abs(small.norton(8e6)[0] - ideal.norton(8e6)[0])
    gap_larger = abs(larger.norton(8e6)[0] - ideal.norton(8e6)[0])
    assert gap_larger == pytest.approx(1000 * gap_small, rel=0.01)


def test_closure_of_a_switch_held_on():
    # only 0p conducts, always: the drain current divides between R_drain and the branch with
    # the load in series, I_load = I R_d / (R_d + R_branch + R_L)
    gates = {switch: np.full(model.STEPS, 1.5 if switch == "0p" else 0.5) for switch in model.SWITCHES}
    blocks = synthetic_blocks(r_drain=500.0, c_ac=1e-6, gates=gates)
    for r_load in (0.0, 200.0, 1000.0):
        network = model.Model(blocks, flat_load(own=r_load) if r_load else None)
        solution = network.closed(10e6, drains={"p": 1.0})
        zero = network.orders.tolist().index(0)
        current = solution.currents[0, zero]
        assert current == pytest.approx(500.0 / (500.0 + R_DEG + R_ON + r_load), rel=1e-3)
        assert solution.voltages[0, zero] == pytest.approx(r_load * current, rel=1e-3)
        others = np.delete(solution.currents[0], zero)
        assert np.max(np.abs(others)) < 1e-6


def test_closure_of_switching_branches_against_a_series_resistor():
    # with the n side off and no deg capacitance, a resistive load behind each p switch is R_L
    # added in series with its branch. The windows ramp over 5% of the period, because a jump
    # of a stiff deg node costs either solution a different error in its first step.
    middles = (np.arange(model.STEPS) + 0.5) / model.STEPS
    gates = {}
    for switch in model.SWITCHES:
        quarter = {"0": 0, "90": 1, "180": 2, "270": 3}[switch[:-1]]
        start = (middles - quarter / 4 + 0.5) % 1 - 0.5
        level = np.minimum(np.clip((start + 0.025) / 0.05, 0, 1), np.clip((0.275 - start) / 0.05, 0, 1))
        gates[switch] = 0.5 + (level if switch.endswith("p") else 0.0)
    r_load = 300.0
    closed = model.Model(synthetic_blocks(r_drain=500.0, gates=gates), flat_load(own=r_load), harmonics=40)
    series = model.Model(synthetic_blocks(r_drain=500.0, gates=gates, resistance=R_DEG + R_ON + r_load))
    ideal = model.Model(synthetic_blocks(r_drain=500.0, gates=gates))
    rf = model.LO_HZ + 8e6
    expected = series.paths(series.closed(rf, drains={"p": 1.0}).currents, -1)
    found = closed.paths(closed.closed(rf, drains={"p": 1.0}).currents, -1)
    without = ideal.paths(ideal.closed(rf, drains={"p": 1.0}).currents, -1)
    assert abs(without[0]) > 1.2 * abs(expected[0])
    assert found[0] == pytest.approx(expected[0], rel=0.01)
    assert found[1] == pytest.approx(expected[1], rel=0.01)


def test_orders_beyond_the_harmonics_are_refused():
    network = model.Model(synthetic_blocks(), harmonics=2)
    with pytest.raises(model.ModelError):
        network.paths(np.zeros((4, 5)), 3)


# SECOND ORDER OF THE IF SWING

def test_beat_product_against_the_time_domain():
    # LO at 1 Hz, tones at 1.25 and 1.375 Hz: the beat lies at 0.125 + m, apart from every other product
    rng = np.random.default_rng(7)
    orders = np.arange(-3, 4)
    envelopes = rng.normal(size=(4, len(orders))) + 1j * rng.normal(size=(4, len(orders)))
    time = np.arange(8 * 512) / 512
    waves = [np.exp(2j * math.pi * np.outer(time, orders)) @ envelope for envelope in envelopes]
    x_low, y_low, x_high, y_high = waves
    x = (x_low * np.exp(2j * math.pi * 1.25 * time) + x_high * np.exp(2j * math.pi * 1.375 * time)).real
    y = (y_low * np.exp(2j * math.pi * 1.25 * time) + y_high * np.exp(2j * math.pi * 1.375 * time)).real
    product = x * y
    envelope = model.beat_product(x_low, y_low, x_high, y_high)
    for order in range(-4, 5):
        freq = 0.125 + order
        measured = 2 * np.mean(product * np.exp(-2j * math.pi * freq * time))
        expected = np.mean(envelope * np.exp(-2j * math.pi * order * time))
        assert measured == pytest.approx(expected, rel=1e-9, abs=1e-12)
    # a square: the familiar conj(a) b
    assert model.beat_product(2j, 2j, 3.0, 3.0) == pytest.approx(np.conj(2j) * 3.0)


def test_resistance_slope_known_answer():
    # g = (v_g - 1 - v_ch) / (0.5 R_on) near the on level: dR/dv_ch = 0.5 R_on / (v_g - 1)^2
    blocks = synthetic_blocks()
    branch = blocks.branches["0p"]
    slope = branch.resistance_slope(blocks.channel)
    on = branch.gate > 1.0
    assert slope[on] == pytest.approx(np.full(on.sum(), 0.5 * R_ON / 0.25))
    assert np.all(slope[~on] == 0)


def test_if_swing_of_a_switch_held_on():
    # 0p always on into R_L: i = R_d / (R_d + R_branch + R_L) per tone, v = R_L i, and the
    # channel's slope gives an EMF of 200 ohm/V times v i at the beat, which drives the same loop
    gates = {switch: np.full(model.STEPS, 1.5 if switch == "0p" else 0.5) for switch in model.SWITCHES}
    r_load = 200.0
    network = model.Model(synthetic_blocks(r_drain=500.0, c_ac=1e-6, gates=gates), flat_load(own=r_load))
    tone = 500.0 / (500.0 + R_DEG + R_ON + r_load)
    emf = 0.5 * R_ON / 0.25 * r_load * tone**2
    current, quadrature = network.im2_terms()["if_swing"]
    assert current == pytest.approx(-emf / (500.0 + R_DEG + R_ON + r_load) / 2, rel=2e-3)
    assert abs(quadrature) < 1e-9 * abs(current)


def test_if_swing_needs_an_imbalance_and_scales_with_the_slope():
    load = flat_load(own=150.0, cross=20.0)

    def term(offset=0.0, slope_scale=1.0):
        gates = ideal_gates()
        gates["0p"] = np.where(gates["0p"] > 1.0, 1.5 + offset, 0.5)
        blocks = synthetic_blocks(r_drain=500.0, gates=gates)
        levels, values, slopes = blocks.channel
        blocks.channel = (levels, values, slope_scale * slopes)
        return model.Model(blocks, load).im2_terms()["if_swing"][0]

    balanced = abs(term())
    raised = term(offset=0.2)
    assert balanced < 1e-9 * abs(raised)
    assert term(offset=0.2, slope_scale=2.0) == pytest.approx(2 * raised, rel=1e-9)
    assert abs(model.Model(synthetic_blocks(r_drain=500.0)).im2_terms()["if_swing"][0]) == 0


# STAGE AND DRIVE

def test_drive_known_answer():
    assert model.drive() == pytest.approx((1.0, -1.0))
    p, n = model.drive(1.0, 5.0)
    assert abs(p - n) == pytest.approx(2.0)
    assert abs(p) / abs(n) == pytest.approx(10 ** (1 / 20))
    assert math.degrees(cmath.phase(-p / n)) == pytest.approx(5.0)
    with pytest.raises(model.ModelError):
        model.drive(math.nan, 0.0)


def stage_figures(own_slope, cross_slope, gate_own, gate_other):
    """Block deck figures of a symmetric two-port with known slopes and gate coupling."""
    figures = {"second_p": 1e-3, "second_n": 2e-3}
    for mode, sign in (("dm", -1), ("cm", 1)):
        port = {"p": 0.45 - 0.05j, "n": sign * (0.45 - 0.05j)}
        opened = {"p": 2.5 - 2.6j, "n": sign * (2.5 - 2.6j)}
        for side, other in (("p", "n"), ("n", "p")):
            values = {"short": 8e-3 - 1e-3j if side == "p" else sign * (8e-3 - 1e-3j), "port": port[side],
                      "gate": gate_own * port[side] + gate_other * port[other], "open": opened[side],
                      "portopen": port[side] + own_slope * opened[side] + cross_slope * opened[other]}
            for name, value in values.items():
                figures[f"{name}_re_{side}_{mode}"] = complex(value).real
                figures[f"{name}_im_{side}_{mode}"] = complex(value).imag
    return figures


def test_stage_two_port_known_answer():
    stage = model.stage_from(stage_figures(0.02 - 0.01j, -0.005j, 0.04, 0.94))
    assert stage.gate["p"] == pytest.approx((0.04, 0.94))
    drive = model.drive(1.0, 5.0)
    nodes = {"p": 0.3 + 0.1j, "n": -0.2 + 0.05j}
    modes = model.Stage.modes(drive)
    ports = stage.ports(drive, nodes)
    expected_p = ((0.45 - 0.05j) * (modes["dm"] + modes["cm"]) + (0.02 - 0.01j) * nodes["p"]
                  - 0.005j * nodes["n"])
    assert ports["p"] == pytest.approx(expected_p)
    gates = stage.gate_source(ports)
    assert gates["n"] == pytest.approx(0.94 * ports["p"] + 0.04 * ports["n"] - ports["n"])
    assert stage.short_current("n", (1.0, -1.0)) == pytest.approx(-(8e-3 - 1e-3j))


def test_stage_without_open_voltage_is_refused():
    figures = stage_figures(0.02, 0.0, 0.04, 0.94)
    figures["open_re_p_cm"] = figures["open_im_p_cm"] = 0.0
    with pytest.raises(model.ModelError):
        model.stage_from(figures)
    figures = stage_figures(0.02, 0.0, 0.04, 0.94)
    del figures["gate_re_n_dm"]
    with pytest.raises(KeyError):
        model.stage_from(figures)


def test_unequal_drive_moves_the_stage_terms():
    # an unequal drive gives the sides unequal gate swings, so the gm term appears with equal
    # devices once the windows differ
    gates = ideal_gates()
    last = np.where(gates["0p"] > 1.0)[0][-1]
    gates["0p"][last + 1:last + 5] = 1.5
    network = model.Model(synthetic_blocks(r_drain=500.0, second=(3e-3, 3e-3), gates=gates))
    assert abs(network.im2_terms()["gm"][0]) == 0
    assert abs(network.im2_terms(drive=model.drive(1.0, 5.0))["gm"][0]) > 0


# ENTRY POINT FOR THE CHECK

def test_iip2_at_refuses_unknown_imbalances(tmp_path):
    with pytest.raises(model.ModelError):
        model_runs.iip2_at(tmp_path, {"offset": {"0p": 0.2}})
    with pytest.raises(model.ModelError):
        model_runs.iip2_at(tmp_path, {"offsets": {"0x": 0.2}})
    with pytest.raises(model.ModelError):
        model_runs.iip2_at(tmp_path, {"skew90_s": math.inf})


def test_model_iip2_figures_worst_path_and_ceiling(monkeypatch):
    def fake(folder, imbalance):
        terms = {name: {"i": 70.0, "q": 65.0} for name in model.TERMS}
        terms["gm"] = {"i": math.inf, "q": 250.0}
        return {"i": 54.0, "q": 58.0, "terms": terms}

    monkeypatch.setattr(model_runs, "iip2_at", fake)
    result = model_iip2.figures("unused")
    assert result["iip2_dbm"] == 54.0
    assert result["iip2_55_pass"] == 0.0
    assert result["iip2_switch_dbm"] == 65.0
    assert result["iip2_gm_dbm"] == model_iip2.CEILING_DBM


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
