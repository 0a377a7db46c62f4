"""Model against transistors: the model's conversion gain beside a single-tone receiver transient."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from megrim import bench, iip3, model, model_runs, spice, tones

IF_HZ = 8e6
WINDOW = (50e-9, 175e-9)
RF_HZ = model.LO_HZ + IF_HZ
GM_TWO_TONE = Path("benches/gm_two_tone.sp")


def transistor_gains(path):
    """Port to output voltage gain at 8 MHz of the receiver transient, I and Q."""
    columns = tones.read_wrdata(path, ["v(rfp)", "v(rfn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"])
    time = columns["time"]

    def phasor(name, freq):
        return tones.tone(time, columns[name], freq, *WINDOW)

    port = abs(phasor("v(rfp)", RF_HZ) - phasor("v(rfn)", RF_HZ))
    if not port > 0:
        raise tones.ToneError("no RF port voltage")
    return (abs(phasor("v(outip)", IF_HZ) - phasor("v(outin)", IF_HZ)) / port,
            abs(phasor("v(outqp)", IF_HZ) - phasor("v(outqn)", IF_HZ)) / port)


def gain_error_db(model_db, transistor_db):
    """Largest magnitude of the model's gain error over the paths."""
    if len(model_db) != len(transistor_db) or not model_db:
        raise ValueError("the model and the transistors give different paths")
    return max(abs(a - b) for a, b in zip(model_db, transistor_db))


def stage_iip3(log):
    """IIP3 of the transconductance stage alone, as its two-tone deck prints it."""
    found = re.findall(r"^iip3_dbm\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError("the two-tone deck printed no single iip3_dbm")
    return float(found[0])


def run(folder):
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the receiver transient is the bench's cost (about 5 CPU minutes); the block runs take
        # seconds and go beside it
        transient = folder / "receiver"
        spice.prepare(transient)
        deck = iip3.case_deck(iip3.DECK.read_text(), iip3.CASES["reference"])
        receiver = pool.submit(spice.run, transient, "iip3", deck)

        response = model_runs.response(folder, (2e6, IF_HZ))
        spice.prepare(folder / "stage")
        stage = stage_iip3(spice.run(folder / "stage", "gm_two_tone",
                                     spice.signoff_deck(GM_TWO_TONE.read_text())))
        receiver.result()

    measured = [tones.db20(g) for g in transistor_gains(transient / "iip3.txt")]
    nominal = response.network.iip2()
    result = {"gain_error_db": gain_error_db(response.gains[IF_HZ], measured),
              "model_gain_db": min(response.gains[IF_HZ]),
              "model_gain_2mhz_db": min(response.gains[2e6]),
              "transistor_gain_db": min(measured),
              "model_rmix_ohm": response.rmix,
              "model_iip3_dbm": stage}
    # a term that the nominal circuit does not have at all (no mismatch) is left out
    for name, value in nominal.items():
        if math.isfinite(value):
            result[f"model_iip2_{name}_dbm"] = value
    return result


def main():
    return bench.command("model_gain", run, notes=(
        "the model's IIP3 is the transconductance stage's own; the TIA's third order is not modelled",))


if __name__ == "__main__":
    sys.exit(main())
