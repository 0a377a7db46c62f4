# Blocker bench: the 8 MHz product of two in-band blockers

Failure. With two -20 dBm blockers at f_LO + 40 and + 48 MHz, the receiver's own 8 MHz product misses the project's row (at most -90 dBm referred to the input) at ff_cold by 16 dB, and the desense of a -50 dBm wanted tone at f_LO + 12 MHz misses its row (at most 1 dB) there too. ss_cold meets both rows, the product by 0.5 dB only. There is no mismatch in these runs, so the product is the nominal circuit's own.

Figures of the blocker bench on 2026-12-24, from `signoff sim signoff/megrim_quad.toml blocker --corner CORNER --samples 0 --out build/blocker_CORNER`, on the extracted core with the other cells as schematics. The rows are judged at ff_cold and ss_cold. tt is printed only.

| Figure | tt | ff_cold | ss_cold |
|---|---|---|---|
| Product on I / Q (dBm) | -76.64 / -77.41 | -75.57 / -74.31 | -90.53 / -98.84 |
| Desense on I / Q (dB) | 0.81 / 0.79 | 1.17 / 1.31 | 0.46 / 0.43 |
| TIA output at 40 MHz, worst path (V) | 0.334 | 0.403 | 0.265 |
| IF nodes at 40 MHz, worst path (mV) | 42.7 | 47.0 | 31.6 |
| Gain at 8 MHz, I (dB) | 24.65 | 25.65 | 23.49 |

Cause, as far as it was found:
- The product does not scale as a second-order term of the blockers. At tt, the converged IIP2 check with no imbalance gave +59.9 dBm on I at -38 dBm per tone, which would put the product at -99.9 dBm at -20 dBm per tone. The bench reads -76.6 dBm, 23 dB higher.
- Between the corners it follows the blockers' swing much more steeply than their square. From ss_cold to ff_cold the TIA outputs at 40 MHz grow by 3.6 dB and the IF nodes by 3.5 dB, while the worst product grows by 16 dB.
- Both point to a large-signal effect of the blockers' IF currents, in the TIAs or at the IF nodes, where 30 to 50 mV of 40 MHz swing sits on each pair. Which device makes it was not found.

Fix. The TIA gained a blocker filter: C_TIA went from 1.0 to 2.2 pF, which lowers the feedback pole from near 28 to near 13 MHz, and a 2.4 pF capacitor C_in sits across each TIA's inputs (see the note on the TIA blocker filter). With it the same command at ff_cold gave -98.7 dBm and 0.31 dB of desense, and at ss_cold -91.7 dBm and 0.34 dB, so both rows are met (2026-12-24, extracted core). The ss_cold product on I stays near -91 dBm whatever the filter does, because it is made ahead of the IF nodes, and it leaves 1.7 dB to the row.
