# megrim-quad datasheet

megrim-quad is a 2.4 GHz quadrature downconversion mixer for the low-IF receiver of a wearable patch radio, on IHP SG13G2 with 1.2 V sg13_lv devices only. A capacitor cross-coupled common-gate stage turns the RF voltage into current. A double-balanced I/Q switch core commutates it with a four-phase 25% LO, and a matched rppd resistor R_deg (310 ohm) in series with every switch keeps switch mismatch from moving the second-order products. Two fully differential Miller TIAs give the I and Q outputs at a 2 MHz IF. The main figure is uncalibrated IIP2.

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

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| rfp, rfn | in | DC near 0.21 V | 50 ohm per side through an external DC block |
| lo0, lo90, lo180, lo270 | in | 0 to vddlo, 25% duty | lo90 is a quarter period after lo0 |
| ibias | in | 50 uA into the pin | reference current, sunk by the IP |
| vcm | out | near 0.65 V | common-mode reference, no DC load |
| vgb | out | near vcm + 0.2 V | switch gate bias, no DC load |
| vg0p to vg270n (eight) | in | DC | gate bias of each switch, tied to vgb in use; the IIP2 trim pins |
| outip, outin, outqp, outqn | out | DC at vcm | each loaded by 2 pF |
| vdd | supply | 1.08 to 1.32 V | transconductance stage, TIAs, bias |
| vddlo | supply | 1.08 to 1.32 V | LO drivers and the last LO inverters |
| vss | ground | 0 | |

For RF above the LO, Q leads I by 90 degrees.

## Operating conditions

| Condition | Range |
|---|---|
| Supply (vdd, vddlo) | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| RF | 2.40 to 2.48 GHz, differential, 100 ohm source |
| LO | four phases, 25% duty, 25 ps edges, through 100 ohm per pin |
| IF | 2 MHz low IF, passband to at least 10 MHz |
| Load | 2 pF on each output |
| Bias | 50 uA into ibias |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with resistors and capacitors at their slow extreme for ss and their fast extreme for ff.

## Performance

Minimum, typical (tt) and maximum over the four corners, and over the mismatch draws where a row has them. "Extracted core" means that the switch core is its extracted layout (capacitance only) and the other cells are schematics. Noise figures are estimates from frozen-phase `.noise`, because ngspice has no periodic noise analysis. The circuit has the TIA's blocker filter (C_TIA 2.2 pF, C_in 2.4 pF), its 640 um input pair and its 5 ohm output resistors.

| Figure | Min | Typ | Max | Specification | From | Run |
|---|---|---|---|---|---|---|
| Conversion gain at 8 MHz (dB) | 20.77 (ss_hot) | 23.46 | 24.86 (ff_cold) | at least 20 | extracted core | C3 |
| Conversion gain at 2 MHz (dB) | 22.94 (ss_hot) | 25.29 | 26.15 (ff_cold) | | model | R4 |
| Gain at 2 MHz less gain at 10 MHz (dB) | 1.34 (ff_cold) | 1.95 | 2.67 (ss_hot) | within 3 (project row) | model | C3 |
| DSB NF estimate, worse of 2 and 8 MHz (dB) | 8.02 (ff_cold) | 8.66 | 9.59 (ss_hot) | at most 11; stretch 9 at tt | extracted core | C3 |
| S11, 2.40 to 2.48 GHz (dB) | -14.41 (tt) | -14.41 | -13.91 (ss_cold) | at most -8 | extracted core | C3 |
| Out-of-band IIP3, tones 2.52 and 2.60 GHz (dBm) | | 11.66 | | at least -8 at tt | extracted core | C3 |
| Uncalibrated IIP2, 200 draws at tt, tones 40 and 48 MHz from the LO (dBm) | 49.6 (worst draw) | 60.1 (median) | 78.0 | worst at least 40; median 55 (stretch) | model | C3 |
| Uncalibrated IIP2 through the transistors, 6 draws at tt, same tones, -38 dBm (dBm) | 44.5 (worst draw) | 50.4 (median) | 53.6 | at least 40 (project row, outside CI) | extracted core | R5 |
| 8 MHz product of two -20 dBm blockers at f_LO + 40 and + 48 MHz, referred to the input (dBm) | -99.3 (ff_cold) | | -91.6 (ss_cold) | at most -90 at ff_cold and ss_cold (project row) | extracted core | C3 |
| Desense of a 12 MHz tone beside those blockers (dB) | 0.30 (ff_cold) | | 0.33 (ss_cold) | at most 1 (project row) | extracted core | C3 |
| Supply current, vdd and vddlo (mA) | | 8.75 | | at most 10 at tt | extracted core | C3 |
| Image rejection at 8 MHz (dB) | 44.2 (tt draw) | 65.1 | 72.3 | at least 30 (project row) | extracted core | C3 |
| Q phase relative to I (deg) | 89.72 (tt draw) | 89.97 | 90.30 (tt draw) | 87 to 93 (project row) | extracted core | C3 |
| R_deg over R_on, least of eight | 3.15 (ss_hot) | | 4.58 | at least 1 (project row) | extracted core | C3 |
| TIA differential phase margin (deg) | 72.2 (ff_cold) | 74.9 | 79.2 (ss_cold) | at least 55; also at the six crossings, least 70.9 | extracted core | C3 |
| TIA common-mode phase margin (deg) | 49.1 (ff_cold) | 54.6 | 62.2 (ss_cold) | at least 45; also at the six crossings, least 46.2 | extracted core | C3 |
| Output common mode after start-up (mV from vcm) | 1.65 | | 2.78 (ss_hot) | at most 20 | schematic | C3 |
| Largest switch gate voltage (V) | 0.99 | | 1.12 (ff_cold) | at most 1.32 (project row) | extracted core | C3 |
| Model gain error at 8 MHz (dB) | 0.16 | 0.51 | 0.51 (tt) | at most 1 | model and extracted core | C3 |

Runs:
- C3: the clean-clone CI run (`.ci/run`) of commit f458107 on 2026-12-25, SIGNOFF PASS for all three configurations. Its mismatch rows ran 3 rx draws and 20 core draws at tt, and 200 model draws at tt. The phase margins at the six crossings come from its run of signoff/crossings.toml. The runs one step tighter behind its IIP3 and blocker products were made on the circuit of C2 and not repeated on this one.
- C2: the clean-clone CI run of commit c5f22ae on 2026-12-24, SIGNOFF PASS, on the circuit with 50 ohm output resistors, whose loop bench shorted them. The plots and the IIP2 terms below come from it.
- R4: `signoff sim signoff/megrim_quad.toml model_if --corner CORNER --samples 0` at each corner on 2026-12-24 (doc/data/if_response.csv), on the circuit of C2.
- R5: `make iip2-draws` on 2026-12-24 (six fixed-seed draws, build/iip2-draws.md), on the circuit of C2, after the iip3 deck gained its start for the TIA nodes. I gives only bounds there, and a bound counts as the figure.
- The model's IIP2 draws of the plots and tables below are those of C2 (doc/data/iip2_draws.csv, collected from its run folders), and the transistors' draws those of R5.

## Main curves

The IF response of the model at each corner (lines, R4) beside the transistor gain of the rx bench at 8, 16, 32 and 48 MHz (points, C2), and the noise figure estimate against IF at tt. The model runs RF above the LO at every point, while the rx bench's 32 MHz point comes from a tone below the LO. In the noise panel the RF-side shares of F - 1 (4.11 at tt) come from the nf bench (`signoff sim` at tt, 2026-12-24), which does not depend on the IF, and the TIA's share comes from the model's TIA run, which reads below the nf bench's own TIA share (1.83 against 2.23 at 2 MHz). The curve therefore sits below the bench's two points. The noise figure is lowest from 4 to 8 MHz and rises above 10 MHz, where the TIA's noise gain grows with C_in and C_TIA.

![IF response and noise figure against IF](plots/if_response.png)

Uncalibrated IIP2 of the model over the 200 mismatch draws at tt (C2), with the switch, IF-swing and tia terms alone for comparison.

![IIP2 over 200 draws](plots/iip2_histogram.png)

The R_deg sweep (schematic core, README, R_deg from its sweep): R_mix and gain against R_deg, and gain against noise factor, from 30 ohm to 1.2 kohm at tt and ss_hot and on to 10 kohm at tt.

![R_deg sweep](plots/rdeg_sweep.png)

The switch core as drawn (Magic, common-centroid switch array, R_deg row, last LO inverters on the axis).

![Switch core layout](plots/switch_core_layout.png)

The plots are made by `tools/datasheet_plots.py plot` from the tables in doc/data, which `tools/datasheet_plots.py collect` writes from the runs R4 and C2. The R_deg sweep plot comes from `make sweep-rdeg` (doc/data/rdeg_sweep.csv) and the layout picture from tools/layout_png.py.

## Why R_deg is 310 ohm

The R_deg sweep shows no noise optimum between 30 ohm and 1.2 kohm: the gain falls and the noise factor rises over the whole range, because the conversion gain falls faster than the TIA's noise gain 1 + 2 R_TIA/R_mix (Kim, Aparin and Larson, Section II, equation 1). From 2 to 10 kohm (tt only, schematic core, `make sweep-rdeg` on 2026-12-24) the noise estimate is refused, and the gain falls from 15.7 dB to -6.0 dB, below the specification's 20 dB throughout. R_deg is therefore set by IIP2 against the gain margin. 310 ohm keeps R_deg 3.1 times R_on or more at every corner on the drawn core, and left about 2 dB of gain margin at ss_hot (22.45 dB against 20) before the TIA's blocker filter. With the filter the margin is 0.77 dB (20.77 dB, C3), so R_deg cannot grow without more TIA gain.

## Which term limits IIP2

The model (megrim/model.py) splits the IM2 at 8 MHz into five terms and gives each an IIP2 of its own (C2). The tones sit 40 and 48 MHz above the LO, outside the passband, and the IF nodes are closed through the TIA's input impedance from its own block run, so they swing with the tones' IF currents.

| Term | What it is | Worst draw (dBm) | Median (dBm) |
|---|---|---|---|
| tia | the TIA's own product of its input currents at the two tones, from a TIA block run with each draw's mismatch | 48.4 | 60.4 |
| switch | even-order part of each branch drop (R I + c I^2), unequal between the branches of a path; c is set by R_on and its overdrive, so the branch's R_deg dilutes it | 59.6 | 66.2 |
| if_swing | each switch's R_on moved by its IF node's voltage at one tone, times its current at the other | 62.7 | 70.8 |
| duty | common-mode low-frequency drain current of the stage, reaching the IF through unequal conduction windows | 80.3 | 94.3 |
| gm | the stage's own differential low-frequency drain current, from mismatch between its two sides | 96.5 | 111.4 |

The tia term is the lowest in 150 of the 200 draws, the switch term in 41 and the IF-swing term in 9. Each draw's TIA mismatch turns the large common-mode product of two differential tone currents into a differential one, so the term follows the TIA's own matching rather than the core's. The worst draw (sample 113, +49.3 dBm) is set by it alone (+49.2 dBm). Before the term was added, the worst draw read +57.3 dBm and the median +64.4 dBm. The term rests on the TIA's block run. The transistors' six draws of `make iip2-draws` (below) read about 10 dB under the model's, so the model's ranking of the terms is not confirmed by the transistors.

## Model against transistors at a known imbalance

`make iip2-check` (outside CI) sets the transistors' IIP2 beside the model's at four imbalances made by the bench alone, with tones at f_LO + 40 and + 48 MHz, three levels, a floor run, the no-imbalance runs beside each, and a 1 ps step limit shown converged at reltol=1e-5. The README (IIP2 of the model against the transistors) holds the whole table. At -38 dBm per tone, tt, extracted core, 2026-12-24:

| Case | Transistors I / Q (dBm) | Model I / Q (dBm) |
|---|---|---|
| no imbalance | +59.9 / refused | +99.1 / +90.0 |
| switch 0p's gate-bias pin +50 mV | +42.3 / +52.6 | +44.8 / +58.0 |
| switch 0p's gate-bias pin +200 mV | +32.1 / +42.3 | +33.7 / +47.3 |
| lo90 input 3 ps late | at least +53.3 / refused | +95.0 / +89.9 |
| RF drive 1 dB and 5 degrees unequal | at least +53.7 / refused | +91.9 / +97.7 |

That table describes the circuit before the TIA's blocker filter. On the changed circuit the whole check ran again, beside the model with its tia term, the TIA's own second order (tt, extracted core, 2026-12-24; README, On the changed circuit):

| Case | Transistors I / Q (dBm) | Model I / Q (dBm) |
|---|---|---|
| no imbalance | +57.9 / refused | +84.0 / +83.6 |
| switch 0p's gate-bias pin +50 mV | +44.7 / +52.9 | +49.1 / +56.8 |
| switch 0p's gate-bias pin +200 mV | +34.3 / +42.9 | +36.5 / +46.1 |
| lo90 input 3 ps late | at least +51.6 / refused | +83.9 / +83.2 |
| RF drive 1 dB and 5 degrees unequal | at least +51.8 / refused | +82.6 / +82.4 |

On the earlier circuit the model agreed on I within 2.5 dB and read about 5 dB high on Q at the gate-bias offsets. On the changed circuit it reads 2.3 and 3.3 dB high at +200 mV and about 4 dB high on both paths at +50 mV. The circuit without imbalance has a product of its own on I at +57.9 dBm that the model lacks; with the switch core's schematic in place of its extraction that product falls under the floor (above +100 dBm), so it comes from the drawn core's capacitance, which the model does not take from its block decks. A late lo90 and an unequal drive add 1.2 dB or less to it, so the check gives bounds there. The iip2 row is held on the model's figure, as the specification sets it, and these gaps stay on the pending list (doc/notes/iip2-check-model-gap.md).

## Draws through the transistors

`make iip2-draws` ran six fixed-seed mismatch draws through the transistors on 2026-12-24 (tt, extracted core, tones at -38 and -44 dBm with a floor run each), beside the model's figure for the same seeds. The two do not see the same device draws (their switches' R_on deviations correlate by -0.23 to +0.61), so they are compared as distributions:

| | Worst of 6 (dBm) | Median of 6 (dBm) |
|---|---|---|
| transistors, worst of I and Q | +44.5 (draw 6, Q) | +50.4 |
| model, same seeds | +54.5 | +62.7 |
| model, 200 draws in CI (C2) | +49.3 (worst of 200) | +59.6 |

Every transistor draw meets +40 dBm. On I every draw's product lies within 6 dB of the drawn core's own no-imbalance product, so I gives bounds (at least +48.5 to +53.6 dBm) and Q sets the worst. The transistors' draws read about 10 dB under the model's, worst and median; if that holds over 200 draws, the worst transistor draw would lie near +39 dBm, against the specification's +40 dBm. That is an estimate from two small distributions, not a run (README, Draws through the transistors).

## Why not a stacked complementary current-reuse input

The reference design stacks a PMOS common-gate device on the NMOS one, so that both share one bias current and their transconductances add (Kim, Aparin and Larson, Section IV.A, equation 4), from a 2 V supply. Worked through for 1.08 V with the figures of our own stage at ss_cold:
- The NMOS source sits on R_S, which must carry the bias current and still be large beside 50 ohm for the match: about 0.21 V.
- A PMOS device on top needs the same on its own source resistor to vdd: another 0.21 V.
- That leaves 1.08 - 0.42 = 0.66 V for the two drain-source voltages in series. At gm/ID near 13 each device needs about 0.15 V of saturation voltage before any margin, and the shared drain also carries the RF voltage across the mixer input. The drain node of two stacked current sources has no DC level of its own, so it needs a common-mode loop, which takes part of the same 0.66 V. At ss_cold the thresholds are highest and both devices' gate-source voltages rise, while the budget does not.
- Our NMOS stage alone has 0.22 V of margin above saturation at ss_cold and 0.18 V at ss_hot (gm bench, `make report` on 2026-12-23), with R_L taking the rest of the supply.

So the stacked input does not fit at 1.08 V, and the IP uses the NMOS cross-coupled stage with a resistive load. These are hand estimates from the gm bench's operating point, not a simulation of a stacked stage.

## The behavioural model

megrim/model.py takes its parameters at each corner from two block decks of that corner and sample: benches/model_core.sp (LO path and switch core: each gate's waveform over one period, each branch's resistance, on-resistance and even-order term from DC runs at ±1 mA, a nominal unit's channel conductance against its gate level, and the core's capacitance with every switch off) and benches/model_gm.sp (the stage as a two-port seen from the core: short-circuit current, port voltage shorted and open, source impedance at 8 MHz, f_LO and 3 f_LO, and the even-order drain current from DC steps). The TIA's transimpedance and output noise come from benches/model_tia.sp with the model's R_mix across its inputs.

Each RF side of the core is a linear network that the LO switches periodically: the stage's drain behind C_ac, the core node, and four branches of R_deg, deg-node capacitance and switch. The model solves its periodic steady state exactly over 400 steps of each LO period, and reads the current into each TIA input at the wanted harmonic. This gives the conversion (and with it k and the port voltage under load), R_mix, and the IM2 currents of the four terms above, with the IF nodes closed through the TIA's input impedance. The gain is that current times the TIA's transimpedance, over the port voltage. The reference paper's own expressions (Section III, equation 3 for R_mix, Section IV.B, equation 5 for the gain) read 0.37 to 0.55 of our R_mix and 8 to 19 dB above our gain over 30 ohm to 10 kohm (README, R_deg sweep), so the model does not use them.

What the model leaves out: the TIA's own nonlinearity (its IIP3 is that of the stage alone), the gate's coupling to the RF node, and the channel capacitance of a conducting switch. Its own noise figure, from every thermal source of its network, reads 0.24 to 0.69 dB below the nf bench's estimate (README, Noise from the model), and the nf bench's estimate is the one that the nf_dsb row holds.
