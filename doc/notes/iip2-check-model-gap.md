# IIP2 check: the model reads low IM2 against the transistors

Failure. `make iip2-check` on 2026-12-23 (tt, extracted core) moved switch 0p's gate-bias pin above vgb and compared the transistors' IIP2 at 8 MHz with the model's for the same offset. They disagree by more than the check can explain:
- 100 mV offset, tones at -20 dBm: transistors +31.2 dBm on I, model +43.4 dBm.
- 200 mV offset, tones at -30 dBm: transistors +30.2 dBm on I and +40.9 dBm on Q, model +36.0 and +47.7 dBm.
- 200 mV offset, tones at -40 dBm: transistors +21.5 and +34.1 dBm. The 8 MHz product fell by 11.3 dB (I) and 13.2 dB (Q) for 10 dB less input, where IM2 falls by 20.
- No offset: transistors +39.1 dBm at -20 dBm and +57.3 dBm at -30 dBm on I (a product falling 38 dB for 10 dB), model +105 dBm.

Cause. Not found. What was seen:
- The tones sit in the passband, so at -20 dBm each tone swings the TIA outputs by 0.8 V and at -30 dBm by 0.24 V. The balanced product's slope near 4 points to higher-order products of these outputs, which is why the tones were lowered from -20 to -30 dBm after the first run.
- With the offset the product's slope stays near 1.1 to 1.3 between -30 and -40 dBm. At -40 dBm the 8 MHz bin is 13 to 16 dB above empty bins near it (28 and 36 MHz), so it is not the simulator's floor alone.
- The model holds each branch's even-order term at its value for the gate's on level over the whole window, and its switch conductance follows the gate alone. Near the edges of the window the overdrive is small and the branch much more nonlinear, and the RF voltage at the switch moves the instants at which it turns on and off. Neither is in the model, and both would make it read IIP2 high.

Second attempt. A version of the model whose second-order term follows the gate over the whole window was tried on the same block runs. Each switch then carries G V - G' V^2 / 2, with G' the slope of the nominal unit's channel curve at the gate's level at each step, so the edges count with their full weight. It gave +35.7 dBm on I (against +36.0 dBm) and +53.0 dBm on Q (against +47.7 dBm) at the 200 mV offset. The edges of the window do not explain the gap, so that version was not kept.

Fix. None yet. The figures are recorded in the README and the datasheet beside the model's. A third tone level (to tell a second-order product from a mix of orders), and a look at the overlap that the raised gate gives switch 0p with its neighbours on mixp, are the next steps.

Model with the IF load. The check's tones now sit outside the passband, at f_LO + 40 and f_LO + 48 MHz (2.472 and 2.480 GHz, IM2 at 8 MHz), and the model uses the same tones. At 40 to 48 MHz the TIA's loop gain is small, so the IF nodes are no longer virtual grounds. The model now closes them through the load that a new block deck (benches/model_load.sp) gives: the TIA with its 2 pF loads, C_c and the switches held off, as differential and common-mode impedance from 1 MHz to 12 GHz. The IF-node voltages at f + m f_LO for |m| up to 3 are solved with the switched core, and a frequency outside the sweep stops the model. With a sweep to 26 GHz, 7 harmonics moved every figure by at most 0.3 dB against 3. The model also has a fourth IM2 term, if_swing: each switch's R_on is moved by its IF node's voltage at one tone and carries the other tone's current. The slope comes from a nominal unit whose source and drain are stepped, which reads 10 to 15% above the slope against the gate because of the body effect. The term c I^2 comes from DC runs with the IF nodes held at vcm, so it does not hold this effect. Each known imbalance of the check is now a block deck setting, and the unequal RF drive uses the stage's response to both drive modes. The stage's even-order drain current now leaves the drain node, which it entered before, and that sign moves no total below by more than 0.8 dB.

The figures below come from the model at tt (`model_runs.iip2_at` for each case, 2026-12-24), with the header and cells of `signoff sim signoff/megrim_quad.toml model_if --corner tt --samples 0`, so the switch core is its extracted layout. Each pair is I / Q in dBm. The first column is the same block runs with ideal virtual grounds at the new tones.

| Imbalance | Ideal grounds | With the IF load | switch | duty | gm | if_swing |
|---|---|---|---|---|---|---|
| none | +104.5 / +90.7 | +99.1 / +90.0 | +108.2 / +92.8 | +121.1 / +110.9 | +230.5 / +218.4 | +96.8 / +99.1 |
| switch 0p's pin +50 mV | +49.2 / +60.7 | +44.8 / +58.0 | +52.3 / +65.2 | +76.4 / +89.5 | +178.2 / +185.2 | +49.4 / +62.7 |
| switch 0p's pin +200 mV | +36.3 / +47.3 | +33.7 / +47.3 | +39.6 / +52.0 | +66.8 / +79.0 | +156.1 / +165.7 | +39.8 / +54.7 |
| lo90 3 ps late | +107.7 / +90.5 | +95.0 / +89.9 | +112.5 / +92.5 | +118.8 / +109.4 | +211.0 / +209.7 | +94.2 / +99.0 |
| RF 1 dB and 5 degrees unequal | +101.4 / +95.7 | +91.9 / +97.7 | +105.3 / +97.4 | +121.1 / +110.9 | +153.3 / +141.3 | +94.2 / +102.7 |

What moved:
- The load lowers the switch term by 3 to 4 dB of IM2, and if_swing, which is about as large or larger, adds nearly in phase with it. With 200 mV on switch 0p the model now reads +33.7 dBm on I, 2.6 dB below the ideal grounds, and Q does not move.
- Without an imbalance the model reads +99.1 / +90.0 dBm, still far above the transistors' figures of this note.
- A late lo90 or an unequal drive alone gives no differential IM2 in a core whose two sides and whose 0 and 180 phases match, so those two cases read near the balanced one. What is left comes from the drawn core's own spread between phases.
- Over three mismatch draws (`signoff sim signoff/megrim_quad.toml model_iip2 --corner tt --samples 3`, 2026-12-24) the worst draw moved from +60.7 to +59.8 dBm and the best from +67.5 to +61.9 dBm, and if_swing (+65.4 to +67.6 dBm) now stands beside the switch term. The gain at 8 MHz rose by 0.11 dB at tt and 0.10 dB at ss_hot (model_gain and model_if benches, same date), and the model against the transistors reads 0.53 dB at tt, against 0.42 dB before.

## Converged check, 2026-12-24

The check was rebuilt: tones at f_LO + 40 and + 48 MHz, three levels from -32 to -44 dBm, a floor run, the no-imbalance runs beside every imbalance, the window from 300 to 550 ns in two halves, and a 1 ps step limit with the lowest level repeated at reltol=1e-5 (doc/notes/iip2-check-step-limit.md). With that, every product of the gate-bias offsets rises at 2.00 to 2.01 dB per dB, moves by 0.02 dB or less one step tighter, and its halves agree within 0.1 dB. The old gap of 6 to 14 dB and the slope near 1.1 were the simulator's own difference-frequency product.

Figures at -38 dBm per tone (`make iip2-check`, tt, extracted core), I / Q in dBm:

| Case | Transistors | Model with the IF load | Difference |
|---|---|---|---|
| no imbalance | +59.9 / +73.6 | +99.1 / +90.0 | +39.2 / +16.4 |
| switch 0p's pin +50 mV | +42.2 / +52.6 | +44.8 / +58.0 | +2.6 / +5.4 |
| switch 0p's pin +200 mV | +32.1 / +42.3 | +33.7 / +47.3 | +1.6 / +5.0 |

I agrees within 3 dB at both offsets. Q reads 5 dB high in the model at both, so the missing part scales with the offset as the modelled part does.

Attempts on the Q gap:
1. The IF nodes closed through the TIA's input impedance, and the IF-swing term (above). I moved from +36.3 to +33.7 dBm at 200 mV, toward the transistors' +32.1. Q did not move (+47.3).
2. The model's own resolution. 1600 time steps a period in place of 400 moved the 200 mV figures by 0.03 dB (scratch run of the model on the check's block runs). Seven LO harmonics at the IF nodes in place of three moved every figure by 0.3 dB or less (scratch run with the load sweep taken to 26 GHz).
3. A diagnostic run of the transistors with both TIAs replaced by ideal virtual grounds (0 V sources to vcm, the current read into R_TIA beside C_TIA by controlled sources; a scratch deck, not the IP), switch 0p's pin +200 mV, -38 dBm, same step limit. It gave +35.4 dBm (I) and +47.2 dBm (Q), against the model's +36.3 and +47.3 with ideal grounds. The core and the stage therefore agree within 0.9 dB on I and 0.1 dB on Q, and the real TIAs add 3.3 dB of IM2 on I and 4.9 dB on Q.

Cause. The gap lies in the TIAs. The model treats each TIA as a linear load, differential and common-mode, so it carries the IF swing that the TIA's finite loop gain leaves at 40 and 48 MHz (most of I's 3.3 dB) but no product that the TIA makes itself. With switch 0p raised, each path's tone currents at 40 and 48 MHz carry a common-mode part beside the differential one, and a TIA that is even slightly nonlinear mixes the two into a differential product at 8 MHz. Putting this into the model needs a block run of the TIA with two tones at its inputs, common-mode and differential, for its second-order coefficients. That is not built yet, so the item stays on the pending list.

## On the changed circuit, 2026-12-24

The TIA then gained its blocker filter (C_TIA 2.2 pF, C_in 2.4 pF) and a wider input pair, and the model gained the tia term (doc/notes/tia-second-order-term.md). `make iip2-check` ran again at tt on the extracted core and was stopped once the no-imbalance runs and both gate-bias offsets had finished. Their figures at -38 dBm, I / Q in dBm, beside the model with its tia term:

| Case | Transistors | Model | Difference |
|---|---|---|---|
| no imbalance | +57.9 / refused | +84.0 / +83.6 | +26.1 / |
| switch 0p's pin +50 mV | +44.7 / +52.9 | +49.1 / +56.8 | +4.4 / +3.9 |
| switch 0p's pin +200 mV | +34.3 / +42.9 | +36.5 / +46.1 | +2.3 / +3.3 |

Attempts on the Q gap, in order:
1. The IF nodes closed through the TIA's input impedance, with the IF-swing term (above). I moved toward the transistors, Q did not.
2. The model's own resolution (time steps, LO harmonics at the IF nodes). Nothing moved by more than 0.3 dB.
3. The TIA's own second order as a model term, from a TIA block deck with differential and common-mode current tones. It closed 0.8 dB of Q's 5.0 dB on the earlier TIA. On the changed circuit the Q gap at +200 mV is 3.3 dB, partly because the filter took the tones' swing off the TIAs.

What remains. At +200 mV the model reads 2.3 dB high on I and 3.3 dB on Q, just outside the 3 dB aimed at on Q. At +50 mV both read about 4 dB high, and there the circuit's own no-imbalance product on I (+57.9 dBm, 13.3 dB under the offset's product, absent from the model) can move the figure by up to 2 dB. That product survived the TIA change almost unchanged (+59.9 dBm before), so it comes from the core and the stage. Finding it is the next step. The lo90 and RF-drive cases were not rerun then; they ran later the same day (README, On the changed circuit), and the paragraphs below follow.

The no-imbalance product does not explain the +50 mV gap. Subtracting the no-imbalance run's 8 MHz phasor from the offset run's (same tones, level and window; a scratch reading of the check's run folders, 2026-12-24) leaves each offset's own product. The two phasors stand 170 to 180 degrees apart, so the offset's own product is larger than the total, and the model reads further high against it:

| Offset, -38 dBm | Total I / Q (dBm) | No imbalance I / Q | Offset's own I / Q | Model I / Q |
|---|---|---|---|---|
| +50 mV | +44.7 / +52.9 | +57.9 / +76.6 | +42.9 / +52.3 | +49.1 / +56.8 |
| +200 mV | +34.3 / +42.9 | +57.9 / +76.6 | +33.7 / +42.7 | +36.5 / +46.1 |

The offset's own product on I grows by 9.2 dB from +50 to +200 mV, and the model's by 12.6 dB, as a term linear in the offset does. So the transistors carry a part that grows more slowly than the offset and is largest, against the model, at the smaller offset. Its cause is not found; the check's table keeps the totals.

The no-imbalance product comes from the drawn core. The check's no-imbalance runs at -32 and -38 dBm ran again with the switch core's schematic in place of its extraction (a scratch copy of the check's cells file, the same header and deck, tt, 2026-12-24). The 8 MHz product fell into the floor: +111.3 and +101.8 dBm on I (slope 0.41, the floor's) and +106.7 and +107.4 dBm on Q, against +58.0 and +57.9 dBm on I and +76.6 dBm on Q with the extraction. The extracted core differs from the schematic by its capacitance alone, and the model takes from the core's block deck its conductances and gate waveforms but no capacitance of the core, so the model cannot carry this product. The extraction's largest differences between the two sides are at the IF nodes (ifin 23.6 fF and ifip 10.2 fF to ground, ifqn 23.9 fF and ifqp 9.5 fF), at mixp and mixn (4.1 and 6.4 fF to ground), and in gate-to-IF coupling (g270p to ifip 1.5 fF, most of the others 0.02 to 0.45 fF).

Not the gate-to-IF coupling. The -38 dBm no-imbalance run (that level alone, so with no slope or tighter run) ran once more on the extraction with its 34 capacitors between a gate or gate-bias node and an IF node removed (scratch cells file, same date): +57.1 dBm on I and +69.2 dBm on Q, against +57.9 and +76.6 dBm with them. Which of the other differences of the drawn core makes the product (the IF nodes' or mixp and mixn's capacitance to ground, or the couplings at the degeneration nodes) was not run.
