"""Second-order products of the TIA for the model's tia term, from benches/model_tia_im2.sp."""

import fcntl
import hashlib
import re
import sys
from pathlib import Path

from megrim import model, spice, tones

DECK = Path("benches/model_tia_im2.sp")
CACHE = Path("build/model-cache/tia-im2")
LOW_HZ, HIGH_HZ = (tone - model.LO_HZ for tone in model.IIP2_TONES_HZ)
BEAT_HZ = HIGH_HZ - LOW_HZ
WINDOW = (125e-9, 250e-9)    # after the TIA's slowest loop has settled, one beat period
AMPLITUDE = 20e-6            # A per part and tone, about twice the DM current at -38 dBm
TMAX = 400e-12
SIGNS = ("plus", "minus")
NAMES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
SLOPE_RANGE = (1.8, 2.2)
TOLERANCE_DB = 1.0


def run(folder, amplitude=AMPLITUDE, tmax=TMAX, header=None):
    """Run the deck in folder and fit its products (model.TiaProducts)."""
    return model.TiaProducts(LOW_HZ, HIGH_HZ, **_run(folder, amplitude, tmax, header, model.PRODUCTS))


def _run(folder, amplitude, tmax, header, names):
    folder = Path(folder)
    spice.prepare(folder)
    every = 1 if set(names) - {"dd"} else 0
    deck = spice.with_params(DECK.read_text(), {"amplitude": amplitude, "tmax": tmax, "allcases": every})
    spice.run(folder, "model_tia_im2", spice.signoff_deck(deck, header=header))
    return measure(folder, amplitude, names)


def products(folder, amplitude):
    return model.TiaProducts(LOW_HZ, HIGH_HZ, **measure(folder, amplitude, model.PRODUCTS))


def measure(folder, amplitude, names):
    """The fit from the deck's files: {quantity: {product: phasor per square ampere}}.

    The sources are sines, so each part's phasor is -j a, and conj(-j a) (-j a) = a^2 for every
    product. The runs with negated currents are averaged with the others.
    """
    if not amplitude > 0:
        raise model.ModelError("the TIA deck needs a positive amplitude")
    fits = {"output": {}, "differential": {}, "common": {}}
    for product in names:
        sums = dict.fromkeys(fits, 0j)
        for sign in SIGNS:
            columns = tones.read_wrdata(Path(folder) / f"model_tia_im2_{product}_{sign}.txt", NAMES)
            time = columns["time"]
            waves = {"output": columns["v(outp)"] - columns["v(outn)"],
                     "differential": columns["v(inp)"] - columns["v(inn)"],
                     "common": (columns["v(inp)"] + columns["v(inn)"]) / 2}
            tone_size = abs(tones.tone(time, waves["differential" if product[0] == "d" else "common"],
                                       LOW_HZ, *WINDOW))
            if not tone_size > 0:
                raise model.ModelError(f"the TIA deck's {product} run carries no tone at its inputs")
            for name, wave in waves.items():
                sums[name] += tones.tone(time, wave, BEAT_HZ, *WINDOW)
        for name in fits:
            fits[name][product] = sums[name] / len(SIGNS) / amplitude**2
    return fits


# NOMINAL RUN, KEPT FOR EVERY DRAW

def nominal_header(text):
    """A signoff header without mismatch: every _mismatch library section taken nominal, no seed."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\s*$", "", line.rstrip())
        line = re.sub(r"\s+seed=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def nominal(cache=CACHE):
    """The TIA's products at the run's corner without mismatch, from the cache or a run into it.

    The cache is keyed by the nominal header, the cells and the deck, so every mismatch draw at a
    corner reads the one run. A lock makes draws that start together wait for it.
    """
    header_path, cells_path = spice.signoff_paths()
    header = nominal_header(header_path.read_text())
    digest = hashlib.sha256()
    for text in (header, cells_path.read_text(), DECK.read_text(), f"{AMPLITUDE} {TMAX}"):
        digest.update(text.encode())
    folder = Path(cache) / digest.hexdigest()[:16]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "done"
        if done.is_file():
            return products(folder, AMPLITUDE)
        (folder / "header.spice").write_text(header)
        result = run(folder, header=folder / "header.spice")
        done.write_text("")
        return result


def drawn(folder):
    """The products for this run: dd from its own deck run with the draw's mismatch, the rest
    from the nominal run.

    Unequal halves turn the TIA's large common-mode product of two differential tones into a
    differential one, so dd follows every draw (2 of the deck's 8 transients). The other products
    need a common-mode tone current, which is about 1% of the differential one, and with mismatch
    they moved the model's IIP2 of two draws by 0.01 dB.
    """
    header_path, _ = spice.signoff_paths()
    base = nominal()
    if "_mismatch" not in header_path.read_text():
        return base
    own = _run(folder, AMPLITUDE, TMAX, None, ("dd",))
    return model.TiaProducts(LOW_HZ, HIGH_HZ, **{name: dict(getattr(base, name), dd=own[name]["dd"]) for name in own})


# CHECK

def check(folder, header=None):
    """Slope of each product over two amplitudes 6 dB apart, and its move at half the step limit.

    Returns {(quantity, product): (size in V/A^2, slope in dB/dB, move in dB)}.
    """
    folder = Path(folder)
    nominal_fit = run(folder / "nominal", header=header)
    lower = run(folder / "lower", AMPLITUDE / 2, header=header)
    tighter = run(folder / "tighter", tmax=TMAX / 2, header=header)
    result = {}
    for quantity in ("output", "differential", "common"):
        for product in model.PRODUCTS:
            values = [abs(getattr(fit, quantity)[product]) for fit in (nominal_fit, lower, tighter)]
            if not min(values) > 0:
                raise model.ModelError(f"the TIA's {quantity} product {product} is zero")
            slope = 2 + tones.db20(values[0] / values[1]) / tones.db20(2.0)
            result[quantity, product] = (values[0], slope, tones.db20(values[2] / values[0]))
    return result


def table(result):
    lines = ["| Quantity | Product | Size (V/A^2) | Slope (dB/dB) | Half step limit (dB) | Counts |",
             "|---|---|---|---|---|---|"]
    for (quantity, product), (size, slope, move) in result.items():
        counts = SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1] and abs(move) < TOLERANCE_DB
        lines.append(f"| {quantity} | {product} | {size:.3g} | {slope:.2f} | {move:+.2f} | {'yes' if counts else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[0] != "check":
        print("usage: python3 -m megrim.tia_im2 check FOLDER", file=sys.stderr)
        return 2
    try:
        result = check(Path(argv[1]))
    except (OSError, ValueError, spice.SpiceError, tones.ToneError, model.ModelError) as error:
        print(f"tia_im2: {error}", file=sys.stderr)
        return 1
    print(table(result), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
