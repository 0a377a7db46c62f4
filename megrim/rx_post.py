"""Figures of the whole-receiver transient: gain, S11, I/Q balance and supply current."""

import sys

from megrim import bench, tones

WINDOW = (100e-9, 350e-9)
IF_HZ = 8e6
WANTED_HZ = 2.44e9
TONES_HZ = (2.40e9, 2.44e9, 2.48e9)


def figures(columns):
    time = columns["time"]

    def phasor(name, freq):
        return tones.tone(time, columns[name], freq, *WINDOW)

    def level(name):
        return tones.mean(time, columns[name], *WINDOW)

    # port voltage and differential current into it
    port_v = {f: phasor("v(rfp)", f) - phasor("v(rfn)", f) for f in TONES_HZ}
    port_i = {f: (phasor("i(vmp)", f) - phasor("i(vmn)", f)) / 2 for f in TONES_HZ}
    s11 = [tones.s11_db(port_v[f], port_i[f]) for f in TONES_HZ]

    out_i = phasor("v(outip)", IF_HZ) - phasor("v(outin)", IF_HZ)
    out_q = phasor("v(outqp)", IF_HZ) - phasor("v(outqn)", IF_HZ)
    gain_i = tones.db20(out_i / port_v[WANTED_HZ])
    gain_q = tones.db20(out_q / port_v[WANTED_HZ])

    vcm = level("v(vcm)")
    common = [abs((level(p) + level(n)) / 2 - vcm) for p, n in
              (("v(outip)", "v(outin)"), ("v(outqp)", "v(outqn)"))]

    # sources deliver negative current
    idd = -(level("i(vdd)") + level("i(vddlo)"))

    # gate levels, to set beside the frozen levels of the core and nf benches
    gates = [tones.pulse_levels(time, columns[name], *WINDOW)
             for name in ("v(xdut.xcore.g0p)", "v(xdut.xcore.g180n)")]

    return {
        "gain_db": tones.worst_low([gain_i, gain_q]),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "s11_db": tones.worst_high(s11),
        "s11_2400_db": s11[0],
        "s11_2440_db": s11[1],
        "s11_2480_db": s11[2],
        "iq_phase_deg": tones.iq_phase_deg(out_i, out_q),
        "irr_db": min(tones.image_rejection_db(out_i, out_q), 200.0),
        "idd_ma": idd * 1e3,
        "vcm_v": vcm,
        "ocm_err_mv": tones.worst_high(common) * 1e3,
        "gate_on_v": sum(high for high, _ in gates) / len(gates),
        "gate_off_v": sum(low for _, low in gates) / len(gates),
    }


NAMES = ["v(rfp)", "v(rfn)", "i(vmp)", "i(vmn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)",
         "v(vcm)", "i(vdd)", "i(vddlo)", "v(xdut.xcore.g0p)", "v(xdut.xcore.g180n)"]


def main():
    return bench.post("rx", lambda folder: figures(tones.read_wrdata(folder / "rx.txt", NAMES)))


if __name__ == "__main__":
    sys.exit(main())
