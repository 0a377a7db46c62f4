# megrim-quad

megrim-quad is a 2.4 GHz quadrature downconversion mixer IP for the low-IF receiver of a wearable health-patch radio, on IHP SG13G2 with 1.2 V sg13_lv devices only. A capacitor cross-coupled common-gate stage turns the differential RF voltage into current, a double-balanced I/Q switch core commutates it with a four-phase 25% LO, and two Miller TIAs turn the I and Q currents into voltage at a 2 MHz IF. Every switch has a matched rppd resistor R_deg in series, larger than its on-resistance at every corner, so that switch mismatch barely moves the second-order products. The main figure is uncalibrated IIP2.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every figure over corners and mismatch draws with the run that made it, and the main curves.

```
rfp ─┐                  ┌─ ifip ─┐            ┌─ outip
     ├─ gm_cccg ─ C_ac ─┤        ├─ tia (I) ──┤
rfn ─┘    │             │ switch │            └─ outin
          │ vbn         │  core  ├─ ifin ─┘
          │             │        ├─ ifqp ─┐            ┌─ outqp
     bias_tree ── vcm ──┤        │        ├─ tia (Q) ──┤
          │             │        ├─ ifqn ─┘            └─ outqn
        ibias           └───┬────┘
                   lob0 lob90 lob180 lob270
                            │
             lo_driver x4  ─┴─ lo0 lo90 lo180 lo270
```

## Results

The rows below come from the clean-clone CI run of commit f458107 on 2026-12-25 (`.ci/run` with an empty HOME and only the distribution's Python on PATH), which ended SIGNOFF PASS for all three configurations. The switch core is its extracted layout in every bench that holds it (From: extracted core), and the other cells are schematics; signoff prints every row as met on the schematic because its configuration is of kind models. The noise figures are estimates (see Noise figure). The circuit is the one with the TIA's blocker filter (C_TIA 2.2 pF, C_in 2.4 pF), its 640 um input pair and its 5 ohm output resistors (doc/notes/tia-output-resistor-pole.md). The iip3 bench's slopes read 3.06 (I) and 3.43 (Q). The runs one step tighter that hold the iip3 and blocker_im2 products converged (doc/notes/iip3-slope-and-floor.md and make blocker-check, below) were made on the circuit with 50 ohm output resistors and were not repeated on this one.

| Row | Limit | Worst | Corner | Range | From | Status |
|---|---|---|---|---|---|---|
| conv_gain | at least 20 dB | 20.767 | ss_hot | 20.767 to 24.861 | extracted core | met |
| nf_dsb | at most 11 dB | 9.5924 | ss_hot | 8.0241 to 9.5924 | extracted core | met |
| s11 | at most -8 dB | -13.907 | ss_cold | -14.41 to -13.907 | extracted core | met |
| iip3_oob | at least -8 dBm | 11.66 | tt | | extracted core | met |
| iip2 | at least 40 dBm | 49.647 | tt sample 113 | 49.647 to 78.039 over 200 draws | model | met |
| idd | at most 10 mA | 8.7512 | tt | | extracted core | met |
| rdeg_over_ron | at least 1 | 3.145 | ss_hot | 3.145 to 4.5759 | extracted core | met |
| iq_phase | 87 to 93 deg | 89.965 | tt | | extracted core | met |
| image_rejection | at least 30 dB | 49.824 | ss_hot | 49.824 to 72.302 | extracted core | met |
| tia_dm_pm | at least 55 deg | 72.218 | ff_cold | 72.218 to 79.249 | extracted core | met |
| tia_cm_pm | at least 45 deg | 49.119 | ff_cold | 49.119 to 62.183 | extracted core | met |
| model_gain | at most 1 dB | 0.51421 | tt | 0.16093 to 0.51421 | model and extracted core | met |
| tia_startup | at most 20 mV | 2.7784 | ss_hot | 1.648 to 2.7784 | schematic | met |
| nf_dsb_stretch | at most 9 dB | 8.6568 | tt | | extracted core | met, stretch |
| iip2_median_stretch | at least 0.505 | 0.85 | tt | 170 of 200 draws at +55 dBm or more | model | met, stretch |
| passband | within 3 dB | 2.6716 | ss_hot | 1.3428 to 2.6716 | model | met |
| blocker_im2 | at most -90 dBm | -91.612 | ss_cold | -99.258 to -91.612 | extracted core | met |
| blocker_desense | at most 1 dB | 0.33282 | ss_cold | 0.29641 to 0.33282 | extracted core | met |
| switch_voltage | at most 1.32 V | 1.1151 | ff_cold | 0.98744 to 1.1151 | extracted core | met |
| rdeg_over_ron_mismatch | at least 1 | 3.7878 | tt sample 6 | 3.7878 to 3.9026 over 20 draws | extracted core | met |
| image_rejection_mismatch | at least 30 dB | 44.152 | tt sample 1 | 44.152 to 56.318 over 3 draws | extracted core | met |
| iq_phase_mismatch | 87 to 93 deg | 90.304 | tt sample 1 | 89.715 to 90.304 over 3 draws | extracted core | met |
| tia_dm_pm_crossings | at least 55 deg | 70.882 | ss_hot_fast_passives | 70.882 to 79.948 over six crossings | extracted core | met |
| tia_cm_pm_crossings | at least 45 deg | 46.206 | ss_hot_fast_passives | 46.206 to 63.93 over six crossings | extracted core | met |

The worst IIP2 draw fell from +57.3 to +49.3 dBm when the model gained its tia term, since each draw's TIA mismatch turns the TIA's common-mode product of the two tones into a differential one (doc/notes/tia-second-order-term.md). With the 5 ohm output resistors it reads +49.6 dBm. The transistor check of IIP2 and six transistor draws (below), run with the 50 ohm output resistors and not run again since, read 2.3 to 4.4 dB (check, at the gate-bias offsets) and about 10 dB (draws) under the model, and that gap stays on the pending list with CI's time.

The bench tables below come from one run of `make report` (tools/report.py) on 2026-12-23, on the circuit before the TIA's blocker filter, and have not been run again. The gm bench no longer runs the switching transient that gave k (the model_if bench prints the model's k).

gm bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gm_ms | 9.576 | 8.771 | 10.01 | 10.42 |
| a | 0.912 | 0.9214 | 0.9129 | 0.9005 |
| k | 0.4466 | 0.3434 | 0.3399 | 0.5133 |
| gm_drain_ms | 16.8 | 15.93 | 18 | 17.74 |
| vdsat_margin_v | 0.3557 | 0.1813 | 0.2186 | 0.5346 |

core bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rdeg_over_ron | 3.861 | 3.145 | 3.204 | 4.576 |
| ron_max_ohm | 79.84 | 108.1 | 104.8 | 60.78 |
| rdeg_ohm | 308.3 | 340 | 335.8 | 278.1 |
| a_div | 0.87 | 0.8764 | 0.8934 | 0.8666 |
| von_v | 1.654 | 1.635 | 1.686 | 1.681 |
| voff_v | 0.6107 | 0.6884 | 0.7214 | 0.5383 |
| phase_gap_ps | 6.048 | 16.92 | 19.17 | 3.162 |
| pulse_0_ps | 96.77 | 86.13 | 83.84 | 99.64 |
| pulse_90_ps | 95.89 | 84.41 | 82.08 | 99.07 |
| pulse_180_ps | 95.77 | 84.2 | 81.86 | 98.99 |
| pulse_270_ps | 95.8 | 84.36 | 82.06 | 99.01 |
| ron_sigma_rel | 0.003128 | 0.004663 | 0.004891 | 0.002847 |
| idd_lo_ma | 3.422 | 2.899 | 2.933 | 3.811 |

nf bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nf_2mhz_db |  | 9.941 | 9.106 | 8.275 |
| nf_8mhz_db |  | 9.114 | 8.381 | 7.476 |
| nf_frozen_db |  | 8.232 | 7.655 | 6.616 |
| rmix_2mhz_ohm |  | 2915 | 2948 | 1985 |
| gc_8mhz_ms |  | 0.5972 | 0.6315 | 0.9219 |
| gain_8mhz_db |  | 22.47 | 23.43 | 25.56 |
| share_tia_2mhz |  | 5.237 | 3.951 | 2.935 |
| gate_on_v |  | 1.641 | 1.692 | 1.689 |
| gate_off_v |  | 0.6916 | 0.7237 | 0.5414 |

loop bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| dm_pm_deg | 68.9 | 69.27 | 73.97 | 68.27 |
| cm_pm_deg | 57.73 | 62.37 | 65.19 | 52.42 |
| dm_ugf_mhz | 59.71 | 44.73 | 55.29 | 79.08 |
| cm_ugf_mhz | 123.7 | 95.27 | 119.6 | 155 |

rx bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain_db | 24.64 | 22.45 | 23.44 | 25.64 |
| gain_12mhz_db | 24.28 | 21.93 | 22.95 | 25.43 |
| gain_32mhz_db | 20.73 | 17.37 | 18.8 | 22.79 |
| gain_48mhz_db | 17.28 | 12.81 | 14.77 | 20.42 |
| s11_db | -14.27 | -14.19 | -13.85 | -13.95 |
| irr_db | 69.55 | 52.9 | 53.98 | 74.06 |
| iq_phase_deg | 90.01 | 90.03 | 90.02 | 89.98 |
| idd_ma | 8.746 | 7.929 | 7.842 | 9.449 |
| vcm_v | 0.6515 | 0.6759 | 0.7249 | 0.616 |
| vcm_drift_mv | 0.2859 | 1.891 | 0.9405 | 0.3658 |
| ocm_err_mv | 1.499 | 1.779 | 2.074 | 1.775 |
| gate_on_v | 1.656 | 1.64 | 1.689 | 1.685 |
| gate_off_v | 0.6092 | 0.6862 | 0.7195 | 0.5365 |
| switch_vg_max_v | 1.069 | 0.9883 | 1.001 | 1.114 |
| lo_inv_vg_max_v | 1.28 | 1.171 | 1.182 | 1.384 |

startup bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cm_err_mv | 1.476 | 1.766 | 2.063 | 1.749 |

iip3 bench:

| Figure | tt |
|---|---|
| iip3_dbm | 6.596 |
| im3_i_dbc | -61.34 |
| im3_slope | 2.867 |
| im3_margin_db | 25.22 |

## R_deg from its sweep

`make sweep-rdeg` (tools/sweep_rdeg.py, outside CI) copies the schematic netlists with R_deg set to eleven values, seven from 30 ohm to 1.2 kohm at tt and ss_hot and four more up to 10 kohm at tt alone, and runs the nf, core and rdeg_caps benches at each, with the gm bench once per corner. R_mix (at 2 MHz) and the gain (RF port to TIA output at 8 MHz) come from the nf bench's switching run, F is the nf estimate, and R_on is the largest of the eight from the core bench. The reference paper's equation (3) (Section III) is set beside R_mix, with C_p1 (the common-gate drain at its operating point, plus any wire loads that the schematics still carry on dp and mixp) and C_p2 (the seven units of one switch at its deg node) from the rdeg_caps bench, alpha = 4 and beta = 2. The paper prints that equation's exponent as a sum, and we take it as the product that its equation (2) has. Equation (5) (Section IV.B) is set beside the gain, with g_m and A from the gm bench, Z_out as R_L beside C_p1 at the LO, and R_TIA as drawn.

Every row is kept in doc/data/rdeg_sweep.csv, dated by its nf run, and the table and plot below are drawn from it. A whole sweep rewrites that table. `make sweep-rdeg SWEEP="--values 2000,3500 --corners tt"` runs chosen points only and puts their rows in beside the others, replacing only rows of the same value, corner and date. The tool also checks that R_deg from the core bench at tt is within 2% of the drawn value, which guards the rppd length formula for long resistors (the four new values read 0.13 to 0.15% low).

The sweep ran on the schematic of the switch core, since each value of R_deg is set in a copy of the schematic netlist, so the drawn core's wiring is not in these figures. The points up to 1.2 kohm ran on 2026-12-23 after the last circuit change (one LO inverter ahead of the core's last inverter, R_TIA 5.6 kohm, and vgb 0.2 V above vcm), in 226 CPU minutes for 44 runs. Their rows were entered into the table from that run's output, rounded as printed. Runs that miss a row are kept and listed, as the ends of a sweep are expected to:
- 30 ohm at tt and ss_hot, and 80 ohm at ss_hot, miss rdeg_over_ron.
- 1200 ohm at ss_hot misses nf_dsb (11.39 dB).
- One run gave no figures: the nf bench at 80 ohm and ss_hot. Its frozen-phase operating point for phase 0 warned of a singular matrix at node xtiaq.mn, and the bench refuses a run with that warning. It stays a failed point of the sweep. The earlier sweep failed at the same point on a convergence warning.

An earlier sweep, before these repairs and before the core was drawn, gave the same ordering, with 1.0 to 1.2 dB less gain at tt and 2.1 to 2.5 dB less at ss_hot.

The points from 2 to 10 kohm ran on 2026-12-24 with `make sweep-rdeg SWEEP="--values 1200,2000,3500,6000,10000 --corners tt"`: 16 runs in 35.7 CPU minutes (2143 s user and system, about 7 minutes for each nf run and seconds for the others) and 21 minutes of wall time with two runs at once. The schematic netlists are the same as on 2026-12-23, but the nf bench has changed since then: it now takes R_mix from test voltages at 4 and 6 MHz in its single switching run, and its noise estimate was repaired (see Noise figure). So 1200 ohm at tt ran again with the new points. R_mix (5511 against 5496 ohm) and the gain (19.31 against 19.30 dB) agree with the 2026-12-23 row, so these two columns join. F reads 12.98 against 11.31 (0.59 dB more), about the 0.49 to 0.53 dB that the repair added at 310 ohm on the drawn core, so F of the two runs does not join. The misses:
- 1200 ohm at tt misses nf_dsb (11.13 dB).
- From 2 kohm up the nf bench refuses its noise estimate and prints no figures, because the odd harmonics above 15 carry 5.5%, 7.9%, 8.2% and 5.4% of F - 1 at 2 MHz (at 2, 3.5, 6 and 10 kohm), above the 5% that the bench accepts. At 1.2 kohm they carry 3.7%. The tool then reads R_mix and the gain from that run's switching transient and first TIA run, with the bench's own functions. The 8 MHz transimpedance in that TIA run has R_mix at 2 MHz as its stand-in, not R_mix at 8 MHz. On the 1.2 kohm run this read gives the bench's R_mix and a gain 0.002 dB from the bench's. These four rows have no F.

| R_deg drawn (ohm, tt) | Corner | Run | R_deg (ohm) | R_on (ohm) | R_deg/R_on | R_mix (ohm) | R_mix eq. (3) (ohm) | Gain (dB) | Gain eq. (5) (dB) | F | NF (dB) | C_p1 (fF) | C_p2 (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 30 | tt | 2026-12-23 | 30 | 73 | 0.41 | 1677 | 919 | 30.35 | 38.06 | 3.81 | 5.81 | 99 | 13.2 |
| 30 | ss_hot | 2026-12-23 | 30 | 97 | 0.32 | 1894 | 914 | 29.37 | 38.23 | 4.15 | 6.18 | 101 | 13.4 |
| 80 | tt | 2026-12-23 | 80 | 73 | 1.09 | 1844 | 942 | 29.55 | 37.46 | 3.99 | 6.01 | 99 | 13.2 |
| 80 | ss_hot | 2026-12-23 | no figure rmix_2mhz_ohm |  |  |  |  |  |  |  |  |  |  |
| 160 | tt | 2026-12-23 | 160 | 73 | 2.18 | 2115 | 1011 | 28.36 | 36.54 | 4.33 | 6.36 | 99 | 13.2 |
| 160 | ss_hot | 2026-12-23 | 175 | 97 | 1.81 | 2414 | 1041 | 27.30 | 36.66 | 4.83 | 6.84 | 101 | 13.4 |
| 310 | tt | 2026-12-23 | 310 | 73 | 4.21 | 2625 | 1184 | 26.39 | 34.96 | 5.05 | 7.03 | 99 | 13.2 |
| 310 | ss_hot | 2026-12-23 | 341 | 97 | 3.52 | 3025 | 1243 | 25.27 | 35.03 | 5.77 | 7.61 | 101 | 13.4 |
| 500 | tt | 2026-12-23 | 499 | 73 | 6.79 | 3266 | 1422 | 24.35 | 33.24 | 6.12 | 7.87 | 99 | 13.2 |
| 500 | ss_hot | 2026-12-23 | 552 | 97 | 5.67 | 3781 | 1507 | 23.20 | 33.24 | 7.14 | 8.54 | 101 | 13.4 |
| 800 | tt | 2026-12-23 | 799 | 74 | 10.87 | 4253 | 1783 | 21.83 | 31.00 | 8.11 | 9.09 | 99 | 13.2 |
| 800 | ss_hot | 2026-12-23 | 886 | 98 | 9.07 | 4909 | 1897 | 20.68 | 30.94 | 9.70 | 9.87 | 101 | 13.4 |
| 1200 | tt | 2026-12-23 | 1198 | 74 | 16.30 | 5496 | 2214 | 19.30 | 28.66 | 11.31 | 10.54 | 99 | 13.2 |
| 1200 | tt | 2026-12-24 | 1198 | 74 | 16.30 | 5511 | 2214 | 19.31 | 28.66 | 12.98 | 11.13 | 99 | 13.2 |
| 1200 | ss_hot | 2026-12-23 | 1330 | 98 | 13.61 | 6279 | 2354 | 18.19 | 28.55 | 13.77 | 11.39 | 101 | 13.4 |
| 2000 | tt | 2026-12-24 | 1997 | 74 | 27.17 | 7647 | 2921 | 15.68 | 25.25 | no figure nf_dsb_db |  | 99 | 13.2 |
| 3500 | tt | 2026-12-24 | 3495 | 73 | 47.71 | 10184 | 3860 | 10.71 | 21.10 | no figure nf_dsb_db |  | 99 | 13.2 |
| 6000 | tt | 2026-12-24 | 5991 | 73 | 82.04 | 12281 | 4815 | 3.69 | 16.82 | no figure nf_dsb_db |  | 99 | 13.2 |
| 10000 | tt | 2026-12-24 | 9985 | 73 | 136.68 | 15202 | 5646 | -5.96 | 12.61 | no figure nf_dsb_db |  | 99 | 13.2 |

![R_mix and gain against R_deg, and gain against noise factor](doc/plots/rdeg_sweep.png)

What the sweep shows:
- R_mix at tt rises almost linearly up to 1.2 kohm, about 3.3 ohm for each ohm of R_deg, from 1.7 to 5.5 kohm. Above that it bends over: 2.7 ohm per ohm up to 2 kohm, 1.7 up to 3.5 kohm, 0.84 up to 6 kohm and 0.73 up to 10 kohm, where it reads 15.2 kohm. The knee lies between 2 and 6 kohm, and R_mix has not quite levelled off by 10 kohm.
- Equation (3) turns over in the same place. From 1.2 kohm up the transient stays 2.5 to 2.7 times equation (3), and 1.8 to 2.4 times below that. Equation (3)'s own limit for a large R_deg, 1/(f_LO alpha C_p2), is 7.8 kohm. Equation (3) reaches 73% of it at 10 kohm, while the transient passes it near 2 kohm and reaches about twice it at 10 kohm. So the levelling that the paper shows is there, but at 2.5 to 2.7 times the level that equation (3) gives for our C_p1 and C_p2.
- The kit's rppd model places the resistor's own capacitance at each of its ends (0.09 fF/um² on half its area and 0.025 fF/um on half its perimeter), about 32 fF an end at 10 kohm against 1 fF at 310 ohm. The rdeg_caps bench counts devices only, so C_p1 and C_p2 in the equation columns leave it out. Above about 4 kohm it is larger than C_p2 at the deg node, and at 10 kohm the four branches on each RF node add about 127 fF beside C_p1. The sweep does not separate its effect on R_mix.
- The gain falls over the whole range, by another 25 dB from 1.2 to 10 kohm at tt, where equation (5) falls 16 dB. Equation (5) reads 7.7 to 10.4 dB above the transient gain up to 1.2 kohm (both corners) and 9.6 to 18.6 dB above from 2 to 10 kohm. It counts the cross-coupled gain as g_m (2A + 1), loses nothing to the LO-harmonic shunt, to C_p2 or to the resistor's own capacitance, and has 2/pi where the 25% mixer has sqrt(2)/pi. We take the resistor's capacitance at the RF end, which draws drain current away from the core, as the likely reason for the wider gap at large R_deg.
- Up to 1.2 kohm, where F is estimated, the noise factor rises with R_deg at both corners. The TIA's share of F - 1 rises with R_deg, because the conversion gain falls faster than the TIA's noise gain 1 + 2 R_TIA/R_mix. So there is no noise optimum inside that range. The lowest noise factor lies at 30 to 80 ohm, where R_deg is at most about R_on and does little for IIP2.
- Above 1.2 kohm there is no noise estimate. No optimum can lie there either: from 1.2 to 10 kohm the TIA's noise gain 1 + 2 R_TIA/R_mix falls by 4.8 dB (from 3.0 to 1.7) while the gain falls by 25 dB, so the TIA's share of F - 1 alone grows by 20 dB or more.

We keep R_deg at 310 ohm (4 um by 4.5 um rppd, 308 ohm extracted at tt). Switch mismatch enters IM2 as about dR_on/(R_deg + R_on), so R_deg against R_on is what buys IIP2. At 310 ohm the branch (R_deg + R_on) is 5.2 times R_on at tt on the schematic, about 14 dB less IM2 than the bare switches. The new points give no reason to change it, since from 1.2 kohm up the gain at tt is below the specification's 20 dB even on the schematic.

The other values:
- **500 ohm** would add another 3.5 dB of IIP2. But its gain at ss_hot is 23.2 dB on the schematic, and the drawn core costs about 2.8 dB more there (25.3 dB on the schematic against 22.45 dB on the drawn core at 310 ohm). That would leave about 20.4 dB against the specification's 20.
- **160 ohm** would give back 2.0 dB of gain and 0.8 dB of noise figure at ss_hot, for 4.3 dB less IIP2, with R_deg only 1.8 times R_on at ss_hot.

310 ohm is the largest value that keeps about 2 dB of gain margin at ss_hot on the drawn core, with R_deg at least 3.5 times R_on at both corners.

## Current share k

k, the share of the common-gate drain current that reaches the IF (gm bench), read 0.52 at tt and 0.38 at both ss corners on the first circuit. At ss the core's input looked far more capacitive (376 - j361 ohm at 2.44 GHz against 316 - j175 ohm at tt), so more of the drain current went to R_L and the drain capacitance. Two causes were found (doc/notes/gm_cccg-current-share.md):
- The switches conducted for less of the period at ss. vgb sat a fixed 0.15 V above vcm, while the switch threshold rises from vcm + 0.47 V at ff to vcm + 0.54 V at ss, so the threshold lay at 66% of the gate swing at ss and 53% at ff. This was a design choice. vgb now sits 0.2 V above vcm (R_gb 4 kohm).
- On the drawn core, each off switch's deg node hangs behind its R_deg at RF. The first layout put 37 to 43 fF of wiring on each deg net, and k at tt was 0.37 against 0.53 on the schematic (0.49 with the deg capacitors deleted from the extracted netlist). The deg wiring was redrawn to 15 to 20 fF, which took k at tt to 0.43.

R_TIA was also raised from 5.1 to 5.6 kohm. Together these took the ss_hot gain on the drawn core from 19.6 dB to 22.4 dB. On the drawn core k now reads 0.43 at tt (gm bench).

## LO pulses

The first LO path (three tapered inverters and the last inverter in the core) made gate pulses 111 to 119 ps wide at mid-swing against a quarter period of 103 ps, so adjacent phases conducted together. Every stage was skewed toward the edge that starts the pulse, which kept the pulse alive at ss but widened it at tt and ff. The driver is now one inverter (12/24 um, 3 and 6 fingers) ahead of a stronger last inverter (24/28 um, 6 and 7 fingers), so the pulse crosses two stages and the 25 ps LO edges set its width (doc/notes/lo_driver-phase-overlap.md). The core bench prints phase_gap_ps, the least gap over the four adjacent pairs measured where a switch conducts (gate above the IF node by the threshold of a nominal switch unit, vth_switch_v), negative for an overlap, and each phase's conducting width.

From the core bench on the drawn core, in the report run below:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rdeg_over_ron | 3.861 | 3.145 | 3.204 | 4.576 |
| a_div | 0.87 | 0.8764 | 0.8934 | 0.8666 |
| phase_gap_ps | 6.048 | 16.92 | 19.17 | 3.162 |
| pulse_0_ps | 96.77 | 86.13 | 83.84 | 99.64 |
| pulse_90_ps | 95.89 | 84.41 | 82.08 | 99.07 |
| idd_lo_ma | 3.422 | 2.899 | 2.933 | 3.811 |

Each LO input now loads its 100 ohm source with about 30 fF, against about 6 fF before.

## Mismatch

Three project rows run fixed-seed mismatch at tt: rdeg_over_ron on the core bench over 20 draws, and image_rejection and iq_phase on the rx bench over 3 draws (each rx draw costs about 4 CPU minutes, so three fit the CI budget). Every draw must hold.

From the report run below (drawn core), and one core run on the schematic (`signoff sim signoff/megrim_quad.toml core --corner tt --schematic`), both on 2026-12-23:

| Figure at tt, 20 draws | Schematic core | Drawn core |
|---|---|---|
| sigma of R_on over R_on, one switch over the draws (0p, 90n) | 1.0%, 0.9% (73.4 ohm) | 1.0%, 1.0% (79.6 ohm) |
| spread of R_on over the eight switches in one draw (ron_sigma_rel) | 0.5% to 1.0% | 0.6% to 1.3% |
| spread of the four conducting widths in one draw (pulse_spread_ps) | 0.5 to 2.4 ps | 0.6 to 2.7 ps |
| least gap between adjacent phases (phase_gap_ps) | 0.1 to 1.8 ps | 4.5 to 6.7 ps |
| rdeg_over_ron, least of the eight | 4.14 to 4.21 | 3.79 to 3.92 |

The drawn core spreads R_on by 0.4% between phases with no mismatch at all, from the wiring that differs between phases. The two switches of one phase stay within 0.35%. The worst image rejection over the three rx draws at tt is 43.3 dB, and the I/Q phase stays within 89.8 to 90.4 degrees. In this report run signoff drew the rx mismatch at every corner, before the rows were limited to tt. The worst image rejection over all twelve draws is 41.9 dB (ss_cold). The schematic core shows almost no gap between adjacent phases at tt, because it has no wiring on the gate and lo nets, so the drawn core's figures are the ones that count.

## Crossings

`make crossings` (tools/crossings.py, outside CI) runs each block's shortest bench (gm for gm_cccg, core for the switch core and LO path, loop and startup for the TIAs and bias) at the six crossings of the specification's ranges, on the drawn core, and holds the rows that those benches carry. The crossings are the corners of `signoff/crossings.toml`, which also holds the loop bench's two rows at every crossing in CI (tia_dm_pm_crossings and tia_cm_pm_crossings), since the common-mode loop comes closest to its limit there.

Run on 2026-12-25 after the TIA's output resistors were widened to 5 ohm (doc/notes/tia-output-resistor-pole.md), 24 runs, every row met and every block working at every crossing. ss_cold_fast_passives covers both the slow cold crossing at 1.08 V and the slow transistors with fast passives. No whole-receiver gain was run at the crossings.

| Crossing | Process | vdd (V) | vddlo (V) | Temp (C) | Passives | Bench | Figures | Rows |
|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | gm | id_ma 0.6747, vds_v 0.4751, vdsat_margin_v 0.34, gm_over_id 14.66, gm_ms 10.41, a 0.9023, rin_ohm 46.21, gm_drain_ms 17.85 |  |
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | core | rdeg_over_ron 2.219, ron_max_ohm 125.3, rdeg_ohm 278.1, a_div 0.8723, von_v 1.589, voff_v 0.6478, pulse_ps 93.28, phase_gap_ps 22.84, pulse_0_ps 80.13, pulse_90_ps 78.31, pulse_180_ps 78.09, pulse_270_ps 78.35, pulse_spread_ps 2.042, vth_switch_v 0.5778, ron_sigma_rel 0.006084, ron_0p_ohm 124.2, ron_0n_ohm 123.6, ron_90p_ohm 125, ron_90n_ohm 124.6, ron_180p_ohm 125.3, ron_180n_ohm 125, ron_270p_ohm 123.6, ron_270n_ohm 123.3, idd_lo_ma 2.901 | rdeg_over_ron met |
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | loop | dm_pm_deg 72.38, dm_ugf_mhz 78.81, dm_gain_db 40.95, dm_pm_on_deg 76.15, dm_pm_off_deg 72.38, cm_pm_deg 48.27, cm_ugf_mhz 122.2, cm_gain_db 46.35, cm_pm_on_deg 48.27, cm_pm_off_deg 50.81, gate_on_v 1.558, gate_off_v 0.6224 | tia_dm_pm met; tia_cm_pm met |
| ss_cold_fast_passives | ss | 1.08 | 1.08 | -20 | bcs | startup | cm_err_mv_preset0 1.048, cm_err_mv_preset1 1.048, cm_err_mv 1.048, dm_mv 6.313e-09 | tia_startup met |
| ss_hot_fast_passives | ss | 1.08 | 1.08 | 85 | bcs | gm | id_ma 0.6793, vds_v 0.4626, vdsat_margin_v 0.3002, gm_over_id 12.81, gm_ms 9.202, a 0.9114, rin_ohm 51.29, gm_drain_ms 15.86 |  |
| ss_hot_fast_passives | ss | 1.08 | 1.08 | 85 | bcs | core | rdeg_over_ron 2.231, ron_max_ohm 126, rdeg_ohm 281.1, a_div 0.8549, von_v 1.532, voff_v 0.6086, pulse_ps 91, phase_gap_ps 20.8, pulse_0_ps 82.2, pulse_90_ps 80.41, pulse_180_ps 80.19, pulse_270_ps 80.43, pulse_spread_ps 2.008, vth_switch_v 0.5378, ron_sigma_rel 0.005525, ron_0p_ohm 124.7, ron_0n_ohm 124.2, ron_90p_ohm 125.7, ron_90n_ohm 125.4, ron_180p_ohm 126, ron_180n_ohm 125.7, ron_270p_ohm 124.6, ron_270n_ohm 124.4, idd_lo_ma 2.871 | rdeg_over_ron met |
| ss_hot_fast_passives | ss | 1.08 | 1.08 | 85 | bcs | loop | dm_pm_deg 70.88, dm_ugf_mhz 61.34, dm_gain_db 38.83, dm_pm_on_deg 74.29, dm_pm_off_deg 70.88, cm_pm_deg 46.21, cm_ugf_mhz 101.2, cm_gain_db 44.62, cm_pm_on_deg 46.21, cm_pm_off_deg 49.06, gate_on_v 1.502, gate_off_v 0.5853 | tia_dm_pm met; tia_cm_pm met |
| ss_hot_fast_passives | ss | 1.08 | 1.08 | 85 | bcs | startup | cm_err_mv_preset0 6.233, cm_err_mv_preset1 6.233, cm_err_mv 6.233, dm_mv 2.253e-08 | tia_startup met |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | gm | id_ma 0.6958, vds_v 0.4476, vdsat_margin_v 0.2739, gm_over_id 12.46, gm_ms 9.104, a 0.9077, rin_ohm 51.71, gm_drain_ms 15.74 |  |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | core | rdeg_over_ron 3.016, ron_max_ohm 93.22, rdeg_ohm 281.1, a_div 0.8559, von_v 1.44, voff_v 0.5167, pulse_ps 94.53, phase_gap_ps 5.756, pulse_0_ps 97.04, pulse_90_ps 96.21, pulse_180_ps 96.09, pulse_270_ps 96.14, pulse_spread_ps 0.9495, vth_switch_v 0.4272, ron_sigma_rel 0.002796, ron_0p_ohm 92.96, ron_0n_ohm 92.73, ron_90p_ohm 93.07, ron_90n_ohm 92.94, ron_180p_ohm 93.22, ron_180n_ohm 93.08, ron_270p_ohm 92.59, ron_270n_ohm 92.48, idd_lo_ma 3.116 | rdeg_over_ron met |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | loop | dm_pm_deg 71.02, dm_ugf_mhz 68.58, dm_gain_db 40.4, dm_pm_on_deg 74.51, dm_pm_off_deg 71.02, cm_pm_deg 47.3, cm_ugf_mhz 107.6, cm_gain_db 42.56, cm_pm_on_deg 47.3, cm_pm_off_deg 50.18, gate_on_v 1.413, gate_off_v 0.4991 | tia_dm_pm met; tia_cm_pm met |
| ff_hot_low_supply | ff | 1.08 | 1.08 | 85 | bcs | startup | cm_err_mv_preset0 8.931, cm_err_mv_preset1 8.931, cm_err_mv 8.931, dm_mv 4.848e-09 | tia_startup met |
| ff_cold_slow_passives | ff | 1.32 | 1.32 | -20 | wcs | gm | id_ma 0.7042, vds_v 0.5541, vdsat_margin_v 0.4108, gm_over_id 13.87, gm_ms 10.01, a 0.9111, rin_ohm 48.08, gm_drain_ms 17.8 |  |
| ff_cold_slow_passives | ff | 1.32 | 1.32 | -20 | wcs | core | rdeg_over_ron 6.051, ron_max_ohm 55.5, rdeg_ohm 335.8, a_div 0.8877, von_v 1.802, voff_v 0.6309, pulse_ps 97.69, phase_gap_ps 1.59, pulse_0_ps 101.2, pulse_90_ps 100.7, pulse_180_ps 100.6, pulse_270_ps 100.6, pulse_spread_ps 0.6345, vth_switch_v 0.4788, ron_sigma_rel 0.002129, ron_0p_ohm 55.37, ron_0n_ohm 55.27, ron_90p_ohm 55.43, ron_90n_ohm 55.37, ron_180p_ohm 55.5, ron_180n_ohm 55.43, ron_270p_ohm 55.21, ron_270n_ohm 55.16, idd_lo_ma 3.849 | rdeg_over_ron met |
| ff_cold_slow_passives | ff | 1.32 | 1.32 | -20 | wcs | loop | dm_pm_deg 79.95, dm_ugf_mhz 89.56, dm_gain_db 44.96, dm_pm_on_deg 83.67, dm_pm_off_deg 79.95, cm_pm_deg 63.93, cm_ugf_mhz 132.2, cm_gain_db 46.28, cm_pm_on_deg 63.93, cm_pm_off_deg 66.55, gate_on_v 1.761, gate_off_v 0.5957 | tia_dm_pm met; tia_cm_pm met |
| ff_cold_slow_passives | ff | 1.32 | 1.32 | -20 | wcs | startup | cm_err_mv_preset0 0.626, cm_err_mv_preset1 0.626, cm_err_mv 0.626, dm_mv 9.323e-10 | tia_startup met |
| vdd_low_vddlo_high | tt | 1.08 | 1.32 | 27 | typical | gm | id_ma 0.6754, vds_v 0.4064, vdsat_margin_v 0.2509, gm_over_id 13.53, gm_ms 9.424, a 0.9113, rin_ohm 50.54, gm_drain_ms 16.66 |  |
| vdd_low_vddlo_high | tt | 1.08 | 1.32 | 27 | typical | core | rdeg_over_ron 4.584, ron_max_ohm 67.25, rdeg_ohm 308.3, a_div 0.874, von_v 1.719, voff_v 0.5669, pulse_ps 97.38, phase_gap_ps 4.302, pulse_0_ps 98.51, pulse_90_ps 97.78, pulse_180_ps 97.68, pulse_270_ps 97.69, pulse_spread_ps 0.8285, vth_switch_v 0.5134, ron_sigma_rel 0.002838, ron_0p_ohm 67.04, ron_0n_ohm 66.88, ron_90p_ohm 67.14, ron_90n_ohm 67.04, ron_180p_ohm 67.25, ron_180n_ohm 67.14, ron_270p_ohm 66.78, ron_270n_ohm 66.71, idd_lo_ma 3.774 | rdeg_over_ron met |
| vdd_low_vddlo_high | tt | 1.08 | 1.32 | 27 | typical | loop | dm_pm_deg 75.31, dm_ugf_mhz 68.03, dm_gain_db 40.27, dm_pm_on_deg 78.96, dm_pm_off_deg 75.31, cm_pm_deg 54.29, cm_ugf_mhz 109.1, cm_gain_db 44.9, cm_pm_on_deg 54.29, cm_pm_off_deg 57.56, gate_on_v 1.682, gate_off_v 0.5377 | tia_dm_pm met; tia_cm_pm met |
| vdd_low_vddlo_high | tt | 1.08 | 1.32 | 27 | typical | startup | cm_err_mv_preset0 1.829, cm_err_mv_preset1 1.829, cm_err_mv 1.829, dm_mv 7.951e-10 | tia_startup met |
| vdd_high_vddlo_low | tt | 1.32 | 1.08 | 27 | typical | gm | id_ma 0.7088, vds_v 0.6131, vdsat_margin_v 0.4614, gm_over_id 13.09, gm_ms 9.722, a 0.9126, rin_ohm 49.39, gm_drain_ms 16.94 |  |
| vdd_high_vddlo_low | tt | 1.32 | 1.08 | 27 | typical | core | rdeg_over_ron 3.248, ron_max_ohm 94.92, rdeg_ohm 308.3, a_div 0.8768, von_v 1.599, voff_v 0.6538, pulse_ps 95.28, phase_gap_ps 9.741, pulse_0_ps 93.13, pulse_90_ps 91.97, pulse_180_ps 91.8, pulse_270_ps 91.89, pulse_spread_ps 1.329, vth_switch_v 0.515, ron_sigma_rel 0.003887, ron_0p_ohm 94.92, ron_0n_ohm 94.64, ron_90p_ohm 94.65, ron_90n_ohm 94.5, ron_180p_ohm 94.75, ron_180n_ohm 94.58, ron_270p_ohm 94, ron_270n_ohm 93.87, idd_lo_ma 3.045 | rdeg_over_ron met |
| vdd_high_vddlo_low | tt | 1.32 | 1.08 | 27 | typical | loop | dm_pm_deg 74.5, dm_ugf_mhz 78.66, dm_gain_db 43.63, dm_pm_on_deg 78.34, dm_pm_off_deg 74.5, cm_pm_deg 55.01, cm_ugf_mhz 117.4, cm_gain_db 46.16, cm_pm_on_deg 55.01, cm_pm_off_deg 57.77, gate_on_v 1.565, gate_off_v 0.6264 | tia_dm_pm met; tia_cm_pm met |
| vdd_high_vddlo_low | tt | 1.32 | 1.08 | 27 | typical | startup | cm_err_mv_preset0 1.994, cm_err_mv_preset1 1.994, cm_err_mv 1.994, dm_mv 1.407e-08 | tia_startup met |

24 runs, 3.7 CPU minutes, 0 missed rows or failed runs.

## Layout of the switch core

The switch core is drawn by `layout/switch_core.tcl` (`make layout`, Magic with the kit's device generators), and `layout/resistor_marks.py` adds the EXTBlock and nSD marks that Magic leaves out of its resistors. The 56 unit switches (2 um by 0.13 um, seven per switch) sit in one common-centroid row with dummies at both ends and at the centre, and all eight switches share one centroid. The eight R_deg are pairs of 2 um rppd segments in a mirrored row with dummies at both ends. The four last LO inverters sit on the array's axis with their two C_g mirrored beside them, so each phase's two LO wires are equal, and the two C_c lie on either side. The gate, deg and LO nets are labelled so that benches probe them as in the schematic.

![Layout of the switch core](doc/plots/switch_core_layout.png)

`signoff run signoff/switch_core.toml` (kind analog) passes DRC in the kit's KLayout deck, the LVS match and capacitance extraction, and holds core_rdeg_over_ron on the core_alone bench at the four corners. The area is 19,264 um2. Every bench of the receiver that holds the switch core simulates it as this extracted layout (capacitance only), and the schematic has lost its estimated wire loads. The extracted wiring is 15 to 20 fF on each deg net, 21 to 24 fF on each gate net and 32 fF on each lo net. The gate wiring loads the last inverter through C_g, so the gate divider a_div reads 0.86 to 0.89 against 0.92 on the schematic.

core_alone on the extracted core gives rdeg_over_ron of at least 2.35 over the four corners (`signoff run signoff/switch_core.toml`, SIGNOFF PASS, 2026-12-23).

Two planted faults guard this configuration. A slip in the layout script draws switch 0p's R_deg segments 0.75 um long, and core_rdeg_over_ron fails at every corner. One unit switch of 0p with its width typed as 0.2 um on the schematic sheet fails the LVS match, since the receiver no longer simulates the core's schematic.

## Ports of mixer_top

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfp, rfn | in | DC near 0.21 V | 50 ohm per side through an external DC block |
| lo0, lo90, lo180, lo270 | in | 0 to vddlo, 25% duty | lo90 is a quarter period after lo0 |
| ibias | in | 50 uA into the pin | reference current, sunk by the IP |
| vcm | out | near 0.65 V | common-mode reference, no DC load |
| vgb | out | near vcm + 0.2 V | switch gate bias, no DC load |
| vg0p, vg0n, vg90p, vg90n, vg180p, vg180n, vg270p, vg270n | in | DC | gate bias of each of the eight switches, tied to vgb in use |
| outip, outin, outqp, outqn | out | DC at vcm | each loaded by 2 pF |
| vdd | supply | 1.08 to 1.32 V | transconductance stage, TIAs, bias |
| vddlo | supply | 1.08 to 1.32 V | LO drivers and the last LO inverters |
| vss | ground | 0 | |

For RF above the LO, Q leads I by 90 degrees.

Each switch has its own gate-bias pin, so that a later IIP2 trim can move the switch on ifip against the one on ifin in each phase. One pin per phase would move both switches of a phase together and could not cancel an imbalance of the form (S0p - S0n) + (S180n - S180p).

## Design

- `circuit/` holds one xschem schematic and symbol per leaf cell (gm_cccg, switch_core, lo_driver, tia, bias_tree) and `mixer_top.spice`, which joins them. The sheets are drawn and edited by hand: signal left to right, supplies at the top, mirrored halves, and the reason for each size beside its device. `make netlist` writes their netlists into `build/netlist/`.
- `layout/` holds the Magic script of the switch core. `tools/` holds the report, the R_deg sweep, the crossing runs and the layout picture.
- `benches/` holds the ngspice decks. `megrim/` holds the measurements: the coherent DFT on ngspice's own time points (`tones.py`), the figures of the rx and iip3 benches, and the noise figure estimate (`nf.py`).
- `doc/design_review.rst` keeps the review of the plan and what covers each finding. `doc/notes/` keeps a note on each design failure met, with its cause and fix.

The stacked complementary current-reuse input of the reference paper (Kim, Aparin and Larson, "A Resistively Degenerated Wide-Band Passive Mixer with Low Noise Figure and +60dBm IIP2 in 0.18 um CMOS") is not used. A PMOS stacked on the NMOS common-gate device needs about 2 V of supply, and the IP runs from 1.08 to 1.32 V.

## Behavioural model

megrim/model.py predicts the conversion gain, the IF response, R_mix, the DSB noise figure with each source's share (see Noise from the model) and uncalibrated IIP2 with its five terms (switch, IF swing, duty, gm and tia). It takes every parameter from block decks run at the same corner and sample (benches/model_core.sp, benches/model_gm.sp, benches/model_load.sp, benches/model_tia.sp, benches/model_tia_im2.sp), through megrim/model_runs.py. The IF nodes are closed through the load that the TIA presents there, differential and common-mode, from 1 MHz to 12 GHz (benches/model_load.sp), for the input and its LO harmonics up to the third, so they swing with the IF currents where the TIA's loop gain is small. The IIP2 tones sit at f_LO + 40 and + 48 MHz (IM2 at 8 MHz), outside the passband, as in `make iip2-check`. The tia term is the TIA's own 8 MHz product of its input currents at the two tones (doc/notes/tia-second-order-term.md). A block deck drives one TIA, with its loads and the core held off, with differential and common-mode current tones and reads the product at its output and at its inputs, and the model closes the inputs through the core as for the other terms. The full deck runs once at each corner without mismatch and is kept for every draw (build/model-cache), and its dd case, which follows the TIA's mismatch, runs again in every draw for 3.0 CPU s. The datasheet describes the model and what it leaves out. Three command benches use it:

| Bench | What it runs | Rows | CPU per run |
|---|---|---|---|
| model_if | the block decks (the stage's with its noise sweeps) and the model, with its noise figure | passband (project row: gain at 2 MHz less gain at 10 MHz, within 3 dB) | 9 to 17 s |
| model_gain | the same, and a single-tone receiver transient (the reference case of the iip3 deck) | model_gain | 260 to 320 s |
| model_iip2 | the core, stage, load and TIA product (dd) decks of one mismatch draw, and the model | iip2 (worst of 200 draws), iip2_median_stretch | about 9 s |

The planted fault tests/faults/tia_feedback_cap_digits.patch types the side of both C_TIA as 83.5 um instead of 38.5 um, which puts the feedback pole near 2.7 MHz, and the passband row must fail.

### IIP2 of the model against the transistors

The first full check and the first two draws below ran on 2026-12-24 on the circuit as it stood before the TIA's blocker filter (C_TIA 2.2 pF, C_in 2.4 pF) and its wider input pair. On the changed circuit the whole check and six draws ran again on the same date (On the changed circuit, and Draws through the transistors, below).

`make iip2-check` (megrim/iip2_check.py with checks/iip2_check.toml, outside CI) sets the transistors' IIP2 beside the model's at known imbalances, each made by the bench alone with no change to the IP. Two tones at f_LO + 40 and + 48 MHz (2.472 and 2.480 GHz) put their IM2 at 8 MHz while their own outputs lie outside the passband. A tone at f_LO + 8 MHz in a run of its own gives the gain to 8 MHz, and the IM2 is referred to the input as the available power of a tone there that gives the same output.

Every imbalance runs at three tone levels 6 dB apart (-32, -38 and -44 dBm), with a floor run (the same imbalance, no tones), and the same two-tone runs with no imbalance sit beside it. The window is 300 to 550 ns, and its two 125 ns halves must agree within 0.5 dB. The two-tone runs use a 1 ps step limit, because with the step left to the error control the simulator makes a difference-frequency product of its own (doc/notes/iip2-check-step-limit.md), and the lowest level of every imbalance is repeated at reltol=1e-5. The check refuses a figure whose product rises outside 1.8 to 2.2 dB per dB between the two lower levels, stands less than 15 dB above the floor, moves by more than 1 dB one step tighter or differs by more than 0.5 dB between the halves. Where the product stands less than 10 dB above the no-imbalance product, it prints a bound: the imbalance's own product is at most the sum of the two magnitudes. The figure is taken at -38 dBm. `make iip2-check` writes the table below to build/iip2-check.md.

| Imbalance | Path | Transistors (dBm) | Status | Model (dBm) | Difference (dB) | Slope | Over floor (dB) | Over no imbalance (dB) | Halves (dB) | Tighter (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| none | I | +59.9 | figure | +99.1 | +39.3 | 2.00 | | | 0.16 | -0.02 |
| none | Q | +73.6 | refused: halves differ by 0.67 dB | +90.0 | +16.4 | 1.92 | | | 0.67 | +0.04 |
| pin_50mv | I | +42.3 | figure | +44.8 | +2.5 | 2.00 | 75.4 | 17.6 | 0.00 | -0.01 |
| pin_50mv | Q | +52.6 | figure | +58.0 | +5.4 | 2.01 | 46.4 | 20.5 | 0.08 | -0.01 |
| pin_200mv | I | +32.1 | figure | +33.7 | +1.7 | 2.00 | 60.2 | 27.8 | 0.01 | -0.01 |
| pin_200mv | Q | +42.3 | figure | +47.3 | +5.0 | 2.01 | 54.0 | 30.7 | 0.03 | -0.02 |
| lo90_late | I | >= +53.3 | bound | +95.0 | +41.6 | 2.00 | 40.4 | 1.0 | 0.14 | +0.01 |
| lo90_late | Q | +72.0 | refused: halves differ by 0.58 dB | +89.9 | +17.9 | 1.92 | 29.4 | 1.5 | 0.58 | -0.21 |
| rf_drive | I | >= +53.7 | bound | +91.9 | +38.3 | 2.00 | 39.5 | 0.4 | 0.15 | -0.02 |
| rf_drive | Q | +72.6 | refused: halves differ by 0.61 dB | +97.7 | +25.2 | 1.93 | 28.2 | 0.9 | 0.61 | +0.01 |

Run on 2026-12-24 at tt on the extracted core (25 transient runs of about 30 CPU minutes each, then `python3 -m megrim.iip2_check again` on the same run folders for the table, since the rule that a bound stands in place of a slope near the no-imbalance product was added while the runs went). The model's figures come from the iip2_check_model bench on the same date.

What it shows:
- Every product of the gate-bias offsets rises at 2.00 to 2.01 dB per dB, moves by 0.02 dB or less at reltol=1e-5, and stands 46 dB or more over its floor, so these are clean second-order figures.
- On I the model agrees within 2.5 dB at both offsets. On Q it reads about 5 dB high at both. A diagnostic run with both TIAs replaced by ideal virtual grounds (a scratch deck, not the IP; switch 0p's pin +200 mV, -38 dBm) gave +35.4 dBm (I) and +47.2 dBm (Q), against the model's +36.3 and +47.3 with ideal grounds. The core and the stage therefore agree, and the gap lies in the TIAs' own second order, which the model, holding each TIA as a linear load, does not have (doc/notes/iip2-check-model-gap.md).
- The circuit with no imbalance has a second-order product of its own on I, at +59.9 dBm with a slope of 2.00, which the model (+99.1 dBm) does not have. With ideal TIAs it stays near +63 dBm on I, so it comes from the core and the stage, most likely from the drawn core's differences between phases. Its cause is not found.
- A late lo90 and an unequal RF drive add almost nothing to that product: 0.4 to 1.5 dB. The check therefore prints bounds on I (their own IIP2 is at least +53.3 and +53.7 dBm), which the model's +95.0 and +91.9 dBm meet. On Q the window's halves differ by 0.58 to 0.67 dB at -44 dBm, where the product is smallest, so Q is refused for these two cases and for the no-imbalance case.
- The tia term, run later on the TIA of this check (2026-12-24, model only, `signoff sim checks/iip2_check.toml iip2_check_model --corner tt --samples 0` in a scratch copy of commit a745068~1), closes little of the gap. At +200 mV the model reads +33.3 / +46.5 dBm with it, against +33.7 / +47.3 without it and the transistors' +32.1 / +42.3. At +50 mV it reads +44.2 / +57.1 against +44.8 / +58.0 and +42.3 / +52.6. With no imbalance the term sets the model's figure, +77.9 / +77.4 dBm. On the changed TIA the same bench gives +36.5 / +46.1 dBm at +200 mV (+36.7 / +46.2 without the term) and +84.0 / +83.6 dBm with no imbalance.
- The model's worst draw then (+57.3 dBm, before the tia term) lay near the no-imbalance product of the transistors. `make iip2-draws` runs draws through the transistors for that reason (below).

### On the changed circuit

`make iip2-check` ran again on 2026-12-24 on the changed circuit (tt, extracted core), on a machine shared with other runs. Its first 16 runs (the reference, the no-imbalance runs and both gate-bias offsets) ran under the check itself; the nine lo90 and RF-drive runs ran later in the same run folder, from the same header and cells files, through the check's own run function (megrim.iip2_check.transistors), with the iip3 deck's new start for the TIA nodes (doc/notes/iip2-draws-operating-point.md), which leaves the operating point without mismatch unchanged. The table is then the check's own: `python3 -m megrim.iip2_check again` on the run folder, and `python3 -m megrim.iip2_check table`, as `make iip2-check` writes it. The model's figures come from `signoff sim checks/iip2_check.toml iip2_check_model --corner tt --samples 0` on the same date, with its tia term. At -38 dBm per tone:

| Imbalance | Path | Transistors (dBm) | Status | Model (dBm) | Difference (dB) | Slope | Over floor (dB) | Over no imbalance (dB) | Halves (dB) | Tighter (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| none | I | +57.9 | figure | +84.0 | +26.0 | 2.00 | | | 0.15 | -0.03 |
| none | Q | +76.6 | refused: halves differ by 0.96 dB | +83.6 | +7.0 | 1.85 | | | 0.96 | -0.11 |
| pin_50mv | I | +44.7 | figure | +49.1 | +4.4 | 2.00 | 68.8 | 13.3 | 0.01 | -0.01 |
| pin_50mv | Q | +52.9 | figure | +56.8 | +3.9 | 2.02 | 42.5 | 22.8 | 0.10 | +0.00 |
| pin_200mv | I | +34.3 | figure | +36.5 | +2.3 | 2.00 | 52.8 | 23.6 | 0.03 | -0.00 |
| pin_200mv | Q | +42.9 | figure | +46.1 | +3.3 | 2.01 | 48.1 | 32.8 | 0.05 | -0.02 |
| lo90_late | I | >= +51.6 | bound | +83.9 | +32.3 | 2.01 | 39.5 | 0.6 | 0.14 | +0.01 |
| lo90_late | Q | +76.0 | refused: halves differ by 0.98 dB | +83.2 | +7.2 | 1.84 | 23.3 | 0.7 | 0.98 | -0.39 |
| rf_drive | I | >= +51.8 | bound | +82.6 | +30.9 | 2.00 | 39.1 | 0.3 | 0.15 | -0.03 |
| rf_drive | Q | +75.4 | refused: halves differ by 0.86 dB | +82.4 | +7.0 | 1.86 | 23.5 | 1.2 | 0.86 | -0.14 |

What it shows:
- The gate-bias products are again clean second order: slopes of 2.00 to 2.02, 0.02 dB or less one step tighter, halves within 0.1 dB, 42 dB or more over the floor.
- The model reads high by 2.3 dB (I) and 3.3 dB (Q) at +200 mV, against 1.6 and 5.0 dB on the earlier TIA. The Q gap narrowed as the blocker filter took the 40 and 48 MHz swing off the TIAs. At +50 mV it reads high by 4.4 and 3.9 dB.
- A late lo90 and an unequal RF drive add 0.3 to 1.2 dB to the circuit's own no-imbalance product, so the check prints bounds on I (at least +51.6 and +51.8 dBm), which the model's +83.9 and +82.6 dBm meet. On Q the window's halves differ by 0.86 to 0.98 dB at -44 dBm, where the product is smallest, so Q is refused for both and for the no-imbalance case.
- The no-imbalance product on I (+57.9 dBm, +59.9 on the earlier TIA) comes from the drawn core. With the switch core's schematic in place of its extraction (the no-imbalance runs at -32 and -38 dBm, scratch cells file, same header and deck, 2026-12-24) it falls into the floor: +101.8 dBm or more on I and +106.7 dBm or more on Q. The extraction adds capacitance only, and the model takes no capacitance of the core from its block deck, so it cannot carry this product. Removing the extraction's 34 gate-to-IF capacitors (one more such run, at -38 dBm alone, so with no slope or tighter run) left it at +57.1 dBm on I, so the gates' coupling to the IF nodes is not the cause; which other difference of the drawn core is, was not run.
- Subtracting the no-imbalance phasor from each offset's (a scratch reading of the same run folders) does not close the +50 mV gap: the two stand 170 to 180 degrees apart, so each offset's own product reads +42.9 dBm (I) and +52.3 dBm (Q) at +50 mV, further from the model. The offset's own product on I grows by 9.2 dB from +50 to +200 mV, and the model's by 12.6 dB, as a term linear in the offset does.
- So the model agrees within 3 dB at the +200 mV offset on I only, reads 3.3 to 4.4 dB high at the other three gate-bias figures after the three attempts of doc/notes/iip2-check-model-gap.md, and lacks the drawn core's own product, shown above to come from the extraction. The item stays on the pending list.

### Draws through the transistors

`make iip2-draws` (megrim/iip2_draws.py, outside CI) runs the converged two-tone run of the check on fixed-seed mismatch draws at tt, at -38 and -44 dBm with a floor run each, and sets each draw's transistor IIP2 beside the model's for the same seed. A copy of the two-tone deck that differs only by sources, which draw no mismatch, reads each switch's R_on at DC, so it sees the same device draws as the two-tone runs. The model's block decks instantiate the core after other devices than the receiver does, so ngspice's mismatch sequence gives them other draws; the R_on columns show this, and the two are compared as distributions.

On the changed circuit `make iip2-draws` ran all six draws on 2026-12-24 (tt, extracted core, two draws at a time, about 2 hours 20 minutes of wall time on a machine shared with the check's later runs), after the iip3 deck gained its start for the TIA nodes: four draws before it had all been refused on a singular operating point under mismatch (doc/notes/iip2-draws-operating-point.md). Figures at -38 dBm per tone, from build/iip2-draws.md:

| Draw | I transistors (dBm) | Q transistors (dBm) | I model (dBm) | Q model (dBm) | R_on spread, transistor deck (%) | R_on spread, model deck (%) | R_on correlation |
|---|---|---|---|---|---|---|---|
| tt_sample_1 | >= +53.6 (bound, -3.7 dB over no imbalance) | +55.7 | +67.8 | +67.2 | 3.00 | 2.22 | +0.02 |
| tt_sample_2 | >= +51.3 (bound, 1.2 dB over no imbalance) | +52.3 | +54.5 | +58.9 | 1.92 | 2.38 | -0.05 |
| tt_sample_3 | >= +50.6 (bound, 2.4 dB over no imbalance) | +59.0 | +64.1 | +64.4 | 1.30 | 2.04 | +0.02 |
| tt_sample_4 | >= +48.5 (bound, 5.8 dB over no imbalance) | +46.1 | +66.5 | +66.6 | 2.21 | 2.73 | +0.61 |
| tt_sample_5 | >= +50.2 (bound, 3.1 dB over no imbalance) | +62.7 | +58.2 | +61.9 | 2.45 | 2.25 | -0.23 |
| tt_sample_6 | >= +52.2 (bound, -0.6 dB over no imbalance) | +44.5 | +61.4 | +62.0 | 2.52 | 3.12 | +0.58 |

Worst of I and Q over the draws: transistors +44.5 dBm (median +50.4), model +54.5 dBm (median +62.7). A bound counts as the figure in these two lines.

What the six draws show:
- Every product rises at 1.99 to 2.02 dB per dB, its halves agree within 0.25 dB, and it stands 30 dB or more over its floor (signoff's summary of the six runs). No draw was run one step tighter; the check's runs at the same step limit and tolerance moved by 0.39 dB or less at reltol=1e-5 (table above).
- On I every draw's product stands within 6 dB of the check's no-imbalance product (+57.9 dBm), the drawn core's own, so only bounds are printed. On Q that product is far lower (+76.6 dBm), and every Q figure is the draw's own: +44.5 to +62.7 dBm.
- The worst transistor draw, +44.5 dBm (draw 6, Q), meets the specification's +40 dBm, as every draw does (the iip2_transistor_draws row of checks/iip2_check.toml, met on 6 of 6).
- The transistor deck and the model's deck do not see the same device draws: the eight R_on deviations correlate by -0.23 to +0.61. The two runs are compared as distributions. The model's draws read about 10 dB high, worst and median, as the check found at a known imbalance: the model lacks the drawn core's own product and reads 2 to 4 dB high at the gate-bias offsets.
- Six draws say little about the worst of 200. The model's 200 draws in CI give +49.3 dBm worst and +59.6 dBm median (C2 of the datasheet), and if the transistors' draws lie 10 dB under the model's, the worst of 200 through the transistors would lie near +39 dBm. That is an estimate from two distributions, not a run.

The earlier circuit's two draws (before the TIA change, same date), for the record:

| Draw | I transistors (dBm) | Q transistors (dBm) | I model (dBm) | Q model (dBm) | R_on spread, transistor deck (%) | R_on spread, model deck (%) | R_on correlation |
|---|---|---|---|---|---|---|---|
| tt_sample_1 | >= +48.9 (bound, 8.0 dB over no imbalance) | +53.5 | +60.9 | +62.0 | 2.03 | 2.22 | +0.16 |
| tt_sample_2 | +46.7 | +52.5 | +74.5 | +59.8 | 1.36 | 2.38 | +0.17 |

## Blocker bench

A patch receiver sits beside its own transmitter and strong in-band jammers. The blocker bench (megrim/blocker.py, `make blocker`) puts two -20 dBm blockers at f_LO + 40 and + 48 MHz on the RF port and reads their 8 MHz product and the desense of a small wanted tone. It runs benches/iip3.sp twice at once, each run in its own folder, with the LO at 2.432 GHz and no mismatch:

| Run | Tones (available power from the 100 ohm source) | Window | Step limit |
|---|---|---|---|
| reference | -50 dBm at 2.440 and at 2.444 GHz | 50 to 300 ns | 4 ps |
| blocked | -50 dBm at 2.444 GHz, -20 dBm at 2.472 and at 2.480 GHz | 150 to 400 ns | 2 ps |

Every tone and product is a multiple of 4 MHz, so the 250 ns window is coherent for all. The blocked run settles for 150 ns because the blockers shift vcm, vgb and the stage's gates, and it runs with a 2 ps step limit because the step control makes an 8 MHz product of its own near -113 dBm at 4 ps (see the note on the blocker bench's settling and step limit).

| Figure | Meaning |
|---|---|
| im2_dbm | 8 MHz product of the blocked run at the TIA outputs, referred to the input through the reference run's 8 MHz gain, in dBm of available power, worst of I and Q |
| desense_db | 12 MHz gain of the reference run less that of the blocked run, worst of I and Q |
| tia_swing_40mhz_v | differential TIA output amplitude at 40 MHz in the blocked run, worst of I and Q |
| if_swing_40mhz_mv | differential amplitude at the IF nodes (ifip less ifin, and the Q pair) at 40 MHz in the blocked run, worst of I and Q |
| gain_8mhz_i_db, gain_12mhz_i_db (and q) | port-to-output conversion gain of the reference run |

Two project rows hold the bench at ff_cold, where the most blocker swing reaches the TIAs, and at ss_cold, where the stage's own IIP3 is lowest: blocker_im2 (at most -90 dBm) and blocker_desense (at most 1 dB).

The figures below come from `signoff sim signoff/megrim_quad.toml blocker --corner CORNER --samples 0 --out build/blocker_CORNER` on 2026-12-24, with the switch core extracted as in every bench that holds it and the other cells as schematics. They were run on the circuit as it stood then. A change to the TIAs (an IF capacitance at their inputs and a lower feedback pole) was about to land, so these figures describe the circuit before it.

| Figure | tt | ff_cold | ss_cold |
|---|---|---|---|
| im2_dbm | -76.64 | -74.31 | -90.53 |
| im2 on I / Q (dBm) | -76.64 / -77.41 | -75.57 / -74.31 | -90.53 / -98.84 |
| desense_db | 0.809 | 1.313 | 0.461 |
| desense on I / Q (dB) | 0.809 / 0.790 | 1.166 / 1.313 | 0.461 / 0.429 |
| tia_swing_40mhz_v | 0.334 | 0.403 | 0.265 |
| if_swing_40mhz_mv | 42.7 | 47.0 | 31.6 |
| gain at 8 MHz, I / Q (dB) | 24.65 / 24.65 | 25.65 / 25.65 | 23.49 / 23.45 |
| gain at 12 MHz, I / Q (dB) | 24.30 / 24.29 | 25.44 / 25.44 | 22.99 / 22.96 |
| CPU s (user and system) | 1154 | 1219 | 1032 |
| Rows | printed only | both missed | both met |

On that circuit both rows missed at ff_cold. The TIA then gained its blocker filter: C_TIA went from 1.0 to 2.2 pF, which brings the feedback pole from near 28 to near 13 MHz, and a 2.4 pF MIM capacitor C_in now sits across each TIA's inputs (doc/notes/tia-blocker-filter.md gives the sweeps and the cost at 8 and 10 MHz). The input pair then grew for the stretch noise figure (doc/notes/nf-stretch-attempts.md). On the changed circuit the same command gives (2026-12-24, extracted core):

| Figure | ff_cold | ss_cold |
|---|---|---|
| im2_dbm | -98.67 | -91.72 |
| im2 on I / Q (dBm) | -101.81 / -98.67 | -91.72 / -107.59 |
| desense_db | 0.309 | 0.338 |
| tia_swing_40mhz_v | 0.275 | 0.147 |
| if_swing_40mhz_mv | 17.7 | 13.6 |
| gain at 8 MHz, I / Q (dB) | 24.87 / 24.88 | 21.95 / 21.95 |
| Rows | both met | both met |

At ff_cold the product fell by 24 dB while the IF swing fell to less than half. At ss_cold it stays near -91.7 dBm on I whatever the filter does (scratch runs with 0, 5.4 and 18 pF gave -91.1 to -91.4 dBm), and a scratch run with the schematic switch core in place of the extracted one gave -111 dBm on I. That product therefore comes from the drawn core's own differences between its I switches, ahead of the IF nodes, and it leaves 1.7 dB to the row. In CI the bench adds its ff_cold and ss_cold runs, about 37 CPU minutes measured on a shared machine (see CPU time).

### Convergence check

`make blocker-check` (megrim/blocker_check.py with checks/blocker_check.toml, outside CI) runs at tt the bench's two runs, the blocked run one step tighter (reltol=1e-5) and its floor (the blocked deck with no tones), three at a time. It writes build/blocker-check.md and refuses, exiting non-zero, when the product moves by 1 dB or more one step tighter or stands less than 15 dB over the floor. Run on 2026-12-24 on the circuit before the TIA change (2962 CPU seconds, 20 minutes of wall time), the product stands:

| Path | Product (dBm) | One step tighter (dB) | Floor (dBm) | Over the floor (dB) |
|---|---|---|---|---|
| I | -76.64 | -0.017 | -160.85 | 84.2 |
| Q | -77.41 | -0.015 | -162.39 | 85.0 |

The desense moves by 0.001 dB and both swings by under 0.03% one step tighter. On the changed circuit the same command ran again on 2026-12-24 (3433 CPU seconds, 22.5 minutes of wall time, on a machine shared with other runs):

| Path | Product (dBm) | One step tighter (dB) | Floor (dBm) | Over the floor (dB) |
|---|---|---|---|---|
| I | -98.97 | +0.04 | -158.66 | 59.7 |
| Q | -118.65 | +0.98 | -159.88 | 41.2 |

The desense (0.245 dB) moves by 0.001 to 0.002 dB and the swings (0.204 V at the TIA outputs, 17.9 mV at the IF nodes) by under 0.03%. The Q product, 20 dB under I's, moves by 0.98 dB, just inside the 1 dB that the check allows. The check was not run at ff_cold or ss_cold. At ss_cold, where the product lies at the limit, scratch repeats of the blocked run on the same date moved it by +0.028 dB (I) and +0.018 dB (Q) at reltol=1e-5 and by at most 0.02 dB with a 1 ps step limit.

## Noise figure

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure here is an estimate. The nf bench takes it from three kinds of run at the same corner:
- one switching transient of gm_cccg, the LO path and the core with the IF nodes held at vcm, for the gate levels and the conversion transconductance (RF tone at f_LO + 8 MHz), and for the mixer's IF resistance R_mix (test voltages at 16 and 24 MHz on the I nodes, on bins that the RF tone does not reach; R_mix at 2 and 8 MHz is the straight line through them). With the IF nodes held the conversion is flat in IF, so the 8 MHz figure serves at 2 MHz too (see CPU time)
- `.noise` of the whole receiver in each of the four frozen LO phases at n f_LO + f_IF for odd n up to 15, read as the differential current that the core drives into the TIAs, which gives each RF-side source's density as a ratio to the RF source resistor's at the fundamental, weighted by the 25% mixer's harmonic conversion (1/n^2)
- `.noise` and `.ac` of a TIA in place with the core held off at its inputs and R_mix as a noiseless stand-in across them, for the TIA's own output noise and its transimpedance

The frozen decks place the blocks as mixer_top does, with a 0 V probe between the core and each TIA input. Two current-controlled voltage sources, which add no noise, give `.noise` the difference of the two probe currents of the path as its output. The IP's netlists are not touched. The voltage across the IF nodes cannot be used, because C_c sets the transfer there at the LO harmonics (about 22 ohm at f_LO and 3 ohm at 7 f_LO), which made every harmonic term n^2 too small (see the note on LO-harmonic terms of the frozen noise).

Read as current, the densities of R_deg and of the switches rise with frequency, the switches' up to 15 f_LO and beyond. The odd weights above the 15th harmonic (pi^2/8 less those summed, 0.031) are therefore added at the density of the 15th, and the bench stops if this tail exceeds 5% of F - 1. At tt it is 0.20 against F - 1 of 7.9. Holding the density flat is a choice: the switches' density still rises there, while the 25 ps LO edges make the real harmonic conversion fall faster than 1/n^2.

R_deg and the switches sit inside one switched branch. Such a source reaches the IF only while its own switch conducts, so it is converted by that switch's 25% window, which has a DC term and even harmonics besides the odd ones. The bench weights it like the RF source, by the differential mixer's odd harmonics alone. The window's power summed over all its harmonics is its duty cycle, 1/4, and relative to the differential fundamental (2/pi^2) that is pi^2/8, the same as the odd weights summed. For a source whose density is flat the two weightings therefore give the same total, and they differ only in how it is split among the harmonics. The transient check below shows that split.

The extracted core renumbers its devices, so the bench tells R_deg, the switches and C_c from the nets that each device joins. C_c and its series resistance count on the IF side, as in the TIA run.

The bench reports the worse of 2 MHz and 8 MHz as nf_dsb_db. It also prints nf_frozen_db, the same estimate with the TIA's noise gain taken from the frozen state (C_c alone at its inputs), which reads low, and share_tail, the part of the RF-side shares that the tail adds.

### Before and after the current read-out

From `signoff sim signoff/megrim_quad.toml nf --corner CORNER --samples 0 --out build/nf_CORNER` on 2026-12-23 (extracted core, the other cells schematic), before and after the change. The before run at tt was made with the same command into build/nf_tt_before. The before figures at ss_hot and ss_cold are those of the Results table above, which predates the change. ff_cold was run after the change with the same command into build/nf_ff_cold: 8.80 dB at 2 MHz and 8.10 dB at 8 MHz (8.27 and 7.48 dB before).

| Figure | tt before | tt after | ss_hot before | ss_hot after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|---|
| nf_2mhz_db | 8.965 | 9.481 | 9.941 | 10.427 | 9.106 | 9.628 |
| nf_8mhz_db | 8.119 | 8.739 | 9.114 | 9.707 | 8.381 | 9.000 |
| share_source_folding_2mhz | 0.0030 | 0.031 | | 0.028 | | 0.028 |
| share_r_deg_2mhz | 1.529 | 2.048 | | 2.356 | | 2.076 |
| share_switches_2mhz | 0.499 | 0.906 | | 1.301 | | 1.100 |
| share_pair_2mhz | 0.581 | 0.606 | | 0.607 | | 0.548 |
| share_r_l_2mhz | 0.348 | 0.359 | | 0.348 | | 0.315 |
| share_r_s_2mhz | 0.168 | 0.172 | | 0.156 | | 0.158 |
| share_tail_2mhz (inside the shares above) | | 0.202 | | 0.246 | | 0.216 |
| share_tia_2mhz | 3.749 | 3.749 | 5.237 | 5.236 | 3.951 | 3.952 |

The estimate rises by 0.49 to 0.53 dB at the four corners. nf_dsb (at most 11 dB at every corner) is still met, worst 10.43 dB at ss_hot. nf_dsb_stretch (at most 9 dB at tt, printed only) is now missed, at 9.48 dB. After the TIA's blocker filter and a four times wider input pair, the clean-clone CI run of c5f22ae (2026-12-24, with the nf bench's 125 ns switching window) reads 8.65 dB at tt, where the stretch row is met, and 9.59 dB at ss_hot, the worst corner (doc/notes/nf-stretch-attempts.md). The tables in this section describe the circuit before those changes.

### Check by transient

`make nf-check` (tools/nf_check.py with benches/nf_check.sp, outside CI) runs the nf bench at tt and then two transients of the whole receiver on the extracted core, two at once. One has a seeded pseudo-noise voltage in series with rsp, the other in series with the R_deg of switch 0p (its two rppd segments, whose RF-side end is moved to a new node in a copy of the extracted netlist in the run folder). The pseudo-noise is a PWL written into the run folder from numpy's default_rng with seed 1. It is a sum of 2 mV lines with random phases at k f_LO + f for every order k from -7 to 7 (the sign gives the sideband, k = 0 is the IF itself), band-limited just past 7 f_LO. Each order has its own IF bin f, a multiple of 2 MHz from 2 MHz up, so each output bin is reached by one line only, k = 1 and -1 come a second time on a bin further out, and two bins stay empty for the floor. The window is 500 ns after 60 ns of settling, a whole number of LO periods.

Gaussian noise was not used. At the 500 ns that the budget allows, each 2 MHz bin of a Gaussian record scatters by 100%, so even the ten bins up to 20 MHz leave about 30% (1.2 dB), which is larger than the differences to be shown. With one line a bin there is no scatter from the record, and the figure is the same for any seed. What remains is the floor in the empty bins and the IF shape correction: each bin is referred to 2 MHz by the TIA's transimpedance over the bins (`.ac` with R_mix as the stand-in), and the second k = 1 and -1 lines show how well that holds. Each order's power transfer, times the source's own thermal density (4kT R, R_deg 308.3 ohm from an operating point at tt), gives the output density at 2 MHz from that order. The estimate's figure for the same source comes from the bench's own runs: its folding share from the frozen densities of that device in the I phases (0 and 180), times the source output density from the bench's conversion and transimpedance.

`make nf-check` ran on 2026-12-23 on the extracted core at tt, in 48.7 CPU minutes (2904 s user, 18 s system) and 31 minutes of wall time. It writes build/nf-check/results.md. Below is the density at the I output at 2 MHz that each source gives at its own thermal density, by harmonic (both sidebands together). The estimate before the change is taken from the frozen runs of build/nf_tt_before in the same way.

| Source | Harmonic | Transient (nV/rtHz) | Estimate before (nV/rtHz) | Estimate after (nV/rtHz) |
|---|---|---|---|---|
| rsp | 1 | 10.56 | 10.65 | 10.65 |
| rsp | 3, 5, 7 | 2.09, 0.44, 0.36 | 0.57, 0.13, 0.05 | 1.69, 0.64, 0.33 |
| rsp | 0, 2, 4, 6 | 0.06 together | not counted | not counted |
| rsp | all | 10.78 | 10.67 | 10.81 to 7 f_LO, 10.82 whole |
| R_deg of switch 0p | 1 | 5.76 | 9.25 | 9.25 |
| R_deg of switch 0p | 3, 5, 7 | 2.48, 0.84, 1.13 | 1.30, 0.48, 0.25 | 3.87, 2.38, 1.70 |
| R_deg of switch 0p | 0, 2, 4, 6 | 5.33, 5.33, 1.55, 1.41 | not counted | not counted |
| R_deg of switch 0p | all | 10.13 | 9.37 | 10.45 to 7 f_LO, 10.83 whole |

The floor in the empty bins is below 0.005% of the line power. The second k = 1 and -1 lines differ from the first by at most 1.9% (rsp run) and 0.95% (R_deg run) in power, about 0.08 dB, and we take that as the spread of these figures.

What the check shows:
- For the RF source the estimate is now 0.03 dB above the transient, and it was 0.09 dB below before. Both differences are within the spread. The fundamental alone agrees within 0.08 dB, which checks the conversion, the transimpedance and the DSB count. The harmonics are 3% of the source's noise, and the transient puts 1.5 times the estimate's power at 3 f_LO and half of it at 5 f_LO.
- For R_deg the transient puts 60% of the power at DC and the even harmonics, as a source inside one switched branch should, and at the fundamental only 0.39 of the power that the estimate puts there. Summed up to 7 f_LO, the transient lies 0.27 dB below the estimate. Against the estimate's whole figure, which also counts the harmonics above 7 that the pseudo-noise does not reach, it lies 0.58 dB below. Before the change the estimate read 0.67 dB below the transient.
- R_deg's share at tt is 2.05 of an F - 1 of 7.88. If it reads 0.27 to 0.58 dB high, the estimate at tt is 0.06 to 0.13 dB high.

## Noise from the model

The model_if bench also gives the model's own DSB noise figure at 2 and 8 MHz (model_nf_2mhz_db, model_nf_8mhz_db and the worse of them, model_nf_dsb_db), with each source's share of F - 1 (model_share_NAME_2mhz and _8mhz). It is an estimate like the nf bench's, from other runs. Every thermal source of the switched network reaches the IF through the same periodic solution that gives the model's conversion gain, with the IF nodes closed through the TIA's input impedance:
- The source resistors, R_L, R_S and the common-gate pair enter as the stage's short-circuit noise current at the two core nodes, from `.noise` of the stage's block deck (benches/model_gm.sp, the kit's device noise models) at f + k f_LO for |k| up to 15. The deck reads the half difference and the half sum of the two currents. The half sum reaches the IF only where the two sides differ, and the two are taken as uncorrelated, which holds for the symmetric stage.
- Each R_deg is a current of 4kT/R_deg between the core node and its deg node.
- Each switch's channel is a current sqrt(4kT g(t)) w(t) across the switch, with w white and g(t) the model's conductance over the LO period, so its components at f + k f_LO are correlated through the Fourier series of sqrt(g). At V_ds = 0 this is the channel's equilibrium noise. One nominal unit in `.noise` at its on level reads 1.03 times 4kT g_ds (a scratch deck at tt and 27 C, 2026-12-24), so the switches' share may read about 3% low.
- The TIA's output noise comes from its block deck with the model's R_mix at 8 MHz as a noiseless stand-in across its inputs, over the model's transimpedance, as for tia_share. R_mix at 2 MHz differs from it by 0.2% at tt.

R_deg and the channels are white, so the model sums their folded power over every order that its 400-step time grid holds, from the response of the network to a unit current in each time step alone (Parseval). The stage's sources are taken at their own density at each order up to 15. For a flat density, the orders above 15 would add 5e-5 of the stage's total at tt. The source resistors at f_LO + f and f_LO - f are the reference, and their noise at every other order is source_folding. The figure is that of the worse of I and Q. Tests in tests/test_model_noise.py hold the machinery to a resistive divider, a 25% window (the folding factor of 1/4, with 1/pi^2 at the fundamental's two sidebands) and the ideal commutating mixer.

The model figures come from `signoff sim signoff/megrim_quad.toml model_if --corner CORNER --samples 0 --out build/model_if_CORNER`, and the nf bench's from `signoff sim signoff/megrim_quad.toml nf --corner CORNER --samples 0 --out build/nf_CORNER`, all on 2026-12-24. The model takes its blocks from the block decks of the schematic cells and the extracted core, and the nf bench runs the extracted core with the other cells as schematics. The nf runs reproduce the figures of 2026-12-23 above to the digits shown.

| Corner | Model, 2 MHz (dB) | Model, 8 MHz (dB) | nf bench, 2 MHz (dB) | nf bench, 8 MHz (dB) | Model less nf bench, 2 MHz (dB) | Model less nf bench, 8 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 8.787 | 8.109 | 9.481 | 8.739 | -0.69 | -0.63 |
| ss_hot | 9.968 | 9.369 | 10.427 | 9.707 | -0.46 | -0.34 |
| ss_cold | 9.267 | 8.761 | 9.628 | 9.000 | -0.36 | -0.24 |
| ff_cold | 8.197 | 7.555 | 8.801 | 8.104 | -0.60 | -0.55 |

The model reads 0.24 to 0.69 dB below the nf bench, outside the aim of 0.5 dB at tt and ff_cold. On the changed circuit (model_if at each corner on 2026-12-24 beside the nf bench of the CI run of c5f22ae) the gap is 0.60 / 0.56 dB at tt (2 / 8 MHz), 0.30 / 0.23 at ss_hot, 0.18 / 0.12 at ss_cold and 0.54 / 0.51 at ff_cold, still outside the aim at tt and ff_cold. The core's on-channel capacitance, which the model leaves out, is the likely cause (doc/notes/model-noise-first-cut.md); it was not put in. The shares of F - 1 at tt and 2 MHz, from the same runs:

| Share | Model | nf bench |
|---|---|---|
| source_folding | 0.053 | 0.031 |
| r_deg | 1.516 | 2.048 |
| switches | 0.822 | 0.906 |
| pair | 0.618 | 0.606 |
| r_l | 0.367 | 0.359 |
| r_s | 0.176 | 0.172 |
| stage_other (R_b, C_cp and C_ac resistance, bias; the nf bench also counts the LO path) | 0.003 | 0.004 |
| tia | 3.009 | 3.749 |
| F - 1 | 6.563 | 7.875 |

The model's two sources beside the transient check (`make nf-check`, recorded above on 2026-12-23 on the same circuit, not run again), as the density at the I output at 2 MHz by harmonic, both sidebands together. The model's columns come from build/model_if_tt/spec/model_if/tt/model_noise.md, which the bench writes, with one source resistor taken as half of the two.

| Source | Harmonic | Transient (nV/rtHz) | nf bench (nV/rtHz) | Model (nV/rtHz) |
|---|---|---|---|---|
| rsp | 1 | 10.56 | 10.65 | 11.37 |
| rsp | 3, 5, 7 | 2.09, 0.44, 0.36 | 1.69, 0.64, 0.33 | 2.50, 0.55, 0.44 |
| rsp | 0, 2, 4, 6 | 0.06 together | not counted | 0.04 together |
| rsp | all | 10.78 | 10.81 to 7 f_LO, 10.82 whole | 11.66 to 7 f_LO, 11.66 whole |
| R_deg of switch 0p | 1 | 5.76 | 9.25 | 5.47 |
| R_deg of switch 0p | 3, 5, 7 | 2.48, 0.84, 1.13 | 3.87, 2.38, 1.70 | 2.17, 0.82, 1.04 |
| R_deg of switch 0p | 0, 2, 4, 6 | 5.33, 5.33, 1.55, 1.41 | not counted | 4.88, 4.85, 1.40, 1.38 |
| R_deg of switch 0p | all | 10.13 | 10.45 to 7 f_LO, 10.83 whole | 9.36 to 7 f_LO, 9.50 whole |

What the comparison shows:
- The stage's own shares (pair, R_L, R_S) agree within 3%, so the stage's noise deck and the model's stage carry the source and the stage's devices alike.
- The model splits R_deg over the harmonics as the transient does, within 2% of the total at every harmonic up to the 7th, with 58% at DC and the even harmonics against the transient's 60%. The nf bench puts all of it at the odd harmonics. The model also comes nearer the transient on the source's third harmonic (2.50 and 2.09 nV/rtHz, against 1.69 for the nf bench).
- The model's conversion is too high. The source's fundamental reads 0.64 dB above the transient, where the nf bench reads 0.08 dB above, and the model's R_mix at tt is 2431 ohm against 2255 ohm from the nf bench's switching transient. R_deg of switch 0p reads 0.56 dB below the transient. As a share of F - 1, which is R_deg against the source's fundamental, the model reads 1.2 dB below the transient and the nf bench 0.51 dB above it, so for R_deg's share and for the TIA's the nf bench is the nearer.
- The model's switches are pure conductances, and its core capacitance comes from a run with every switch off, so the channel capacitance of a conducting switch (about 11 fF for the seven units) is missing. With 10 fF added at every deg node, the model at tt gives R_mix 2253 ohm, a gain at 8 MHz of 24.68 dB (rx: 24.64 dB) and 9.33 dB at 2 MHz (doc/notes/model-noise-first-cut.md). That change is not made here.

The noise adds about 1 CPU s a corner to model_if: the stage deck's eight noise sweeps take 0.1 to 0.2 s, and the model's noise at each IF point about 0.5 s (each timed alone at tt). The whole bench took 11.7 to 17.1 CPU s a corner in the runs above, with about 8 runs on the machine, and 9.4 s at tt in a later run on a quieter machine.

## Sign-off

The project needs `signoff`, the installed sign-off command (see `signoff help`). `signoff/megrim_quad.toml` runs the receiver's benches at the corners of `signoff/megrim_quad.limits.toml`, a copy of the locked limits, with the switch core extracted, and holds every figure to the specification and to the project's own rows (switch device voltage and the mismatch rows). `signoff/switch_core.toml` judges the drawn core alone against `signoff/switch_core.limits.toml`. `signoff/crossings.toml` holds the TIA loop rows, with the specification's limits, at the six crossings of the ranges. signoff labels the receiver's rows "on the schematic", because the other cells in those benches are schematics. The switch core in them is the extracted layout, which each run's cells.spice shows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names each part not built yet with its reason.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, Netgen, KLayout, make and signoff, two commands do all the set-up and the work:

```
make rx      # the whole receiver at typical: gain, S11, image rejection, I/Q phase, supply current
make test    # pytest, then signoff run on every configuration in signoff/
```

`make layout` draws the switch core (build/gds/switch_core.gds), and every bench target draws it first. `make sweep-rdeg`, `make crossings`, `make report`, `make iip2-check`, `make iip2-draws`, `make blocker-check` and `make nf-check` run outside CI. `make datasheet-plots` redraws the datasheet's curves from doc/data. `make rx` runs at tt. `make BENCH CORNER=ss_cold` runs one bench at another corner (rx, iip3, blocker, nf, core, loop, gm, gm_two_tone, startup, model_if, model_gain, model_iip2). The Python packages (numpy, scipy, pytest and klayout) go into a virtual environment, build/venv, which `make deps` makes and every target puts first on PATH, so that signoff's command benches run its python3 too. A distribution's own Python is externally managed (PEP 668) and refuses pip. CI runs `.ci/run`, which installs the distribution's venv module where it is missing, runs `make deps` and `make test`, and prints `signoff/pending`.

## CPU time

The clean-clone CI run of commit c5f22ae (2026-12-24, 8 cores, `.ci/run` under `/usr/bin/time` with an empty HOME) ended SIGNOFF PASS for both configurations in 37.8 minutes of wall time and 240 CPU minutes (14273 s user, 150 s system). That is over the 30 minutes and 180 CPU minutes that CI aims at, and ci_cpu stays on the pending list. Nothing else ran on the machine.

signoff reports no CPU time for a run, so the table below takes each run's wall time from the first and last file that it wrote. With 6.4 runs on the 8 cores on average, each run had about a core of its own, but the figures read 1.5 to 1.8 times the same runs made alone. The iip3 and blocker benches run two or four transients at once, so their CPU is about twice their wall time.

| Bench | Runs | Wall time of its runs, summed (min) | Alone (CPU min a run) |
|---|---|---|---|
| rx | 4 corners and 3 draws at tt | 53.6 | 5.0 at tt |
| model_iip2 | 200 draws at tt | 55.6 | 0.15 (9 s) |
| blocker | ff_cold and ss_cold, two transients each | 35.4 | |
| iip3 | tt, four transients | 22.3 | 40 for all four, with about ten other runs on the machine |
| model_gain | 4 corners | 30.2 | 5 |
| nf | 4 corners | 22.2 | 4.9 at tt |
| core | 4 corners and 20 draws at tt | 5.6 | |
| model_if, loop, startup | 4 corners each | 2.3 | |

Changes made for CI time in this round, each measured by `signoff sim` at tt on 2026-12-24 on a machine shared with other runs:
- The nf bench's switching transient had RF tones at f_LO + 2 and + 8 MHz and R_mix test voltages at 4 and 6 MHz, so its window was 500 ns. With the IF nodes held the conversion is flat in IF (0.79097 mS at 2 MHz and 0.79155 mS at 8 MHz at tt), so one tone at f_LO + 8 MHz and test voltages at 16 and 24 MHz now fit a 125 ns window. The bench fell from 13.7 to 4.9 CPU minutes at tt. The estimate moved from 8.688 to 8.655 dB at 2 MHz and from 8.444 to 8.410 dB at 8 MHz, since the conversion read 0.5% higher and R_mix at 8 MHz 0.7% higher.
- The rx bench's fourth tone moved from 2.444 to 2.448 GHz (IF 16 MHz in place of 12 MHz), so every tone is a multiple of 8 MHz, and the window became 75 to 200 ns in place of 50 to 300 ns. The run fell from 9.1 to 5.0 CPU minutes at tt. The gain at 8 MHz moved by 0.008 dB, S11 by under 0.01 dB, the I/Q phase by 0.09 degrees and the image rejection from 56.7 to 65.1 dB, which at this level turns on a few hundredths of a degree.
- The iip3 bench went the other way. After the TIA change its two-tone runs need reltol=1e-5 and a 250 ns run (doc/notes/iip3-slope-and-floor.md), about 20 CPU minutes more.
- The model's tia term adds 3 CPU s to each model_iip2 draw, about 10 CPU minutes over 200 draws.

So the nf and rx windows saved about 35 and 28 CPU minutes measured alone, and the iip3 tolerance and the tia term took back about 30. Under load the total did not fall. The next candidates are the bench order (the blocker bench's transients of 400 ns at a 2 ps step limit start late and end last, and set the wall time) and fewer runs at once.

The clean-clone CI run of commit 2327127 (2026-12-24, same machine and command, nothing else running) took 32.2 minutes of wall time and 214 CPU minutes (12724 s user, 131 s system), 255 tests passing. Its benches and figures are those of c5f22ae but for the iip3 deck's start for the TIA nodes, which changes no operating point, and the benches' order in signoff/megrim_quad.toml, longest first. signoff does not start runs in that order: the blocker bench's runs again began about 16 minutes in. The 26 CPU minutes and 5.6 minutes of wall time less than c5f22ae are therefore the spread between two runs of nearly the same work, not a saving that was made. Both figures stay over the 180 CPU minutes and 30 minutes that CI aims at, and ci_cpu stays on the pending list.

The clean-clone CI run of commit f458107 (2026-12-25, same machine and command, nothing else running) took 28.0 minutes of wall time and 183 CPU minutes (10879 s user, 117 s system), 255 tests passing. It ran the benches of 2327127 on the circuit with 5 ohm TIA output resistors, and signoff/crossings.toml beside them (six loop runs, 8 s of wall time). The wall time is under the 30 minutes that CI aims at, and the CPU time is 3 minutes over the 180, so ci_cpu stays on the pending list. The 31 CPU minutes less than 2327127 were not traced to any change, since the benches' work is nearly the same, and are taken as the spread between runs.
