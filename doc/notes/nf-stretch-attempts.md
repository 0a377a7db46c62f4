# Stretch noise figure attempts

With the blocker filter in place, the nf bench read 9.56 dB at 2 MHz and 9.30 dB at 8 MHz at tt (C_in at 5.4 pF, 2026-12-24), against the 9 dB stretch row. A per-device `.noise` of the TIA block deck at tt (R_mix 2.43 kohm, before C_in) put the PMOS first-stage loads M3p and M3n first, at 26% each of the TIA's output noise at 2 MHz and almost all of it flicker, then the input pair at 12% each and R_TIA at 11% each. The attempts all aim at the first stage.

| Attempt | Change | nf at tt, 2 / 8 MHz | Other rows | Kept |
|---|---|---|---|---|
| 1 | M3 at 25 um by 0.5 um (same area, a quarter of the W/L), M4 and M5 scaled with it | not run; model_if's TIA share of F - 1 fell from 3.11 to 2.29 at 2 MHz | cm_pm at ff_cold 37.8 deg (45 with the error pair at 2 um), under the 45 degree row | no |
| 2 | M3 at 80 um by 0.4 um (2.56 times the area), M4 and M5 scaled with it | not run; TIA share 2.32 at 2 MHz | cm_pm at ff_cold 26.5 deg | no |
| 3 | input pair M1 at 640 um by 0.3 um (four times as wide), tail trimmed to 48 units so that the common-mode mirror still balances | 8.71 / 8.66 dB (C_in 5.4 pF) | every row checked at its corners, below | yes |

Attempts 1 and 2 were scratch netlists run through the loop and model_if benches. Both moved the mirror pole at vcf, which sets the common-mode loop's margin (see the note on the TIA common-mode loop), so neither went further.

Attempt 3 leaves the loads alone and raises the pair's gm from about 7 to 10.2 mS at 0.41 mA. The loads' noise current is referred to the input through 1/gm1, so both their flicker and their thermal noise fall, and the pair's own flicker falls with its area. Its gate capacitance, about 1.2 pF a side, adds to the IF node beside C_in.

On the circuit as committed (C_in 2.4 pF), `signoff sim signoff/megrim_quad.toml BENCH --corner C --samples 0` on 2026-12-24, extracted core:

| Bench, corner | Figures |
|---|---|
| nf, tt | 8.69 dB at 2 MHz, 8.44 dB at 8 MHz (stretch row met) |
| nf, ss_hot | 9.64 dB at 2 MHz, 9.54 dB at 8 MHz (row at most 11 dB) |
| rx, ss_hot | conv_gain 20.82 dB |
| loop, four corners | dm_pm 72.7 to 79.7 deg, cm_pm 49.6 (ff_cold) to 62.7 deg |
| startup, four corners | 1.6 to 2.8 mV |
| model_if, four corners | passband drop 1.34 to 2.66 dB |

The supply current at tt read 8.75 mA (rx, C_in 5.4 pF), against the 10 mA row.
