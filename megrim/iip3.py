"""Out-of-band IIP3: the iip3 deck run four times at once, then its figures.

signoff runs this as a command bench. Each of the four runs (reference tone, two tones at two
levels, no tone) is one whole-receiver transient of 5 to 15 CPU minutes; run one after another
they were the longest job in CI, so each gets a folder and an ngspice process of its own.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from megrim import bench, iip3_post, spice

DECK = Path("benches/iip3.sp")
# amplitude of each tone source per side, volts: the 100 ohm differential source gives -50 dBm
# available with 1.414 mV, -24 dBm with 28.21 mV and -30 dBm with 14.14 mV
CASES = {
    "reference": {"aref": 1.414e-3, "atwo": 0.0},
    "two": {"aref": 0.0, "atwo": 28.21e-3, "tstop": 250e-9, "tsave": 124e-9},
    "two_low": {"aref": 0.0, "atwo": 14.14e-3, "tstop": 250e-9, "tsave": 124e-9},
    "floor": {"aref": 0.0, "atwo": 0.0, "tstop": 250e-9, "tsave": 124e-9},
}
# At reltol=1e-4 the product at -30 dBm read 6 to 9 dB under its value at 1e-5, which moved the
# product at -24 dBm by 0.9 dB or less, so both two-tone runs take the tighter tolerance.
RELTOL = {"reference": 1e-4, "two": 1e-5, "two_low": 1e-5, "floor": 1e-4}


def case_deck(text, amplitudes):
    """The iip3 deck with the signoff header and cells included and one run's tone amplitudes."""
    return spice.signoff_deck(spice.with_params(text, amplitudes))


def run_all(folder, text):
    def one(case):
        sub = folder / case
        spice.prepare(sub)
        spice.run(sub, "iip3", spice.with_reltol(case_deck(text, CASES[case]), RELTOL[case]))

    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        # list() raises the first failure here
        list(pool.map(one, CASES))


def main():
    def compute(folder):
        run_all(folder, DECK.read_text())
        return iip3_post.load(folder)

    return bench.command("iip3", compute)


if __name__ == "__main__":
    sys.exit(main())
