"""DSB noise figure estimate of the receiver.

ngspice has no periodic noise analysis, so the figure is an estimate built from
three kinds of run at the same corner:
- one switching transient of gm_cccg, the LO path and the core with the IF nodes
  held at vcm, for the gate levels, the conversion transconductance (RF tone at
  f_LO + 8 MHz), and the mixer's IF resistance R_mix (test voltages at 16 MHz and
  24 MHz on the I nodes, which the RF tone does not reach);
- .noise of the whole circuit in each of the four frozen LO phases at
  n f_LO + f_IF (odd n to 15, with the tail beyond), giving each RF-side source's
  density in the current that the core drives into the TIA as a ratio to the RF
  source resistor's;
- .noise and .ac of a TIA in place, with R_mix as a noiseless stand-in across its
  inputs, for the TIA's own output noise and its transimpedance.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from megrim import spice, tones

BOLTZMANN = 1.380649e-23
LO_HZ = 2.432e9
IF_HZ = (2e6, 8e6)
# With the IF nodes held, the conversion is flat in IF: at ff_cold a run with tones at 2 and
# 8 MHz gave 0.92229 and 0.92216 mS. One tone at 8 MHz serves both IF points, and with every
# frequency a multiple of 8 MHz the window is 125 ns in place of 500 ns.
TONE_HZ = 8e6
# R_mix test frequencies, on bins that the converted tone leaves empty; R_mix at an IF point is
# the straight line through them
RMIX_TEST_HZ = (16e6, 24e6)
HARMONICS = (1, 3, 5, 7, 9, 11, 13, 15)
# the summed shares beyond the last harmonic may be at most this part of F - 1
TAIL_LIMIT = 0.05
PHASES = ("0", "90", "180", "270")
SIDES = ("p", "n")
SOURCE_OHM = 100.0
SETTLE = 40e-9
WINDOW = 125e-9


# FOLDING AND NOISE FACTOR

def folding_weight(harmonic):
    """Conversion power of LO harmonic n relative to the fundamental, differential 25% mixer."""
    if harmonic < 1 or harmonic % 2 == 0:
        return 0.0
    return (math.sin(harmonic * math.pi / 4) / (harmonic * math.sin(math.pi / 4))) ** 2


def tail_weight(last):
    """Summed folding weight of the odd harmonics above the last one run.

    The odd weights are 1/n^2 and sum to pi^2/8.
    """
    if last < 1 or last % 2 == 0:
        raise ValueError(f"the last harmonic run must be odd, not {last}")
    return math.pi ** 2 / 8 - sum(folding_weight(n) for n in range(1, last + 1, 2))


def rf_side_shares(phases, harmonics=HARMONICS):
    """F - 1 shares of the RF-side sources, averaged over the frozen phases.

    phases: one {harmonic: {group: density}} per phase, each holding the group "source"
    (the RF source resistor). The source's own noise at the fundamental is the reference;
    at higher harmonics it folds in as excess noise. Harmonics above the last one run add
    the tail, at the last harmonic's density. Returns the shares and the part of them that
    the tail makes.
    """
    if not phases:
        raise ValueError("no frozen phase")
    if 1 not in harmonics:
        raise ValueError("the fundamental is not among the harmonics")
    last = max(harmonics)
    remainder = tail_weight(last)
    totals = {}
    tail = 0.0
    for densities in phases:
        missing = [n for n in harmonics if n not in densities]
        if missing:
            raise ValueError(f"harmonics {missing} missing")
        reference = densities[1].get("source", 0.0)
        if not reference > 0:
            raise ValueError("the source resistor adds no noise at the fundamental")
        for harmonic in harmonics:
            weight = folding_weight(harmonic)
            if harmonic == last:
                weight += remainder
            for group, density in densities[harmonic].items():
                share = weight
                if group == "source":
                    # the source's fundamental is the reference itself
                    share -= 1.0 if harmonic == 1 else 0.0
                    group = "source_folding"
                totals[group] = totals.get(group, 0.0) + share * density / reference
                if harmonic == last:
                    tail += remainder * density / reference
    count = len(phases)
    return {group: value / count for group, value in totals.items()}, tail / count


def source_output_density(conversion, transimpedance, temperature_c):
    """DSB output density that the RF source resistor alone gives, V^2/Hz."""
    kelvin = temperature_c + 273.15
    return 2 * 4 * BOLTZMANN * kelvin * SOURCE_OHM * abs(conversion) ** 2 * abs(transimpedance) ** 2


def noise_figure_db(rf_shares, tia_output_density, source_density):
    if not source_density > 0:
        raise ValueError("no source noise at the output")
    factor = 1 + sum(rf_shares.values()) + tia_output_density / source_density
    return 10 * math.log10(factor)


# NOISE VECTORS

def device_totals(vectors):
    """Keep one density per device: drop onoise_X_part where onoise_X exists."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = vectors[name]
    return totals


_GROUPS = [
    (r"^rs[pn]$", "source"),
    (r"\.xgm\.xrs", "R_S"),
    (r"\.xgm\.xrl", "R_L"),
    (r"\.xgm\.xrb", "R_b"),
    (r"\.xgm\.xm", "pair"),
    (r"\.xgm\.", "gm_other"),
    (r"\.xlod", "lo_driver"),
    (r"\.xbias\.", "bias"),
    (r"\.xtia[iq]\.", "tia"),
    (r"^rlo|\.xload", "bench"),
]


def core_groups(netlist):
    """Noise group of each instance of switch_core, told by the nets it joins.

    The extracted core renumbers its devices, so names cannot tell an R_deg from an R_g.
    """
    lines = []
    for line in netlist.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    try:
        start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "switch_core"])
    except StopIteration as error:
        raise ValueError("the netlist holds no switch_core") from error
    groups = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".ends":
            return groups
        if fields[0].startswith("r"):
            # resistors that the extraction adds on floating nodes
            groups[fields[0]] = "core_lo"
            continue
        if not fields[0].startswith("x"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        nodes, model = words[:-1], words[-1]
        if model == "rppd" and any(re.fullmatch(r"deg\d+[pn]", node) for node in nodes):
            groups[fields[0]] = "R_deg"
        elif model == "sg13_lv_nmos" and len(nodes) == 4 and re.fullmatch(r"g\d+[pn]", nodes[1]):
            groups[fields[0]] = "switches"
        elif model == "cap_cmim" and all(re.fullmatch(r"if[iq][pn]", node) for node in nodes):
            # C_c and its series resistance sit on the IF nodes, where the TIA run counts them
            groups[fields[0]] = "if_side"
        else:
            groups[fields[0]] = "core_lo"
    raise ValueError("switch_core has no .ends")


def group_of(device, core=None):
    """Group of a noise source; core maps switch_core's instances to groups (core_groups)."""
    if ".xcore." in device:
        instance = device.split(".xcore.", 1)[1].split(".")[0]
        if core is None or instance not in core:
            raise ValueError(f"noise source {device} is not an instance of the core's netlist")
        return core[instance]
    for pattern, group in _GROUPS:
        if re.search(pattern, device):
            return group
    raise ValueError(f"noise source {device} belongs to no known group")


def grouped_densities(vectors, point=0, core=None):
    """Sum the squared densities of each group at one frequency point, V^2/Hz."""
    groups = {}
    for device, density in device_totals(vectors).items():
        group = group_of(device, core)
        groups[group] = groups.get(group, 0.0) + float(np.abs(density[point])) ** 2
    return groups


# DECKS

def _includes():
    parts = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise spice.SpiceError(f"{key} names no file")
        parts.append(f".include {path}")
    parts.append(f".include {Path('circuit/mixer_top.spice').resolve()}")
    return "\n".join(parts)


def _supplies():
    return "vdd vdd 0 {vdd}\nvddlo vddlo 0 {vddlo}\niref vdd ibias 50u"


def _lo_sources(switching):
    lines = [f".param tlo={1 / LO_HZ:.9g} edge=25p"]
    for index, phase in enumerate(PHASES):
        if switching:
            lines.append(f"vlo{phase} l{phase} 0 pulse(0 {{vddlo}} {{{index}*tlo/4}} {{edge}} {{edge}} "
                         f"{{tlo/4-edge}} {{tlo}})")
        else:
            lines.append(f"vlo{phase} l{phase} 0 0")
        lines.append(f"rlo{phase} l{phase} lo{phase} 100")
    return "\n".join(lines)


def _rf_port(tone_hz, ac=False):
    """RF source, 50 ohm per side through a DC block; sp and sn carry the EMF."""
    if ac:
        sources = "vp sp 0 dc 0 ac 1\nvn sn 0 0"
    elif tone_hz:
        sources = "\n".join(
            [f"vp{index} sp{index} {'0' if index == 0 else f'sp{index - 1}'} sin(0 4.472m {f:.9g})"
             for index, f in enumerate(tone_hz)]
            + [f"vn{index} sn{index} {'0' if index == 0 else f'sn{index - 1}'} sin(0 -4.472m {f:.9g})"
               for index, f in enumerate(tone_hz)]
            + [f"vpe sp sp{len(tone_hz) - 1} 0", f"vne sn sn{len(tone_hz) - 1} 0"])
    else:
        sources = "vp sp 0 0\nvn sn 0 0"
    return sources + "\nrsp sp bp 50\nrsn sn bn 50\ncbp bp rfp 100p\ncbn bn rfn 100p"


GATES = [f"g{phase}{side}" for phase in PHASES for side in SIDES]
COMMON_MODE = 0.65
BIAS_START = 0.6


def _tia_nodeset(nodes):
    """Start the operating point with the TIA's signal nodes near vcm.

    The TIA also has a latched state with its outputs at ground, and at some corners the
    operating point only converged by source stepping from a cold start.
    The reference diode and vcm get a start too: without it the frozen_180 deck at ff_cold
    stopped on a singular matrix at outip once the TIA's input pair was widened.
    """
    starts = [f"v({node})={COMMON_MODE}" for node in nodes] + [f"v(ibias)={BIAS_START}", f"v(vcm)={COMMON_MODE}"]
    return ".nodeset " + " ".join(starts)


def _ascii_control(analyses):
    return "\n".join([".control", "set filetype=ascii", *analyses, ".endc", ".end"])


def switching_deck(name, tone_hz, test_hz):
    """gm_cccg, LO path and core with the IF nodes held at a copy of vcm, test voltages on I."""
    hold = ["ehold hold 0 vcm 0 1"]
    for path in ("i", "q"):
        node_p, node_n = "hold", "hold"
        for index, freq in enumerate(test_hz if path == "i" else ()):
            hold.append(f"vt{path}p{index} t{path}p{index} {node_p} sin(0 2.5m {freq:.9g})")
            hold.append(f"vt{path}n{index} t{path}n{index} {node_n} sin(0 -2.5m {freq:.9g})")
            node_p, node_n = f"t{path}p{index}", f"t{path}n{index}"
        hold.append(f"vif{path}p if{path}p {node_p} 0")
        hold.append(f"vif{path}n if{path}n {node_n} 0")
    probes = "v(sp) v(sn) v(rfp) v(rfn) v(ifip) v(ifin) i(vifip) i(vifin) " + " ".join(f"v(xcore.{g})" for g in GATES)
    return f"""{name}
{_includes()}
{_supplies()}
{_rf_port(tone_hz)}
{_lo_sources(True)}
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree
xloadi ibti ibti 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xgm rfp rfn mixp mixn vbn vdd 0 gm_cccg
xlod0 lo0 lob0 vddlo 0 lo_driver
xlod90 lo90 lob90 vddlo 0 lo_driver
xlod180 lo180 lob180 vddlo 0 lo_driver
xlod270 lo270 lob270 vddlo 0 lo_driver
xcore mixp mixn ifip ifin ifqp ifqn lob0 lob90 lob180 lob270 {' '.join(['vgb'] * 8)} vddlo 0 switch_core
{chr(10).join(hold)}
.tran 4p {SETTLE + WINDOW:.9g} {SETTLE - 1e-9:.9g} 4p
.control
save {probes}
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name}.txt {probes}
.endc
.end
"""


def probe_readout(path):
    """v(ifsense) = i(vprobeXp) - i(vprobeXn) at 1 V/A, the differential current into the TIA of path X.

    H sources add no noise, so .noise reads the probe currents through them.
    """
    return f"hsensep ifsensep 0 vprobe{path}p 1\nhsensen ifsense ifsensep vprobe{path}n -1"


def frozen_deck(name, phase, levels, harmonics=None):
    """Whole receiver with one LO phase held on, .noise of the current into the TIAs.

    The blocks are placed as in mixer_top, with 0 V probes between the core and each TIA. The
    voltage across C_c would read each LO harmonic n^2 low, since C_c sets the transfer there.
    """
    harmonics = HARMONICS if harmonics is None else harmonics
    pins = []
    for gate in GATES:
        on = gate[1:-1] == phase
        pins.append(f"v{gate} pin{gate} 0 {levels[gate]['on' if on else 'off']:.6f}")
    path = "i" if phase in ("0", "180") else "q"
    analyses = []
    for if_hz in IF_HZ:
        for harmonic in harmonics:
            freq = harmonic * LO_HZ + if_hz
            analyses.append(f"noise v(ifsense) vp lin 1 {freq:.9g} {freq:.9g} 1")
            analyses.append(f"write {name}_{int(if_hz / 1e6)}_{harmonic}.raw all")
    return f"""{name}
{_includes()}
{_supplies()}
{_rf_port((), ac=True)}
{_lo_sources(False)}
{chr(10).join(pins)}
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree
xgm rfp rfn mixp mixn vbn vdd 0 gm_cccg
xlod0 lo0 lob0 vddlo 0 lo_driver
xlod90 lo90 lob90 vddlo 0 lo_driver
xlod180 lo180 lob180 vddlo 0 lo_driver
xlod270 lo270 lob270 vddlo 0 lo_driver
xcore mixp mixn ifip ifin ifqp ifqn lob0 lob90 lob180 lob270 {' '.join('pin' + g for g in GATES)} vddlo 0 switch_core
vprobeip ifip tiaip 0
vprobein ifin tiain 0
vprobeqp ifqp tiaqp 0
vprobeqn ifqn tiaqn 0
xtiai tiaip tiain outip outin vcm ibti vdd 0 tia
xtiaq tiaqp tiaqn outqp outqn vcm ibtq vdd 0 tia
{probe_readout(path)}
cip outip 0 2p
cin outin 0 2p
cqp outqp 0 2p
cqn outqn 0 2p
{_tia_nodeset(["outip", "outin", "outqp", "outqn", "ifip", "ifin", "ifqp", "ifqn",
               "xtiai.ocm", "xtiaq.ocm"])}
{_ascii_control(analyses)}
"""


def tia_deck(name, off_level, rmix_ohm, sweep=None):
    """One TIA with bias_tree and the core held off at its inputs; R_mix as a noiseless stand-in.

    sweep (start, stop, points) replaces the IF points by one linear .ac sweep of the transimpedance.
    """
    analyses = []
    for if_hz in IF_HZ if sweep is None else ():
        tag = int(if_hz / 1e6)
        analyses.append(f"noise v(outp,outn) iin lin 1 {if_hz:.9g} {if_hz:.9g} 1")
        analyses.append(f"write {name}_noise_{tag}.raw all")
        analyses.append(f"ac lin 1 {if_hz:.9g} {if_hz:.9g}")
        analyses.append(f"write {name}_ac_{tag}.raw v(outp) v(outn)")
    if sweep is not None:
        start, stop, points = sweep
        analyses.append(f"ac lin {points} {start:.9g} {stop:.9g}")
        analyses.append(f"write {name}_sweep.raw v(outp) v(outn)")
    stand_in = "" if rmix_ohm is None else f"rmix inp inn {rmix_ohm:.6g} noisy=0"
    return f"""{name}
{_includes()}
{_supplies()}
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xtiai inp inn outp outn vcm ibti vdd 0 tia
voff voff 0 {off_level:.6f}
xcore mixp mixn inp inn qp qn vddlo vddlo vddlo vddlo {' '.join(['voff'] * 8)} vddlo 0 switch_core
rmp mixp vcm 1meg noisy=0
rmn mixn vcm 1meg noisy=0
rqp qp vcm 1meg noisy=0
rqn qn vcm 1meg noisy=0
{stand_in}
{_tia_nodeset(["inp", "inn", "outp", "outn", "xtiai.ocm"])}
iin inn inp dc 0 ac 1
cp outp 0 2p
cn outn 0 2p
{_ascii_control(analyses)}
"""


# MEASUREMENTS

def _window():
    return SETTLE, SETTLE + WINDOW


def gate_levels(columns):
    """Level of each switch gate at the middle of its high and of its low stretches."""
    levels = {}
    for gate in GATES:
        high, low = tones.pulse_levels(columns["time"], columns[f"v(xcore.{gate})"], *_window())
        levels[gate] = {"on": high, "off": low}
    return levels


def differential_current(columns, freq):
    """Current that the mixer drives into ifip, differential, at freq."""
    time = columns["time"]
    current_p = tones.tone(time, columns["i(vifip)"], freq, *_window())
    current_n = tones.tone(time, columns["i(vifin)"], freq, *_window())
    return (current_p - current_n) / 2


def mixer_resistance(columns, freq):
    """Differential resistance that the switched mixer presents at the IF nodes.

    The held nodes also feed C_c, which sits in parallel, so only the conductance is kept.
    """
    time = columns["time"]
    voltage = (tones.tone(time, columns["v(ifip)"], freq, *_window())
               - tones.tone(time, columns["v(ifin)"], freq, *_window()))
    # the held node's source current flows out of the mixer, so its sign is flipped
    admittance = -differential_current(columns, freq) / voltage
    if not admittance.real > 0:
        raise tones.ToneError(f"mixer conductance at {freq:g} Hz is not positive")
    return 1 / admittance.real


def mixer_resistance_at(columns, if_hz):
    """R_mix at an IF point, on the straight line through the two test frequencies."""
    low, high = RMIX_TEST_HZ
    r_low, r_high = mixer_resistance(columns, low), mixer_resistance(columns, high)
    return r_low + (r_high - r_low) * (if_hz - low) / (high - low)


def conversion(columns):
    time = columns["time"]
    emf = (tones.tone(time, columns["v(sp)"], LO_HZ + TONE_HZ, *_window())
           - tones.tone(time, columns["v(sn)"], LO_HZ + TONE_HZ, *_window()))
    return differential_current(columns, TONE_HZ) / emf


def voltage_gain(columns, transimpedance):
    """RF port to TIA output, both differential, with the TIA's transimpedance in place of the held nodes."""
    time = columns["time"]
    port = (tones.tone(time, columns["v(rfp)"], LO_HZ + TONE_HZ, *_window())
            - tones.tone(time, columns["v(rfn)"], LO_HZ + TONE_HZ, *_window()))
    if not abs(port) > 0:
        raise tones.ToneError(f"no RF port voltage at {LO_HZ + TONE_HZ:g} Hz")
    return abs(differential_current(columns, TONE_HZ) * transimpedance / port)


def rf_side_groups(vectors, core):
    groups = grouped_densities(vectors, core=core)
    # IF-side sources reach the TIA at the IF itself and are counted there
    for excluded in ("tia", "if_side", "bench"):
        groups.pop(excluded, None)
    return groups


def tia_output_density(vectors, core):
    groups = grouped_densities(vectors, core=core)
    return groups.get("tia", 0.0) + groups.get("bias", 0.0)


# MAIN

def estimate(folder, temperature_c):
    spice.prepare(folder)
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise spice.SpiceError("SIGNOFF_NETLIST names no file")
    core = core_groups(netlist.read_text())

    # the switching transient is the bench's cost
    spice.run(folder, "switching", switching_deck("switching", [LO_HZ + TONE_HZ], RMIX_TEST_HZ))
    conv = tones.read_wrdata(folder / "switching.txt")
    gain = conversion(conv)

    levels = gate_levels(conv)
    off_level = float(np.mean([level["off"] for level in levels.values()]))

    phases = {f: [] for f in IF_HZ}
    for phase in PHASES:
        name = f"frozen_{phase}"
        spice.run(folder, name, frozen_deck(name, phase, levels))
        for if_hz in IF_HZ:
            densities = {}
            for harmonic in HARMONICS:
                raw = spice.read_raw(folder / f"{name}_{int(if_hz / 1e6)}_{harmonic}.raw")
                densities[harmonic] = rf_side_groups(raw, core)
            phases[if_hz].append(densities)

    result = {}
    worst = {"nf": -math.inf, "frozen": -math.inf}
    for if_hz in IF_HZ:
        tag = int(if_hz / 1e6)
        rmix = mixer_resistance_at(conv, if_hz)
        shares, tail = rf_side_shares(phases[if_hz])

        spice.run(folder, f"tia_{tag}", tia_deck(f"tia_{tag}", off_level, rmix))
        spice.run(folder, f"tiaopen_{tag}", tia_deck(f"tiaopen_{tag}", off_level, None))
        noise = spice.read_raw(folder / f"tia_{tag}_noise_{tag}.raw")
        noise_open = spice.read_raw(folder / f"tiaopen_{tag}_noise_{tag}.raw")
        ac = spice.read_raw(folder / f"tia_{tag}_ac_{tag}.raw")
        transimpedance = complex(ac["v(outp)"][0] - ac["v(outn)"][0])

        source = source_output_density(gain, transimpedance, temperature_c)
        tia = tia_output_density(noise, core)
        figure = noise_figure_db(shares, tia, source)
        excess = 10 ** (figure / 10) - 1
        if tail > TAIL_LIMIT * excess:
            raise ValueError(f"harmonics above {max(HARMONICS)} carry {tail / excess:.1%} of F - 1 at {tag} MHz")
        frozen = noise_figure_db(shares, tia_output_density(noise_open, core), source)
        worst["nf"] = max(worst["nf"], figure)
        worst["frozen"] = max(worst["frozen"], frozen)

        result[f"nf_{tag}mhz_db"] = figure
        result[f"nf_frozen_{tag}mhz_db"] = frozen
        result[f"rmix_{tag}mhz_ohm"] = rmix
        result[f"gain_{tag}mhz_db"] = tones.db20(voltage_gain(conv, transimpedance))
        result[f"zt_{tag}mhz_kohm"] = abs(transimpedance) / 1e3
        result[f"share_tia_{tag}mhz"] = tia / source
        result[f"share_tail_{tag}mhz"] = tail
        for group, value in sorted(shares.items()):
            result[f"share_{group.lower()}_{tag}mhz"] = value

    for test_hz in RMIX_TEST_HZ:
        result[f"rmix_{int(test_hz / 1e6)}mhz_ohm"] = mixer_resistance(conv, test_hz)
    result["gc_ms"] = abs(gain) * 1e3
    result["nf_dsb_db"] = worst["nf"]
    result["nf_frozen_db"] = worst["frozen"]
    result["gate_on_v"] = float(np.mean([level["on"] for level in levels.values()]))
    result["gate_off_v"] = off_level
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/nf"))
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        result = estimate(folder, temperature)
    except (KeyError, ValueError, spice.SpiceError, tones.ToneError) as error:
        print(f"nf: {error}", file=sys.stderr)
        return 1
    print("note: the noise figure is an estimate from frozen-phase .noise, not a periodic noise analysis")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
