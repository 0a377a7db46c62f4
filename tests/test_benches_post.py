import math

import numpy as np
import pytest

from megrim import gm_post, iip3_post, rx_post, tones
from megrim.tones import ToneError

from test_tones import uneven_time


def wave(time, parts, offset=0.0):
    return offset + sum(abs(a) * np.cos(2 * math.pi * f * time + np.angle(a)) for f, a in parts)


def rx_columns(gain_i, gain_q, phase_q_deg, impedance, time):
    # port voltages and currents with a chosen differential input impedance per tone
    port = {2.40e9: 0.004, 2.44e9: 0.005 * np.exp(0.3j), 2.48e9: 0.006}
    current = {f: v / impedance[f] for f, v in port.items()}
    wanted = port[2.44e9]
    out_i = gain_i * wanted
    out_q = gain_q * wanted * np.exp(1j * math.radians(phase_q_deg))
    return {
        "time": time,
        "v(rfp)": wave(time, [(f, v / 2) for f, v in port.items()], 0.21),
        "v(rfn)": wave(time, [(f, -v / 2) for f, v in port.items()], 0.21),
        "i(vmp)": wave(time, list(current.items())),
        "i(vmn)": wave(time, [(f, -i) for f, i in current.items()]),
        "v(outip)": wave(time, [(8e6, out_i / 2)], 0.655),
        "v(outin)": wave(time, [(8e6, -out_i / 2)], 0.655),
        "v(outqp)": wave(time, [(8e6, out_q / 2)], 0.648),
        "v(outqn)": wave(time, [(8e6, -out_q / 2)], 0.648),
        "v(vcm)": np.full_like(time, 0.65),
        "i(vdd)": np.full_like(time, -5e-3),
        "i(vddlo)": np.full_like(time, -2e-3),
        "v(xdut.xcore.g0p)": 1.05 + 0.55 * np.sign(np.cos(2 * math.pi * 2.432e9 * time)),
        "v(xdut.xcore.g180n)": 1.05 - 0.55 * np.sign(np.cos(2 * math.pi * 2.432e9 * time)),
    }


IMPEDANCE = {2.40e9: 150.0, 2.44e9: 100.0, 2.48e9: 60.0}


@pytest.mark.parametrize("gain_i, gain_q", [(12.0, 10.0), (10.0, 12.0)])
def test_rx_figures_known_answer(gain_i, gain_q):
    result = rx_post.figures(rx_columns(gain_i, gain_q, 91.0, IMPEDANCE, uneven_time()))
    assert result["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert result["s11_db"] == pytest.approx(20 * math.log10(40 / 160), abs=1e-2)
    assert result["s11_2400_db"] == pytest.approx(20 * math.log10(50 / 250), abs=1e-2)
    assert result["iq_phase_deg"] == pytest.approx(91.0, abs=1e-3)
    expected_irr = tones.image_rejection_db(1.0, gain_q / gain_i * np.exp(1j * math.radians(91)))
    assert result["irr_db"] == pytest.approx(expected_irr, abs=1e-3)
    assert result["idd_ma"] == pytest.approx(7.0)
    assert result["ocm_err_mv"] == pytest.approx(5.0, abs=1e-3)
    assert result["gate_on_v"] == pytest.approx(1.6, abs=1e-6)
    assert result["gate_off_v"] == pytest.approx(0.5, abs=1e-6)


def test_rx_q_lagging_is_reported_negative():
    result = rx_post.figures(rx_columns(10.0, 10.0, -90.0, IMPEDANCE, uneven_time()))
    assert result["iq_phase_deg"] == pytest.approx(-90.0, abs=1e-3)
    assert result["irr_db"] < -100


def test_rx_missing_vector_fails(tmp_path):
    path = tmp_path / "rx.txt"
    path.write_text(" time v(rfp)\n 0 0\n 1e-9 0\n")
    with pytest.raises(ToneError):
        tones.read_wrdata(path, ["v(rfp)", "v(outip)"])


def iip3_columns(emf, freqs, outputs, time):
    return {
        "time": time,
        "v(sp3)": wave(time, [(f, emf / 2) for f in freqs]),
        "v(sn3)": wave(time, [(f, -emf / 2) for f in freqs]),
        "v(outip)": wave(time, [(8e6, outputs[0] / 2)], 0.65),
        "v(outin)": wave(time, [(8e6, -outputs[0] / 2)], 0.65),
        "v(outqp)": wave(time, [(8e6, outputs[1] / 2)], 0.65),
        "v(outqn)": wave(time, [(8e6, -outputs[1] / 2)], 0.65),
    }


@pytest.mark.parametrize("im3_i, im3_q", [(-52.0, -50.0), (-50.0, -52.0)])
def test_iip3_known_answer(im3_i, im3_q):
    time = uneven_time()
    reference_emf = tones.emf_peak_for_dbm(-40, 100)
    tone_emf = tones.emf_peak_for_dbm(-30, 100)
    reference = iip3_columns(reference_emf, [2.44e9], [0.1, 0.1j], time)
    # IM3 relative to the tone, both outputs referred back through the same gain
    product = [0.1 * 10 ** ((im3_i + 10) / 20), 0.1j * 10 ** ((im3_q + 10) / 20)]
    two_tone = iip3_columns(tone_emf, [2.52e9, 2.60e9], product, time)
    result = iip3_post.figures(reference, two_tone)
    assert result["tone_dbm"] == pytest.approx(-30, abs=0.02)
    assert result["iip3_i_dbm"] == pytest.approx(-30 - im3_i / 2, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(-5.0, abs=0.02)


def test_iip3_unequal_tones_fail():
    time = uneven_time()
    reference = iip3_columns(0.01, [2.44e9], [0.1, 0.1], time)
    two_tone = iip3_columns(0.01, [2.52e9], [0.001, 0.001], time)
    with pytest.raises(ToneError):
        iip3_post.figures(reference, two_tone)


def k_columns(k, drain, time):
    side = 0.004
    current = math.sqrt(2) / math.pi * drain * k * side
    return {
        "time": time,
        "v(rfkp)": wave(time, [(2.44e9, side), (2.432e9, 0.01)], 0.21),
        "v(rfkn)": wave(time, [(2.44e9, -side), (2.432e9, 0.01)], 0.21),
        "i(vkifip)": wave(time, [(8e6, current * np.exp(0.5j))]),
        "i(vkifin)": wave(time, [(8e6, -current * np.exp(0.5j))]),
    }


def test_gm_share_known_answer():
    time = uneven_time(stop=145e-9)
    assert gm_post.share(k_columns(0.55, 16e-3, time), 16e-3) == pytest.approx(0.55, rel=1e-3)
    assert gm_post.share(k_columns(0.55, 16e-3, time), 32e-3) == pytest.approx(0.275, rel=1e-3)
    with pytest.raises(ToneError):
        gm_post.share(k_columns(0.55, 16e-3, time), 0.0)


def test_gm_drain_file(tmp_path):
    path = tmp_path / "gm_drain.txt"
    path.write_text("0.0168\n")
    assert gm_post.read_drain(path) == pytest.approx(0.0168)
    path.write_text("garbled\n")
    with pytest.raises(ToneError):
        gm_post.read_drain(path)
    with pytest.raises(ToneError):
        gm_post.read_drain(tmp_path / "none.txt")
