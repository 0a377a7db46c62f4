"""R_deg sweep on the schematic: mixer resistance, gain, noise factor and R_deg/R_on.

Each R_deg value gets its own copy of the netlists and a configuration made from
signoff/megrim_quad.toml, and runs the nf, core and rdeg_caps benches at its corners; the gm bench
runs once per corner for equation (5). The rows go into doc/data/rdeg_sweep.csv beside those of
earlier runs, and build/sweep-rdeg/results.md and doc/plots/rdeg_sweep.png are made from that table.

python3 tools/sweep_rdeg.py                                    every point, the table rewritten
python3 tools/sweep_rdeg.py --values 2000,3500 --corners tt    chosen points, merged into the table
python3 tools/sweep_rdeg.py --keep                             reuses the finished runs in build/
"""

import argparse
import csv
import datetime
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))
from report import read_figures, run  # noqa: E402
from megrim import nf as noise_bench, spice, tones  # noqa: E402

CONFIG = Path("signoff/megrim_quad.toml")
LIMITS = Path("signoff/megrim_quad.limits.toml")
NETLISTS = Path("build/netlist")
OUT = Path("build/sweep-rdeg")
PLOT = Path("doc/plots/rdeg_sweep.png")
TABLE = Path("doc/data/rdeg_sweep.csv")
CORNERS = ("tt", "ss_hot")
# drawn R_deg at typical and its corners; the values above 1.2 kohm only show where R_mix levels
# off, so they run at tt alone
PLAN = {30: CORNERS, 80: CORNERS, 160: CORNERS, 310: CORNERS, 500: CORNERS, 800: CORNERS, 1200: CORNERS,
        2000: ("tt",), 3500: ("tt",), 6000: ("tt",), 10000: ("tt",)}
FIELDS = ("rdeg_ohm", "ron_ohm", "ratio", "rmix_ohm", "rmix_eq3_ohm", "gain_db", "gain_eq5_db",
          "noise_factor", "nf_db", "cp1_ff", "cp2_ff")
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
minutes = 90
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


# POINTS AND THE RECORDED TABLE

def points(values=None, corners=None):
    """(ohm, corner) pairs of the plan, narrowed to the chosen values and corners."""
    for ohm in values or ():
        if ohm not in PLAN:
            raise ValueError(f"{ohm} ohm is not a value of the sweep")
    for corner in corners or ():
        if corner not in CORNERS:
            raise ValueError(f"{corner} is not a corner of the sweep")
    chosen = [(ohm, corner) for ohm, planned in PLAN.items() for corner in planned
              if (not values or ohm in values) and (not corners or corner in corners)]
    if not chosen:
        raise ValueError("no point of the sweep is chosen")
    return chosen


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for number, record in enumerate(csv.DictReader(lines), start=1):
        try:
            if None in record or None in record.values():
                raise ValueError("wrong number of fields")
            row = {"ohm": int(record["ohm"]), "corner": record["corner"],
                   "date": datetime.date.fromisoformat(record["date"]).isoformat()}
            if row["corner"] not in CORNERS:
                raise ValueError(f"unknown corner {row['corner']}")
            for field in FIELDS:
                if record[field]:
                    row[field] = float(record[field])
                    if not math.isfinite(row[field]):
                        raise ValueError(f"{field} is not finite")
            if record["missing"]:
                row["missing"] = record["missing"]
            elif any(field not in row for field in FIELDS):
                raise ValueError("empty field in a row that misses no figure")
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}, row {number}: {error}") from None
        rows.append(row)
    return rows


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tools/sweep_rdeg.py; each row is dated by its nf run\n")
        writer = csv.writer(handle)
        writer.writerow(("ohm", "corner", "date") + FIELDS + ("missing",))
        for row in rows:
            writer.writerow([row["ohm"], row["corner"], row["date"]]
                            + [f"{row[field]:.6g}" if field in row else "" for field in FIELDS]
                            + [row.get("missing", "")])


def merge(recorded, new):
    """New rows in place of recorded ones of the same value, corner and date, in sweep order."""
    keys = {(row["ohm"], row["corner"], row["date"]) for row in new}
    kept = [row for row in recorded if (row["ohm"], row["corner"], row["date"]) not in keys]
    return sorted(kept + new, key=lambda row: (row["ohm"], CORNERS.index(row["corner"]), row["date"]))


def sweep_row(ohm, corner, date, nf, core, caps, gm, netlists):
    """One table row from the figures of the point's runs; what a failed run leaves out stays empty."""
    row = {"ohm": ohm, "corner": corner, "date": date}
    missing = [name for figures, names in (
        (core, ("ron_max_ohm", "rdeg_ohm", "rdeg_over_ron")),
        (nf, (f"rmix_{int(IF_HZ / 1e6)}mhz_ohm", "gain_8mhz_db", "nf_dsb_db")),
        (caps, ("cp1_dev_ff", "cp2_dev_ff", "rl_ohm")),
        (gm, ("gm_drain_ms", "a"))) for name in names if name not in figures]

    if "ron_max_ohm" in core and "rdeg_ohm" in core and "rdeg_over_ron" in core:
        row.update(rdeg_ohm=core["rdeg_ohm"], ron_ohm=core["ron_max_ohm"], ratio=core["rdeg_over_ron"])
    if f"rmix_{int(IF_HZ / 1e6)}mhz_ohm" in nf:
        row["rmix_ohm"] = nf[f"rmix_{int(IF_HZ / 1e6)}mhz_ohm"]
    if "gain_8mhz_db" in nf:
        row["gain_db"] = nf["gain_8mhz_db"]
    if "nf_dsb_db" in nf:
        row.update(noise_factor=10 ** (nf["nf_dsb_db"] / 10), nf_db=nf["nf_dsb_db"])
    if "cp1_dev_ff" in caps and "cp2_dev_ff" in caps:
        row["cp1_ff"] = caps["cp1_dev_ff"] + 1e15 * (
            wire_load(netlists, "gm_cccg.spice", "dp") + wire_load(netlists, "gm_cccg.spice", "mixp")
            + wire_load(netlists, "switch_core.spice", "mixp"))
        row["cp2_ff"] = caps["cp2_dev_ff"]

    if "cp1_ff" in row and "rdeg_ohm" in row:
        cp1, cp2 = row["cp1_ff"] * 1e-15, row["cp2_ff"] * 1e-15
        row["rmix_eq3_ohm"] = mixer_resistance_eq3(cp1, cp2, row["ron_ohm"], row["rdeg_ohm"])
        if "rl_ohm" in caps and "gm_drain_ms" in gm and "a" in gm:
            tia_w, tia_l = instance_size(netlists, "tia.spice", "XRfp")
            gain = gain_eq5(gm["gm_drain_ms"] * 1e-3 / (2 * gm["a"]), gm["a"], caps["rl_ohm"], cp1,
                            row["ron_ohm"], row["rdeg_ohm"], rppd_ohm(tia_w, tia_l, corner))
            row["gain_eq5_db"] = 20 * math.log10(gain)
    if missing:
        row["missing"] = " ".join(missing)
    return row


def table_lines(rows):
    lines = ["| R_deg drawn (ohm, tt) | Corner | Run | R_deg (ohm) | R_on (ohm) | R_deg/R_on | R_mix (ohm) | "
             "R_mix eq. (3) (ohm) | Gain (dB) | Gain eq. (5) (dB) | F | NF (dB) | C_p1 (fF) | C_p2 (fF) |",
             "|" + "---|" * 14]
    digits = {"ratio": 2, "gain_db": 2, "gain_eq5_db": 2, "noise_factor": 2, "nf_db": 2, "cp2_ff": 1}
    for row in rows:
        cells = [f"{row[field]:.{digits.get(field, 0)}f}" if field in row else "" for field in FIELDS]
        if "missing" in row:
            # the first empty cell says what is missing
            blank = cells.index("") if "" in cells else len(cells) - 1
            cells[blank] = "no figure " + ", ".join(row["missing"].split())
        lines.append(f"| {row['ohm']} | {row['corner']} | {row['date']} | " + " | ".join(cells) + " |")
    return lines


# RUNS

def earlier(bench, corner, config, out):
    """A finished run of an earlier sweep in the same folder, or None."""
    log = out / f"{bench}_{corner}.log"
    if not log.is_file():
        return None
    figures = read_figures(out / f"{bench}_{corner}", bench, corner)
    # a refused noise estimate comes back the same on every run
    refused = "nf: harmonics above" in log.read_text()
    if not refused and ("exited with" in log.read_text() or not figures):
        return None
    cpu = out / f"{bench}_{corner}.cpu"
    return {"bench": bench, "corner": corner, "cpu": float(cpu.read_text()) if cpu.is_file() else 0.0,
            "status": int(refused or ", missed " in log.read_text()), "figures": figures,
            "values": out / f"{bench}_{corner}" / "spec" / "values.csv"}


def collect(jobs, workers, keep):
    def one(job):
        found = keep and earlier(*job)
        if found:
            return found
        result = run(*job)
        (job[3] / f"{job[0]}_{job[1]}.cpu").write_text(f"{result['cpu']:.1f}\n")
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def refused_estimate(folder):
    """R_mix at 2 MHz and the 8 MHz gain of an nf run that refused its noise estimate, or None.

    The bench refuses when the harmonics above its last carry too much of F - 1, which happens
    after its switching transient and its first TIA run. That run also holds the 8 MHz
    transimpedance, with R_mix at 2 MHz as the stand-in in place of R_mix at 8 MHz.
    """
    log = folder / "command.log"
    if not log.is_file() or "nf: harmonics above" not in log.read_text(errors="replace"):
        return None
    switching = tones.read_wrdata(folder / "switching.txt")
    ac = spice.read_raw(folder / "tia_2_ac_8.raw")
    transimpedance = complex(ac["v(outp)"][0] - ac["v(outn)"][0])
    return {"rmix_2mhz_ohm": noise_bench.mixer_resistance_at(switching, 2e6),
            "gain_8mhz_db": tones.db20(noise_bench.voltage_gain(switching, transimpedance))}


def run_date(out, bench, corner):
    log = out / f"{bench}_{corner}.log"
    stamp = log.stat().st_mtime if log.is_file() else datetime.datetime.now().timestamp()
    return datetime.date.fromtimestamp(stamp).isoformat()


def ohm_list(text):
    return [int(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="R_deg sweep on the schematic")
    parser.add_argument("--values", type=ohm_list, help="drawn R_deg values (ohm at tt), comma-separated")
    parser.add_argument("--corners", type=lambda text: text.split(","), help="corners, comma-separated")
    parser.add_argument("--keep", action="store_true", help="reuse the finished runs in build/sweep-rdeg")
    args = parser.parse_args(argv)
    try:
        chosen = points(args.values, args.corners)
    except ValueError as error:
        parser.error(str(error))
    whole = chosen == points()
    recorded = [] if whole or not TABLE.is_file() else read_table(TABLE)

    workers = int(os.environ.get("JOBS", "2"))
    if OUT.exists() and whole and not args.keep:
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True, exist_ok=True)

    corners = [corner for corner in CORNERS if any(corner == point[1] for point in chosen)]
    jobs = [("gm", corner, CONFIG, OUT / "gm") for corner in corners]
    configs = {ohm: prepare(ohm, args.keep) for ohm in dict.fromkeys(ohm for ohm, _ in chosen)}
    for ohm, corner in chosen:
        for bench in ("nf", "core", "rdeg_caps"):
            jobs.append((bench, corner, configs[ohm], configs[ohm].parent))
    jobs.sort(key=lambda job: job[0] != "nf")
    results = collect(jobs, workers, args.keep)
    # signoff sim also exits non-zero where a row is missed, which a sweep expects at its ends
    failed = [f"{r['bench']} {r['corner']} in {r['values'].parent.parent}" for r in results if not r["figures"]]
    missed = [f"{r['bench']} {r['corner']} in {r['values'].parent.parent}" for r in results
              if r["status"] and r["figures"]]

    figures = {(str(job[3]), job[0], job[1]): result["figures"] for job, result in zip(jobs, results)}
    refused = []
    for job, result in zip(jobs, results):
        if job[0] == "nf" and not result["figures"]:
            found = refused_estimate(job[3] / f"nf_{job[1]}" / "spec" / "nf" / job[1])
            if found:
                figures[(str(job[3]), "nf", job[1])] = found
                refused.append(f"{job[1]} in {job[3]}")
    rows = []
    drift = []
    for ohm, corner in chosen:
        folder = configs[ohm].parent
        row = sweep_row(ohm, corner, run_date(folder, "nf", corner),
                        figures[(str(folder), "nf", corner)], figures[(str(folder), "core", corner)],
                        figures[(str(folder), "rdeg_caps", corner)], figures[(str(OUT / "gm"), "gm", corner)],
                        folder / "netlist")
        # the drawn length must give the value at tt, or the formula for it has gone wrong
        if corner == "tt" and "rdeg_ohm" in row and abs(row["rdeg_ohm"] / ohm - 1) > 0.02:
            drift.append(f"{ohm} ohm reads {row['rdeg_ohm']:.1f} ohm")
        rows.append(row)

    table = merge(recorded, rows)
    write_table(TABLE, table)
    cpu = sum(r["cpu"] for r in results)
    text = table_lines(table) + ["", f"This run: {len(results)} runs, {cpu / 60:.1f} CPU minutes, user and "
                                     f"system (runs reused with --keep count the time recorded when they ran)."]
    if missed:
        text += ["", "Runs that missed a row of the specification: " + "; ".join(missed) + "."]
    if failed:
        text += ["", "Runs that gave no figures: " + "; ".join(failed) + "."]
    if refused:
        text += ["", "nf runs that refused their noise estimate, with R_mix and the gain read from their "
                     "switching transient and first TIA run: " + "; ".join(refused) + "."]
    if drift:
        text += ["", "R_deg at tt more than 2% from its drawn value: " + "; ".join(drift) + "."]
    (OUT / "results.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    plot(table)
    return 1 if failed or drift else 0


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (mixer_axis, gain_axis, noise_axis) = plt.subplots(1, 3, figsize=(10.5, 3.4), dpi=90)
    series = sorted({(row["corner"], row["date"]) for row in rows},
                    key=lambda key: (CORNERS.index(key[0]), key[1]))
    for (corner, date), color in zip(series, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        marker = "o" if corner == "tt" else "s"
        label = f"{corner}, {date}" if len({key[1] for key in series}) > 1 else corner
        found = [row for row in rows if (row["corner"], row["date"]) == (corner, date)]
        for axis, measured, theory in ((mixer_axis, "rmix_ohm", "rmix_eq3_ohm"),
                                       (gain_axis, "gain_db", "gain_eq5_db")):
            scale = 1e-3 if axis is mixer_axis else 1.0
            points = [row for row in found if measured in row and "rdeg_ohm" in row]
            axis.plot([row["rdeg_ohm"] for row in points], [row[measured] * scale for row in points],
                      marker + "-", color=color, markersize=4, label=label)
            points = [row for row in found if theory in row]
            axis.plot([row["rdeg_ohm"] for row in points], [row[theory] * scale for row in points], ":",
                      color=color)
        points = [row for row in found if "noise_factor" in row and "gain_db" in row]
        noise_axis.plot([row["noise_factor"] for row in points], [row["gain_db"] for row in points],
                        marker + "-", color=color, markersize=4, label=label)
        for row in points:
            noise_axis.annotate(f"{row['ohm']}", (row["noise_factor"], row["gain_db"]), fontsize=6,
                                xytext=(3, 3), textcoords="offset points")

    # equation (3) for R_deg far above R_on, where only C_p2 is left
    typical = [row["cp2_ff"] for row in rows if row["corner"] == "tt" and "cp2_ff" in row]
    if typical:
        limit = 1 / (LO_HZ * ALPHA * sum(typical) / len(typical) * 1e-15)
        mixer_axis.axhline(limit / 1e3, color="grey", linestyle="--", linewidth=0.8)
        mixer_axis.annotate("eq. (3) limit, tt", (0.97, limit / 1e3), xycoords=("axes fraction", "data"),
                            ha="right", va="bottom", fontsize=6, color="grey")

    mixer_axis.set_xlabel("R_deg (ohm)")
    mixer_axis.set_ylabel("R_mix at 2 MHz (kohm)")
    mixer_axis.set_title("transient (solid), eq. (3) (dotted)", fontsize=8)
    gain_axis.set_xlabel("R_deg (ohm)")
    gain_axis.set_ylabel("gain at 8 MHz (dB)")
    gain_axis.set_title("transient (solid), eq. (5) (dotted)", fontsize=8)
    noise_axis.set_xlabel("noise factor F (estimate)")
    noise_axis.set_ylabel("gain at 8 MHz (dB)")
    for axis in (mixer_axis, gain_axis, noise_axis):
        axis.legend(fontsize=6)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


if __name__ == "__main__":
    sys.exit(main())
