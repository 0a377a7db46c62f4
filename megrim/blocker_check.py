"""The blocker bench's product one step tighter and over its floor, at tt (make blocker-check)."""

import json
import os
import sys
from pathlib import Path

from megrim import blocker, spice, tones

WORKERS = 3
PATHS = blocker.PATHS


def analyse(runs, if_nodes):
    """Figures of the bench's setting beside the tighter run, and the floor under the product.

    runs: {case: columns} as blocker.check_cases() names them; if_nodes: the IF columns of the
    blocked and blocked_tight runs.
    """
    bench_setting = blocker.figures(runs["reference"], runs["blocked"], if_nodes["blocked"])
    tighter = blocker.figures(runs["reference"], runs["blocked_tight"], if_nodes["blocked_tight"])
    floor = blocker.product_dbm(runs["floor"], blocker.gains(runs["reference"]))
    result = {"bench": bench_setting, "tighter": tighter, "floor": {}}
    for path in PATHS:
        product = bench_setting[f"im2_{path}_dbm"]
        result["floor"][f"floor_{path}_dbm"] = floor[path]
        result["floor"][f"floor_margin_{path}_db"] = product - floor[path]
        result["floor"][f"tolerance_{path}_db"] = tighter[f"im2_{path}_dbm"] - product
    return result


def refusals(result):
    """Reasons to refuse the bench's product; none when it stands."""
    reasons = []
    for path in PATHS:
        shift = result["floor"][f"tolerance_{path}_db"]
        if abs(shift) >= blocker.TOLERANCE_DB:
            reasons.append(f"{path.upper()} moves {shift:+.2f} dB one step tighter")
        margin = result["floor"][f"floor_margin_{path}_db"]
        if margin < blocker.FLOOR_MARGIN_DB:
            reasons.append(f"{path.upper()} stands {margin:.1f} dB over the floor")
    return reasons


def _reltol(value):
    return f"{value:.0e}".replace("e-0", "e-")


def table(result):
    lines = [f"The blocked run at reltol={_reltol(blocker.RELTOL)} with a {blocker.TMAX['blocked'] * 1e12:g} ps step "
             f"limit (the bench's setting) beside the same run at reltol={_reltol(blocker.TIGHTER_RELTOL)}. Both are "
             f"referred through the same reference run ({blocker.TMAX['reference'] * 1e12:g} ps), so the gains "
             "are left out.",
             "",
             "| Figure | Bench setting | One step tighter | Difference |",
             "|---|---|---|---|"]
    for name, value in result["bench"].items():
        if name.startswith("gain_"):
            continue
        other = result["tighter"][name]
        lines.append(f"| {name} | {value:.4f} | {other:.4f} | {other - value:+.4f} |")
    lines += ["", "| Path | Product (dBm) | Floor (dBm) | Over the floor (dB) | One step tighter (dB) |",
              "|---|---|---|---|---|"]
    for path in PATHS:
        floor = result["floor"]
        lines.append(f"| {path.upper()} | {result['bench'][f'im2_{path}_dbm']:.2f} | {floor[f'floor_{path}_dbm']:.2f} | "
                     f"{floor[f'floor_margin_{path}_db']:.1f} | {floor[f'tolerance_{path}_db']:+.2f} |")
    reasons = refusals(result)
    lines += ["", "Status: " + ("refused, " + "; ".join(reasons) if reasons else "the product stands") + "."]
    return "\n".join(lines) + "\n"


# RUNS

def recorded(folder):
    cases = blocker.check_cases()
    runs = {name: blocker.read_run(folder, name) for name in cases}
    if_nodes = {name: blocker.read_if(folder, name) for name in ("blocked", "blocked_tight")}
    return runs, if_nodes


def main_check(folder=None):
    """Run the check, or with folder, read an earlier check's runs again, and print its figures."""
    again = folder is not None
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/blocker-check"))
    try:
        if not again:
            blocker.run_cases(folder, blocker.check_cases(), WORKERS)
        result = analyse(*recorded(folder))
    except (KeyError, OSError, ValueError, spice.SpiceError, tones.ToneError) as error:
        print(f"blocker_check: {error}", file=sys.stderr)
        return 1
    (folder / "results.json").write_text(json.dumps(result, indent=1))
    for group, figures in result.items():
        prefix = "" if group == "floor" else f"{group}_"
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
    return 0


def main_table(out):
    """Write the check's table; refuse, exiting non-zero, where a gate fails."""
    try:
        found = sorted(Path(out).glob("spec/**/results.json"))
        if len(found) != 1:
            raise OSError(f"{out}: {len(found)} results.json files, one expected")
        result = json.loads(found[0].read_text())
        text = table(result)
    except (OSError, ValueError, KeyError) as error:
        print(f"blocker_check table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    reasons = refusals(result)
    if reasons:
        print("refused: " + "; ".join(reasons), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"] and len(sys.argv) == 3:
        sys.exit(main_table(sys.argv[2]))
    if sys.argv[1:2] == ["again"] and len(sys.argv) == 3:
        sys.exit(main_check(sys.argv[2]))
    sys.exit(main_check())
