# LO driver pulse width at ss_cold

## Problem

The first chain was tapered at a fan-out near 3 from a small first stage (0.5/1 um, 1.5/3 um, 4.5/9 um), with a 4/8 um last inverter in the core, every stage at P/N near 2. At tt the gate pulse came out at 73 ps instead of 103 ps and the gate swing was 0.77 V, because each stage's transition time was close to the pulse width and no node reached the rail before the pulse ended. Resized with the same fan-out, a balanced chain held 101 ps at tt but collapsed at ss_cold (1.08 V, -20 C) to a 0.2 V gate swing, which leaves the switches off.

## Fix

The 100 ohm LO line can drive a large first stage, so we dropped the taper to a fan-out near 1.5 and made the last inverter 7/15 um. Each stage is skewed towards the edge that starts its pulse:

- stages whose input pulse is high (stage 1, stage 3) have a strong NMOS
- stages whose input pulse is low (stage 2, the last inverter) have a strong PMOS
- the weak side only has to restore the node within the 300 ps between pulses

| Stage | NMOS | PMOS |
|---|---|---|
| lo_driver stage 1 | 2 um | 3.5 um |
| lo_driver stage 2 | 2.5 um | 5.5 um |
| lo_driver stage 3 | 4.5 um | 8 um |
| switch_core last inverter | 7 um | 15 um |

The gate now swings fully at ss_cold. The price is a wider pulse (117 ps at tt, 111 ps at ss_cold, 114 ps at ff_cold) and 2.35 mA from vddlo at tt. Less skew narrows the pulse at tt but brings the ss_cold collapse back within a few percent of device width, so we kept this margin.

## Wire load on the LO line to the core

Once the estimated wire load of 15 fF was added on lob, the line from each lo_driver to its last inverter in the core, the gate swing at ss_hot fell to a divider of 0.61 and R_on rose to 950 ohm, so rdeg_over_ron dropped to 0.36. The 25% pulse was only just surviving the chain at the slow corners. Every stage was enlarged (3/5 um, 4/9 um and 8/15 um). The core bench now gives a divider of 0.87 or more at every corner and rdeg_over_ron of 2.3 at ss_hot, better than before the wire load, for 3.1 mA from vddlo at tt instead of 2.35 mA.

## Replaced

The skewed three-stage chain widened the pulse past a quarter period at tt and ff, so adjacent phases overlapped. It was replaced by a single stage ahead of the last inverter, as described in the note on LO driver phase overlap.
