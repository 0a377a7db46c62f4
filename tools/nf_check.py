"""The nf bench's estimate checked by transient at tt on the extracted core, outside CI.

Writes build/nf-check/results.md.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from megrim import nf, spice, tones  # noqa: E402

OUT = Path("build/nf-check")
DECK = ROOT / "benches/nf_check.sp"
CONFIG = "signoff/megrim_quad.toml"
SEED = 1
SETTLE = 60e-9
WINDOW = 0.5e-6
STEP = 25e-12  # PWL sample step
LINE_V = 2e-3  # peak of each line
HIGHEST = 7  # the pseudo-noise reaches the bands of harmonics up to this one
IF_HZ = 2e6
SOURCE_OHM = 50.0  # rsp
SPARE_BINS = 2


# BIN PLAN

def orders(highest=HIGHEST):
    """Signed harmonic orders k, the sign giving the sideband: odd ones first, then 0 and the even ones."""
    odd = [k for n in range(1, highest + 1, 2) for k in (n, -n)]
    even = [0] + [k for n in range(2, highest + 1, 2) for k in (n, -n)]
    return odd + even


def input_frequency(order, if_hz):
    """RF frequency that harmonic order k takes to if_hz."""
    return order * nf.LO_HZ + if_hz if order >= 0 else -order * nf.LO_HZ - if_hz


def bin_plan(window, highest=HIGHEST, spare=SPARE_BINS):
    """Lines as (order, IF bin) on bins nearest IF_HZ, each bin reached by one line only.

    k = 1 and k = -1 come twice, the second time on a bin further out, as a check of the
    IF shape correction. The spare bins stay empty and give the floor.
    """
    cycles = nf.LO_HZ * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"a {window:g} s window holds {cycles:g} LO periods, not a whole number")
    resolution = 1 / window
    wanted = orders(highest) + [1, -1]
    count = len(wanted) + spare
    bins = sorted(range(1, 4 * count), key=lambda m: (abs(m * resolution - IF_HZ), m))[:count]
    lines = [(order, bins[index] * resolution) for index, order in enumerate(wanted)]
    empty = [m * resolution for m in bins[len(wanted):]]
    return lines, empty


# PSEUDO-NOISE

def multisine(frequencies, duration, step, amplitude, seed):
    """Samples of a sum of lines with phases from the seed, for a PWL source.

    Linear interpolation between samples scales a line at f by sinc^2(f step), so each line
    is raised by that much here.
    """
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0.0, 2 * math.pi, len(frequencies))
    time = np.arange(0.0, duration + step / 2, step)
    values = np.zeros_like(time)
    for freq, phase in zip(frequencies, phases):
        values += amplitude / np.sinc(freq * step) ** 2 * np.cos(2 * math.pi * freq * time + phase)
    return time, values


def pwl_source(name, node_p, node_n, time, values):
    pairs = [f"{t:.6e} {v:.9e}" for t, v in zip(time, values)]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return f"{name} {node_p} {node_n} pwl(\n" + "\n".join("+ " + row for row in rows) + " )\n"


# NETLIST OF THE RUNS

def branch_resistors(netlist, branch="0p"):
    """Instances of the R_deg segments of one switch in switch_core (rppd from mixp or mixn to deg)."""
    lines = _joined(netlist)
    start = _core_start(lines)
    found = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".ends":
            break
        words = [field for field in fields[1:] if "=" not in field]
        if words and words[-1].lower() == "rppd" and f"deg{branch}" in [w.lower() for w in words[:-1]]:
            found.append(fields[0].lower())
    if not found:
        raise ValueError(f"switch_core has no R_deg on deg{branch}")
    return found


def _joined(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _core_start(lines):
    for index, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", "switch_core"]:
            return index
    raise ValueError("the netlist holds no switch_core")


def break_branch(netlist, instances, inner="mixinj"):
    """switch_core with the RF-side end of the given resistors moved to a new node and an include for its source."""
    lines = _joined(netlist)
    start = _core_start(lines)
    out = []
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if index > start and fields and fields[0].lower() in instances:
            nodes = [inner if field.lower() in ("mixp", "mixn") else field for field in fields[1:3]]
            if nodes == fields[1:3]:
                raise ValueError(f"{fields[0]} does not reach mixp or mixn")
            line = " ".join([fields[0], *nodes, *fields[3:]])
            moved += 1
        out.append(line)
        if index == start:
            out.append(".include inject_core.spice")
    if moved != len(instances):
        raise ValueError(f"moved {moved} of {len(instances)} resistors")
    return "\n".join(out) + "\n"


# MEASUREMENTS

def line_transfers(columns, output, injected, lines, window_start, window_stop, amplitude=LINE_V):
    """|Y/X|^2 of each line, Y at the output's IF bin and X the line as the simulator played it.

    A line more than 5% off its planned amplitude stops the check.
    """
    time = columns["time"]
    result = []
    for order, if_hz in lines:
        freq = input_frequency(order, if_hz)
        response = tones.tone(time, output, if_hz, window_start, window_stop)
        drive = tones.tone(time, injected, freq, window_start, window_stop)
        if not abs(abs(drive) / amplitude - 1) < 0.05:
            raise tones.ToneError(f"the line at {freq:g} Hz reads {abs(drive):g} V, not {amplitude:g} V")
        result.append(abs(response) ** 2 / abs(drive) ** 2)
    return result


def harmonic_sums(lines, transfers, shape):
    """Power transfer summed over both sidebands of each harmonic, first line of each order only.

    shape(f) is the IF response at f over that at IF_HZ, as power.
    """
    sums = {}
    seen = set()
    for (order, if_hz), transfer in zip(lines, transfers):
        if order in seen:
            continue
        seen.add(order)
        sums[abs(order)] = sums.get(abs(order), 0.0) + transfer / shape(if_hz)
    return sums


def repeat_spread(lines, transfers, shape):
    """Largest relative difference between the two lines of one order, after the shape correction."""
    first = {}
    spread = 0.0
    for (order, if_hz), transfer in zip(lines, transfers):
        value = transfer / shape(if_hz)
        if order in first:
            spread = max(spread, abs(value / first[order] - 1))
        else:
            first[order] = value
    return spread


def floor_share(columns, output, lines, empty, window_start, window_stop):
    """Power in the empty bins against the line bins, times the number of lines."""
    time = columns["time"]
    line_power = sum(abs(tones.tone(time, output, f, window_start, window_stop)) ** 2 for _, f in lines)
    if not line_power > 0:
        raise tones.ToneError("no line reached the output")
    floor = np.mean([abs(tones.tone(time, output, f, window_start, window_stop)) ** 2 for f in empty])
    return float(floor * len(lines) / line_power)


def estimate_by_harmonic(phases, devices, highest):
    """The estimate's folding share of a set of devices at each odd harmonic up to highest, over the phases given.

    phases: one {harmonic: {device: density}} per phase, each holding "source", the source
    group's density. Also returns the full share: every harmonic run, with the tail.
    """
    if not phases:
        raise ValueError("no frozen phase")
    shares = {}
    full = 0.0
    for densities in phases:
        if 1 not in densities:
            raise ValueError("no fundamental among the harmonics")
        reference = densities[1].get("source", 0.0)
        if not reference > 0:
            raise ValueError("no source noise at the fundamental")
        last = max(densities)
        for harmonic, totals in densities.items():
            missing = [device for device in devices if device not in totals]
            if missing:
                raise ValueError(f"no noise of {missing} at harmonic {harmonic}")
            density = sum(totals[device] for device in devices) / reference / len(phases)
            weight = nf.folding_weight(harmonic)
            if harmonic <= highest and weight > 0:
                shares[harmonic] = shares.get(harmonic, 0.0) + weight * density
            full += (weight + (nf.tail_weight(last) if harmonic == last else 0.0)) * density
    return shares, full


# RUNS

def bench(out):
    folder = out / "bench"
    command = ["signoff", "sim", CONFIG, "nf", "--corner", "tt", "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SpiceError(f"the nf bench failed, see {out / 'bench.log'}")
    return folder / "spec/nf/tt"


def frozen_densities(folder, core, phases=("0", "180"), if_hz=IF_HZ):
    """Per phase and harmonic, each device's density and the source group's, from the nf bench's runs."""
    result = []
    for phase in phases:
        densities = {}
        for harmonic in nf.HARMONICS:
            raw = spice.read_raw(folder / f"frozen_{phase}_{int(if_hz / 1e6)}_{harmonic}.raw")
            totals = {name: float(abs(value[0])) ** 2 for name, value in nf.device_totals(raw).items()}
            totals["source"] = nf.grouped_densities(raw, core=core).get("source", 0.0)
            densities[harmonic] = totals
        result.append(densities)
    return result


def device_names(totals, instances):
    """Noise names of the core instances given."""
    names = []
    for instance in instances:
        matched = [name for name in totals if f".xcore.{instance}." in name]
        if not matched:
            raise ValueError(f"no noise source for core instance {instance}")
        names.extend(matched)
    return names


def resistance(folder, header, netlist, instances):
    """Resistance of the given core resistors in parallel, from an operating point at the corner."""
    devices = []
    for line in _joined(netlist):
        fields = line.split()
        if fields and fields[0].lower() in instances:
            devices.append(" ".join([fields[0], "top", "0", "0", *fields[4:]]))
    deck = "\n".join(["branch resistance", f".include {Path(header).resolve()}", *devices, "vt top 0 0.1",
                      ".control", "op", "print 0.1/(-i(vt))", ".endc", ".end", ""])
    log = spice.run(folder, "resistance", deck)
    match = re.search(r"0\.1/\(-i\(vt\)\)\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise spice.SpiceError("no resistance in resistance.log")
    return float(match.group(1))


def gate_presets(columns):
    """Drop of each gate from its mean to the middle of its low stretch, as in the rx bench."""
    lines = []
    for gate in nf.GATES:
        trace = columns[f"v(xcore.{gate})"]
        window = (nf.SETTLE, nf.SETTLE + nf.WINDOW)
        average = tones.mean(columns["time"], trace, *window)
        low = tones.pulse_levels(columns["time"], trace, *window)[1]
        if not average > low:
            raise tones.ToneError(f"gate {gate} has no drop below its mean")
        lines.append(f".param drop{gate[1:]}={average - low:.6f}")
    return "\n".join(lines) + "\n"


def transient(folder, bench_folder, cells, inject, inject_core, reuse=False):
    if not reuse:
        spice.prepare(folder)
        (folder / "header.spice").write_text((bench_folder / "header.spice").read_text())
        (folder / "cells.spice").write_text(cells)
        (folder / "inject.spice").write_text(inject)
        (folder / "inject_core.spice").write_text(inject_core)
        deck = (DECK.read_text().replace("$ROOT", str(ROOT))
                .replace("$STOP", f"{SETTLE + WINDOW:.9g}").replace("$START", f"{SETTLE - 1e-9:.9g}"))
        spice.run(folder, "nf_check", deck)
    return tones.read_wrdata(folder / "nf_check.txt")


def if_shape(folder, bench_folder, switching, top, points):
    """TIA transimpedance over the IF bins, as power over its value at IF_HZ."""
    os.environ["SIGNOFF_HEADER"] = str((bench_folder / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((bench_folder / "cells.spice").resolve())
    off = float(np.mean([level["off"] for level in nf.gate_levels(switching).values()]))
    rmix = nf.mixer_resistance_at(switching, IF_HZ)
    spice.run(folder, "shape", nf.tia_deck("shape", off, rmix, sweep=(top / points, top, points)))
    sweep = spice.read_raw(folder / "shape_sweep.raw")
    response = np.abs(sweep["v(outp)"] - sweep["v(outn)"]) ** 2
    frequency = sweep["frequency"].real
    reference = float(np.interp(IF_HZ, frequency, response))
    return lambda freq: float(np.interp(freq, frequency, response)) / reference


def compare(run, injected, lines, empty, shape, ohm, phases, devices, source_out):
    output = run["v(outip)"] - run["v(outin)"]
    window = (SETTLE, SETTLE + WINDOW)
    transfers = line_transfers(run, output, injected, lines, *window)
    thermal = 4 * nf.BOLTZMANN * (27.0 + 273.15) * ohm
    shares, full = estimate_by_harmonic(phases, devices, HIGHEST)
    return {
        "ohm": ohm,
        "transient": {n: thermal * value for n, value in harmonic_sums(lines, transfers, shape).items()},
        "estimate": {n: source_out * value for n, value in shares.items()},
        "full": source_out * full,
        "floor": floor_share(run, output, lines, empty, *window),
        "spread": repeat_spread(lines, transfers, shape),
    }


def summary(name, figures):
    transient = figures["transient"]
    odd = sum(value for n, value in transient.items() if n % 2 == 1)
    even = sum(value for n, value in transient.items() if n % 2 == 0)
    estimate = sum(figures["estimate"].values())
    rows = [f"## {name} ({figures['ohm']:.1f} ohm)", "",
            "| Harmonic | Transient (nV/rtHz) | Estimate (nV/rtHz) |", "|---|---|---|"]
    for n in sorted(transient):
        shown = figures["estimate"].get(n)
        shown = "not counted" if shown is None else f"{math.sqrt(shown) * 1e9:.3f}"
        rows.append(f"| {n} | {math.sqrt(transient[n]) * 1e9:.3f} | {shown} |")
    rows += ["",
             f"- odd harmonics to {HIGHEST}: transient {math.sqrt(odd) * 1e9:.3f}, estimate "
             f"{math.sqrt(estimate) * 1e9:.3f} nV/rtHz, {10 * math.log10(odd / estimate):+.2f} dB",
             f"- 0 and even harmonics, which the estimate does not count: {even / odd:.1%} of the odd ones",
             f"- every harmonic to {HIGHEST} by transient against the estimate's whole figure (to "
             f"{max(nf.HARMONICS)}, with its tail, {math.sqrt(figures['full']) * 1e9:.3f} nV/rtHz): "
             f"{10 * math.log10((odd + even) / figures['full']):+.2f} dB",
             f"- floor in the empty bins: {figures['floor']:.2%} of the line power; k = +1 and -1 on a "
             f"second bin differ by up to {figures['spread']:.2%}", ""]
    return "\n".join(rows)


def main(argv):
    reuse = "--reuse" in argv
    OUT.mkdir(parents=True, exist_ok=True)
    bench_folder = OUT / "bench/spec/nf/tt" if reuse else bench(OUT)
    netlist = (bench_folder / "cells.spice").read_text()
    core = nf.core_groups(netlist)
    branch = branch_resistors(netlist)
    spice.prepare(OUT)
    rdeg_ohm = resistance(OUT, bench_folder / "header.spice", netlist, branch)

    # estimate's conversion and IF shape
    switching = tones.read_wrdata(bench_folder / "switching.txt")
    tag = int(IF_HZ / 1e6)
    ac = spice.read_raw(bench_folder / f"tia_{tag}_ac_{tag}.raw")
    transimpedance = complex(ac["v(outp)"][0] - ac["v(outn)"][0])
    source_out = nf.source_output_density(nf.conversion(switching), transimpedance, 27.0)
    lines, empty = bin_plan(WINDOW)
    top = max([f for _, f in lines] + empty)
    shape = if_shape(OUT, bench_folder, switching, top, int(round(top * WINDOW)))

    # pseudo-noise runs, two at once
    inputs = [input_frequency(order, f) for order, f in lines]
    time, values = multisine(inputs, SETTLE + WINDOW, STEP, LINE_V, SEED)
    presets = gate_presets(switching)
    cells = break_branch(netlist, branch)
    runs = {
        "source": (presets + pwl_source("vinjrf", "sp", "0", time, values), "vinjdeg mixinj mixp 0\n"),
        "rdeg": (presets + "vinjrf sp 0 0\n", pwl_source("vinjdeg", "mixinj", "mixp", time, values)),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(transient, OUT / key, bench_folder, cells, *files, reuse)
                   for key, files in runs.items()}
        columns = {key: future.result() for key, future in futures.items()}

    # comparison
    phases = frozen_densities(bench_folder, core)
    rdeg_devices = device_names(phases[0][1], branch)
    source = compare(columns["source"], columns["source"]["v(sp)"], lines, empty, shape, SOURCE_OHM,
                     phases, ["rsp"], source_out)
    rdeg_run = columns["rdeg"]
    rdeg = compare(rdeg_run, rdeg_run["v(xdut.xcore.mixinj)"] - rdeg_run["v(xdut.mixp)"], lines, empty, shape,
                   rdeg_ohm, phases, rdeg_devices, source_out)
    text = "\n".join([summary("RF source resistor rsp", source),
                      summary(f"R_deg of switch 0p ({', '.join(branch)})", rdeg)])
    (OUT / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, spice.SpiceError, tones.ToneError) as error:
        print(f"nf-check: {error}", file=sys.stderr)
        sys.exit(1)
