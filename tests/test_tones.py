import math

import numpy as np
import pytest

from megrim import tones
from megrim.tones import ToneError

WINDOW = (100e-9, 350e-9)


def uneven_time(seed=7, start=0.0, stop=360e-9, mean_step=4e-12):
    # jittered steps, as an adaptive simulator gives
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.2, 1.8, int(1.2 * (stop - start) / mean_step))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def signal(time, parts, offset=0.0):
    return offset + sum(amp * np.cos(2 * math.pi * f * time + phase) for f, amp, phase in parts)


# TONE EXTRACTION

def test_tone_recovers_amplitude_and_phase_on_uneven_steps():
    time = uneven_time()
    wave = signal(time, [(8e6, 0.3, 0.7), (2.44e9, 0.05, -1.2), (2.432e9, 0.2, 0.3)], offset=0.6)
    low = tones.tone(time, wave, 8e6, *WINDOW)
    high = tones.tone(time, wave, 2.44e9, *WINDOW)
    assert abs(low) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(low) == pytest.approx(0.7, abs=1e-4)
    assert abs(high) == pytest.approx(0.05, rel=2e-3)
    assert np.angle(high) == pytest.approx(-1.2, abs=2e-3)
    assert tones.mean(time, wave, *WINDOW) == pytest.approx(0.6, abs=1e-4)


def test_tone_sign_of_phase_follows_a_sine():
    time = uneven_time(seed=3)
    wave = 0.1 * np.sin(2 * math.pi * 8e6 * time)
    assert math.degrees(np.angle(tones.tone(time, wave, 8e6, *WINDOW))) == pytest.approx(-90, abs=0.01)


def test_tone_rejects_its_neighbours():
    time = uneven_time(seed=5)
    wave = signal(time, [(12e6, 1.0, 0.0), (4e6, 1.0, 0.0)])
    assert abs(tones.tone(time, wave, 8e6, *WINDOW)) < 1e-5


def test_incoherent_window_fails():
    time = uneven_time()
    with pytest.raises(ToneError):
        tones.tone(time, np.cos(time), 9e6, *WINDOW)


def test_coarse_steps_fail():
    time = np.linspace(0, 360e-9, 2000)
    with pytest.raises(ToneError):
        tones.tone(time, np.cos(2 * math.pi * 2.44e9 * time), 2.44e9, *WINDOW)


def test_window_outside_data_fails():
    time = uneven_time(stop=300e-9)
    with pytest.raises(ToneError):
        tones.tone(time, np.zeros_like(time), 8e6, *WINDOW)


def test_garbled_waveforms_fail():
    time = uneven_time()
    wave = np.zeros_like(time)
    bad = wave.copy()
    bad[100] = np.nan
    with pytest.raises(ToneError):
        tones.tone(time, bad, 8e6, *WINDOW)
    with pytest.raises(ToneError):
        tones.tone(time[::-1], wave, 8e6, *WINDOW)
    with pytest.raises(ToneError):
        tones.tone(time, wave[:-1], 8e6, *WINDOW)


# WAVEFORM FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(a)  i(vs)\n 0.0 1.0 -2e-3\n 1e-9 1.5 -1e-3\n")
    columns = tones.read_wrdata(path, ["v(a)", "i(vs)"])
    assert columns["v(a)"].tolist() == [1.0, 1.5]
    assert columns["i(vs)"][0] == pytest.approx(-2e-3)


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 1\n",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 one\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ToneError):
        tones.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ToneError):
        tones.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(ToneError):
        tones.read_wrdata(path, ["v(b)"])


# RF FIGURES

def test_s11_known_loads():
    # 50 ohm and 200 ohm both reflect a third of the wave against 100 ohm
    assert tones.s11_db(1.0, 1 / 50.0) == pytest.approx(20 * math.log10(1 / 3))
    assert tones.s11_db(1.0, 1 / 200.0) == pytest.approx(20 * math.log10(1 / 3))
    assert tones.s11_db(1.0, 1 / 110.0) == pytest.approx(20 * math.log10(10 / 210))
    # current out of the port: an active load, reflecting more than it receives
    assert tones.s11_db(1.0, -1 / 50.0) == pytest.approx(20 * math.log10(3))
    with pytest.raises(ToneError):
        tones.s11_db(1.0, 0.0)


def test_iq_phase_sign():
    i_out = 0.2 * np.exp(0.4j)
    assert tones.iq_phase_deg(i_out, i_out * np.exp(1j * math.pi / 2)) == pytest.approx(90)
    assert tones.iq_phase_deg(i_out, i_out * np.exp(-1j * math.pi / 2)) == pytest.approx(-90)
    assert tones.iq_phase_deg(i_out, 2 * i_out * np.exp(1j * math.radians(88))) == pytest.approx(88)
    with pytest.raises(ToneError):
        tones.iq_phase_deg(0, i_out)


def test_image_rejection_against_the_textbook_form():
    gain, error = 1.02, math.radians(1.5)
    expected = 10 * math.log10((1 + 2 * gain * math.cos(error) + gain**2)
                               / (1 - 2 * gain * math.cos(error) + gain**2))
    i_out = 0.3 * np.exp(-0.2j)
    q_out = gain * i_out * np.exp(1j * (math.pi / 2 + error))
    assert tones.image_rejection_db(i_out, q_out) == pytest.approx(expected)
    assert tones.image_rejection_db(q_out, i_out) == pytest.approx(-expected)
    assert expected == pytest.approx(35.70, abs=0.05)


def test_power_and_intercept():
    assert tones.available_power_dbm(math.sqrt(8 * 100 * 1e-3), 100) == pytest.approx(0.0)
    assert tones.available_power_dbm(tones.emf_peak_for_dbm(-30, 100), 100) == pytest.approx(-30)
    assert tones.iip3_dbm(-30, -82) == pytest.approx(-4)
    assert tones.iip3_dbm(-30, -70) == pytest.approx(-10)
    with pytest.raises(ToneError):
        tones.available_power_dbm(1.0, 0)


def test_worst_in_both_orders():
    assert tones.worst_low([21.5, 19.0]) == 19.0
    assert tones.worst_low([19.0, 21.5]) == 19.0
    assert tones.worst_high([-12.0, -7.0]) == -7.0
    assert tones.worst_high([-7.0, -12.0]) == -7.0
    with pytest.raises(ToneError):
        tones.worst_low([])
    with pytest.raises(ToneError):
        tones.worst_high([1.0, math.nan])


# PULSE LEVELS

def test_pulse_levels_of_a_quarter_duty_pulse():
    time = uneven_time(seed=9)
    # 25% pulse at 2.432 GHz between 0.5 V and 1.6 V with 25 ps edges
    phase = np.mod(time * 2.432e9, 1.0) * (1 / 2.432e9)
    rise = np.clip(phase / 25e-12, 0, 1)
    fall = np.clip((phase - 103e-12) / 25e-12, 0, 1)
    wave = 0.5 + 1.1 * (rise - fall)
    high, low = tones.pulse_levels(time, wave, *WINDOW)
    assert high == pytest.approx(1.6, abs=1e-3)
    assert low == pytest.approx(0.5, abs=1e-3)
    high, low = tones.pulse_levels(time, 2.1 - wave, *WINDOW)
    assert (high, low) == (pytest.approx(1.6, abs=1e-3), pytest.approx(0.5, abs=1e-3))


def test_pulse_levels_refuse_a_flat_wave():
    time = uneven_time(seed=9)
    with pytest.raises(ToneError):
        tones.pulse_levels(time, np.full_like(time, 0.7), *WINDOW)


# PEAKS

def test_peak_is_the_largest_magnitude_inside_the_window():
    time = uneven_time(seed=11)
    wave = 0.2 * np.cos(2 * math.pi * 8e6 * time)
    wave[np.argmin(np.abs(time - 200e-9))] = -1.5
    wave[np.argmin(np.abs(time - 20e-9))] = 3.0
    assert tones.peak(time, wave, *WINDOW) == pytest.approx(1.5)
    assert tones.peak(time, -wave, *WINDOW) == pytest.approx(1.5)
    assert tones.peak(time, wave, 10e-9, 100e-9) == pytest.approx(3.0)


def test_peak_refuses_bad_input():
    time = uneven_time(seed=11)
    wave = np.zeros_like(time)
    wave[50] = np.nan
    with pytest.raises(ToneError):
        tones.peak(time, wave, *WINDOW)
    with pytest.raises(ToneError):
        tones.peak(time[:1000], np.zeros(1000), *WINDOW)
