import math

import numpy as np
import pytest

from megrim import model, model_if, model_runs
from megrim.spice import SpiceError

from test_model import R_DEG, R_ON, flat_load, ideal_gates, synthetic_blocks

IF_HZ = 2e6
THERMAL = 4 * model.BOLTZMANN * 300.0
CELSIUS = 300.0 - 273.15


def held_gates(switch="0p"):
    return {name: np.full(model.STEPS, 1.5 if name == switch else 0.5) for name in model.SWITCHES}


def only(gates, switch="0p"):
    """gates with every switch but one held off."""
    return {name: gates[name] if name == switch else np.full(model.STEPS, 0.5) for name in model.SWITCHES}


def flat_stage(density=1.0, orders=3):
    ones = np.full(2 * orders + 1, density)
    return {"source": (ones, np.zeros_like(ones))}


def harmonic(orders, density, n):
    return density[np.abs(orders) == n].sum()


# RESISTIVE NETWORK

@pytest.mark.parametrize("r_load", [0.0, 200.0])
def test_switch_held_on_is_a_resistive_divider(r_load):
    # 0p always on: the stage's R_d, R_deg, R_on and the load form one loop, so each resistor's
    # EMF 4kTR drives e / R_loop into ifip, and the I path takes half of it
    r_drain = 500.0
    blocks = synthetic_blocks(r_drain=r_drain, c_ac=1e-6, gates=held_gates())
    network = model.Model(blocks, flat_load(own=r_load) if r_load else None)
    loop = r_drain + R_DEG + R_ON + r_load
    orders, densities = network.noise(IF_HZ, flat_stage(), CELSIUS)
    r_deg = densities["r_deg", "0p"][0]
    channel = densities["switch", "0p"][0]
    assert r_deg.sum() == pytest.approx(THERMAL * R_DEG / loop**2 / 4, rel=1e-3)
    assert channel.sum() == pytest.approx(THERMAL * R_ON / loop**2 / 4, rel=1e-3)
    # the network does not switch, so only the IF itself reaches the IF
    assert r_deg[orders == 0].sum() == pytest.approx(r_deg.sum(), rel=1e-6)
    # a unit short-circuit current divides between R_d and the branch
    stage = densities["stage", "source"][0]
    assert stage.sum() == pytest.approx((r_drain / loop) ** 2 / 4, rel=1e-3)
    for name in ("90p", "180p", "0n"):
        assert densities["switch", name].sum() == 0
        assert densities["r_deg", name][0].sum() < 1e-9 * r_deg.sum()


# SWITCHED NETWORK

def test_quarter_window_folds_a_quarter_of_the_branch_noise():
    # the core node held by a small R_d behind a large C_ac: 0p's branch passes e / (R_deg + R_on)
    # to ifip for a quarter of the period, so its power folds by the window's own power, 1/4, of
    # which 1/pi^2 lies at f_LO -+ f, 1/16 at the IF itself and 1/(2 pi^2) at 2 f_LO -+ f
    blocks = synthetic_blocks(r_drain=1e-3, c_ac=1e-6, gates=only(ideal_gates()))
    orders, densities = model.Model(blocks).noise(IF_HZ, flat_stage(), CELSIUS)
    branch = THERMAL * R_DEG / (R_DEG + R_ON) ** 2 / 4
    r_deg = densities["r_deg", "0p"][0]
    assert r_deg.sum() == pytest.approx(branch / 4, rel=2e-3)
    assert harmonic(orders, r_deg, 1) == pytest.approx(branch / math.pi**2, rel=2e-3)
    assert harmonic(orders, r_deg, 0) == pytest.approx(branch / 16, rel=2e-3)
    assert harmonic(orders, r_deg, 2) == pytest.approx(branch / (2 * math.pi**2), rel=2e-3)
    # the channel's current 4kT g(t) is cyclostationary and folds the same way
    channel = densities["switch", "0p"][0]
    assert channel.sum() == pytest.approx(THERMAL * R_ON / (R_DEG + R_ON) ** 2 / 16, rel=2e-3)
    assert harmonic(orders, channel, 1) == pytest.approx(channel.sum() * 4 / math.pi**2, rel=2e-3)


def test_ideal_commutation_folds_the_odd_harmonics():
    # the whole differential drain current goes to the I path as x (w0 - w180): 2/pi^2 of its
    # density at each sideband of f_LO, 2/(9 pi^2) at 3 f_LO and none at the even harmonics. The
    # ideal windows jump within one step, which costs the model about 1% of the fundamental's
    # amplitude, so the closed form holds to 3% and the model's own conversion much closer.
    network = model.Model(synthetic_blocks())
    orders, densities = network.noise(IF_HZ, flat_stage(orders=4), CELSIUS)
    stage = densities["stage", "source"]
    assert harmonic(orders, stage[0], 1) == pytest.approx(4 / math.pi**2, rel=0.03)
    assert harmonic(orders, stage[0], 3) == pytest.approx(4 / (9 * math.pi**2), rel=0.08)
    assert harmonic(orders, stage[0], 2) < 1e-9
    assert harmonic(orders, stage[0], 0) < 1e-9
    assert harmonic(orders, stage[1], 1) == pytest.approx(harmonic(orders, stage[0], 1), rel=1e-3)
    assert stage[0, np.abs(orders) > 4].sum() == 0
    # RF above the LO: a unit differential short-circuit current is the stage's 1 V of EMF per side
    assert stage[0, orders == -1].sum() == pytest.approx(abs(network.norton(IF_HZ)[0]) ** 2, rel=1e-3)
    # a common-mode short-circuit current does not reach either path
    common = network.noise(IF_HZ, {"source": (np.zeros(9), np.ones(9))}, CELSIUS)[1]["stage", "source"]
    assert common.sum() < 1e-9


def test_impulses_match_the_periodic_solution():
    blocks = synthetic_blocks(r_drain=500.0, c_node=20e-15)
    side = model.Side(blocks, "p")
    omega = 2 * math.pi * IF_HZ
    orders = np.arange(-2, 3)
    responses = side.impulses(omega, orders)
    rng = np.random.default_rng(3)
    currents = rng.normal(size=(model.STEPS, 6)) + 1j * rng.normal(size=(model.STEPS, 6))
    expected = side.solve(omega, currents=currents[None], orders=orders)[0][0]
    assert np.einsum("cons,sn->co", responses, currents) == pytest.approx(expected, rel=1e-9, abs=1e-15)


# NOISE FACTOR

def stage_runs(monkeypatch, densities):
    monkeypatch.setattr(model_runs, "stage_noise", lambda folder, if_hz, orders=15: densities)


class FixedNetwork:
    """Stands in for the model: given output densities at orders -3 to 3 and a flat transimpedance."""

    def __init__(self, densities, transimpedance=100.0):
        self.densities = densities
        self.load = flat_load(transimpedance=transimpedance)

    def noise(self, if_hz, stage, temperature_c):
        return np.arange(-3, 4), self.densities


def test_noise_factor_known_answer(monkeypatch, tmp_path):
    # DSB: both sidebands of the source are the reference, the rest of its noise is folding
    stage_runs(monkeypatch, flat_stage())
    source = np.array([[0.5, 0.0, 3.0, 0.2, 1.0, 0.0, 0.3], [0.5, 0.0, 3.0, 0.2, 1.0, 0.0, 0.3]])
    densities = {("stage", "source"): source, ("stage", "pair"): 0.5 * np.ones((2, 7)),
                 ("r_deg", "0p"): np.array([[0, 0, 1.0, 1.0, 1.0, 0, 0], [0, 0, 0, 0, 0, 0, 0.0]])}
    densities.update({(kind, name): np.zeros((2, 7)) for kind in ("r_deg", "switch") for name in model.SWITCHES
                      if (kind, name) not in densities})
    response = model_runs.Response(FixedNetwork(densities), 1e3, {}, {}, {IF_HZ: 2e4})
    factor, shares, (orders, split) = model_runs.noise_figure(tmp_path, response, IF_HZ, CELSIUS)
    assert shares == pytest.approx({"source_folding": 1.0 / 4, "pair": 3.5 / 4, "r_deg": 3.0 / 4,
                                    "switches": 0.0, "tia": 2.0 / 4})
    assert factor == pytest.approx(1 + 9.5 / 4)
    assert split["stage", "pair"] == pytest.approx(0.5 * 1e4 * np.ones((2, 7)))
    # the same densities on the other path give the same factor there
    densities["r_deg", "0p"] = densities["r_deg", "0p"][::-1].copy()
    assert model_runs.noise_figure(tmp_path, response, IF_HZ, CELSIUS)[0] == pytest.approx(factor)
    densities["r_deg", "0p"][1] *= 2
    assert model_runs.noise_figure(tmp_path, response, IF_HZ, CELSIUS)[0] == pytest.approx(1 + 12.5 / 4)


def test_noise_factor_takes_the_worse_path(monkeypatch, tmp_path):
    # a switch held off halves its path's conversion, so that path's factor is the worse one,
    # whichever of I and Q it is
    stage_runs(monkeypatch, flat_stage(density=1e-22, orders=5))

    def factor(broken=None):
        gates = ideal_gates()
        if broken:
            gates[broken] = np.full(model.STEPS, 0.5)
        network = model.Model(synthetic_blocks(r_drain=500.0, gates=gates), flat_load(own=1e-9))
        response = model_runs.Response(network, 1e3, {}, {}, {IF_HZ: 1e-18})
        return model_runs.noise_figure(tmp_path, response, IF_HZ, CELSIUS, orders=5)[0]

    healthy = factor()
    assert factor("0p") == pytest.approx(factor("90p"), rel=1e-3)
    assert factor("90p") > 1.2 * healthy


# BLOCK INPUTS

def write_noise_raw(path, hz, devices):
    """An ASCII raw file of one noise sweep: frequency and each device's density in V/rtHz."""
    names = ["frequency", "onoise_spectrum"] + [f"onoise_{name}" for name in devices]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(hz)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, freq in enumerate(hz):
        values = [freq, 0.0] + [devices[name][point] for name in devices]
        lines.append(f" {point}\t{values[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def stage_folder(folder, orders=2, devices=None, shift=0.0):
    devices = devices or {"rrp": 1e-12, "rrn": 1e-12, "n.xgm.xm1.nsg13_lv_nmos": 3e-12,
                          "n.xloadi.nsg13_lv_nmos": 5e-12}
    for output, scale in (("sense", 1.0), ("sensecm", 0.1)):
        for sweep in ("up", "down"):
            if sweep == "up":
                hz = IF_HZ + np.arange(orders + 1) * model.LO_HZ
            else:
                hz = np.arange(1, orders + 1) * model.LO_HZ - IF_HZ
            # each point's density names its order, so a swapped sweep shows
            signed = np.arange(orders + 1) if sweep == "up" else -np.arange(1, orders + 1)
            values = {name: scale * density * (1 + 0.1 * signed) for name, density in devices.items()}
            write_noise_raw(folder / f"model_gm_{output}_{sweep}_2e6.raw", hz + shift, values)


def test_stage_noise_from_its_sweeps(tmp_path):
    stage_folder(tmp_path)
    groups = model_runs.stage_noise(tmp_path, IF_HZ, orders=2)
    assert set(groups) == {"source", "pair"}
    scale = 1 + 0.1 * np.arange(-2, 3)
    assert groups["source"][0] == pytest.approx(2 * (1e-12 * scale) ** 2)
    assert groups["pair"][0] == pytest.approx((3e-12 * scale) ** 2)
    assert groups["pair"][1] == pytest.approx((0.3e-12 * scale) ** 2)


def test_stage_noise_refuses_missing_or_garbled_sweeps(tmp_path):
    with pytest.raises(SpiceError):
        model_runs.stage_noise(tmp_path, IF_HZ, orders=2)
    stage_folder(tmp_path)
    with pytest.raises(model.ModelError):
        model_runs.stage_noise(tmp_path, IF_HZ, orders=3)
    with pytest.raises(model.ModelError):
        model_runs.stage_noise(tmp_path, 4e6, orders=2)
    stage_folder(tmp_path, shift=1e6)
    with pytest.raises(model.ModelError):
        model_runs.stage_noise(tmp_path, IF_HZ, orders=2)
    stage_folder(tmp_path, devices={"rrp": 1e-12, "r.xother.r1": 1e-12})
    with pytest.raises(model.ModelError):
        model_runs.stage_noise(tmp_path, IF_HZ, orders=2)
    stage_folder(tmp_path, devices={"n.xgm.xm1.nsg13_lv_nmos": 1e-12})
    with pytest.raises(model.ModelError):
        model_runs.stage_noise(tmp_path, IF_HZ, orders=2)
    (tmp_path / "model_gm_sense_up_2e6.raw").write_text("Title: cut short\n")
    with pytest.raises(SpiceError):
        model_runs.stage_noise(tmp_path, IF_HZ, orders=2)


def test_model_refuses_uneven_stage_densities():
    network = model.Model(synthetic_blocks())
    with pytest.raises(model.ModelError):
        network.noise(IF_HZ, {"source": (np.ones(5), np.ones(4))}, CELSIUS)
    with pytest.raises(model.ModelError):
        network.noise(IF_HZ, {"source": (np.ones(4), np.ones(4))}, CELSIUS)
    with pytest.raises(model.ModelError):
        network.noise(IF_HZ, {"source": (np.ones(401), np.ones(401))}, CELSIUS)


# BENCH FIGURES

def test_harmonic_sums_known_answer():
    orders = np.arange(-3, 3)
    harmonics, total = model_if.by_harmonic(orders, [1.0, 2.0, 4.0, 8.0, 16.0, 32.0], highest=3)
    assert harmonics == [8.0, 20.0, 34.0, 1.0]
    assert total == 63.0
    with pytest.raises(ValueError):
        model_if.by_harmonic(orders, [1.0, 2.0, math.nan, 8.0, 16.0, 32.0])
    with pytest.raises(ValueError):
        model_if.by_harmonic(orders, [1.0, 2.0])


def test_bench_takes_the_worse_if_point(monkeypatch, tmp_path):
    shares = {name: 0.1 for name in model_if.SHARES}
    response = model_runs.Response(model.Model(synthetic_blocks()), 2e3,
                                   {freq: [20.0, 20.5] for freq in model_if.RESPONSE_HZ},
                                   {freq: 1.0 for freq in model_if.RESPONSE_HZ}, {})
    monkeypatch.setattr(model_runs, "response", lambda *args, **kwargs: response)
    for factors in ({2e6: 8.0, 8e6: 6.0}, {2e6: 6.0, 8e6: 8.0}):
        split = (np.arange(-1, 2), {("stage", "source"): np.ones((2, 3)), ("r_deg", "0p"): np.ones((2, 3))})
        monkeypatch.setattr(model_runs, "noise_figure",
                            lambda folder, result, freq, temperature, factors=factors: (factors[freq], shares, split))
        figures = model_if.figures(tmp_path, 27.0)
        assert figures["model_nf_dsb_db"] == pytest.approx(10 * math.log10(8.0))
        assert figures["model_nf_2mhz_db"] == pytest.approx(10 * math.log10(factors[2e6]))
    monkeypatch.setattr(model_runs, "noise_figure",
                        lambda folder, result, freq, temperature: (8.0, {"r_deg": 1.0}, split))
    with pytest.raises(model.ModelError):
        model_if.figures(tmp_path, 27.0)
