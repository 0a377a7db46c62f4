"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

Writes build/crossings/results.md. The crossings are the corners of signoff/crossings.toml, and
the benches and rows are those of signoff/megrim_quad.toml, the locked limits and the project's own.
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
CROSSINGS = Path("signoff/crossings.toml")
OUT = Path("build/crossings")
BENCHES = ("gm", "core", "loop", "startup")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration():
    """The crossings' configuration, with the receiver's other block benches added to its loop bench."""
    limits, base, crossings = load(LIMITS), load(CONFIG), load(CROSSINGS)
    lines = [f"include = {toml_value(str(CROSSINGS))}"]
    held = {bench["name"] for bench in crossings["bench"]}
    for bench in base["bench"]:
        if bench["name"] in BENCHES and bench["name"] not in held:
            lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in bench.items()]
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, crossings["corner"], limits["spec"] + base.get("spec", [])


def verdict(spec, value):
    low = spec.get("min", -float("inf"))
    high = spec.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    config, corners, specs = configuration()
    jobs = [(bench, corner["name"], config, OUT) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    text = ["| Crossing | Process | vdd (V) | vddlo (V) | Temp (C) | Passives | Bench | Figures | Rows |",
            "|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for (bench, name, *_), result in zip(jobs, results):
        corner = next(item for item in corners if item["name"] == name)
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
        process, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
        vddlo, passives = corner["params"]["vddlo"], corner.get("res", "typical")
        text.append(f"| {name} | {process} | {vdd} | {vddlo} | {temp} | {passives} | {bench} | "
                    f"{status}{shown} | {'; '.join(rows)} |")
    cpu = sum(result["cpu"] for result in results)
    text += ["", f"{len(results)} runs, {cpu / 60:.1f} CPU minutes, {failed} missed rows or failed runs."]
    (OUT / "results.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
