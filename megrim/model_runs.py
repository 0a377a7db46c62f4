"""Block runs that feed the behavioural model, at the corner and sample that signoff sets."""

from pathlib import Path

import numpy as np

from megrim import model, spice, tones

CORE_DECK = Path("benches/model_core.sp")
GM_DECK = Path("benches/model_gm.sp")
TIA_DECK = Path("benches/model_tia.sp")


def blocks(folder, offsets=None):
    """Run the core and transconductance block decks in folder and return the model's parameters.

    offsets: {switch: volts} moved onto single gate-bias pins, for a known imbalance.
    """
    folder = Path(folder)
    spice.prepare(folder)
    core = CORE_DECK.read_text()
    if offsets:
        core = spice.with_params(core, {f"offset{switch}": value for switch, value in offsets.items()})
    spice.run(folder, "model_core", spice.signoff_deck(core))
    spice.run(folder, "model_gm", spice.signoff_deck(GM_DECK.read_text()))
    core_figures = model.read_figures(folder / "model_core.txt", model.CORE_NAMES + ["voff_v"])
    gm_figures = model.read_figures(folder / "model_gm.txt", model.GM_NAMES)
    gates = tones.read_wrdata(folder / "model_gates.txt", [f"v(xcore.g{s})" for s in model.SWITCHES])
    channel = sweep(folder / "model_channel.txt", 2)
    blocks = model.blocks_from(core_figures, gm_figures, gates, (channel[:, 0], channel[:, 1]))
    return blocks, core_figures["voff_v"]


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


def at(hz, values, freq):
    """Complex value of a logarithmic sweep at freq, interpolated in magnitude and phase."""
    if not hz[0] <= freq <= hz[-1]:
        raise spice.SpiceError(f"{freq:g} Hz lies outside the sweep")
    log = np.log(hz)
    magnitude = np.interp(np.log(freq), log, np.log(np.abs(values)))
    phase = np.interp(np.log(freq), log, np.unwrap(np.angle(values)))
    return complex(np.exp(magnitude) * np.exp(1j * phase))


def response(folder, freqs, temperature_c=27.0, if_hz=8e6):
    """The model at this corner: network, R_mix at if_hz, {freq: [gain I, gain Q] in dB} and
    {freq: the TIA's share of F - 1}."""
    folder = Path(folder)
    blocks_, voff = blocks(folder / "blocks")
    network = model.Model(blocks_)
    rmix = network.mixer_resistance(if_hz)
    hz, zt, noise = transimpedance(folder / "tia", rmix, voff)
    gains, shares = {}, {}
    for freq in freqs:
        transfer = at(hz, zt, freq)
        gains[freq] = [tones.db20(g) for g in network.gains(freq, transfer)]
        density = float(np.interp(np.log(freq), np.log(hz), noise)) ** 2
        shares[freq] = model.tia_share(density, network.norton(freq)[0], transfer, temperature_c)
    return network, rmix, gains, shares
