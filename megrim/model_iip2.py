"""Uncalibrated IIP2 of one mismatch draw: the draw's own block runs, then the model."""

import math
import os
import sys
from pathlib import Path

from megrim import model, model_runs, spice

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
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_iip2"))
    try:
        result = figures(folder)
    except (OSError, ValueError, spice.SpiceError, model.ModelError) as error:
        print(f"model_iip2: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"model_iip2: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
