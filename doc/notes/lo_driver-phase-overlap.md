# LO driver phase overlap

## Problem

With the three-stage driver and the 15/7 um last inverter, each switch conducted for longer than a quarter period at tt and ff_cold, so two adjacent phases were on together. The core testbench measures this where a switch conducts, as the time per LO period during which the next phase's gate already stands a threshold above the IF node while this one has not yet dropped below it (phase_gap_ps, negative for an overlap). On the drawn core the chain gave an overlap of 5.5 ps at tt and 9.4 ps at ff_cold, while at ss the pulse was eroded so far that the gate divider fell to 0.72 and rdeg_over_ron to 1.02.

Every stage was skewed towards the edge that starts its pulse, to keep the pulse alive through three stages at ss. The same skew widens the pulse by 3 to 5 ps per stage at tt and ff. The switch threshold (vcm plus a vth of 0.47 to 0.58 V with the body at ground) also sits higher in the gate swing at ss (66%) than at ff (53%), so slow edges at ss narrow the conducting window by a further 20 ps. More skew for ss means more overlap at ff.

## What we tried

All figures are phase_gap_ps from the core testbench.

| LO path (driver stages, then last inverter, N/P in um) | Core | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 3/5, 4/9, 8/15, then 7/15 (first cut) | drawn | -5.5 | 22.9 | 23.0 | -9.4 |
| 2.5/6, 4/9, 7/16, then 8/15 | schematic | 9.1 | pulse lost | pulse lost | 1.9 |
| 60 random three-stage chains, input at most 16 um | schematic | | | | |
| 10/40, then 20/16, single-finger devices | schematic | 8.7 | 18.6 | 10.7 | 5.3 |
| 10/20, then 22/18, 5 um fingers | schematic | 10.6 | 23.5 | 24.4 | 6.2 |
| 12/24, then 24/28, 4 um fingers | drawn | 9.5 | 23.1 | 25.0 | 5.2 |

- Of the 60 random three-stage chains, 50 lost the pulse at a slow corner. Of the other ten, those that kept rdeg_over_ron above 1 overlapped at tt or ff_cold, and those with a gap at every corner had rdeg_over_ron below 1 at ss.
- The single-finger result does not hold. The kit's model gives a 40 um single-finger PMOS 75 uA/um against 165 uA/um for 5 um fingers, so the large PMOS was in effect half its width. Drawn with fingers, the same sizes cut the conducting width to 56 ps at ss. Every LO device is now given with the finger count that it is drawn with.

## Fix

A single inverter ahead of the last one, so the pulse crosses two stages instead of four. The first stage is driven by the 100 ohm LO line and can be large, and its trip point sits near vddlo/2, so the 25 ps LO edges set the width and not the corner. The last inverter has a strong NMOS, so the pulse ends in 16 ps at tt (20 to 80%) and the next phase starts after this one stops.

| Device | Width | Fingers |
|---|---|---|
| lo_driver MN | 12 um | 3 |
| lo_driver MP | 24 um | 6 |
| switch_core last inverter MN | 24 um | 6 |
| switch_core last inverter MP | 28 um | 7 |

On the drawn core, before and after:

| Figure | Version | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| phase_gap_ps | before | -5.5 | 22.9 | 23.0 | -9.4 |
| | after | 9.5 | 23.1 | 25.0 | 5.2 |
| pulse_0_ps | before | 108.6 | 80.7 | 80.4 | 112.3 |
| | after | 93.4 | 80.0 | 78.0 | 97.7 |
| rdeg_over_ron | before | 2.74 | 1.04 | 1.02 | 3.63 |
| | after | 3.36 | 2.64 | 2.62 | 4.15 |
| a_div | before | 0.864 | 0.718 | 0.773 | 0.857 |
| | after | 0.867 | 0.873 | 0.890 | 0.864 |
| idd_lo_ma | before | 3.45 | 2.62 | 2.72 | 3.92 |
| | after | 3.44 | 2.91 | 2.94 | 3.83 |

The whole receiver at tt gave the same gain (22.3 dB), image rejection of 59.6 dB against 48.0 dB, I/Q phase of 89.9 degrees against 89.7 degrees, and 8.76 mA against 8.78 mA.

## Limits

- The spread of about 20 ps in the gap between ff_cold and ss remains. The switches conduct for 78 ps per period at ss_cold (19%), which costs some gain at ss. The rx testbench has been run at tt only.
- Each LO input now loads its source with about 30 fF (taken from the power drawn from the 100 ohm source at tt), against about 6 fF before. With a 50 ohm or 200 ohm source the gap stays at 5 ps or more at every corner.
- Doubling the estimated 15 fF wire load on lob leaves the gap at ff_cold at 5.3 ps and rdeg_over_ron at 2.52 or more.
