# Conversion gain margin at ss_hot

## Problem

The first whole-receiver runs met the specification's 20 dB at every corner, but only by 0.37 dB at ss_hot (20.37 dB), against our aim of 22 dB at every corner. The gm bench shows why: k, the share of the drain current that reaches the switches, is 0.52 at tt, not the 0.6 that the plan assumed. Part of the current is lost to R_L, the drain capacitance and the shunt that the switches present at the LO harmonics.

## Fix

R_TIA was raised from 4.3 kohm to 5.1 kohm and C_TIA lowered from 1.2 pF to 1.0 pF, which keeps the feedback pole near 31 MHz. The gain at ss_hot rose to 21.8 dB, and to 22.8 dB once the LO drivers were enlarged for their wire load (see the LO driver note), since the switches are then driven harder at the slow corners. The TIA loops keep their margins at every corner (differential loop at least 71 degrees, common-mode loop at least 52 degrees) and the start-up bench is unchanged. A larger R_L would also raise k, but it costs V_DS headroom at ss_hot, where the common-gate device has only 0.18 V of margin above saturation.

## Drawn core

With the switch core drawn and extracted, k fell to 0.43 at tt and the gain at ss_hot to 19.6 dB before the other repairs (see the note on the current share k). R_TIA was raised again, to 5.6 kohm with C_TIA kept at 1.0 pF, so the feedback pole moves from 31 MHz to 28 MHz and the 12 MHz point stays within 0.5 dB of the 8 MHz gain. The differential loop's phase margin rose by about 1.5 degrees at every corner (loop bench, 68 to 74 degrees) and the common-mode loop was unchanged.
