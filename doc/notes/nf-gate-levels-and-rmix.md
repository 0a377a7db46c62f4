# Frozen gate levels and R_mix

## Problem

Two readings of the noise bench's switching run were off on the first pass at tt.

- The frozen levels were the gate's maximum and minimum over the window, 1.72 V and 0.46 V. These include the overshoot and feedthrough at the LO edges, so the frozen on level was 0.1 V above what the gate holds through its pulse (the core bench, which reads mid-pulse, gives 1.63 V).
- R_mix read 2.2 kohm with a reactive part of -0.86 kohm at 8 MHz. The held IF nodes also drive C_c (3 pF across ifip and ifin), which sits in parallel with the mixer's own resistance.

## Fix

- The on and off levels are now read at the middle of each high and each low stretch of the gate and averaged over the window, 1.61 V and 0.51 V at tt, within 0.03 V of what the core bench reads.
- R_mix is the inverse of the real part of the measured admittance, 2.53 kohm at both 2 MHz and 8 MHz at tt. The TIA run holds C_c itself through the core, so only the conductance is placed across the TIA inputs as the stand-in.
