# Switch core layout: core_alone testbench

## Problem

The core_alone testbench first printed no figures. After the first `op`, `let vgbias = v(vgbias)` wrote into the operating-point plot, where the node vector of the same name lives, so the result vector in the constant plot kept its sentinel and the validity check voided the run.

Once it ran, the eight switches differed in R_on by up to 12% at ss_cold, on the schematic too. The gate nodes settle through R_g C_g with a time constant near 4 ns, longer than the 2.9 ns transient, and the preset leaves each phase at a different point of that settling.

## Fix

- The control vectors are named apart from every node (`gatebias`, `commonmode`).
- In steady state each gate averages exactly vgb, since R_g carries no DC current. The testbench averages each gate over the last two LO periods and takes the difference from vgb off both measured levels before it freezes them. On the schematic the eight R_on now agree within 0.1%. Extending the transient to 20 periods moved the extracted figures by less than 0.1%.
