"""Uncalibrated IIP2 of one mismatch draw: the draw's own block runs, then the model."""

import sys

from megrim import bench, model, model_runs

STRETCH_DBM = 55.0
# a term with no source in this draw (an exactly balanced part) is printed at this ceiling
CEILING_DBM = 200.0


def figures(folder, imbalance=None):
    intercepts = model_runs.iip2_at(folder, imbalance or {})
    total = min(intercepts["i"], intercepts["q"])
    result = {"iip2_dbm": min(total, CEILING_DBM)}
    result["iip2_55_pass"] = 1.0 if total >= STRETCH_DBM else 0.0
    for term in model.TERMS:
        result[f"iip2_{term}_dbm"] = min(*intercepts["terms"][term].values(), CEILING_DBM)
    return result


def main():
    return bench.command("model_iip2", figures)


if __name__ == "__main__":
    sys.exit(main())
