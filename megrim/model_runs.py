"""Block runs that feed the behavioural model, at the corner and sample that signoff sets."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from megrim import model, nf, spice, tia_im2, tones

CORE_DECK = Path("benches/model_core.sp")
GM_DECK = Path("benches/model_gm.sp")
TIA_DECK = Path("benches/model_tia.sp")
LOAD_DECK = Path("benches/model_load.sp")
IMBALANCES = ("offsets", "skew90_s", "balance_db", "tilt_deg")
# IF points of the stage deck's noise sweeps, as the deck names its files
NOISE_POINTS = {2e6: "2e6", 8e6: "8e6"}
NOISE_ORDERS = 15            # stage noise at f + k f_LO for |k| up to this
STAGE_GROUPS = [
    (r"^rr[pn]$", "source"),
    (r"\.xgm\.xrl", "r_l"),
    (r"\.xgm\.xrs", "r_s"),
    (r"\.xgm\.xm", "pair"),
    (r"\.xgm\.", "stage_other"),
    (r"\.xbias\.", "stage_other"),
    (r"\.xload", "bench"),
]


def blocks(folder, offsets=None, skew90_s=0.0, noise_orders=0):
    """Run the core and transconductance block decks in folder and return the model's parameters.

    offsets: {switch: volts} moved onto single gate-bias pins, and skew90_s: the lo90 input made
    late, for a known imbalance. noise_orders above zero has the stage deck write its noise at
    the core nodes up to that LO order as well.
    """
    unknown = set(offsets or {}) - set(model.SWITCHES)
    if unknown:
        raise model.ModelError(f"no switch named {', '.join(sorted(unknown))}")
    params = {f"offset{switch}": value for switch, value in (offsets or {}).items()}
    if skew90_s:
        params["skew90"] = skew90_s
    if not all(math.isfinite(value) for value in params.values()):
        raise model.ModelError("an imbalance is not finite")
    folder = Path(folder)
    spice.prepare(folder)
    core = CORE_DECK.read_text()
    if params:
        core = spice.with_params(core, params)
    spice.run(folder, "model_core", spice.signoff_deck(core))
    stage = GM_DECK.read_text()
    if noise_orders:
        stage = spice.with_params(stage, {"noiseorders": noise_orders})
    spice.run(folder, "model_gm", spice.signoff_deck(stage))
    core_figures = model.read_figures(folder / "model_core.txt", model.CORE_NAMES + ["voff_v"])
    gm_figures = model.read_figures(folder / "model_gm.txt", model.GM_NAMES)
    gates = tones.read_wrdata(folder / "model_gates.txt", [f"v(xcore.g{s})" for s in model.SWITCHES])
    channel = sweep(folder / "model_channel.txt", 3)
    blocks = model.blocks_from(core_figures, gm_figures, gates, (channel[:, 0], channel[:, 1], channel[:, 2]))
    return blocks, core_figures["voff_v"]


def load(folder, voff_v):
    """The IF load of one path from its block deck, the switches held off at voff_v."""
    folder = Path(folder)
    spice.prepare(folder)
    deck = spice.with_params(LOAD_DECK.read_text(), {"voff": voff_v})
    spice.run(folder, "model_load", spice.signoff_deck(deck))
    differential = sweep(folder / "model_load_dm.txt", 7)
    common = sweep(folder / "model_load_cm.txt", 7)
    if differential.shape != common.shape or not np.allclose(differential[:, 0], common[:, 0], rtol=1e-9):
        raise spice.SpiceError("the load's two runs have different points")
    return load_from(differential, common)


def load_from(differential, common):
    """Load from the rows (frequency, v_p, v_n, v_out,diff as real and imaginary pairs) of the runs
    with currents into the inputs in antiphase and in phase."""
    def phasors(rows, first):
        return rows[:, first] + 1j * rows[:, first + 1]

    return model.Load(differential[:, 0], phasors(differential, 1) - phasors(differential, 3),
                      (phasors(common, 1) + phasors(common, 3)) / 2, phasors(differential, 5))


def sweep(path, columns):
    """Rows of numbers under a one-line header, as ngspice's wrdata writes them."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 10:
        raise spice.SpiceError(f"{path}: not a sweep of {columns} columns")
    return data


def transimpedance(folder, rmix_ohm, voff_v):
    """TIA transimpedance and output noise with R_mix across its inputs: (hz, complex ohm, V/rtHz)."""
    folder = Path(folder)
    spice.prepare(folder)
    deck = spice.with_params(TIA_DECK.read_text(), {"rmix": rmix_ohm, "voff": voff_v})
    spice.run(folder, "model_tia", spice.signoff_deck(deck))
    data = sweep(folder / "model_tia.txt", 3)
    noise = sweep(folder / "model_tia_noise.txt", 2)
    if not np.allclose(noise[:, 0], data[:, 0], rtol=1e-9):
        raise spice.SpiceError("the TIA's noise and AC sweeps have different points")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], noise[:, 1]


@dataclass
class Response:
    network: model.Model
    rmix: float              # ohm, at the IF where the TIA deck takes it
    gains: dict              # freq: [gain I, gain Q] in dB
    shares: dict             # freq: the TIA's share of F - 1 against the source's conversion
    tia_noise: dict          # freq: the TIA's output density, V^2/Hz


def response(folder, freqs, temperature_c=27.0, if_hz=8e6, noise_orders=0):
    """The model at this corner: network, R_mix at if_hz, gains and the TIA's noise at freqs.

    The gain is the current into the load times the load's own transimpedance. The TIA's noise
    comes from its deck with R_mix across its inputs.
    """
    folder = Path(folder)
    blocks_, voff = blocks(folder / "blocks", noise_orders=noise_orders)
    network = model.Model(blocks_, load(folder / "load", voff))
    rmix = network.mixer_resistance(if_hz)
    hz, _, noise = transimpedance(folder / "tia", rmix, voff)
    gains, shares, densities = {}, {}, {}
    for freq in freqs:
        transfer = network.load.transimpedance_at(freq)
        gains[freq] = [tones.db20(g) for g in network.gains(freq, transfer)]
        if not hz[0] <= freq <= hz[-1]:
            raise spice.SpiceError(f"{freq:g} Hz lies outside the TIA's noise sweep")
        densities[freq] = float(np.interp(np.log(freq), np.log(hz), noise)) ** 2
        shares[freq] = model.tia_share(densities[freq], network.norton(freq)[0], transfer, temperature_c)
    return Response(network, rmix, gains, shares, densities)


# NOISE OF THE MODEL

def stage_group(device):
    for pattern, group in STAGE_GROUPS:
        if re.search(pattern, device):
            return group
    raise model.ModelError(f"stage noise source {device} belongs to no known group")


def stage_noise(folder, if_hz, orders=NOISE_ORDERS):
    """The stage's short-circuit noise at the core nodes from its deck's sweeps, by group.

    Returns {group: (differential, common)}, each the density in A^2/Hz at f + k f_LO for k from
    -orders to orders. The bench's own loads are left out.
    """
    if if_hz not in NOISE_POINTS:
        raise model.ModelError(f"the stage deck has no noise sweep at {if_hz:g} Hz")
    tag = NOISE_POINTS[if_hz]
    wanted = {"up": if_hz + np.arange(orders + 1) * model.LO_HZ,
              "down": np.arange(1, orders + 1) * model.LO_HZ - if_hz}
    positions = {"up": orders + np.arange(orders + 1), "down": orders - np.arange(1, orders + 1)}
    groups = {}
    for column, output in enumerate(("sense", "sensecm")):
        for sweep in ("up", "down"):
            raw = spice.read_raw(Path(folder) / f"model_gm_{output}_{sweep}_{tag}.raw")
            hz = raw.get("frequency", np.zeros(0)).real
            if hz.shape != wanted[sweep].shape or not np.allclose(hz, wanted[sweep], rtol=1e-9):
                raise model.ModelError(f"the stage's {output} sweep at {tag} does not hold the LO orders up to {orders}")
            for device, density in nf.device_totals(raw).items():
                group = stage_group(device)
                if group == "bench":
                    continue
                pair = groups.setdefault(group, np.zeros((2, 2 * orders + 1)))
                pair[column, positions[sweep]] += np.abs(density) ** 2
    if "source" not in groups:
        raise model.ModelError("the stage deck shows no source resistor noise")
    return {group: (values[0], values[1]) for group, values in groups.items()}


def noise_figure(folder, result, if_hz, temperature_c, orders=NOISE_ORDERS):
    """The model's DSB noise factor at if_hz and each source's share of F - 1, for the worse path.

    The source resistors at f_LO + f and f_LO - f are the reference, so their noise at every other
    order counts as source_folding. result: the Response of the same folder. Returns the noise
    factor, {share: value}, and the orders with {(kind, name): (path, order)}, each source's output
    density in V^2/Hz at each order for both paths.
    """
    network = result.network
    stage = stage_noise(Path(folder) / "blocks", if_hz, orders)
    ks, densities = network.noise(if_hz, stage, temperature_c)
    sidebands = np.abs(ks) == 1
    source = densities["stage", "source"]
    reference = source[:, sidebands].sum(axis=1)
    if not np.all(reference > 0):
        raise model.ModelError("the source resistors give no output noise")
    transfer = abs(network.load.transimpedance_at(if_hz)) ** 2
    parts = {"source_folding": source[:, ~sidebands].sum(axis=1),
             "r_deg": sum(densities["r_deg", s].sum(axis=1) for s in model.SWITCHES),
             "switches": sum(densities["switch", s].sum(axis=1) for s in model.SWITCHES)}
    for (kind, name), values in densities.items():
        if kind == "stage" and name != "source":
            parts[name] = values.sum(axis=1)
    parts["tia"] = np.full(2, result.tia_noise[if_hz] / transfer)
    factors = 1 + sum(parts.values()) / reference
    path = int(np.argmax(factors))
    shares = {name: float(value[path] / reference[path]) for name, value in parts.items()}
    return float(factors[path]), shares, (ks, {key: values * transfer for key, values in densities.items()})


def iip2_at(folder, imbalance):
    """The model's IIP2 at one known imbalance, from block runs in folder.

    imbalance: {} for none, or any of {"offsets": {switch: volts}}, {"skew90_s": seconds} and
    {"balance_db": dB, "tilt_deg": degrees} (the RF drive unequal between its sides). Returns
    {"i": dBm, "q": dBm, "terms": {term: {"i": dBm, "q": dBm}}}.

    The TIA's own products come from its deck, run in full once at the corner without mismatch
    and kept for every draw, and for dd again with the draw's mismatch (tia_im2.drawn).
    """
    unknown = set(imbalance) - set(IMBALANCES)
    if unknown:
        raise model.ModelError(f"unknown imbalance {', '.join(sorted(unknown))}")
    folder = Path(folder)
    blocks_, voff = blocks(folder / "blocks", imbalance.get("offsets"), imbalance.get("skew90_s", 0.0))
    network = model.Model(blocks_, load(folder / "load", voff), tia=tia_im2.drawn(folder / "tia"))
    drive = model.drive(imbalance.get("balance_db", 0.0), imbalance.get("tilt_deg", 0.0))
    figures = network.intercepts(drive=drive)
    return {"i": figures["total"][0], "q": figures["total"][1],
            "terms": {name: dict(zip("iq", figures[name])) for name in model.TERMS}}
