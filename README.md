# megrim-quad

megrim-quad is a 2.4 GHz quadrature downconversion mixer IP for the low-IF receiver of a wearable health-patch radio, on IHP SG13G2 with 1.2 V sg13_lv devices only. A capacitor cross-coupled common-gate stage turns the differential RF voltage into current, a double-balanced I/Q switch core commutates it with a four-phase 25% LO, and two Miller TIAs turn the I and Q currents into voltage at a 2 MHz IF. Every switch has a matched rppd resistor R_deg in series, larger than its on-resistance at every corner, so that switch mismatch barely moves the second-order products. The main figure is uncalibrated IIP2.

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

Every figure below comes from the schematic netlists (no layout is extracted yet), from one run of `make report` (tools/report.py, which writes these tables to build/report/results.md) on 2026-12-23. The noise figures are estimates (see below). Rows marked not built yet wait for the behavioural model.

| Row | Limit | Worst | Corner | Range over corners | From | Status |
|---|---|---|---|---|---|---|
| conv_gain | at least 20 dB | 22.781 | ss_hot | 22.781 to 26.102 | schematic | met |
| nf_dsb | at most 11 dB | 8.5606 | ss_hot | 7.0448 to 8.5606 | schematic | met |
| s11 | at most -8 dB | -13.326 | ss_cold | -14.063 to -13.326 | schematic | met |
| iip3_oob | at least -8 dBm | 4.2783 | tt | 4.2783 to 4.2783 | schematic | met |
| iip2 | at least 40 dBm | | | | | not built yet |
| idd | at most 10 mA | 8.4649 | tt | 8.4649 to 8.4649 | schematic | met |
| rdeg_over_ron | at least 1  | 2.2835 | ss_hot | 2.2835 to 4.2928 | schematic | met |
| iq_phase | at least 87, at most 93 deg | 89.999 | tt | 89.999 to 89.999 | schematic | met |
| image_rejection | at least 30 dB | 72.58 | ss_cold | 72.58 to 95.976 | schematic | met |
| tia_dm_pm | at least 55 deg | 71.284 | ff_cold | 71.284 to 77.082 | schematic | met |
| tia_cm_pm | at least 45 deg | 52.731 | ff_cold | 52.731 to 65.771 | schematic | met |
| model_gain | at most 1 dB | | | | | not built yet |
| nf_dsb_stretch | at most 9 dB | 7.6026 | tt | 7.6026 to 7.6026 | schematic | stretch, met |
| iip2_median_stretch | at least 0.505  | | | | | not built yet |
| tia_startup | at most 20 mV | 2.1413 | ss_cold | 1.4488 to 2.1413 | schematic | met |

gm bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gm_ms | 9.576 | 8.771 | 10.01 | 10.42 |
| a | 0.912 | 0.9214 | 0.9129 | 0.9005 |
| k | 0.5218 | 0.3844 | 0.3889 | 0.5879 |
| gm_drain_ms | 16.8 | 15.93 | 18 | 17.74 |
| vdsat_margin_v | 0.3557 | 0.1813 | 0.2186 | 0.5346 |

core bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rdeg_over_ron | 3.543 | 2.284 | 2.457 | 4.293 |
| ron_max_ohm | 87.25 | 149.3 | 137.1 | 64.96 |
| rdeg_ohm | 309.1 | 340.9 | 336.8 | 278.9 |
| a_div | 0.9157 | 0.8711 | 0.9095 | 0.9076 |
| von_v | 1.621 | 1.547 | 1.627 | 1.647 |
| voff_v | 0.5355 | 0.6147 | 0.6525 | 0.4615 |
| idd_lo_ma | 3.144 | 2.464 | 2.526 | 3.574 |

nf bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nf_2mhz_db | 7.603 | 8.561 | 7.777 | 7.045 |
| nf_8mhz_db | 6.879 | 7.913 | 7.211 | 6.378 |
| nf_frozen_db | 6.133 | 7.228 | 6.652 | 5.692 |
| rmix_2mhz_ohm | 2481 | 3489 | 3465 | 2219 |
| gc_8mhz_ms | 0.9381 | 0.673 | 0.7248 | 1.071 |
| share_tia_2mhz | 2.477 | 3.529 | 2.661 | 1.987 |
| gate_on_v | 1.6 | 1.551 | 1.62 | 1.636 |
| gate_off_v | 0.5027 | 0.6097 | 0.6354 | 0.4381 |

loop bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| dm_pm_deg | 71.58 | 71.58 | 77.08 | 71.28 |
| cm_pm_deg | 58.12 | 62.84 | 65.77 | 52.73 |
| dm_ugf_mhz | 53.6 | 39.97 | 49.73 | 71.57 |
| cm_ugf_mhz | 123.1 | 94.35 | 118.9 | 154.3 |

rx bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain_db | 25.31 | 22.78 | 23.89 | 26.1 |
| s11_db | -14.03 | -13.47 | -13.33 | -14.06 |
| irr_db | 83.8 | 77.66 | 72.58 | 95.98 |
| idd_ma | 8.465 | 7.51 | 7.452 | 9.219 |
| vcm_v | 0.6555 | 0.6845 | 0.7339 | 0.6182 |
| ocm_err_mv | 1.526 | 1.64 | 2.058 | 1.791 |
| gate_on_v | 1.598 | 1.551 | 1.615 | 1.633 |
| gate_off_v | 0.4997 | 0.6075 | 0.633 | 0.4353 |

startup bench:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cm_err_mv | 1.449 | 1.581 | 2.141 | 1.738 |

iip3 bench:

| Figure | tt |
|---|---|
| iip3_dbm | 4.278 |
| im3_i_dbc | -68.56 |

## Ports of mixer_top

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfp, rfn | in | DC near 0.21 V | 50 ohm per side through an external DC block |
| lo0, lo90, lo180, lo270 | in | 0 to vddlo, 25% duty | lo90 is a quarter period after lo0 |
| ibias | in | 50 uA into the pin | reference current, sunk by the IP |
| vcm | out | near 0.65 V | common-mode reference, no DC load |
| vgb | out | near vcm + 0.15 V | switch gate bias, no DC load |
| vg0p, vg0n, vg90p, vg90n, vg180p, vg180n, vg270p, vg270n | in | DC | gate bias of each of the eight switches, tied to vgb in use |
| outip, outin, outqp, outqn | out | DC at vcm | each loaded by 2 pF |
| vdd | supply | 1.08 to 1.32 V | transconductance stage, TIAs, bias |
| vddlo | supply | 1.08 to 1.32 V | LO drivers and the last LO inverters |
| vss | ground | 0 | |

For RF above the LO, Q leads I by 90 degrees.

Each switch has its own gate-bias pin, so that a later IIP2 trim can move the switch on ifip against the one on ifin in each phase. One pin per phase would move both switches of a phase together and could not cancel an imbalance of the form (S0p - S0n) + (S180n - S180p).

## Design

- `circuit/` holds one xschem schematic and symbol per leaf cell (gm_cccg, switch_core, lo_driver, tia, bias_tree) and `mixer_top.spice`, which joins them. tia, bias_tree, switch_core and lo_driver are drawn from device lists by the scripts in `circuit/draw/` (`make schematics`). gm_cccg is drawn by hand.
- `benches/` holds the ngspice decks. `megrim/` holds the measurements: the coherent DFT on ngspice's own time points (`tones.py`), the figures of the rx and iip3 benches, and the noise figure estimate (`nf.py`).
- `doc/design_review.rst` keeps the review of the plan and what covers each finding. `doc/notes/` keeps a note on each design failure met, with its cause and fix.

The stacked complementary current-reuse input of the reference paper (Kim, Aparin and Larson, "A Resistively Degenerated Wide-Band Passive Mixer with Low Noise Figure and +60dBm IIP2 in 0.18 um CMOS") is not used. A PMOS stacked on the NMOS common-gate device needs about 2 V of supply, and the IP runs from 1.08 to 1.32 V.

## Noise figure

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure here is an estimate. The nf bench takes it from three kinds of run at the same corner:
- a switching transient of gm_cccg, the LO path and the core with the IF nodes held at vcm, for the gate levels, the mixer's IF resistance R_mix and its conversion transconductance, at 2 MHz and at 8 MHz
- `.noise` of the whole circuit in each of the four frozen LO phases at n f_LO + f_IF (n = 1, 3, 5, 7), which gives each RF-side source's density at the core output as a ratio to the RF source resistor's, weighted by the 25% mixer's harmonic conversion
- `.noise` and `.ac` of a TIA in place with the core held off at its inputs and R_mix as a noiseless stand-in across them, for the TIA's own output noise and its transimpedance

The bench reports the worse of 2 MHz and 8 MHz as nf_dsb_db. It also prints nf_frozen_db, the same estimate with the TIA's noise gain taken from the frozen state (C_c alone at its inputs), which reads low.

## Sign-off

The project needs `signoff`, the installed sign-off command (see `signoff help`). It runs the benches at the corners of `signoff/megrim_quad.limits.toml`, a copy of the locked limits, and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names each part not built yet with its reason.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, make and signoff, two commands do all the set-up and the work:

```
make rx      # the whole receiver at typical: gain, S11, image rejection, I/Q phase, supply current
make test    # pytest, then signoff run on every configuration in signoff/
```

`make rx` runs at tt. `make BENCH CORNER=ss_cold` runs one bench at another corner (rx, iip3, nf, core, loop, gm, gm_two_tone, startup). CI runs `.ci/run`, which installs the Python packages, runs `make test` and prints `signoff/pending`.

## CPU time

CPU time of the same run, user and system, 22.8 minutes of wall time with 6 runs at once:

| Bench | Corners | CPU s, each corner | CPU s, all corners | Exit |
|---|---|---|---|---|
| rx | tt, ss_hot, ss_cold, ff_cold | 350, 323, 332, 457 | 1462 | 0, 0, 0, 0 |
| iip3 | tt | 661 | 661 | 0 |
| nf | tt, ss_hot, ss_cold, ff_cold | 852, 742, 743, 1023 | 3360 | 0, 0, 0, 0 |
| core | tt, ss_hot, ss_cold, ff_cold | 4, 4, 4, 4 | 16 | 0, 0, 0, 0 |
| loop | tt, ss_hot, ss_cold, ff_cold | 3, 9, 3, 3 | 18 | 0, 0, 0, 0 |
| gm | tt, ss_hot, ss_cold, ff_cold | 125, 135, 114, 207 | 581 | 0, 0, 0, 0 |
| gm_two_tone | tt, ss_hot, ss_cold, ff_cold | 4, 3, 4, 4 | 15 | 0, 0, 0, 0 |
| startup | tt, ss_hot, ss_cold, ff_cold | 5, 5, 5, 5 | 20 | 0, 0, 0, 0 |

Longest single whole-circuit transient: rx at ff_cold, 7.6 CPU minutes against the budget of 8.

The whole of CI (`.ci/run` on a clean clone, pytest and `signoff run` with both planted faults) took 19.4 minutes of wall time and 98 CPU minutes on this 8-core machine on 2026-12-23, against the aim of 30 minutes on 8 cores. `signoff run` does not run the gm and gm_two_tone benches, since no row uses them; `make report` does.
