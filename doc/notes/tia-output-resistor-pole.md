# TIA output resistors inside the loops

## Failure

The loop bench opened each TIA's output resistor (Rop, Ron, then rppd 4 um by 0.5 um, 50 ohm at typical) and put its 0 V probe in its place, so it measured loops in which the resistors were shorted. The resistors sit between the second-stage drain and the output pin, while R_TIA with C_TIA, the sense network and the 2 pF load hang on the pin side. Each resistor therefore makes a pole with about 4.3 pF inside both loops. The resistor was described as isolating the load, which it does not do, since the feedback is taken at the pin, after it.

With a copy of each resistor in series with its probe, the bench read the common-mode margins below (`signoff sim`, loop bench, 2026-12-25, extracted core, other cells schematic). Two crossings missed the specification's 45 degrees.

| Condition | tia_cm_pm (deg) |
|---|---|
| tt | 51.60 |
| ss_hot | 56.68 |
| ss_cold | 58.78 |
| ff_cold | 45.94 |
| ss_cold_fast_passives | 45.42 |
| ss_hot_fast_passives | 43.87 |
| ff_hot_low_supply | 44.81 |
| ff_cold_slow_passives | 60.15 |
| vdd_low_vddlo_high | 51.35 |
| vdd_high_vddlo_low | 51.96 |

The bench as it stood before read 55.07 degrees at tt (the other conditions were not run with it). The differential loop kept at least 68.7 degrees against its 55.

## Fix

The resistor is needed only as the bench's break point, so it was made wide: 40 um by 0.5 um, 5 ohm at typical, which puts its pole near 7 GHz. Scratch runs of the loop bench with the width changed in the run folder's netlist (2026-12-25) gave, at the worst crossing (ss_hot_fast_passives):

| Width (um) | R at tt (ohm) | tia_cm_pm (deg) |
|---|---|---|
| 4 | 50 | 43.87 |
| 10 | 20 | 45.43 |
| 20 | 10 | 45.96 |
| 40 | 5 | 46.21 |

With the 40 um resistors the loop bench reads tia_cm_pm from 46.21 (ss_hot_fast_passives) to 63.93 degrees (ff_cold_slow_passives) over the four corners and the six crossings, and tia_dm_pm at least 70.88 degrees. signoff/crossings.toml now holds both rows at the six crossings in CI. rx at ss_hot reads 20.767 dB of conversion gain, as before the change to the digits shown. The model's side of the IIP2 check (iip2_check_model at tt) moved by +0.04 to +0.28 dB at the four gate-bias offsets and by about +0.3 dB with no imbalance, from the TIA's own product. The transistors' side of the check was not run again.

A scratch run that also doubled the sense capacitors Csp and Csn (0.1 to 0.19 pF) with 20 um resistors added about 2.4 degrees to the common-mode margin at ss_hot_fast_passives (48.32 degrees) and took 0.3 degrees from the differential loop. It was not applied.
