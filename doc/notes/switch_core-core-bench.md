# Core testbench script

## Problem

The first version of the core testbench printed figures such as `ron_max_ohm = 7` after ngspice errors. Two things went wrong in the control block:

- A comparison written with `>` or `<` inside `let` is taken as an output redirect, so the validity sums failed to evaluate.
- Vectors made with `let` after the transient lived in the transient plot. Each `op` made a new current plot, and the loop counters and results could no longer be found.

## Fix

Comparisons use `gt`, `lt` and `le`. Every result vector is created before the first analysis, so it sits in the constant plot and survives the later `op` runs, and it starts at a sentinel of 1e30. Each transient measure is reset to the sentinel before it runs. A failed `op` leaves the previous plot current, so each phase also checks that its on-pins hold the levels just set. If any check fails, the deck prints no figures and exits with code 1, which voids the run.

The `meas` lines are redirected to /dev/null because their own `name = value` output would otherwise be read as figures.
