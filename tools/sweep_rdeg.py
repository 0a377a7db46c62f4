"""R_deg sweep on the schematic: mixer resistance, gain, noise factor and R_deg/R_on.

Writes build/sweep-rdeg/results.md and doc/plots/rdeg_sweep.png. Each R_deg value gets its own
copy of the netlists and a configuration made from signoff/megrim_quad.toml, and runs the nf, core
and rdeg_caps benches at tt and ss_hot; the gm bench runs once per corner for equation (5).
"""

import cmath
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from report import read_figures, run  # noqa: E402

CONFIG = Path("signoff/megrim_quad.toml")
LIMITS = Path("signoff/megrim_quad.limits.toml")
NETLISTS = Path("build/netlist")
OUT = Path("build/sweep-rdeg")
PLOT = Path("doc/plots/rdeg_sweep.png")
VALUES_OHM = (30, 80, 160, 310, 500, 800, 1200)
CORNERS = ("tt", "ss_hot")
LO_HZ = 2.432e9
IF_HZ = 2e6

# rppd as the kit models it: sheet, contact head per end, width bias
SHEET_OHM = {"tt": 260.0, "ss_hot": 286.0}
HEAD_OHM_M = 35e-6
WIDTH_BIAS = 6e-9
R_DEG_WIDTH = 4e-6

# equations (2) and (3): four switches share each RF node, doubly balanced
ALPHA = 4
BETA = 2


def rppd_ohm(width, length, corner):
    return SHEET_OHM[corner] * length / (width + WIDTH_BIAS) + 2 * HEAD_OHM_M / width


def rppd_length(ohm):
    """Drawn length that gives ohm at typical, at the R_deg width."""
    return (ohm - 2 * HEAD_OHM_M / R_DEG_WIDTH) * (R_DEG_WIDTH + WIDTH_BIAS) / SHEET_OHM["tt"]


def instance_size(folder, netlist, name):
    text = (folder / netlist).read_text()
    match = re.search(rf"^{name} .*\bw=(\S+) l=(\S+)", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"{name} not found in {netlist}")
    return float(match.group(1)), float(match.group(2))


def wire_load(folder, netlist, net):
    """Estimated wire capacitance on a net in a schematic netlist, F."""
    total = 0.0
    for line in (folder / netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[3] == "cparasitic" and net in fields[1:3]:
            total += float(fields[4].split("=")[1].replace("f", "e-15"))
    return total


def prepare(ohm, keep):
    folder = OUT / f"r{ohm}"
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    for path in NETLISTS.glob("*.spice"):
        if keep and (netlists / path.name).is_file():
            continue
        text = path.read_text()
        if path.name == "switch_core.spice":
            text, count = re.subn(r"^(XRD\S+ .* rppd w=\S+) l=\S+", rf"\1 l={rppd_length(ohm):.4g}", text,
                                  flags=re.MULTILINE)
            if count != 8:
                raise SystemExit(f"expected eight R_deg in switch_core, found {count}")
        (netlists / path.name).write_text(text)

    with open(CONFIG, "rb") as handle:
        base = tomllib.load(handle)
    cells = ", ".join(f'"{cell}"' for cell in base["library"]["cells"])
    config = folder / "sweep.toml"
    config.write_text(f'''include = "{LIMITS}"

[library]
cells = [{cells}]
schematic = "{netlists}/{{cell}}.spice"
bench = "core"
reason = "R_deg sweep, outside sign-off"

[spice]
options = "{base['spice']['options']}"
init = ["set num_threads=1"]

[[bench]]
name = "nf"
command = "python3 -m megrim.nf"
cell = [{cells}]

[[bench]]
name = "core"
deck = "benches/core.sp"

[[bench]]
name = "rdeg_caps"
deck = "benches/rdeg_caps.sp"
''')
    return config


# PAPER'S EQUATIONS

def mixer_resistance_eq3(cp1, cp2, r_on, r_deg):
    """Equation (3) of the reference paper, with the time constants as products as in its equation (2)."""
    period = 1 / LO_HZ
    rf_side = ALPHA * cp1 * (1 - math.exp(-period / (ALPHA * cp1 * BETA * (r_on + r_deg))))
    switch_side = ALPHA * cp2 * (1 - math.exp(-period / (ALPHA * cp2 * BETA * r_on)))
    return 1 / (LO_HZ * (rf_side + switch_side))


def gain_eq5(gm, a, r_load, cp1, r_on, r_deg, r_tia):
    """Equation (5) of the reference paper; Z_out is R_L beside the drain capacitance at the LO."""
    z_out = r_load / (1 + 2j * math.pi * LO_HZ * r_load * cp1)
    gm_eff = gm * (2 * a + 1) * z_out / (r_deg + r_on + z_out)
    return 2 / math.pi * abs(gm_eff) * r_tia


# RUNS

def earlier(bench, corner, config, out):
    """A finished run of an earlier sweep in the same folder, or None."""
    log = out / f"{bench}_{corner}.log"
    figures = read_figures(out / f"{bench}_{corner}", bench, corner)
    if not log.is_file() or "exited with" in log.read_text() or not figures:
        return None
    return {"bench": bench, "corner": corner, "cpu": 0.0, "status": int(", missed " in log.read_text()),
            "figures": figures,
            "values": out / f"{bench}_{corner}" / "spec" / "values.csv"}


def collect(jobs, workers, keep):
    def one(job):
        return (keep and earlier(*job)) or run(*job)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def main():
    workers = int(os.environ.get("JOBS", "2"))
    # --keep reruns only what an earlier sweep left failed or missing
    keep = "--keep" in sys.argv
    if OUT.exists() and not keep:
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True, exist_ok=True)

    jobs = [("gm", corner, CONFIG, OUT / "gm") for corner in CORNERS]
    for ohm in VALUES_OHM:
        config = prepare(ohm, keep)
        for corner in CORNERS:
            for bench in ("nf", "core", "rdeg_caps"):
                jobs.append((bench, corner, config, config.parent))
    jobs.sort(key=lambda job: job[0] != "nf")
    results = collect(jobs, workers, keep)
    # signoff sim also exits non-zero where a row is missed, which a sweep expects at its ends
    failed = [f"{r['bench']} {r['corner']} in {r['values'].parent.parent}" for r in results if not r["figures"]]
    missed = [f"{r['bench']} {r['corner']} in {r['values'].parent.parent}" for r in results
              if r["status"] and r["figures"]]

    figures = {}
    for job, result in zip(jobs, results):
        figures[(str(job[3]), job[0], job[1])] = result["figures"]

    rows = []
    for ohm in VALUES_OHM:
        folder = str(OUT / f"r{ohm}")
        netlists = OUT / f"r{ohm}" / "netlist"
        tia_w, tia_l = instance_size(netlists, "tia.spice", "XRfp")
        for corner in CORNERS:
            nf = figures[(folder, "nf", corner)]
            core = figures[(folder, "core", corner)]
            caps = figures[(folder, "rdeg_caps", corner)]
            gm = figures[(str(OUT / "gm"), "gm", corner)]
            row = {"ohm": ohm, "corner": corner}
            try:
                r_on = core["ron_max_ohm"]
                r_deg = core["rdeg_ohm"]
                cp1 = caps["cp1_dev_ff"] * 1e-15 + wire_load(netlists, "gm_cccg.spice", "dp") \
                    + wire_load(netlists, "gm_cccg.spice", "mixp") + wire_load(netlists, "switch_core.spice", "mixp")
                cp2 = caps["cp2_dev_ff"] * 1e-15
                r_tia = rppd_ohm(tia_w, tia_l, corner)
                row.update(
                    rdeg_ohm=r_deg, ron_ohm=r_on, ratio=core["rdeg_over_ron"],
                    rmix_ohm=nf[f"rmix_{int(IF_HZ / 1e6)}mhz_ohm"],
                    rmix_eq3_ohm=mixer_resistance_eq3(cp1, cp2, r_on, r_deg),
                    gain_db=nf["gain_8mhz_db"],
                    gain_eq5_db=20 * math.log10(gain_eq5(gm["gm_drain_ms"] * 1e-3 / (2 * gm["a"]), gm["a"],
                                                         caps["rl_ohm"], cp1, r_on, r_deg, r_tia)),
                    noise_factor=10 ** (nf["nf_dsb_db"] / 10), nf_db=nf["nf_dsb_db"],
                    cp1_ff=cp1 * 1e15, cp2_ff=cp2 * 1e15)
            except KeyError as missing:
                row["missing"] = str(missing)
            rows.append(row)

    table = ["| R_deg drawn (ohm, tt) | Corner | R_deg (ohm) | R_on (ohm) | R_deg/R_on | R_mix (ohm) | "
             "R_mix eq. (3) (ohm) | Gain (dB) | Gain eq. (5) (dB) | F | NF (dB) | C_p1 (fF) | C_p2 (fF) |",
             "|" + "---|" * 13]
    for row in rows:
        if "missing" in row:
            table.append(f"| {row['ohm']} | {row['corner']} | no figure {row['missing']} |" + " |" * 10)
            continue
        table.append(f"| {row['ohm']} | {row['corner']} | {row['rdeg_ohm']:.0f} | {row['ron_ohm']:.0f} | "
                     f"{row['ratio']:.2f} | {row['rmix_ohm']:.0f} | {row['rmix_eq3_ohm']:.0f} | "
                     f"{row['gain_db']:.2f} | {row['gain_eq5_db']:.2f} | {row['noise_factor']:.2f} | "
                     f"{row['nf_db']:.2f} | {row['cp1_ff']:.0f} | {row['cp2_ff']:.1f} |")
    cpu = sum(r["cpu"] for r in results)
    text = table + ["", f"{len(results)} runs, {cpu / 60:.0f} CPU minutes in all (runs kept from an earlier "
                             "sweep count none)."]
    if missed:
        text += ["", "Runs that missed a row of the specification: " + "; ".join(missed) + "."]
    if failed:
        text += ["", "Runs that gave no figures: " + "; ".join(failed) + "."]
    (OUT / "results.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    plot([row for row in rows if "missing" not in row])
    return 1 if failed else 0


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner, style in zip(CORNERS, ("o-", "s--")):
        found = [row for row in rows if row["corner"] == corner]
        if not found:
            continue
        values = [row["rdeg_ohm"] for row in found]
        left.plot(values, [row["rmix_ohm"] / 1e3 for row in found], style, label=f"{corner} transient")
        left.plot(values, [row["rmix_eq3_ohm"] / 1e3 for row in found], style[0] + ":",
                  label=f"{corner} eq. (3)")
        right.plot([row["noise_factor"] for row in found], [row["gain_db"] for row in found], style,
                   label=corner)
        for row in found:
            right.annotate(f"{row['ohm']}", (row["noise_factor"], row["gain_db"]), fontsize=6,
                           xytext=(3, 3), textcoords="offset points")
    left.set_xlabel("R_deg (ohm)")
    left.set_ylabel("R_mix at 2 MHz (kohm)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("noise factor F (estimate)")
    right.set_ylabel("gain at 8 MHz (dB)")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


if __name__ == "__main__":
    sys.exit(main())
