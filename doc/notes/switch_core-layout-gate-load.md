# Switch core layout: gate-node load

## Problem

The first extracted core gave rdeg_over_ron of 1.45 at ss_cold on the core_alone bench, against 2.52 on the schematic. Each gate node carried 21 to 34 fF of wiring. Through C_g this load sits on the last LO inverter, which then no longer reaches vddlo within the pulse (1.015 V peak at ss_hot against 1.148 V on the schematic), so the gate divider fell from 0.90 to 0.78. The load also differed between phases, so R_on spread by 12% between phases at ss_cold, and by 0.7% between the two switches of a phase.

At ss_cold the switch overdrive is only about 0.15 V, so R_on moves by roughly 5 ohm for each fF on a gate node. We checked this by deleting the cross-phase gate couplings from an extracted netlist, which took R_on from 193 to 159 ohm.

## What we tried

| Change | Gate nodes (fF) | rdeg_over_ron at ss_cold | R_on spread at ss_cold |
|---|---|---|---|
| First layout, trunks at 0.9 um pitch | 21 to 34 | 1.56 | 192 to 215 ohm |
| vss shields between the trunk pairs of each phase | 27 to 29 | 1.55 | 193 to 217 ohm |
| plus metal4 shields between the gate lines from C_g | 30 to 38 | 1.28 | 204 to 263 ohm |
| metal2 shields between the gate stubs of neighbouring units, in place of the metal4 ones | 32 to 47 | 0.92 | 235 to 366 ohm |
| Gate trunks with empty tracks instead of shields, gate lines 2.2 um apart | 25 to 29 | 1.70 | 186 to 198 ohm |
| Unit order re-chosen so both switches of a phase have the same neighbours | 25 to 29 | 1.72 | 185 to 195 ohm |

Shields remove coupling between phases but load the gate more than the neighbour they replace, so the two shield rows were taken out again.

## Fix

- The gate trunks run in the reverse order of the C_g rows. A phase whose C_g sits far down gets short stubs to its units, which evens out the gate load between phases.
- Every unit stub runs on to the far trunk of its phase, so the two switches of a phase carry the same metal.
- The drain trunks keep vss shields between phases. The gate trunks get empty tracks instead.
- The gate lines from the C_g rows run 2.2 um apart, and each lob line has a vss line on both sides, so all four lob lines see 12 to 13 fF.
- The unit order in the array was searched again with a cost on unequal neighbours between the two switches of a phase, weighted by stub length. All eight centroids still coincide, and the sums of squared positions stay within 1884 to 1982 (1888 to 1976 before).

The extracted core now gives rdeg_over_ron of 1.72 at ss_cold, the two switches of a phase within 0.35% in R_on, and the phases within 5.5%. The gate divider is 0.80 to 0.86 over the corners, against 0.89 to 0.91 on the schematic. Recovering the rest would take a larger C_g or a stronger last inverter, which is a circuit change.

The drain trunks no longer carry vss shields. The deg wiring was redrawn later (see the note on deg node wiring), and only the deg trunks run above the row now.
