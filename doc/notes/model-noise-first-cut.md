# Model noise figure, first cut

Failure 1. The first run of the stage deck with its noise sweeps ran none of them. ngspice printed "no such variable" and "Frequency of 0 is invalid" for every sweep, and still exited 0.

Cause. A vector made with `let` belongs to the plot that is current when it is made. Each noise analysis makes its own plots current, so f_LO, set once before the loop, was gone from the first sweep on.

Fix. f_LO and the number of orders are `.csparam` entries of benches/model_gm.sp, which every plot sees, and each sweep's bounds are computed just before it. The model's deck runs are refused on any log line that begins with "Error" (megrim/spice.py), so the bench would have stopped rather than read the missing sweeps.

Failure 2. The model's noise figure reads 0.2 to 0.7 dB below the nf bench's estimate at the four corners (README, Noise from the model), against an aim of 0.5 dB. At tt it reads 8.79 dB against 9.48 dB at 2 MHz.

Cause. The stage's own shares agree within 3% (pair 0.618 against 0.606, R_L 0.367 against 0.359, R_S 0.176 against 0.172 at tt). The gap lies in the shares that are referred to the source through the core's conversion: the TIA (3.01 against 3.75), R_deg (1.52 against 2.05) and the switches (0.82 against 0.91). At tt the model's conversion is 0.50 dB above the nf bench's switching transient at 2 MHz (gain 25.38 against 24.88 dB) and its R_mix is 8% higher (2431 against 2255 ohm). Against the transient check of the nf bench, the model's RF source fundamental reads 0.64 dB high (11.37 against 10.56 nV/rtHz) and R_deg of switch 0p reads 0.56 dB low (9.50 against 10.13 nV/rtHz), while its split of R_deg over the harmonics up to the 7th matches the transient's within 2% of the total at each harmonic (58% at DC and the even harmonics, against 60%).

All of this points at the core node and the deg nodes carrying too little capacitance in the model while a switch conducts. The model's switches are pure conductances, and its core capacitance comes from a run with every switch off. One nominal switch unit at tt, its source and drain tied and driven at f_LO against its gate and bulk, shows 5.33 fF at the on level (1.65 V) and 3.73 fF at the off level (0.615 V), so the seven units of one switch add about 11 fF of channel capacitance while they conduct, shared between the deg and IF ends. A scratch run of the model at tt with 10 fF added at every deg node (blocks of `signoff sim signoff/megrim_quad.toml model_if --corner tt --samples 0`, 2026-12-24) gave R_mix 2253 ohm, a gain at 8 MHz of 24.68 dB (the rx bench gives 24.64 dB) and a noise figure of 9.33 dB at 2 MHz, with the TIA's noise still taken at the old R_mix. With 5 fF it gave 2339 ohm and 9.06 dB.

Fix. None in this change. Giving each switch its channel capacitance over the period would move the model's gain, passband and IIP2 as well, so it needs its own check against the model_gain row and the IIP2 check. Until then the model's noise figure is a lower estimate, and the nf bench's estimate stays the figure that the nf_dsb row holds.
