# Core testbench: gate settling and the conducting threshold

## Problem

Once the core testbench printed R_on for each switch, the eight values spread by 1.4% (sigma over mean) at tt with no mismatch, in the order in which the phases are measured. The gate nodes settle through R_g C_g, and the 2.9 ns transient is shorter than that time constant. With one common preset, each phase starts at a different point of the slow drift between pulses, and the whole gate level was still moving during the measurement.

On the drawn core the error grew. At ss_cold the gates were still 10 to 25 mV below their settled level in the measurement window. R_on read 6% high (134 to 139 ohm against 128 to 129 ohm after 40 periods), and the spread between phases was 1.3% instead of 0.5%.

A first correction carried each gate's offset back to t=0 with a fixed 4 ns time constant. It overshot to 112 to 115 ohm, because its first run took the presets from the deck's default vgb, about 80 mV below the tree's at ss_cold, and R_g C_g is near 7 ns there.

While adding that correction, a second loop over the switches left the counter at 8. The next loop then wrote past the end of each result vector. ngspice reports this as "When creating a new vector, it cannot be indexed" and can abort, which first looked like a fault in `reset`.

## Fix

- Each phase is preset at its own point of the drift between pulses.
- The presets follow the tree's vgb. A first transient measures each gate's mean over its fourth and its seventh period. In steady state the mean equals vgb, since R_g carries no DC current. The ratio of the two offsets gives the time constant at that corner, and each preset is moved by its offset carried back to t=0. The measurement then runs in a second transient.
- Every loop over the switches sets its counter to 0 first.

At ss_cold the corrected testbench reads 126 to 128 ohm and a spread of 0.6% in 9 CPU seconds, within 1.5% of a 40-period run that takes 19 CPU seconds. At tt the two agree within 0.1%.

## Threshold

The conducting window of a switch is taken where its gate stands vth above the IF node, which sits at vcm. vth comes from a nominal copy of one switch unit in the testbench (2/0.13 um, `mm_ok=0`), biased like a conducting switch with its source and drain at vcm and its body at ground. The switches' own instance names do not survive extraction, and a single threshold for all eight means that the width spread reads the LO path alone. PSP's vth at this bias does not depend on the gate voltage (0.514 V at tt for a gate from 0.9 V to 1.6 V).
