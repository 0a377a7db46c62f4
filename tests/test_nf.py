import math

import numpy as np
import pytest

from megrim import nf, spice


def test_folding_weights_of_a_quarter_duty_mixer():
    assert nf.folding_weight(1) == pytest.approx(1.0)
    assert nf.folding_weight(3) == pytest.approx(1 / 9)
    assert nf.folding_weight(5) == pytest.approx(1 / 25)
    assert nf.folding_weight(7) == pytest.approx(1 / 49)
    assert nf.folding_weight(2) == 0.0


def phase(source, others, scale=1.0):
    # the same densities at every harmonic, so the folding sum is plain arithmetic
    return {n: dict(source=source * scale, **{k: v * scale for k, v in others.items()})
            for n in nf.HARMONICS}


def test_tail_weight():
    assert nf.tail_weight(7) == pytest.approx(math.pi ** 2 / 8 - (1 + 1 / 9 + 1 / 25 + 1 / 49))
    assert nf.tail_weight(1) == pytest.approx(math.pi ** 2 / 8 - 1)
    assert nf.tail_weight(999) == pytest.approx(0.0, abs=1e-3)
    for last in (0, 8):
        with pytest.raises(ValueError):
            nf.tail_weight(last)


def test_rf_side_shares_known_answer():
    # a flat density folds with the whole odd sum, pi^2/8
    whole = math.pi ** 2 / 8
    shares, tail = nf.rf_side_shares([phase(2.0, {"R_S": 0.4, "pair": 1.4})])
    assert shares["R_S"] == pytest.approx(0.2 * whole)
    assert shares["pair"] == pytest.approx(0.7 * whole)
    assert shares["source_folding"] == pytest.approx(whole - 1)
    assert tail == pytest.approx(nf.tail_weight(max(nf.HARMONICS)) * (1.0 + 0.2 + 0.7))


def test_rf_side_shares_tail_takes_the_last_harmonic():
    rising = [{1: {"source": 1.0, "R_deg": 1.0}, 3: {"source": 0.3, "R_deg": 2.0}}]
    shares, tail = nf.rf_side_shares(rising, harmonics=(1, 3))
    assert shares["R_deg"] == pytest.approx(1.0 + 2.0 / 9 + 2.0 * nf.tail_weight(3))
    assert shares["source_folding"] == pytest.approx(0.3 / 9 + 0.3 * nf.tail_weight(3))
    assert tail == pytest.approx(2.3 * nf.tail_weight(3))


@pytest.mark.parametrize("order", [1, -1])
def test_rf_side_shares_average_unequal_phases(order):
    phases = [phase(1.0, {"R_deg": 0.2}), phase(1.0, {"R_deg": 0.6})][::order]
    shares, _ = nf.rf_side_shares(phases)
    assert shares["R_deg"] == pytest.approx(0.4 * math.pi ** 2 / 8)


def test_rf_side_shares_refuse_bad_input():
    with pytest.raises(ValueError):
        nf.rf_side_shares([])
    incomplete = phase(1.0, {"R_S": 0.1})
    del incomplete[7]
    with pytest.raises(ValueError):
        nf.rf_side_shares([incomplete])
    with pytest.raises(ValueError):
        nf.rf_side_shares([phase(0.0, {"R_S": 0.1})])
    with pytest.raises(ValueError):
        nf.rf_side_shares([{3: {"source": 1.0}}], harmonics=(3,))


def test_source_density_and_figure():
    # 100 ohm at 290 K, both sidebands, through 10 mS and 8 kohm
    density = nf.source_output_density(10e-3, 8e3, 290 - 273.15)
    assert density == pytest.approx(2 * 4 * 1.380649e-23 * 290 * 100 * 1e-4 * 64e6)
    shares = {"R_S": 0.5, "pair": 1.0}
    assert nf.noise_figure_db(shares, 2.5 * density, density) == pytest.approx(10 * math.log10(5.0))
    assert nf.noise_figure_db({}, 0.0, density) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        nf.noise_figure_db(shares, 1.0, 0.0)


def test_device_totals_and_groups():
    vectors = {
        "frequency": np.array([8e6]),
        "onoise_spectrum": np.array([9.0]),
        "onoise_rsp": np.array([1.0]),
        "onoise_rsp_thermal": np.array([1.0]),
        "onoise_n.xdut.xgm.xrs1.nr1": np.array([2.0]),
        "onoise_n.xdut.xgm.xrs1.nr1_body thermal noise": np.array([2.0]),
        "onoise_n.xdut.xgm.xm1.nsg13_lv_nmos": np.array([3.0]),
        "onoise_n.xdut.xgm.xm1.nsg13_lv_nmos_idid": np.array([3.0]),
        "onoise_n.xdut.xgm.xm2.nsg13_lv_nmos": np.array([4.0]),
        "onoise_n.xdut.xtiai.xm3.nsg13_lv_nmos": np.array([5.0]),
    }
    assert sorted(nf.device_totals(vectors)) == sorted([
        "rsp", "n.xdut.xgm.xrs1.nr1", "n.xdut.xgm.xm1.nsg13_lv_nmos",
        "n.xdut.xgm.xm2.nsg13_lv_nmos", "n.xdut.xtiai.xm3.nsg13_lv_nmos"])
    groups = nf.grouped_densities(vectors)
    assert groups == {"source": 1.0, "R_S": 4.0, "pair": 25.0, "tia": 25.0}
    assert "tia" not in nf.rf_side_groups(vectors, {})
    assert nf.tia_output_density(vectors, {}) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        nf.group_of("n.xdut.xmystery.xm1.nsg13_lv_nmos")


SCHEMATIC_CORE = """.subckt switch_core mixp mixn ifip ifin lob0 vg0p vddlo
+ vss
XMP0 lo0 lob0 vddlo vddlo sg13_lv_pmos w=15u l=0.13u ng=1 m=1
XRD0p mixp deg0p vss rppd w=4e-6 l=4.5e-6 m=1 b=0
XRG0p g0p vg0p vss rhigh w=0.5e-6 l=4.5e-6 m=1 b=0
XMS0p1 deg0p g0p ifip vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCCI ifip ifin cap_cmim w=45e-6 l=45e-6 m=1
.ends
"""

# renumbered devices, drain and source swapped, a parallel R_deg segment and a dummy
EXTRACTED_CORE = """.subckt other a b
X0 a b vss rppd w=1u l=1u
.ends
.subckt switch_core mixp mixn ifip ifin lob0 vg0p vddlo vss
X2 ifip g0p deg0p vss sg13_lv_nmos w=2u l=0.13u
X47 mixp deg0p vss rppd l=4.5u w=2u
X48 deg0p mixp vss
+ rppd l=4.5u w=2u
X9 g0p vg0p vss rhigh w=0.5u l=4.5u
X11 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
X30 lo0 lob0 vddlo vddlo sg13_lv_pmos w=3.75u l=0.13u
C1 g0p vss 2.5e-15
Rfloat0 net_1 vss 1e15
X125 ifip ifin cap_cmim l=45u w=45u
X126 g0p lo0 cap_cmim l=14u w=14u
.ends
"""


def test_core_groups_schematic_and_extracted():
    schematic = nf.core_groups(SCHEMATIC_CORE)
    assert schematic == {"xmp0": "core_lo", "xrd0p": "R_deg", "xrg0p": "core_lo", "xms0p1": "switches",
                         "xcci": "if_side"}
    extracted = nf.core_groups(EXTRACTED_CORE)
    assert extracted == {"x2": "switches", "x47": "R_deg", "x48": "R_deg", "x9": "core_lo", "x11": "core_lo",
                         "x30": "core_lo", "rfloat0": "core_lo", "x125": "if_side", "x126": "core_lo"}
    assert nf.group_of("n.xdut.xcore.x47.nr1", extracted) == "R_deg"
    assert nf.group_of("n.xcore.x2.nsg13_lv_nmos", extracted) == "switches"
    with pytest.raises(ValueError):
        nf.group_of("n.xdut.xcore.x99.nr1", extracted)
    with pytest.raises(ValueError):
        nf.group_of("n.xdut.xcore.x47.nr1")


@pytest.mark.parametrize("text", ["", ".subckt tia a b\n.ends\n", SCHEMATIC_CORE.replace(".ends", "")])
def test_core_groups_refuse_a_netlist_without_the_core(text):
    with pytest.raises(ValueError):
        nf.core_groups(text)


RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(outp)\tvoltage
\t2\tv(outn)\tvoltage
Values:
 0\t2.0e6,0.0
\t1.5,-0.5
\t-1.5,0.5

 1\t8.0e6,0.0
\t1.0,-1.0
\t-1.0,1.0
"""


def test_read_raw(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    vectors = spice.read_raw(path)
    assert vectors["v(outp)"][1] == pytest.approx(1.0 - 1.0j)
    assert vectors["frequency"].real.tolist() == [2e6, 8e6]


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("1.5,-0.5", "x,y"), RAW.replace("Values:", "")])
def test_read_raw_garbled(tmp_path, text):
    path = tmp_path / "a.raw"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "none.raw")


def switching_columns(rmix, gc, seed=11, cap=0.0):
    """One switching run: RF tones converted at the IF points, test voltages at the R_mix frequencies.

    rmix is one resistance, or a dict of one a test frequency.
    """
    from test_tones import uneven_time
    time = uneven_time(seed=seed, start=0.0, stop=200e-9, mean_step=4e-12)

    def wave(parts, offset=0.0):
        return offset + sum(abs(a) * np.cos(2 * math.pi * f * time + np.angle(a)) for f, a in parts)

    resistance = rmix if isinstance(rmix, dict) else {f: rmix for f in nf.RMIX_TEST_HZ}
    emf = {nf.LO_HZ + nf.TONE_HZ: 0.009 * np.exp(0.2j)}
    test = {f: 0.005 for f in nf.RMIX_TEST_HZ}
    # source current: the mixer delivers gc*emf into the held node and takes v/R_mix from it
    into = {nf.TONE_HZ: gc * emf[nf.LO_HZ + nf.TONE_HZ]}
    into.update({f: -v * (1 / resistance[f] + 2j * math.pi * f * cap) for f, v in test.items()})
    columns = {
        "time": time,
        "v(sp)": wave([(f, e / 2) for f, e in emf.items()]),
        "v(sn)": wave([(f, -e / 2) for f, e in emf.items()]),
        # port voltage a little under half the EMF, as behind a near match
        "v(rfp)": wave([(f, 0.45 * e / 2) for f, e in emf.items()]),
        "v(rfn)": wave([(f, -0.45 * e / 2) for f, e in emf.items()]),
        "v(ifip)": wave([(f, v / 2) for f, v in test.items()], 0.65),
        "v(ifin)": wave([(f, -v / 2) for f, v in test.items()], 0.65),
        "i(vifip)": wave(list(into.items())),
        "i(vifin)": wave([(f, -i) for f, i in into.items()]),
    }
    for gate in nf.GATES:
        # a 25% pulse, 0.3 V low and 1.3 V high
        pulse = np.where(np.mod(time * nf.LO_HZ, 1.0) < 0.25, 1.3, 0.3)
        columns[f"v(xcore.{gate})"] = pulse
    return columns


def test_switching_measurements_known_answer():
    # conversion and resistance come from one run, on separate frequencies
    columns = switching_columns(1100.0, 0.004)
    assert nf.mixer_resistance(columns, 16e6) == pytest.approx(1100.0, rel=1e-3)
    assert nf.mixer_resistance_at(columns, 2e6) == pytest.approx(1100.0, rel=1e-3)
    assert nf.mixer_resistance_at(columns, 8e6) == pytest.approx(1100.0, rel=1e-3)
    assert abs(nf.conversion(columns)) == pytest.approx(0.004, rel=1e-3)
    levels = nf.gate_levels(columns)
    assert levels["g0p"]["on"] == pytest.approx(1.3, abs=1e-3)
    assert levels["g270n"]["off"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("r16, r24", [(1000.0, 1040.0), (1040.0, 1000.0)])
def test_mixer_resistance_on_the_line_through_the_test_points(r16, r24):
    columns = switching_columns({16e6: r16, 24e6: r24}, 0.004)
    # 2 MHz lies 1.75 test spacings below 16 MHz, and 8 MHz one spacing below
    assert nf.mixer_resistance_at(columns, 2e6) == pytest.approx(r16 - 1.75 * (r24 - r16), rel=1e-3)
    assert nf.mixer_resistance_at(columns, 8e6) == pytest.approx(2 * r16 - r24, rel=1e-3)


def test_conversion_is_not_moved_by_the_test_voltages():
    with_test = switching_columns(1100.0, 0.004)
    without = switching_columns(1e12, 0.004)
    assert nf.conversion(with_test) == pytest.approx(nf.conversion(without), rel=1e-6)


def test_voltage_gain_known_answer():
    run = switching_columns(1e12, 0.004)
    assert nf.voltage_gain(run, 5000.0) == pytest.approx(0.004 * 5000.0 / 0.45, rel=1e-3)
    assert nf.voltage_gain(run, -5000.0j) == pytest.approx(0.004 * 5000.0 / 0.45, rel=1e-3)
    assert nf.voltage_gain(run, 2500.0) == pytest.approx(0.004 * 2500.0 / 0.45, rel=1e-3)


def test_voltage_gain_refuses_a_silent_port():
    run = switching_columns(1e12, 0.004)
    run["v(rfp)"] = run["v(rfn)"] = np.zeros_like(run["time"])
    with pytest.raises(nf.tones.ToneError):
        nf.voltage_gain(run, 5000.0)


def test_mixer_resistance_drops_the_parallel_capacitor():
    run = switching_columns(2500.0, 0.0, cap=3e-12)
    assert nf.mixer_resistance(run, 24e6) == pytest.approx(2500.0, rel=1e-3)


def test_mixer_resistance_refuses_a_negative_conductance():
    with pytest.raises(nf.tones.ToneError):
        nf.mixer_resistance(switching_columns(-2500.0, 0.0), 16e6)


PROBE_DECK = """probe read-out
r1 a 0 1k
vprobeip a 0 0
r2 b 0 4k
vprobein b 0 0
r3 c d 10k
vprobeqp c 0 0
vprobeqn 0 d 0
{readout}
vin x 0 dc 0 ac 1
rx x 0 1 noisy=0
.control
set filetype=ascii
noise v(ifsense) vin lin 1 1meg 1meg 1
write {raw} all
.endc
.end
"""


@pytest.mark.parametrize("path, expected", [("i", {"r1": 1 / 1e3, "r2": 1 / 4e3}), ("q", {"r3": 4 / 1e4})])
def test_probe_readout_known_answer(tmp_path, path, expected):
    # r3's current enters vprobeqp and leaves by vprobeqn, so the difference doubles it
    spice.prepare(tmp_path)
    spice.run(tmp_path, "probe", PROBE_DECK.format(readout=nf.probe_readout(path), raw="probe.raw"))
    totals = nf.device_totals(spice.read_raw(tmp_path / "probe.raw"))
    four_kt = 4 * nf.BOLTZMANN * 300.15
    for device, conductance in expected.items():
        assert float(abs(totals[device][0])) ** 2 == pytest.approx(four_kt * conductance, rel=1e-3)
    for device in {"r1", "r2", "r3"} - set(expected):
        assert float(abs(totals[device][0])) ** 2 < 1e-6 * four_kt / 1e4


def test_frozen_deck_reads_the_current_into_the_tias(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / key).write_text("")
        monkeypatch.setenv(key, str(tmp_path / key))
    levels = {gate: {"on": 1.6, "off": 0.5} for gate in nf.GATES}
    deck = nf.frozen_deck("frozen_90", "90", levels, harmonics=(1, 3))
    assert "vprobeip ifip tiaip 0" in deck and "xtiai tiaip tiain" in deck
    assert "xtiaq tiaqp tiaqn" in deck
    assert nf.probe_readout("q") in deck
    assert not any(line.split()[-1:] == ["mixer_top"] for line in deck.splitlines())
    assert deck.count("noise v(ifsense) vp") == 2 * len(nf.IF_HZ)
    assert "vg90p ping90p 0 1.600000" in deck and "vg0p ping0p 0 0.500000" in deck
