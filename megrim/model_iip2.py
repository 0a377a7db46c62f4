"""Uncalibrated IIP2 of one mismatch draw: the draw's own block runs, then the model."""

import sys

from megrim import bench, model, model_runs

STRETCH_DBM = 55.0
# a term with no source in this draw (an exactly balanced part) is printed at this ceiling
CEILING_DBM = 200.0


def figures(folder, offsets=None):
    blocks, _ = model_runs.blocks(folder, offsets)
    intercepts = model.Model(blocks).iip2()
    result = {"iip2_dbm": min(intercepts["total"], CEILING_DBM)}
    result["iip2_55_pass"] = 1.0 if intercepts["total"] >= STRETCH_DBM else 0.0
    for term in ("switch", "duty", "gm"):
        result[f"iip2_{term}_dbm"] = min(intercepts[term], CEILING_DBM)
    return result


def main():
    return bench.command("model_iip2", figures)


if __name__ == "__main__":
    sys.exit(main())
