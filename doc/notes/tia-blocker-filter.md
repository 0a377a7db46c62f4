# TIA blocker filter

Two -20 dBm tones at f_LO + 40 and f_LO + 48 MHz made an 8 MHz product of -76.7 dBm (I) at tt and -74.3 dBm (Q) at ff_cold, referred to the input. The TIA's gain at 40 MHz sat only 5 dB under its gain at 8 MHz, because its feedback pole was near 28 MHz, so each tone swung the TIA outputs by 0.33 V (tt) and 0.40 V (ff_cold) and the IF nodes by 43 and 47 mV. The product rose much faster than 2 dB per dB above -32 dBm, so the large swings, not a small imbalance, made it.

## Why a capacitor alone does little

At 40 MHz the TIA's closed-loop input impedance is Z_f / (1 + A). The amplifier's gain A falls as 1/f there, so this impedance is near 100 to 200 ohm per side and partly inductive. A capacitance across the inputs takes a share of the blocker current only when its reactance is well under that, about 30 pF differential, and with the inductive input it forms a resonance that lifts the gain at 8 to 10 MHz and the TIA's noise gain with it. The feedback pole acts on Z_f itself, so it lowers the TIA output swing and the input impedance together.

Model sweeps (model_if with a patched TIA netlist, 2026-12-24, block decks of the schematic cells and the extracted core) gave, for C_TIA of 1.0, 2.2 and 2.65 pF against a MIM capacitor of 0 to 18 pF across the inputs:

| C_TIA | C_in | Gain 8 MHz, ss_hot | Passband drop, ss_hot | Gain 48 MHz, ff_cold | TIA share of F - 1 at 8 MHz, tt |
|---|---|---|---|---|---|
| 1.0 pF | none | 22.8 dB | 0.55 dB | 21.0 dB | 1.86 |
| 1.0 pF | 5.4 pF | 23.3 dB | -0.06 dB | 19.2 dB | 2.61 |
| 1.0 pF | 18 pF | 24.1 dB | -0.79 dB | 13.0 dB | 6.91 |
| 2.2 pF | none | 21.1 dB | 2.75 dB | 15.7 dB | 1.94 |
| 2.2 pF | 2.4 pF | 21.2 dB | 2.64 dB | 15.5 dB | 2.23 |
| 2.2 pF | 5.4 pF | 21.3 dB | 2.53 dB | 15.0 dB | 2.77 |
| 2.65 pF | none | 20.4 dB | 3.49 dB | 14.4 dB | 1.96 |

C_TIA of 2.65 pF breaks the passband row at ss_hot, where R_TIA and C_TIA are both at their high end.

## Transistor runs

Scratch runs of the iip3 deck with the -20 dBm tones and a -50 dBm reference tone at f_LO + 8 MHz (2026-12-24, extracted core, no mismatch, 2 ps step limit, reltol 1e-4, window 100 to 350 ns, read in halves that agreed within 0.2 dB on I):

| Corner | C_TIA, C_in | IM2 at the input, I / Q | TIA output at 40 MHz | IF nodes at 40 MHz |
|---|---|---|---|---|
| tt | 1.0 pF, none | -76.7 / -77.6 dBm | 0.334 V | 42.7 mV |
| ff_cold | 1.0 pF, none | -75.5 / -74.3 dBm | 0.403 V | 47.0 mV |
| ff_cold | 2.2 pF, 2.4 pF | -98.6 / -99.3 dBm | 0.267 V | 22.1 mV |
| ff_cold | 2.2 pF, 5.4 pF | -100.6 / -106.1 dBm | 0.259 V | 21.1 mV |
| ss_cold | 1.0 pF, none | -91.1 / -96.7 dBm | 0.265 V | 31.5 mV |
| ss_cold | 2.2 pF, 5.4 pF | -91.4 / -100.1 dBm | 0.128 V | 14.6 mV |
| ss_cold | 2.2 pF, 18 pF | -91.1 / -103.8 dBm | 0.076 V | 8.5 mV |

At ff_cold the product falls by 23 dB while the IF swing halves, so there it comes from the swing at the IF nodes and the TIA. At ss_cold the I product stays at -91 dBm whatever the filter does, so it is made ahead of the IF nodes, in the stage or the switches, and the layout's own I-side asymmetry brings it out (the Q product is 9 to 13 dB lower). The TIA change cannot move it, and it leaves about 1 dB to the -90 dBm row.

## Values

- C_TIA is 2.2 pF (38.5 um MIM), which puts the feedback pole near 13 MHz at tt and 11 MHz at ss_hot.
- C_in is 2.4 pF (40 um MIM) across the inputs. With 5.4 pF, nf_dsb at ss_hot read 10.78 dB (at 8 MHz) against its 11 dB row, for 2 dB more rejection at ff_cold, so the smaller one was kept.
- The differential loop's phase margin at ff_cold rose from 68.3 to 74.6 degrees with C_TIA at 2.2 pF and C_in at 5.4 pF, because C_in lowers the loop's high-frequency feedback factor more than the larger C_TIA raises it. The common-mode margin moved from 52.4 to 51.5 degrees (loop bench, scratch netlists).

What the change costs at 8 and 10 MHz, before (C_TIA 1.0 pF, no C_in) and after. Gains are the model's (model_if, 2026-12-24), noise figures the nf bench's estimates (`signoff sim signoff/megrim_quad.toml nf --corner C --samples 0`, 2026-12-23 before and 2026-12-24 after, extracted core):

| Corner | Gain 8 MHz | Gain 10 MHz | NF 8 MHz | NF 2 MHz |
|---|---|---|---|---|
| tt, before | 25.17 dB | 25.02 dB | 8.74 dB | 9.48 dB |
| tt, after | 24.00 dB | 23.36 dB | 8.98 dB | 9.52 dB |
| ss_hot, before | 22.79 dB | 22.57 dB | 9.71 dB | 10.43 dB |
| ss_hot, after | 21.19 dB | 20.36 dB | 10.17 dB | 10.49 dB |

The 2 MHz estimate stays the worse one at both corners, so nf_dsb at ss_hot moves from 10.43 to 10.49 dB.
