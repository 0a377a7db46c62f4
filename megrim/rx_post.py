"""Figures of the whole-receiver transient: gain, S11, I/Q balance, supply current and device voltages."""

import sys

from megrim import bench, tones

WINDOW = (75e-9, 200e-9)  # one period of 8 MHz, which every tone and the LO divide
SLICE = 25e-9
IF_HZ = 8e6
WANTED_HZ = 2.44e9
TONES_HZ = (2.40e9, 2.44e9, 2.448e9, 2.48e9)
S11_HZ = (2.40e9, 2.44e9, 2.48e9)
IF_POINTS_HZ = {2.44e9: 8e6, 2.448e9: 16e6, 2.40e9: 32e6, 2.48e9: 48e6}  # LO at 2.432 GHz
PHASES = ("0", "90", "180", "270")

# switch: (R_deg side, IF side)
SWITCHES = {
    "0p": ("deg0p", "ifip"), "0n": ("deg0n", "ifin"),
    "90p": ("deg90p", "ifqp"), "90n": ("deg90n", "ifqn"),
    "180p": ("deg180p", "ifin"), "180n": ("deg180n", "ifip"),
    "270p": ("deg270p", "ifqn"), "270n": ("deg270n", "ifqp"),
}


def _node(name):
    if name.startswith("if") or name.startswith("lob"):
        return f"v(xdut.{name})"
    return f"v(xdut.xcore.{name})"


NAMES = (["v(rfp)", "v(rfn)", "i(vmp)", "i(vmn)", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)",
          "v(vcm)", "i(vdd)", "i(vddlo)", "v(vddlo)"]
         + [_node(f"g{switch}") for switch in SWITCHES]
         + [_node(f"deg{switch}") for switch in SWITCHES]
         + [_node(port) for port in ("ifip", "ifin", "ifqp", "ifqn")]
         + [_node(f"lob{phase}") for phase in PHASES]
         + [_node(f"lo{phase}") for phase in PHASES])


def figures(columns, window=WINDOW):
    time = columns["time"]
    start, stop = window

    def phasor(name, freq):
        return tones.tone(time, columns[name], freq, start, stop)

    def level(name, t0=start, t1=stop):
        return tones.mean(time, columns[name], t0, t1)

    def peak(values):
        return tones.peak(time, values, start, stop)

    # port voltage and differential current into it
    port_v = {f: phasor("v(rfp)", f) - phasor("v(rfn)", f) for f in TONES_HZ}
    port_i = {f: (phasor("i(vmp)", f) - phasor("i(vmn)", f)) / 2 for f in TONES_HZ}
    s11 = {f: tones.s11_db(port_v[f], port_i[f]) for f in TONES_HZ}

    # IF response, one point per tone
    gains = {}
    outputs = {}
    for f in TONES_HZ:
        if_hz = IF_POINTS_HZ[f]
        out_i = phasor("v(outip)", if_hz) - phasor("v(outin)", if_hz)
        out_q = phasor("v(outqp)", if_hz) - phasor("v(outqn)", if_hz)
        outputs[f] = (out_i, out_q)
        gains[f] = (tones.db20(out_i / port_v[f]), tones.db20(out_q / port_v[f]))
    out_i, out_q = outputs[WANTED_HZ]
    gain_i, gain_q = gains[WANTED_HZ]

    # common mode, settled level and drift across the window
    vcm = level("v(vcm)")
    common = [abs((level(p) + level(n)) / 2 - vcm) for p, n in
              (("v(outip)", "v(outin)"), ("v(outqp)", "v(outqn)"))]
    first = (start, start + SLICE)
    last = (stop - SLICE, stop)
    vcm_start = level("v(vcm)", *first)
    vcm_end = level("v(vcm)", *last)
    output_drift = []
    for p, n in (("v(outip)", "v(outin)"), ("v(outqp)", "v(outqn)")):
        begin = (level(p, *first) + level(n, *first)) / 2
        end = (level(p, *last) + level(n, *last)) / 2
        output_drift.append(abs(end - begin))

    # sources deliver negative current
    idd = -(level("i(vdd)") + level("i(vddlo)"))

    # gate levels, to set beside the frozen levels of the core and nf benches
    gates = [tones.pulse_levels(time, columns[_node(f"g{switch}")], start, stop) for switch in SWITCHES]

    # largest gate-source and gate-drain voltage of the switches and the last LO inverters
    switch_peaks = []
    for switch, (degenerated, port) in SWITCHES.items():
        gate = columns[_node(f"g{switch}")]
        switch_peaks.append(peak(gate - columns[_node(degenerated)]))
        switch_peaks.append(peak(gate - columns[_node(port)]))
    inverter_peaks = []
    for phase in PHASES:
        drive = columns[_node(f"lob{phase}")]
        inverter_peaks.append(peak(drive))
        inverter_peaks.append(peak(drive - columns["v(vddlo)"]))
        inverter_peaks.append(peak(drive - columns[_node(f"lo{phase}")]))

    result = {
        "gain_db": tones.worst_low([gain_i, gain_q]),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
    }
    for f, if_hz in IF_POINTS_HZ.items():
        result[f"gain_{round(if_hz / 1e6)}mhz_db"] = tones.worst_low(gains[f])
    result.update({
        "s11_db": tones.worst_high([s11[f] for f in S11_HZ]),
        "s11_2400_db": s11[2.40e9],
        "s11_2440_db": s11[2.44e9],
        "s11_2448_db": s11[2.448e9],
        "s11_2480_db": s11[2.48e9],
        "iq_phase_deg": tones.iq_phase_deg(out_i, out_q),
        "irr_db": min(tones.image_rejection_db(out_i, out_q), 200.0),
        "idd_ma": idd * 1e3,
        "vcm_v": vcm,
        "ocm_err_mv": tones.worst_high(common) * 1e3,
        "vcm_start_v": vcm_start,
        "vcm_end_v": vcm_end,
        "vcm_drift_mv": abs(vcm_end - vcm_start) * 1e3,
        "ocm_drift_mv": tones.worst_high(output_drift) * 1e3,
        "gate_on_v": sum(high for high, _ in gates) / len(gates),
        "gate_off_v": sum(low for _, low in gates) / len(gates),
        "switch_vg_max_v": tones.worst_high(switch_peaks),
        "lo_inv_vg_max_v": tones.worst_high(inverter_peaks),
    })
    return result


def main():
    return bench.post("rx", lambda folder: figures(tones.read_wrdata(folder / "rx.txt", NAMES)))


if __name__ == "__main__":
    sys.exit(main())
