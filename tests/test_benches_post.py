import math

import numpy as np
import pytest

from megrim import iip3, iip3_post, rx_post, tones
from megrim.spice import SpiceError
from megrim.tones import ToneError

from test_tones import uneven_time


def wave(time, parts, offset=0.0):
    return offset + sum(abs(a) * np.cos(2 * math.pi * f * time + np.angle(a)) for f, a in parts)


LO_SQUARE = 2.432e9
IF_OF_TONE = {2.40e9: 32e6, 2.44e9: 8e6, 2.448e9: 16e6, 2.48e9: 48e6}
# one gain per IF point, unequal, so that a swapped tone or IF shows
PASSBAND = {8e6: 10.0, 16e6: 9.0, 32e6: 7.0, 48e6: 5.0}


def square(time, low, high, delay=0.0):
    # quarter-period shifts keep every phase's sample values exactly at low or high
    return (low + high) / 2 + (high - low) / 2 * np.sign(np.cos(2 * math.pi * LO_SQUARE * (time - delay)))


def rx_columns(gain_i, gain_q, phase_q_deg, impedance, time):
    # port voltages and currents with a chosen differential input impedance per tone
    port = {2.40e9: 0.004, 2.44e9: 0.005 * np.exp(0.3j), 2.448e9: 0.0045 * np.exp(-0.2j), 2.48e9: 0.006}
    current = {f: v / impedance[f] for f, v in port.items()}
    out_i, out_q = [], []
    for f, v in port.items():
        scale = PASSBAND[IF_OF_TONE[f]] / PASSBAND[8e6]
        out_i.append((IF_OF_TONE[f], scale * gain_i * v))
        out_q.append((IF_OF_TONE[f], scale * gain_q * v * np.exp(1j * math.radians(phase_q_deg))))
    columns = {
        "time": time,
        "v(rfp)": wave(time, [(f, v / 2) for f, v in port.items()], 0.21),
        "v(rfn)": wave(time, [(f, -v / 2) for f, v in port.items()], 0.21),
        "i(vmp)": wave(time, list(current.items())),
        "i(vmn)": wave(time, [(f, -i) for f, i in current.items()]),
        "v(outip)": wave(time, [(f, a / 2) for f, a in out_i], 0.655),
        "v(outin)": wave(time, [(f, -a / 2) for f, a in out_i], 0.655),
        "v(outqp)": wave(time, [(f, a / 2) for f, a in out_q], 0.648),
        "v(outqn)": wave(time, [(f, -a / 2) for f, a in out_q], 0.648),
        "v(vcm)": np.full_like(time, 0.65),
        "i(vdd)": np.full_like(time, -5e-3),
        "i(vddlo)": np.full_like(time, -2e-3),
        "v(vddlo)": np.full_like(time, 1.2),
    }
    # switches: gates 0.5 V to 1.6 V, R_deg side at 0.66 V, IF side at 0.65 V
    for index, switch in enumerate(rx_post.SWITCHES):
        columns[f"v(xdut.xcore.g{switch})"] = square(time, 0.5, 1.6, index / 8 / LO_SQUARE)
        columns[f"v(xdut.xcore.deg{switch})"] = np.full_like(time, 0.66)
    for port_name in ("ifip", "ifin", "ifqp", "ifqn"):
        columns[f"v(xdut.{port_name})"] = np.full_like(time, 0.65)
    # last LO inverters: input 0 V to 1.2 V, output its complement
    for index, phase in enumerate(rx_post.PHASES):
        columns[f"v(xdut.lob{phase})"] = square(time, 0.0, 1.2, index / 4 / LO_SQUARE)
        columns[f"v(xdut.xcore.lo{phase})"] = 1.2 - columns[f"v(xdut.lob{phase})"]
    return columns


IMPEDANCE = {2.40e9: 150.0, 2.44e9: 100.0, 2.448e9: 80.0, 2.48e9: 60.0}


@pytest.mark.parametrize("gain_i, gain_q", [(12.0, 10.0), (10.0, 12.0)])
def test_rx_figures_known_answer(gain_i, gain_q):
    result = rx_post.figures(rx_columns(gain_i, gain_q, 91.0, IMPEDANCE, uneven_time()))
    assert result["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert result["gain_8mhz_db"] == pytest.approx(20.0, abs=0.02)
    assert result["gain_16mhz_db"] == pytest.approx(20.0 + 20 * math.log10(0.9), abs=0.02)
    assert result["gain_32mhz_db"] == pytest.approx(20.0 + 20 * math.log10(0.7), abs=0.02)
    assert result["gain_48mhz_db"] == pytest.approx(20.0 + 20 * math.log10(0.5), abs=0.02)
    assert result["s11_db"] == pytest.approx(20 * math.log10(40 / 160), abs=1e-2)
    assert result["s11_2400_db"] == pytest.approx(20 * math.log10(50 / 250), abs=1e-2)
    assert result["s11_2448_db"] == pytest.approx(20 * math.log10(20 / 180), abs=1e-2)
    assert result["iq_phase_deg"] == pytest.approx(91.0, abs=1e-3)
    expected_irr = tones.image_rejection_db(1.0, gain_q / gain_i * np.exp(1j * math.radians(91)))
    assert result["irr_db"] == pytest.approx(expected_irr, abs=1e-3)
    assert result["idd_ma"] == pytest.approx(7.0)
    assert result["ocm_err_mv"] == pytest.approx(5.0, abs=1e-3)
    assert result["vcm_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["gate_on_v"] == pytest.approx(1.6, abs=1e-6)
    assert result["gate_off_v"] == pytest.approx(0.5, abs=1e-6)
    assert result["switch_vg_max_v"] == pytest.approx(0.95, abs=1e-9)
    assert result["lo_inv_vg_max_v"] == pytest.approx(1.2, abs=1e-9)


def test_rx_s11_row_keeps_its_three_tones():
    # a poor match at 2.448 GHz alone is printed but stays out of the row's figure
    impedance = {**IMPEDANCE, 2.448e9: 20.0}
    result = rx_post.figures(rx_columns(10.0, 10.0, 90.0, impedance, uneven_time()))
    assert result["s11_2448_db"] == pytest.approx(20 * math.log10(80 / 120), abs=1e-2)
    assert result["s11_db"] == pytest.approx(20 * math.log10(40 / 160), abs=1e-2)


def test_rx_q_lagging_is_reported_negative():
    result = rx_post.figures(rx_columns(10.0, 10.0, -90.0, IMPEDANCE, uneven_time()))
    assert result["iq_phase_deg"] == pytest.approx(-90.0, abs=1e-3)
    assert result["irr_db"] < -100


@pytest.mark.parametrize("worse", ["0p", "270n"])
def test_rx_switch_voltage_worst_of_eight(worse):
    time = uneven_time()
    columns = rx_columns(10.0, 10.0, 90.0, IMPEDANCE, time)
    # one gate dips to -0.5 V, 1.16 V below its R_deg side
    columns[f"v(xdut.xcore.g{worse})"] = square(time, -0.5, 1.6)
    result = rx_post.figures(columns)
    assert result["switch_vg_max_v"] == pytest.approx(1.16, abs=1e-9)


@pytest.mark.parametrize("worse", ["0", "270"])
def test_rx_inverter_voltage_worst_of_four(worse):
    time = uneven_time()
    columns = rx_columns(10.0, 10.0, 90.0, IMPEDANCE, time)
    # input overshoots to 1.3 V while the output undershoots to -0.05 V
    drive = square(time, 0.0, 1.3)
    columns[f"v(xdut.lob{worse})"] = drive
    columns[f"v(xdut.xcore.lo{worse})"] = np.where(drive > 0.6, -0.05, 1.2)
    result = rx_post.figures(columns)
    assert result["lo_inv_vg_max_v"] == pytest.approx(1.35, abs=1e-9)


def test_rx_inverter_gate_below_ground_counts():
    time = uneven_time()
    columns = rx_columns(10.0, 10.0, 90.0, IMPEDANCE, time)
    # input undershoot below vss: 1.25 V below vddlo on the PMOS
    columns["v(xdut.lob90)"] = square(time, -0.05, 1.2)
    columns["v(xdut.xcore.lo90)"] = np.where(columns["v(xdut.lob90)"] > 0.6, 0.0, 1.2)
    assert rx_post.figures(columns)["lo_inv_vg_max_v"] == pytest.approx(1.25, abs=1e-9)


@pytest.mark.parametrize("slope_i, slope_q", [(-8e3, -2e3), (-2e3, -8e3)])
def test_rx_common_mode_drift(slope_i, slope_q):
    time = uneven_time()
    columns = rx_columns(10.0, 10.0, 90.0, IMPEDANCE, time)
    # linear ramps: the mean over the last 25 ns less that over the first is 100 ns times the slope
    columns["v(vcm)"] = 0.65 - 4e3 * time
    for path, slope in (("i", slope_i), ("q", slope_q)):
        for side in ("p", "n"):
            columns[f"v(out{path}{side})"] = columns[f"v(out{path}{side})"] + slope * time
    result = rx_post.figures(columns)
    assert result["vcm_drift_mv"] == pytest.approx(0.4, rel=1e-6)
    assert result["ocm_drift_mv"] == pytest.approx(0.8, rel=1e-6)
    assert result["vcm_start_v"] - result["vcm_end_v"] == pytest.approx(0.4e-3, rel=1e-6)


def test_rx_missing_vector_fails(tmp_path):
    path = tmp_path / "rx.txt"
    path.write_text(" time v(rfp)\n 0 0\n 1e-9 0\n")
    with pytest.raises(ToneError):
        tones.read_wrdata(path, rx_post.NAMES)


def test_rx_short_run_fails():
    time = uneven_time(stop=190e-9)
    with pytest.raises(ToneError):
        rx_post.figures(rx_columns(10.0, 10.0, 90.0, IMPEDANCE, time))


def iip3_columns(emf, freqs, outputs, time, spurs=()):
    """Port EMF at the tone frequencies; I and Q outputs at 8 MHz, and spurs (freq, (i, q)) elsewhere."""
    parts = {"i": [(8e6, outputs[0])], "q": [(8e6, outputs[1])]}
    for freq, (spur_i, spur_q) in spurs:
        parts["i"].append((freq, spur_i))
        parts["q"].append((freq, spur_q))
    return {
        "time": time,
        "v(sp3)": wave(time, [(f, emf / 2) for f in freqs]),
        "v(sn3)": wave(time, [(f, -emf / 2) for f in freqs]),
        "v(outip)": wave(time, [(f, a / 2) for f, a in parts["i"]], 0.65),
        "v(outin)": wave(time, [(f, -a / 2) for f, a in parts["i"]], 0.65),
        "v(outqp)": wave(time, [(f, a / 2) for f, a in parts["q"]], 0.65),
        "v(outqn)": wave(time, [(f, -a / 2) for f, a in parts["q"]], 0.65),
    }


def iip3_runs(im3_dbc, slopes=(3.0, 3.0), floor_dbm=-160.0, low_dbm=-36.0, beside_dbm=(-170.0, -170.0),
              high_dbm=-30.0):
    """Reference at -50 dBm through a gain of 0.1 per path, two tones at high_dbm and at low_dbm.

    Levels are given as the power of a 2.44 GHz tone with the same output: im3_dbc at high_dbm,
    floor_dbm at 8 MHz with no tone, and beside_dbm (I, Q) on the floor bins in both two-tone runs.
    """
    time = uneven_time()
    wanted = [0.1, 0.1j]
    reference = iip3_columns(tones.emf_peak_for_dbm(-50, 100), [2.44e9], wanted, time)

    def outputs(equivalent_dbm):
        return [w * 10 ** ((level + 50) / 20) for w, level in zip(wanted, equivalent_dbm)]

    spurs = [(freq, outputs(beside_dbm)) for freq in iip3_post.FLOOR_BINS_HZ]
    high = [high_dbm + im3 for im3 in im3_dbc]
    low = [h - slope * (high_dbm - low_dbm) for h, slope in zip(high, slopes)]
    two = iip3_columns(tones.emf_peak_for_dbm(high_dbm, 100), [2.52e9, 2.60e9], outputs(high), time, spurs)
    two_low = iip3_columns(tones.emf_peak_for_dbm(low_dbm, 100), [2.52e9, 2.60e9], outputs(low), time, spurs)
    floor = iip3_columns(0.0, [2.52e9], outputs([floor_dbm, floor_dbm]), time)
    return reference, two, two_low, floor


@pytest.mark.parametrize("im3_i, im3_q", [(-70.0, -68.0), (-68.0, -70.0)])
def test_iip3_known_answer(im3_i, im3_q):
    result = iip3_post.check(iip3_post.figures(*iip3_runs((im3_i, im3_q))))
    assert result["tone_dbm"] == pytest.approx(-30, abs=0.02)
    assert result["tone_low_dbm"] == pytest.approx(-36, abs=0.02)
    assert result["iip3_i_dbm"] == pytest.approx(-30 - im3_i / 2, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(4.0, abs=0.02)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert result["floor_dbm"] == pytest.approx(-160.0, abs=0.1)
    assert result["floor_tones_dbm"] == pytest.approx(-170.0, abs=0.1)
    # the weaker product at -36 dBm: -30 - 70 - 18 = -118 dBm, 42 dB above the floor
    assert result["im3_margin_db"] == pytest.approx(42.0, abs=0.1)


@pytest.mark.parametrize("im3_i, im3_q", [(-62.0, -60.0), (-60.0, -62.0)])
def test_iip3_known_answer_at_the_bench_levels(im3_i, im3_q):
    # the bench's levels: -24 dBm and -30 dBm per tone
    result = iip3_post.check(iip3_post.figures(*iip3_runs((im3_i, im3_q), high_dbm=-24.0, low_dbm=-30.0)))
    assert result["tone_dbm"] == pytest.approx(-24, abs=0.02)
    assert result["tone_low_dbm"] == pytest.approx(-30, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(-24 + 60 / 2, abs=0.02)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.01)
    # the weaker product at -30 dBm: -24 - 62 - 18 = -104 dBm, 56 dB above the floor
    assert result["im3_margin_db"] == pytest.approx(56.0, abs=0.1)


def with_start_transient(columns, amplitude=20e-3, tau=12e-9, freq=7e6):
    """A decaying ripple on both outputs of each path, as the TIAs give when strong tones start."""
    time = columns["time"]
    ripple = amplitude * np.exp(-time / tau) * np.cos(2 * np.pi * freq * time)
    result = dict(columns)
    for name in ("v(outip)", "v(outqp)"):
        result[name] = columns[name] + ripple
    return result


def test_iip3_two_tone_runs_read_after_their_start_transient():
    reference, two, two_low, floor = iip3_runs((-62.0, -60.0), high_dbm=-24.0, low_dbm=-30.0)
    settled = iip3_post.check(iip3_post.figures(reference, two, two_low, floor))
    ringing = iip3_post.check(iip3_post.figures(reference, with_start_transient(two),
                                                with_start_transient(two_low), floor))
    assert ringing["iip3_dbm"] == pytest.approx(settled["iip3_dbm"], abs=0.05)
    assert ringing["im3_slope"] == pytest.approx(3.0, abs=0.02)
    # the same ripple read from 50 ns moves the product at -30 dBm by more than 1 dB
    clean = tones.tone(two_low["time"], two_low["v(outip)"], 8e6, *iip3_post.WINDOW)
    early = tones.tone(two_low["time"], with_start_transient(two_low)["v(outip)"], 8e6, *iip3_post.WINDOW)
    assert abs(tones.db20(early / clean)) > 1.0


@pytest.mark.parametrize("slopes, expected", [((3.2, 2.9), 3.2), ((2.9, 3.2), 3.2), ((2.7, 3.1), 2.7)])
def test_iip3_slope_farthest_from_three(slopes, expected):
    result = iip3_post.figures(*iip3_runs((-68.0, -68.0), slopes))
    assert result["im3_slope"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("slopes", [(2.0, 3.0), (3.0, 4.0), (4.0, 4.0), (2.0, 2.0)])
def test_iip3_wrong_slope_fails(slopes):
    result = iip3_post.figures(*iip3_runs((-68.0, -68.0), slopes))
    with pytest.raises(ToneError, match="slope"):
        iip3_post.check(result)


def test_iip3_slope_from_a_higher_second_level():
    result = iip3_post.figures(*iip3_runs((-68.0, -68.0), (3.0, 3.0), low_dbm=-24.0))
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert result["im3_margin_db"] == pytest.approx(-98 + 160, abs=0.1)


@pytest.mark.parametrize("floor_dbm", [-120.0, -100.0])
def test_iip3_floor_too_close_fails(floor_dbm):
    # the product at -36 dBm stands at -116 dBm
    result = iip3_post.figures(*iip3_runs((-68.0, -68.0), floor_dbm=floor_dbm))
    assert result["im3_margin_db"] == pytest.approx(-116.0 - floor_dbm, abs=0.1)
    with pytest.raises(ToneError, match="floor"):
        iip3_post.check(result)


@pytest.mark.parametrize("beside", [(-128.0, -150.0), (-150.0, -128.0)])
def test_iip3_floor_beside_the_tones_too_close_fails(beside):
    # a quiet run with no tone, but spurs on the floor bins 12 dB under the product at -36 dBm
    result = iip3_post.figures(*iip3_runs((-68.0, -68.0), floor_dbm=-200.0, beside_dbm=beside))
    assert result["floor_tones_dbm"] == pytest.approx(-128.0, abs=0.1)
    assert result["im3_margin_db"] == pytest.approx(12.0, abs=0.1)
    with pytest.raises(ToneError, match="floor"):
        iip3_post.check(result)


def test_iip3_close_levels_fail():
    with pytest.raises(ToneError):
        iip3_post.figures(*iip3_runs((-68.0, -68.0), low_dbm=-31.0))


def test_iip3_unequal_tones_fail():
    reference, two, two_low, floor = iip3_runs((-68.0, -68.0))
    lopsided = iip3_columns(0.01, [2.52e9], [0.001, 0.001], reference["time"])
    with pytest.raises(ToneError):
        iip3_post.figures(reference, lopsided, two_low, floor)


def write_columns(path, columns):
    names = ["time"] + iip3_post.NAMES
    rows = np.column_stack([columns[name] for name in names])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows))


def test_iip3_load_and_missing_file(tmp_path):
    for key, columns in zip(iip3_post.FILES, iip3_runs((-68.0, -68.0))):
        write_columns(tmp_path / iip3_post.FILES[key], columns)
    assert iip3_post.load(tmp_path)["iip3_dbm"] == pytest.approx(4.0, abs=0.02)
    (tmp_path / iip3_post.FILES["floor"]).unlink()
    with pytest.raises(ToneError):
        iip3_post.load(tmp_path)


def test_iip3_garbled_file_fails(tmp_path):
    for key, columns in zip(iip3_post.FILES, iip3_runs((-68.0, -68.0))):
        write_columns(tmp_path / iip3_post.FILES[key], columns)
    (tmp_path / iip3_post.FILES["two_low"]).write_text(" time v(sp3)\n 0 nan-ish\n")
    with pytest.raises(ToneError):
        iip3_post.load(tmp_path)


def _signoff_files(tmp_path, monkeypatch):
    for key, name in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice")):
        (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / name))


def test_iip3_case_deck_sets_the_amplitudes(tmp_path, monkeypatch):
    _signoff_files(tmp_path, monkeypatch)
    text = iip3.DECK.read_text()
    deck = iip3.case_deck(text, iip3.CASES["two"])
    assert deck.splitlines()[0] == text.splitlines()[0]
    assert f".include {tmp_path / 'h.spice'}" in deck
    assert ".param aref=0 atwo=0.02821" in deck
    assert "$ROOT" not in deck


def test_iip3_case_deck_without_its_param_line_fails(tmp_path, monkeypatch):
    _signoff_files(tmp_path, monkeypatch)
    text = iip3.DECK.read_text().replace(".param aref=0 atwo=0", ".param aref=0")
    with pytest.raises(SpiceError):
        iip3.case_deck(text, iip3.CASES["two"])


def test_deck_without_signoff_files_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError):
        iip3.case_deck(iip3.DECK.read_text(), iip3.CASES["two"])
