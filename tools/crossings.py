"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

Writes build/crossings/results.md. The configuration is signoff/megrim_quad.toml with its corners
replaced by the crossings below; rows are read from the locked limits and the project's own.
"""

import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from report import run  # noqa: E402

CONFIG = Path("signoff/megrim_quad.toml")
LIMITS = Path("signoff/megrim_quad.limits.toml")
OUT = Path("build/crossings")
BENCHES = ("gm", "core", "loop", "startup")

# name, process, vdd, vddlo, temperature, passives
CROSSINGS = [
    ("ss_cold_fast_passives", "ss", 1.08, 1.08, -20, "bcs"),
    ("ss_hot_fast_passives", "ss", 1.08, 1.08, 85, "bcs"),
    ("ff_hot_low_supply", "ff", 1.08, 1.08, 85, "bcs"),
    ("ff_cold_slow_passives", "ff", 1.32, 1.32, -20, "wcs"),
    ("vdd_low_vddlo_high", "tt", 1.08, 1.32, 27, None),
    ("vdd_high_vddlo_low", "tt", 1.32, 1.08, 27, None),
]


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def configuration():
    """The project's configuration, its benches and library, at the crossings instead of the corners."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        base = tomllib.load(handle)
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "", "[models]",
             f'no_liberty = {toml_value(limits["models"]["no_liberty"])}', "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in base["library"].items()]
    for cell in base.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in base["spice"].items()]
    for name, process, vdd, vddlo, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f"params = {{vddlo = {vddlo}}}"]
        if passives:
            lines += [f'{key} = "{passives}"' for key in ("res", "cap", "hbt")]
    for bench in base["bench"]:
        if bench["name"] in BENCHES:
            lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, limits["spec"] + base.get("spec", [])


def verdict(spec, value):
    low = spec.get("min", -float("inf"))
    high = spec.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    config, specs = configuration()
    jobs = [(bench, name, config, OUT) for name, *_ in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    text = ["| Crossing | Process | vdd (V) | vddlo (V) | Temp (C) | Passives | Bench | Figures | Rows |",
            "|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for (bench, name, *_), result in zip(jobs, results):
        crossing = next(item for item in CROSSINGS if item[0] == name)
        rows = []
        for spec in specs:
            figure_bench, figure = spec["figure"].split(".", 1)
            if figure_bench != bench or spec.get("stretch") or "samples" in spec:
                continue
            value = result["figures"].get(figure)
            rows.append(f"{spec['name']} {'no figure' if value is None else verdict(spec, value)}")
            failed += value is None or verdict(spec, value) == "missed"
        shown = ", ".join(f"{key} {value:.4g}" for key, value in result["figures"].items())
        status = "" if result["status"] == 0 else f"exit {result['status']}; "
        failed += result["status"] != 0
        _, process, vdd, vddlo, temp, passives = crossing
        text.append(f"| {name} | {process} | {vdd} | {vddlo} | {temp} | {passives or 'typical'} | {bench} | "
                    f"{status}{shown} | {'; '.join(rows)} |")
    cpu = sum(result["cpu"] for result in results)
    text += ["", f"{len(results)} runs, {cpu / 60:.1f} CPU minutes, {failed} missed rows or failed runs."]
    (OUT / "results.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
