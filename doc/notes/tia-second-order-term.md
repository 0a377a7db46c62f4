# The TIA's own second order in the model

The model held each TIA as a linear load, so it carried the IF swing that the TIA's finite loop gain leaves at 40 and 48 MHz but no 8 MHz product that the TIA makes itself. `make iip2-check` had placed 3.3 dB of IM2 on I and 4.9 dB on Q in the real TIAs at switch 0p's pin +200 mV (see the IIP2 check note). The model now has a fifth IM2 term, tia.

## Block run

benches/model_tia_im2.sp holds one TIA with bias_tree, its 2 pF output loads and the core held off at its inputs, exactly as the IF load deck does. Current tones at 40 and 48 MHz go into both inputs, each tone as a differential (d) or a common-mode (c) part, in four cases: dd, dc, cd and cc (the part at 40 MHz first). Each case reads the 8 MHz phasor of the differential output and of the differential and common-mode input voltages over 125 to 250 ns. Every case runs again with all currents negated and the two are averaged. The product does not change sign, and the start-up transient of the tones, which does, cancels. Without that, the slow common-mode loop left up to 15 dB more at 8 MHz than the common-mode products themselves.

The fit (megrim/tia_im2.py) gives twelve coefficients in V/A^2, each per conj(X_40) Y_48 of the half difference and half sum of the input currents. The model needs the input voltages too, because the TIA's product is a source inside a loop. We treat it as a Thevenin source at the inputs with an open-circuit output of its own. The core loads the inputs at 8 MHz (R_mix, the other path and the LO orders), and the model closes them through the same admittance and load matrices as the other terms. With the core's current I into the load, the output is Z_T I + v_out,open, so the term's current is I + v_out,open / Z_T.

Coefficients at tt, 20 uA per part and tone, with the extracted core held off (`python3 -m megrim.tia_im2 check`, 2026-12-24, schematic TIA):

| Quantity | Product | Changed TIA (V/A^2) | TIA before the change (V/A^2) |
|---|---|---|---|
| output | dd | 1.14e3 | 3.66e3 |
| output | dc | 1.66e5 | 6.91e5 |
| output | cd | 1.16e5 | 6.80e5 |
| output | cc | 1.27e3 | 3.79e3 |
| input, differential | dc | 4.03e4 | 3.21e5 |
| input, differential | cd | 2.89e4 | 3.20e5 |
| input, common-mode | dd | 1.96e5 | 4.81e5 |
| input, common-mode | cc | 4.34e4 | 3.50e5 |

Every one of the twelve products rises at 1.89 to 2.17 dB per dB between 20 and 10 uA and moves by 0.41 dB or less with the step limit halved to 200 ps, so all of them count. The dd and cc outputs and the dc and cd common-mode inputs would be zero in an exactly symmetric TIA. The extracted core's IF side gives them.

The full deck (eight transients of 252 ns, 400 ps step limit) takes 11.7 CPU s. The dd case alone takes 3.0 CPU s.

## Figures

The model at tt (`signoff sim checks/iip2_check.toml iip2_check_model --corner tt --samples 0`, 2026-12-24, extracted core, the other cells schematic), I / Q in dBm at the check's imbalances.

Changed TIA (C_TIA 2.2 pF, C_in 2.4 pF, 640 um pair):

| Imbalance | Without tia | With tia | switch | duty | gm | if_swing | tia |
|---|---|---|---|---|---|---|---|
| none | +112.4 / +108.2 | +84.0 / +83.6 | +108.4 / +90.8 | +121.2 / +110.9 | +229.2 / +216.7 | +109.6 / +90.8 | +83.7 / +83.2 |
| pin_50mv | +49.2 / +57.0 | +49.1 / +56.8 | +50.3 / +63.7 | +76.5 / +89.4 | +177.0 / +184.0 | +67.0 / +62.3 | +86.5 / +78.6 |
| pin_200mv | +36.7 / +46.2 | +36.5 / +46.1 | +37.6 / +50.4 | +66.9 / +79.0 | +154.9 / +164.5 | +56.1 / +54.3 | +72.8 / +72.4 |
| lo90_late | +107.5 / +101.1 | +83.9 / +83.2 | +114.8 / +90.4 | +119.0 / +109.5 | +209.2 / +207.9 | +106.3 / +88.7 | +83.8 / +83.2 |
| rf_drive | +95.7 / +95.5 | +82.6 / +82.4 | +102.2 / +95.0 | +121.2 / +110.9 | +153.6 / +141.1 | +101.5 / +89.5 | +83.7 / +83.2 |

TIA before the change (commit a745068~1 in a scratch copy, its TIA with the present model code), beside the transistors of the converged check:

| Imbalance | Transistors | Without tia | With tia | tia alone |
|---|---|---|---|---|
| none | +59.9 / refused | +99.1 / +90.0 | +77.9 / +77.4 | +77.5 / +77.4 |
| pin_50mv | +42.3 / +52.6 | +44.8 / +58.0 | +44.2 / +57.1 | +67.8 / +74.2 |
| pin_200mv | +32.1 / +42.3 | +33.7 / +47.3 | +33.3 / +46.5 | +59.8 / +66.8 |
| lo90_late | >= +53.3 / refused | +95.0 / +89.9 | +78.2 / +77.5 | +77.5 / +77.3 |
| rf_drive | >= +53.7 / refused | +91.9 / +97.7 | +78.3 / +77.8 | +77.4 / +77.4 |

The columns without the term repeat the recorded model figures to the digit, so the scratch copy reproduces the earlier model.

## What it shows

- The term does not close the gap. At +200 mV it takes the model from +1.6 to +1.2 dB above the transistors on I and from +5.0 to +4.2 dB on Q. At +50 mV it goes from +2.5 to +1.9 dB on I and from +5.4 to +4.5 dB on Q. The TIA's own product stands 26 dB (I) and 19 dB (Q) under the rest at +200 mV, because the common-mode tone current is only about 1% of the differential one.
- Its largest part is the differential input voltage of the dc and cd products, which the core's R_mix carries to the output through the TIA's noise gain (+62.6 / +68.9 dBm alone at +200 mV on the earlier TIA). The direct output of dc and cd, and the common-mode input voltage of dd, which the raised switch turns differential, follow near +69 / +82 dBm each.
- Without an imbalance, the term sets the model's figure: +77.9 / +77.4 dBm before the change and +84.0 / +83.6 dBm now, against +99.1 / +90.0 and +112.4 / +108.2 without it. The transistors' +59.9 dBm on I is still 18 dB lower.
- The TIA's mismatch matters more than the term at nominal. With mismatch, the TIA's halves turn the large common-mode product of two differential tones into a differential one. In two draws of model_iip2, the TIA deck with the draw's own mismatch moved the dd output coefficient from 1.1e3 to 3.5e3 and 1.8e4 V/A^2, and the draw's IIP2 (worse of I and Q) from +61.2 to +67.2 dBm and from +61.7 to +54.5 dBm. The transistors' draws read 8 to 13 dB under the model's (see the README), and this is a likely part of that.

The rest of the Q gap remains open. The next candidates are the TIA's product at the LO orders (the IF nodes carry 0.08 mV or less there, against 5.3 mV at 40 MHz, so we expect little) and the check's no-imbalance product on I, which adds to the imbalance's own product as a phasor.

## Draws

Since dd follows mismatch and the other products do not (with the draw's own dc, cd and cc the two draws moved by 0.01 dB), every model run takes dd from its own 2-transient deck run and the rest from the full deck run once at the corner without mismatch. That run is kept in build/model-cache/tia-im2 under a hash of the nominal header, the cells and the deck, so the 200 draws share it. This adds 3.0 CPU s to a draw of model_iip2 (about 6 s before), about 10 CPU minutes over 200 draws, and 12 s once.

A run of model_iip2 with the term (`signoff sim signoff/megrim_quad.toml model_iip2 --corner tt --samples 200 -j 2`, 2026-12-24, changed TIA) was stopped after 43 of its 200 draws for lack of time. Over those 43 draws the worst figure is +49.9 dBm (the tia term alone +48.4 dBm in its worst draw), the median +60.6 dBm, and 38 of 43 draws read +55 dBm or more. The recorded 200 draws without the term had their worst at +57.3 dBm. Both model rows would still be met, but the worst of 200 draws is not known yet.
