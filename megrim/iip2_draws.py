"""IIP2 of one mismatch draw through the transistors, beside the model's for the same draw (make iip2-draws)."""

import json
import math
import re
import statistics
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

from megrim import bench, iip2_check, iip3, model, model_runs, spice, tones

LEVELS_DBM = iip2_check.LEVELS_DBM[1:]  # the two lower levels of the check
PATHS = iip2_check.PATHS

# R_ON OF EACH SWITCH
# The on-resistance is read in a copy of the two-tone deck whose netlist differs only by sources,
# which draw no mismatch, so it sees the same device draws as the two-tone runs of this sample.
# Each phase in turn has its gate-bias pins 0.85 V above vgb, near the gate's high level in the
# receiver, the others 0.25 V below, and 10 uA goes into mixp and mixn both ways; 10 uA keeps
# the TIA outputs within 60 mV of vcm.
ON_V = 0.85
OFF_V = -0.25
TEST_A = 10e-6
IF_NODE = {"0p": "ifip", "0n": "ifin", "90p": "ifqp", "90n": "ifqn",
           "180p": "ifin", "180n": "ifip", "270p": "ifqn", "270n": "ifqp"}


def ron_deck(text):
    """The two-tone deck with a gate-bias source on every pin and a DC read of each switch's R_on."""
    pins = " ".join(f"pin{switch}" for switch in model.SWITCHES)
    text, count = re.subn(r"^\+ pin0p vgb vgb vgb vgb vgb vgb vgb$", f"+ {pins}", text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SpiceError("the two-tone deck has no gate-bias pin line to open")
    sources = [f"vpin{switch} pin{switch} vgb 0" for switch in model.SWITCHES]
    # the RF nodes have no DC path but the switches, so 1 Mohm to vcm keeps the operating point
    # solvable; at the test current it takes about 1 nA
    sources += ["itestp 0 xdut.mixp 0", "itestn 0 xdut.mixn 0", "rholdp xdut.mixp vcm 1meg", "rholdn xdut.mixn vcm 1meg"]
    text, count = re.subn(r"^voffset pin0p vgb \{offset0p\}$", "\n".join(sources), text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SpiceError("the two-tone deck has no offset source to replace")

    lines = [".control", "set num_threads=1", "option reltol=1e-6 vntol=1e-9 abstol=1e-13"]
    for phase in ("0", "90", "180", "270"):
        for switch in model.SWITCHES:
            level = ON_V if switch[:-1] == phase else OFF_V
            lines.append(f"alter vpin{switch} dc = {level}")
        # each op makes a plot of its own, so every drop is written out before the next
        for sign, tag in ((1, "up"), (-1, "down")):
            lines += [f"alter itestp dc = {sign * TEST_A:g}", f"alter itestn dc = {sign * TEST_A:g}", "op"]
            for switch in (f"{phase}p", f"{phase}n"):
                lines += [f"let drop = v(xdut.xcore.deg{switch}) - v(xdut.{IF_NODE[switch]})",
                          f"echo \"{tag}_{switch} = $&drop\" >> ron.txt"]
    lines += ["quit 0", ".endc"]
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise spice.SpiceError("the two-tone deck has no control block")
    return head + "\n" + "\n".join(lines) + "\n.end\n"


def cases():
    """The runs of one draw: the reference, two tone levels and the floor, as the check names them."""
    every = iip2_check.cases()
    names = ["reference"] + [f"none_{level:g}" for level in LEVELS_DBM]
    return {name.replace("none_", "draw_"): every[name] for name in names} | {
        "draw_floor": ({**every[f"none_{LEVELS_DBM[-1]:g}"][0], "atwo": 0.0}, iip2_check.RELTOL)}


def transistors(folder):
    text = iip3.DECK.read_text()
    chosen = cases()

    def one(name):
        parameters, reltol = chosen[name]
        sub = folder / name
        spice.prepare(sub)
        spice.run(sub, "iip3", spice.with_reltol(iip3.case_deck(text, parameters), reltol))
        return name, tones.read_wrdata(sub / "iip3.txt", iip2_check.NAMES)

    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        return dict(pool.map(one, chosen))


def measured_ron(folder):
    sub = folder / "ron"
    spice.prepare(sub)
    spice.run(sub, "ron", ron_deck(spice.signoff_deck(iip3.DECK.read_text())))
    names = [f"{tag}_{switch}" for switch in model.SWITCHES for tag in ("up", "down")]
    drops = model.read_figures(sub / "ron.txt", names)
    return {switch: (drops[f"up_{switch}"] - drops[f"down_{switch}"]) / (2 * TEST_A) for switch in model.SWITCHES}


def analyse(runs):
    """Each path's product and IIP2 at both levels, slope, floor margin and window halves."""
    gains = iip2_check.gain(runs["reference"])
    low = LEVELS_DBM[-1]
    levels = {level: iip2_check.tone_dbm(runs[f"draw_{level:g}"]) for level in LEVELS_DBM}
    products = {level: iip2_check.product_dbm(runs[f"draw_{level:g}"], gains) for level in LEVELS_DBM}
    halves = {level: [iip2_check.product_dbm(runs[f"draw_{level:g}"], gains, half) for half in iip2_check.HALVES]
              for level in LEVELS_DBM}
    floor = iip2_check.product_dbm(runs["draw_floor"], gains)
    result = {}
    for path in PATHS:
        for level in LEVELS_DBM:
            result[f"product_{level:g}_{path}_dbm"] = products[level][path]
            result[f"iip2_{level:g}_{path}_dbm"] = tones.iip2_dbm(levels[level], products[level][path])
        result[f"slope_{path}"] = (products[LEVELS_DBM[0]][path] - products[low][path]) / (
            levels[LEVELS_DBM[0]] - levels[low])
        result[f"floor_margin_{path}_db"] = min(products[level][path] for level in LEVELS_DBM) - floor[path]
        result[f"halves_{path}_db"] = max(abs(a[path] - b[path]) for a, b in halves.values())
    return result


def figures(folder):
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(transistors, folder)
        ron = measured_ron(folder)
        modelled = model_runs.iip2_at(folder / "model", {})
        model_ron = model.read_figures(folder / "model" / "blocks" / "model_core.txt",
                                       [f"ron_{switch}" for switch in model.SWITCHES])
        result = analyse(pending.result())
    for switch in model.SWITCHES:
        result[f"ron_{switch}_ohm"] = ron[switch]
        result[f"model_ron_{switch}_ohm"] = model_ron[f"ron_{switch}"]
    for path in PATHS:
        result[f"model_iip2_{path}_dbm"] = min(modelled[path], 200.0)
    result["iip2_dbm"] = tones.worst_low(result[f"iip2_{LEVELS_DBM[0]:g}_{path}_dbm"] for path in PATHS)
    (folder / "results.json").write_text(json.dumps(result, indent=1))
    return result


# TABLE

def spread(values):
    """Each value's deviation from the mean of all, in percent."""
    mean = sum(values) / len(values)
    return [100 * (value / mean - 1) for value in values]


def correlation(first, second):
    if len(first) != len(second) or len(first) < 3:
        raise ValueError("correlation needs two equal sets of three or more")
    return statistics.correlation(first, second)


def draw_rows(draws, balanced):
    """One row a draw, each path a figure or, near the no-imbalance product, a bound.

    draws: {name: results of one draw}; balanced: the check's no-imbalance figures {path: {...}}.
    """
    level = LEVELS_DBM[0]
    rows = []
    for name, result in draws.items():
        row = {"draw": name}
        for path in PATHS:
            product = result[f"product_{level:g}_{path}_dbm"]
            none = 2 * level - balanced[path][f"iip2_{level:g}_dbm"]
            intercept = result[f"iip2_{level:g}_{path}_dbm"]
            margin = product - none
            reasons = []
            if not iip2_check.SLOPE_RANGE[0] <= result[f"slope_{path}"] <= iip2_check.SLOPE_RANGE[1]:
                reasons.append(f"slope {result[f'slope_{path}']:.2f}")
            if result[f"floor_margin_{path}_db"] < iip2_check.FLOOR_MARGIN_DB:
                reasons.append(f"{result[f'floor_margin_{path}_db']:.1f} dB over the floor")
            if result[f"halves_{path}_db"] > iip2_check.HALVES_DB:
                reasons.append(f"halves {result[f'halves_{path}_db']:.2f} dB")
            if margin < iip2_check.BALANCED_MARGIN_DB:
                # the draw's own product is at most the sum of the two magnitudes
                own = 10 ** (product / 20) + 10 ** (none / 20)
                intercept = 2 * level - 20 * math.log10(own)
                reasons.append(f"bound, {margin:.1f} dB over no imbalance")
            row[path] = (intercept, "; ".join(reasons) or "figure")
            row[f"model_{path}"] = result[f"model_iip2_{path}_dbm"]
        transistor = spread([result[f"ron_{s}_ohm"] for s in model.SWITCHES])
        modelled = spread([result[f"model_ron_{s}_ohm"] for s in model.SWITCHES])
        row["ron"] = (max(map(abs, transistor)), max(map(abs, modelled)), correlation(transistor, modelled))
        rows.append(row)
    return rows


def table(rows):
    lines = ["| Draw | I transistors (dBm) | Q transistors (dBm) | I model (dBm) | Q model (dBm) | "
             "R_on spread, transistor deck (%) | R_on spread, model deck (%) | R_on correlation |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = []
        for path in PATHS:
            value, status = row[path]
            mark = ">= " if "bound" in status else ""
            cells.append(f"{mark}{value:+.1f}" + ("" if status == "figure" else f" ({status})"))
        spread_t, spread_m, corr = row["ron"]
        lines.append(f"| {row['draw']} | {cells[0]} | {cells[1]} | {row['model_i']:+.1f} | {row['model_q']:+.1f} | "
                     f"{spread_t:.2f} | {spread_m:.2f} | {corr:+.2f} |")
    worst = {key: min(min(row[p][0] for p in PATHS) if key == "t" else min(row[f"model_{p}"] for p in PATHS)
                      for row in rows) for key in ("t", "m")}
    median = {key: statistics.median(min(row[p][0] for p in PATHS) if key == "t" else
                                     min(row[f"model_{p}"] for p in PATHS) for row in rows) for key in ("t", "m")}
    lines.append("")
    lines.append(f"Worst of I and Q over the draws: transistors {worst['t']:+.1f} dBm (median {median['t']:+.1f}), "
                 f"model {worst['m']:+.1f} dBm (median {median['m']:+.1f}).")
    return "\n".join(lines) + "\n"


def main_table(draws_out, check_out):
    try:
        draws = {path.parent.name: json.loads(path.read_text())
                 for path in sorted(Path(draws_out).glob("spec/**/results.json"))}
        if not draws:
            raise OSError(f"{draws_out}: no draw results")
        balanced = iip2_check.load_results(check_out)["none"]
        print(table(draw_rows(draws, balanced)), end="")
    except (OSError, ValueError, KeyError) as error:
        print(f"iip2_draws table: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    levels = " and ".join(f"{level:g}" for level in LEVELS_DBM)
    return bench.command("iip2_draws", figures, notes=(
        f"tones at f_LO + 40 and + 48 MHz, {levels} dBm, reltol {iip2_check.RELTOL:g}; extracted core",))


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"] and len(sys.argv) == 4:
        sys.exit(main_table(*sys.argv[2:]))
    sys.exit(main())
