import math

import numpy as np
import pytest

from megrim import nf, tones
from tools import nf_check


def test_bin_plan_one_line_a_bin():
    lines, empty = nf_check.bin_plan(0.5e-6)
    bins = [f for _, f in lines] + empty
    assert len(set(bins)) == len(bins)
    assert lines[0] == (1, 2e6) and lines[1] == (-1, 4e6)
    assert sorted(order for order, _ in lines) == sorted(list(range(-7, 8)) + [1, -1])
    assert all(f % 2e6 == pytest.approx(0.0, abs=1.0) for f in bins)
    assert len(empty) == nf_check.SPARE_BINS


def test_bin_plan_refuses_an_incoherent_window():
    with pytest.raises(ValueError):
        nf_check.bin_plan(0.1e-6)


def test_input_frequency_sidebands():
    assert nf_check.input_frequency(3, 2e6) == pytest.approx(3 * nf.LO_HZ + 2e6)
    assert nf_check.input_frequency(-3, 2e6) == pytest.approx(3 * nf.LO_HZ - 2e6)
    assert nf_check.input_frequency(0, 2e6) == pytest.approx(2e6)


def test_multisine_lines_keep_their_amplitude_after_linear_interpolation():
    # the simulator plays the samples as a PWL, and tones.tone integrates that PWL exactly
    window = 0.5e-6
    lines = [(1, 2e6), (-7, 4e6), (0, 6e6)]
    inputs = [nf_check.input_frequency(order, f) for order, f in lines]
    time, values = nf_check.multisine(inputs, window, nf_check.STEP, 2e-3, seed=3)
    for freq in inputs:
        assert abs(tones.tone(time, values, freq, 0.0, window, points_per_period=1)) == pytest.approx(2e-3, rel=2e-3)


def test_multisine_is_fixed_by_its_seed():
    one = nf_check.multisine([1e9, 2e9], 1e-9, 25e-12, 1e-3, seed=5)[1]
    two = nf_check.multisine([1e9, 2e9], 1e-9, 25e-12, 1e-3, seed=5)[1]
    other = nf_check.multisine([1e9, 2e9], 1e-9, 25e-12, 1e-3, seed=6)[1]
    assert np.array_equal(one, two) and not np.allclose(one, other)


def test_pwl_source_text():
    text = nf_check.pwl_source("vinj", "a", "b", np.array([0.0, 1e-12]), np.array([0.5, -0.25]))
    assert text.startswith("vinj a b pwl(\n")
    assert "0.000000e+00 5.000000000e-01 1.000000e-12 -2.500000000e-01" in text
    assert text.rstrip().endswith(")")


def synthetic_run(gains, lines, drive=2e-3, window=0.5e-6, floor=0.0, seed=2):
    """Injected lines and an output that carries each line at its IF bin, scaled by gains[order]."""
    from test_tones import uneven_time
    time = uneven_time(seed=seed, start=0.0, stop=window + 1e-9, mean_step=1.5e-12)
    rng = np.random.default_rng(seed)
    injected = np.zeros_like(time)
    output = np.zeros_like(time)
    for order, if_hz in lines:
        phase = rng.uniform(0, 2 * math.pi)
        freq = nf_check.input_frequency(order, if_hz)
        injected += drive * np.cos(2 * math.pi * freq * time + phase)
        output += gains[order] * drive * np.cos(2 * math.pi * if_hz * time + 0.3 * order)
    output += floor * np.cos(2 * math.pi * 38e6 * time)
    return {"time": time}, output, injected


def flat(freq):
    return 1.0


def test_harmonic_sums_known_answer():
    lines, empty = nf_check.bin_plan(0.5e-6)
    gains = {order: 1.0 / (1 + abs(order)) for order in range(-7, 8)}
    gains[-3] = 0.5  # sidebands of one harmonic unequal
    columns, output, injected = synthetic_run(gains, lines)
    transfers = nf_check.line_transfers(columns, output, injected, lines, 0.0, 0.5e-6)
    sums = nf_check.harmonic_sums(lines, transfers, flat)
    assert sums[3] == pytest.approx(gains[3] ** 2 + 0.25, rel=5e-3)
    assert sums[0] == pytest.approx(1.0, rel=5e-3)
    # a cosine between uneven points reads about 0.5% low near 15 GHz
    assert sums[6] == pytest.approx(2 / 49, rel=1e-2)
    assert nf_check.repeat_spread(lines, transfers, flat) < 5e-3


def test_harmonic_sums_apply_the_if_shape():
    lines, _ = nf_check.bin_plan(0.5e-6)
    gains = {order: 1.0 for order in range(-7, 8)}
    columns, output, injected = synthetic_run(gains, lines)
    transfers = nf_check.line_transfers(columns, output, injected, lines, 0.0, 0.5e-6)

    def shape(freq):
        return 2.0 if freq > 3e6 else 1.0

    sums = nf_check.harmonic_sums(lines, transfers, shape)
    assert sums[1] == pytest.approx(1.0 + 0.5, rel=5e-3)
    # k = 1 at 2 MHz and again further out, where the shape halves the reading
    assert nf_check.repeat_spread(lines, transfers, shape) == pytest.approx(0.5, rel=5e-3)


def test_floor_share_known_answer():
    lines, empty = nf_check.bin_plan(0.5e-6)
    gains = {order: 1.0 for order in range(-7, 8)}
    columns, output, _ = synthetic_run(gains, lines, floor=2e-4)
    share = nf_check.floor_share(columns, output, lines, empty, 0.0, 0.5e-6)
    # one of the two empty bins holds (2e-4)^2 against (2e-3)^2 in each line bin
    assert share == pytest.approx(0.5 * 0.01, rel=1e-3)


def test_line_transfers_refuse_a_missing_line():
    lines, _ = nf_check.bin_plan(0.5e-6)
    columns, output, injected = synthetic_run({order: 1.0 for order in range(-7, 8)}, lines[:3])
    with pytest.raises(tones.ToneError):
        nf_check.line_transfers(columns, output, injected, lines, 0.0, 0.5e-6)


def frozen_phase(device, source=1.0, rise=1.0):
    return {n: {"source": source * (1.0 if n == 1 else 0.1), "x1": device * rise ** (n // 2), "x2": device}
            for n in (1, 3, 5)}


def test_estimate_by_harmonic_known_answer():
    shares, full = nf_check.estimate_by_harmonic([frozen_phase(0.5)], ["x1", "x2"], highest=3)
    assert shares == pytest.approx({1: 1.0, 3: 1.0 / 9})
    assert full == pytest.approx(1.0 * (1 + 1 / 9 + 1 / 25 + nf.tail_weight(5)))


@pytest.mark.parametrize("order", [1, -1])
def test_estimate_by_harmonic_averages_unequal_phases(order):
    phases = [frozen_phase(0.5), frozen_phase(0.0)][::order]
    shares, _ = nf_check.estimate_by_harmonic(phases, ["x1"], highest=1)
    assert shares[1] == pytest.approx(0.25)


def test_estimate_by_harmonic_refuses_bad_input():
    with pytest.raises(ValueError):
        nf_check.estimate_by_harmonic([], ["x1"], 7)
    with pytest.raises(ValueError):
        nf_check.estimate_by_harmonic([frozen_phase(0.5)], ["x3"], 7)
    with pytest.raises(ValueError):
        nf_check.estimate_by_harmonic([frozen_phase(0.5, source=0.0)], ["x1"], 7)


CORE = """.subckt other mixp deg0p
X1 mixp deg0p vss rppd l=1u w=1u
.ends
.subckt switch_core mixp mixn ifip ifin
+ vss
X75 mixp deg0p vss rppd l=4.5u w=2u
X76 deg0n mixn vss rppd l=4.5u w=2u
X2 ifip g0p deg0p vss sg13_lv_nmos w=2u l=0.13u
X117 deg0p mixp vss
+ rppd l=4.5u w=2u
.ends
"""


def test_branch_resistors_and_break():
    assert nf_check.branch_resistors(CORE) == ["x75", "x117"]
    assert nf_check.branch_resistors(CORE, "0n") == ["x76"]
    broken = nf_check.break_branch(CORE, ["x75", "x117"])
    assert "X75 mixinj deg0p vss rppd l=4.5u w=2u" in broken
    assert "X117 deg0p mixinj vss rppd l=4.5u w=2u" in broken
    assert "X76 deg0n mixn vss" in broken
    assert "X1 mixp deg0p vss rppd" in broken
    lines = broken.splitlines()
    assert lines[lines.index(".subckt switch_core mixp mixn ifip ifin  vss") + 1] == ".include inject_core.spice"


def test_branch_refuses_a_missing_branch():
    with pytest.raises(ValueError):
        nf_check.branch_resistors(CORE, "90p")
    with pytest.raises(ValueError):
        nf_check.break_branch(CORE, ["x2"])
    with pytest.raises(ValueError):
        nf_check.branch_resistors(".subckt tia a b\n.ends\n")
