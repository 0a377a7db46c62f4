# Current share k at the slow corners

## Problem

k is the share of the common-gate drain current that reaches the IF as conversion current, I_IF over (sqrt(2)/pi) 2 A g_m v. The first circuit read 0.52 at tt and 0.38 at both ss corners on the schematic core (gm bench), and the ss_hot gain margin rested on it. Once the core was drawn, k fell further, to 0.37 at tt and 0.27 at ss.

## Cause

We split k into the share of drain current that passes C_ac into the core and the core's own conversion, from a copy of the gm bench's switching run that also saved the drain nodes and the device currents (schematic core, first LO path):

| Corner | into the core | conversion | core input at 2.44 GHz |
|---|---|---|---|
| tt | 0.60 | 0.87 | 316 - j175 ohm |
| ss_hot | 0.50 | 0.80 | 376 - j361 ohm |

At ss the core looks far more capacitive, so more of the drain current goes to R_L and the drain capacitance. Two things set that.

- The switches conduct for less of the period. The switch threshold sits near vcm + 0.54 V at ss and vcm + 0.47 V at ff, while vgb sat a fixed 0.15 V above vcm (50 uA through 3 kohm), so the threshold lay at 66% of the gate swing at ss against 53% at ff. With the new LO path the switches conducted for 78 to 80 ps per period at ss (19%), and for a stretch of each quarter no switch was on. Raising vgb by 50 mV and 100 mV at ss_hot (drawn core) raised k from 0.27 to 0.29 and 0.31. The fixed offset is a design choice, and it did not follow the threshold.
- On the drawn core each deg node carried 37 to 43 fF of wiring. An off switch's deg node hangs behind its R_deg, so three off branches shunt the RF node. At tt k was 0.53 with the schematic core, 0.37 with the drawn one and 0.49 with every capacitor on the deg nets deleted from the extracted netlist.

## Fix

- The deg wiring was redrawn (see the note on deg node wiring), from 37 to 43 fF down to 15 to 20 fF per net. k at tt rose from 0.37 to 0.43.
- vgb now sits 0.2 V above vcm (R_gb 4 kohm). The ff_cold gap between adjacent phases fell from 5.2 ps to 3.2 ps and stays positive, and the switches at ss_hot conduct for 86 ps instead of 80 ps.
- R_TIA was raised from 5.1 to 5.6 kohm (see the gain margin note).

The whole receiver at ss_hot then reads 22.4 dB against 19.6 dB before these three changes (rx, drawn core, no mismatch). What remains between the schematic and the drawn core is the rest of the deg wiring and the gate wiring, which a two-dimensional switch array would cut further.
