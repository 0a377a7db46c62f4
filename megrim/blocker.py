"""In-band blockers at the TIA: the blockers' 8 MHz product and the desense of a wanted tone."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from megrim import bench, iip2_check, iip3, spice, tones

# TONES
# Every tone and product is a multiple of 4 MHz, so the 250 ns window holds whole periods of all.
LO_HZ = 2.432e9
WANTED_IF_HZ = (8e6, 12e6)
BLOCKER_IF_HZ = (40e6, 48e6)
PRODUCT_HZ = BLOCKER_IF_HZ[1] - BLOCKER_IF_HZ[0]
DESENSE_HZ = 12e6
SWING_HZ = 40e6
WANTED_DBM = -50.0
BLOCKER_DBM = -20.0
SOURCE_OHM = 100.0
LEVEL_DB = 0.1  # largest error of a source tone's level

# RUNS
# The blockers move vcm, vgb and the stage's gates by a fraction of a millivolt, which settles
# with the bias chain. From 150 ns the 8 MHz residue of that settling lies near -130 dBm.
WINDOWS = {"reference": (50e-9, 300e-9), "blocked": (150e-9, 400e-9)}
RELTOL = 1e-4
TIGHTER_RELTOL = 1e-5
# With a 4 ps step limit the step control makes an 8 MHz product of its own near -113 dBm, only
# 23 dB under the -90 dBm that the product is held to. At 2 ps it lies near -131 dBm, for 9%
# more CPU time. The reference run carries no small product and keeps 4 ps.
TMAX = {"reference": 4e-12, "blocked": 2e-12}

# CHECK GATES
TOLERANCE_DB = 1.0
FLOOR_MARGIN_DB = 15.0

NAMES = ["v(sp3)", "v(sn3)", "v(rfp)", "v(rfn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
IF_NAMES = ["v(xdut.ifip)", "v(xdut.ifin)", "v(xdut.ifqp)", "v(xdut.ifqn)"]
PATHS = ("i", "q")
WORST = {"im2_dbm": "im2_{}_dbm", "desense_db": "desense_{}_db", "tia_swing_40mhz_v": "tia_swing_40mhz_{}_v",
         "if_swing_40mhz_mv": "if_swing_40mhz_{}_mv"}


def amplitude(level_dbm):
    """EMF per side of the 100 ohm differential source for an available power of level_dbm."""
    return tones.emf_peak_for_dbm(level_dbm, SOURCE_OHM) / 2


def span(run):
    start, stop = WINDOWS[run]
    return {"tstop": stop, "tsave": start - 1e-9}


def cases():
    """The bench's two runs: {name: (deck parameters, reltol)}."""
    reference = dict(span("reference"), aref=0.0, atwo=amplitude(WANTED_DBM), ftwo=LO_HZ + WANTED_IF_HZ[0],
                     fthree=LO_HZ + WANTED_IF_HZ[1], tmax=TMAX["reference"])
    blocked = dict(span("blocked"), aref=amplitude(WANTED_DBM), fref=LO_HZ + DESENSE_HZ, atwo=amplitude(BLOCKER_DBM),
                   ftwo=LO_HZ + BLOCKER_IF_HZ[0], fthree=LO_HZ + BLOCKER_IF_HZ[1], tmax=TMAX["blocked"])
    return {"reference": (reference, RELTOL), "blocked": (blocked, RELTOL)}


def check_cases():
    """The runs of make blocker-check: the bench's two, the blocked run one step tighter, and its floor."""
    runs = cases()
    blocked, _ = runs["blocked"]
    return runs | {"blocked_tight": (blocked, TIGHTER_RELTOL),
                   "floor": (dict(blocked, aref=0.0, atwo=0.0), RELTOL)}


# MEASUREMENT

def _difference(columns, positive, negative, freq, window):
    time = columns["time"]
    return tones.tone(time, columns[positive], freq, *window) - tones.tone(time, columns[negative], freq, *window)


def _emf(columns, rf_hz, window):
    return abs(_difference(columns, "v(sp3)", "v(sn3)", rf_hz, window))


def _port(columns, rf_hz, window):
    return abs(_difference(columns, "v(rfp)", "v(rfn)", rf_hz, window))


def _output(columns, path, if_hz, window):
    return abs(_difference(columns, f"v(out{path}p)", f"v(out{path}n)", if_hz, window))


def _if_node(columns, path, if_hz, window):
    return abs(_difference(columns, f"v(xdut.if{path}p)", f"v(xdut.if{path}n)", if_hz, window))


def _expect_tone(columns, rf_hz, level_dbm, run):
    emf = _emf(columns, rf_hz, WINDOWS[run])
    found = tones.available_power_dbm(emf, SOURCE_OHM) if emf > 0 else float("-inf")
    if abs(found - level_dbm) > LEVEL_DB:
        raise tones.ToneError(f"{run} run: the tone at {rf_hz / 1e9:.3f} GHz is {found:.2f} dBm, "
                              f"{level_dbm:g} dBm expected")


def gains(reference):
    """Output per volt of source EMF at each wanted IF, per path, from the reference run."""
    window = WINDOWS["reference"]
    for if_hz in WANTED_IF_HZ:
        _expect_tone(reference, LO_HZ + if_hz, WANTED_DBM, "reference")
    result = {if_hz: {path: _output(reference, path, if_hz, window) / _emf(reference, LO_HZ + if_hz, window)
                      for path in PATHS}
              for if_hz in WANTED_IF_HZ}
    if not all(value > 0 for paths in result.values() for value in paths.values()):
        raise tones.ToneError("the reference run gives no gain")
    return result


def product_dbm(columns, reference_gains):
    """The 8 MHz output referred to the input: available power of a wanted tone giving the same output."""
    window = WINDOWS["blocked"]
    return {path: tones.available_power_dbm(
        _output(columns, path, PRODUCT_HZ, window) / reference_gains[PRODUCT_HZ][path], SOURCE_OHM)
        for path in PATHS}


def figures(reference, blocked, blocked_if):
    """Figures of the bench from the reference run, the blocked run and the blocked run's IF nodes."""
    reference_gains = gains(reference)
    _expect_tone(blocked, LO_HZ + DESENSE_HZ, WANTED_DBM, "blocked")
    for if_hz in BLOCKER_IF_HZ:
        _expect_tone(blocked, LO_HZ + if_hz, BLOCKER_DBM, "blocked")
    products = product_dbm(blocked, reference_gains)
    window = WINDOWS["blocked"]
    wanted_emf = _emf(blocked, LO_HZ + DESENSE_HZ, window)

    paths = {}
    for path in PATHS:
        blocked_gain = _output(blocked, path, DESENSE_HZ, window) / wanted_emf
        paths[f"im2_{path}_dbm"] = products[path]
        paths[f"desense_{path}_db"] = tones.db20(reference_gains[DESENSE_HZ][path]) - tones.db20(blocked_gain)
        paths[f"tia_swing_40mhz_{path}_v"] = _output(blocked, path, SWING_HZ, window)
        paths[f"if_swing_40mhz_{path}_mv"] = 1e3 * _if_node(blocked_if, path, SWING_HZ, window)
        for if_hz in WANTED_IF_HZ:
            reference_window = WINDOWS["reference"]
            port_gain = (_output(reference, path, if_hz, reference_window)
                         / _port(reference, LO_HZ + if_hz, reference_window))
            paths[f"gain_{if_hz / 1e6:g}mhz_{path}_db"] = tones.db20(port_gain)

    # worst of I and Q, the larger in every case
    result = {name: tones.worst_high([paths[pattern.format("i")], paths[pattern.format("q")]])
              for name, pattern in WORST.items()}
    return result | paths


# RUNS

def run_cases(folder, chosen, workers):
    """Run the chosen cases, workers at a time, each in a folder of its own."""
    text = iip3.DECK.read_text()

    def one(name):
        parameters, reltol = chosen[name]
        sub = Path(folder) / name
        spice.prepare(sub)
        spice.run(sub, "iip3", spice.with_reltol(iip3.case_deck(text, parameters), reltol))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # list() raises the first failure here
        list(pool.map(one, chosen))


def read_run(folder, name):
    return tones.read_wrdata(Path(folder) / name / "iip3.txt", NAMES)


def read_if(folder, name):
    return tones.read_wrdata(Path(folder) / name / "iip3_if.txt", IF_NAMES)


def load(folder):
    return figures(read_run(folder, "reference"), read_run(folder, "blocked"), read_if(folder, "blocked"))


def compute(folder):
    run_cases(folder, cases(), workers=2)
    return load(folder)


def main():
    return bench.command("blocker", compute)


if __name__ == "__main__":
    sys.exit(main())
