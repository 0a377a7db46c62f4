# Noise sources in the frozen-phase runs

## Problem

The first noise bench run at tt stopped with "noise source r.xdut.xgm.xcac1.r1 belongs to no known group". The kit's MIM model carries a series resistor, so every cap_cmim adds a noise source that the grouping did not expect. Once that was mended, the frozen phase at tt showed a share of 0.29 of F - 1 from the core's own devices, nearly all of it from the series resistor of C_c.

C_c sits on the IF side. Its noise at the LO harmonics does not mix down to the IF, so a ratio to the source resistor at n f_LO + f_IF says nothing about it. The same holds for the TIA's devices, which the frozen run also shows with large shares at RF.

## Fix

- Any device inside gm_cccg that is not R_S, R_L, R_b or the pair is grouped as gm_other and counted (the C_ac and C_cp series resistors lie in the RF path).
- The C_c capacitors of the core are grouped as IF-side and left out of the RF-side sum, like the TIA. Both reach the output through the TIA run, which holds C_c and the TIA in place.
- A device that matches no group still stops the bench, so a new block cannot slip through uncounted.
