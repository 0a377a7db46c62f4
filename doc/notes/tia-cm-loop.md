# TIA common-mode loop

The common-mode feedback averages the outputs through two 20 kohm sense resistors and compares the average with vcm in an NMOS pair. The pair's current sets a PMOS diode (M4) that mirrors into the first-stage loads, so the loads carry all of the first-stage current under feedback control.

## Mirror pole

The first cut used 60 um by 0.3 um loads and a 1:12 mirror fed by a 67 uA pair tail. The common-mode loop crossed near 130 MHz while the pole at the mirror gate sat not far above it, and cm_pm_deg came out at 36 (tt) and 30 (ff_cold) in a scratch version of the loop bench. Shortening the loads to 0.15 um raised the margin to 65 degrees, but the amplifier's input-referred noise then reached 8.4 nV/rtHz at 2 MHz, almost all flicker from the loads and the input pair.

We raised the pair tail to 150 uA and brought the mirror ratio down to about 6, so the diode carries 75 uA and the mirror pole moves up. That left room for 50 um by 0.25 um loads, and we doubled the input pair to 160 um at 0.3 um. The narrower error pair (8 um) holds the loop gain, and with it the crossing, down. The loop bench now reads cm_pm_deg between 52.7 (ff_cold) and 65.8 (ss_cold), and the scratch noise run reads 4.7 nV/rtHz at 2 MHz and 3.2 nV/rtHz at 10 MHz at tt (amplifier only, resistors noiseless).

## Output common-mode offset

The mirror ratio must match the ratio of the input-pair tail to the error-pair tail, or the error pair has to unbalance to make up the difference. After the resize the output common mode sat 15 mV above vcm at tt and 17 mV at ss_hot. We trimmed M4 to 8.3 um, which leaves the offset between -2.1 and 1.6 mV at the four corners. A 0.3 um step in M4 moves the offset by about 6 mV.

## Positive path through R_TIA

R_TIA carries the output common mode to the inputs, and the pair's common-mode transconductance through its finite tail feeds it back with positive sign. With the inputs held at AC ground through a large L and C in a scratch copy of the loop bench, the common-mode loop gain at 1 kHz is 219 at ss_cold. With the R_TIA path in place it is 195, so the positive path is about 24 and the feedback exceeds it about nine times.
