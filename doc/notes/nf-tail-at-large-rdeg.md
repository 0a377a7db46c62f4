# Noise estimate refused at large R_deg

## Problem

The R_deg sweep was extended at tt to 2, 3.5, 6 and 10 kohm (`make sweep-rdeg SWEEP="--values 1200,2000,3500,6000,10000 --corners tt"`, 2026-12-24, schematic core). The nf bench refused its estimate at all four values, because the odd harmonics above 15 carried 5.5%, 7.9%, 8.2% and 5.4% of F - 1 at 2 MHz, and the bench stops above 5%. At 1.2 kohm they carry 3.7%, and 2.5% at 310 ohm on the drawn core. A refused run prints no figures, so R_mix and the gain were lost with F.

## Cause

The tail is the rest of the odd folding weights (0.031) times the densities at 15 f_LO, each relative to the source's own density at the fundamental, which falls with the conversion gain. We regrouped the 15th-harmonic densities of the same runs with the bench's rf_side_groups. The switches' part of the tail is 0.33 at 1.2 kohm, 1.0 at 2 kohm and 17 at 6 kohm, 73%, 83% and 94% of the tail, and R_deg makes most of the rest. The circuit is not at fault. The estimate's truncation at 15 f_LO is too coarse for these values.

## Fix

- The bench keeps its bound. A run whose estimate is refused is listed as a miss of the sweep and its row has no F.
- The sweep tool reads R_mix at 2 MHz and the gain at 8 MHz from the refused run's switching transient and first TIA run, with the bench's own functions. On the 1.2 kohm run, where the bench printed both, the read matches its R_mix and its gain within 0.002 dB.
- F above 1.2 kohm would need more harmonics in the frozen runs. This was not done, because every value above 1.2 kohm already misses the specification's gain of 20 dB at tt.
