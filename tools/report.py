"""Run every bench at its corners with signoff sim, timing each run, and write the README tables.

Writes build/report/results.md. Each (bench, corner) runs in its own folder, several at once,
and its CPU time is the user and system time of that signoff sim process and its children.
"""

import csv
import datetime
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/megrim_quad.toml"
LIMITS = "signoff/megrim_quad.limits.toml"
OUT = Path("build/report")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BENCHES = {
    "rx": CORNERS, "iip3": ("tt",), "nf": CORNERS, "core": CORNERS, "loop": CORNERS,
    "gm": CORNERS, "gm_two_tone": CORNERS, "startup": CORNERS, "blocker": ("tt", "ss_cold", "ff_cold"),
}
TRANSIENTS = {"rx": 1, "iip3": 4, "blocker": 2}
BLOCK_FIGURES = {
    "gm": ["gm_ms", "a", "gm_drain_ms", "vdsat_margin_v"],
    "core": ["rdeg_over_ron", "ron_max_ohm", "rdeg_ohm", "a_div", "von_v", "voff_v", "phase_gap_ps",
             "pulse_0_ps", "pulse_90_ps", "pulse_180_ps", "pulse_270_ps", "ron_sigma_rel", "idd_lo_ma"],
    "nf": ["nf_2mhz_db", "nf_8mhz_db", "nf_frozen_db", "rmix_2mhz_ohm", "gc_ms", "gain_8mhz_db",
           "share_tia_2mhz", "gate_on_v", "gate_off_v"],
    "loop": ["dm_pm_deg", "cm_pm_deg", "dm_ugf_mhz", "cm_ugf_mhz"],
    "rx": ["gain_db", "gain_16mhz_db", "gain_32mhz_db", "gain_48mhz_db", "s11_db", "irr_db", "iq_phase_deg",
           "idd_ma", "vcm_v", "vcm_drift_mv", "ocm_err_mv", "gate_on_v", "gate_off_v", "switch_vg_max_v",
           "lo_inv_vg_max_v"],
    "gm_two_tone": [],
    "startup": ["cm_err_mv"],
    "iip3": ["iip3_dbm", "im3_i_dbc", "im3_slope", "im3_margin_db"],
    "blocker": ["im2_dbm", "desense_db", "tia_swing_40mhz_v", "if_swing_40mhz_mv", "gain_8mhz_i_db",
                "gain_12mhz_i_db"],
}
# benches whose deck or command holds the switch core, simulated there as its extracted layout
HOLDS_CORE = {"rx", "iip3", "blocker", "nf", "core", "loop", "gm"}


def run(bench, corner, config=CONFIG, out=OUT):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    start = time.time()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (out / f"{bench}_{corner}.log").write_text(output)
    return {"bench": bench, "corner": corner, "cpu": usage.ru_utime + usage.ru_stime,
            "wall": time.time() - start, "status": process.returncode,
            "figures": read_figures(folder, bench, corner), "values": folder / "spec" / "values.csv"}


def read_figures(folder, bench, corner):
    """Figures as the deck, its post-processing or its command printed them."""
    figures = {}
    for log in sorted((folder / "spec" / bench / corner).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def rows_table(results, limits):
    values = {}
    for result in results:
        if not result["values"].is_file():
            continue
        with open(result["values"]) as handle:
            for row in csv.DictReader(handle):
                netlist = "extracted core" if result["bench"] in HOLDS_CORE else row["netlist"]
                values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"],
                                                          netlist))
    lines = ["| Row | Limit | Worst | Corner | Range over corners | From | Status |",
             "|---|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        bound = []
        if "min" in spec:
            bound.append(f"at least {spec['min']:g}")
        if "max" in spec:
            bound.append(f"at most {spec['max']:g}")
        unit = spec.get("unit", "")
        if "samples" in spec:
            found = [item for item in values.get(name, []) if " sample " in item[0]]
        else:
            found = [item for item in values.get(name, []) if item[0] in spec.get("corners", CORNERS)]
        if not found:
            lines.append(f"| {name} | {', '.join(bound)} {unit} | | | | | not built yet |")
            continue
        low = "min" in spec and "max" not in spec
        worst = min(found, key=lambda item: item[1]) if low else max(found, key=lambda item: item[1])
        if "min" in spec and "max" in spec:
            worst = max(found, key=lambda item: abs(item[1] - (spec["min"] + spec["max"]) / 2))
        met = all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
                  for _, value, _, _ in found)
        kind = "stretch, " if spec.get("stretch") else ""
        span = f"{min(v for _, v, _, _ in found):.5g} to {max(v for _, v, _, _ in found):.5g}"
        if "samples" in spec:
            span += f" over {len(found)} draws"
        lines.append(f"| {name} | {', '.join(bound)} {unit} | {worst[1]:.5g} | {worst[0]} | {span} | "
                     f"{worst[3]} | {kind}{'met' if met else 'missed'} |")
    return lines


def block_table(results):
    lines = []
    for bench, names in BLOCK_FIGURES.items():
        if not names:
            continue
        lines += ["", f"{bench} bench:", "", "| Figure | " + " | ".join(BENCHES[bench]) + " |",
                  "|---|" + "---|" * len(BENCHES[bench])]
        for name in names:
            cells = []
            for corner in BENCHES[bench]:
                found = [r for r in results if r["bench"] == bench and r["corner"] == corner]
                value = found[0]["figures"].get(name) if found else None
                cells.append("" if value is None else f"{value:.4g}")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def cpu_table(results):
    lines = ["| Bench | Corners | CPU s, each corner | CPU s, all corners | Exit |", "|---|---|---|---|---|"]
    for bench, corners in BENCHES.items():
        found = [r for r in results if r["bench"] == bench]
        each = ", ".join(f"{r['cpu']:.0f}" for r in found)
        status = ", ".join(str(r["status"]) for r in found)
        lines.append(f"| {bench} | {', '.join(corners)} | {each} | {sum(r['cpu'] for r in found):.0f} | {status} |")
    return lines


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    record = OUT / "runs.json"
    if "--tables" in sys.argv:
        # tables again from the runs already in build/report
        saved = json.loads(record.read_text())
        results, wall = saved["runs"], saved["wall"]
    else:
        jobs = [(bench, corner) for bench, corners in BENCHES.items() for corner in corners]
        # the long runs first, so that the short ones fill in behind them
        jobs.sort(key=lambda job: job[0] not in ("nf", "rx", "iip3", "blocker"))
        start = time.time()
        with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "6"))) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
        wall = time.time() - start
        record.write_text(json.dumps({"runs": [dict(r, values=str(r["values"])) for r in results],
                                      "wall": wall}, indent=1))
    for result in results:
        result["values"] = Path(result["values"])
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        limits["spec"] += tomllib.load(handle).get("spec", [])

    longest = max((r for r in results if r["bench"] in TRANSIENTS),
                  key=lambda r: r["cpu"] / TRANSIENTS[r["bench"]])
    stamp = datetime.date.today().isoformat()
    text = [f"Run: `make report` on {stamp}, every bench at its corners and its mismatch draws, with the "
            "switch core extracted wherever a bench holds it.", ""]
    text += rows_table(results, limits)
    text += block_table(results)
    text += ["", f"CPU time of the same run, user and system, {wall / 60:.1f} minutes of wall time "
             f"with {os.environ.get('JOBS', '6')} runs at once:", ""]
    text += cpu_table(results)
    text += ["", f"Longest single whole-circuit transient: {longest['bench']} at {longest['corner']}, "
             f"{longest['cpu'] / TRANSIENTS[longest['bench']] / 60:.1f} CPU minutes against the budget of 8."]
    (OUT / "results.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if all(r["status"] == 0 for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
