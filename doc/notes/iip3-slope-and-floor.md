# IM3 slope and floor of the iip3 bench

The intercept used to come from one tone level, -30 dBm per tone, where the IM3 product sits at -69 dBc. Nothing showed that the product was third-order rather than a floor of the simulator. The bench now runs the two tones at -30 and -36 dBm and a fourth run with no tone. Its post-processing refuses the intercept unless the IM3 slope between the levels lies within 2.5 to 3.5 dB/dB and the product at both levels stands at least 20 dB above the floor.

We kept the second level 6 dB below the first, so that both levels stay 22 dB or more under the specification's -8 dBm. In a scratch run at tt (schematic) a third level at -24 dBm gave a slope of 3.03 against 3.00 between -30 and -36 dBm, so the lower pair is the cleaner one.

## The floor with no tone

The first floor came from the no-tone run alone, at 8 MHz. In the schematic it read -264 dBm (equivalent input power) at tt, far below anything the tolerances can resolve, because a balanced circuit with no signal gives the same numerical error on both outputs and the differential output cancels it. It cannot show how well the simulator resolves a product in the presence of the tones.

The post-processing therefore also reads the outputs of each two-tone run at 4 and 12 MHz. The tones and the LO are all multiples of 8 MHz, so no product of them can land on an odd multiple of 4 MHz, and what is found there is the simulator's own floor. At tt it was -156 dBm beside the -30 dBm tones and -161 dBm beside the -36 dBm tones, which leaves 45 dB above the weaker product at -116 dBm. The margin figure is the least of the margins over both floors, both levels and I and Q. The no-tone run stays in, since an extracted or mismatched core will no longer cancel its own spurs at 8 MHz.

## Settling

With the slow bias nodes preset (see the note on vcm settling), every run of the bench now spans 300 ns with the 250 ns window from 50 ns. A scratch run at tt, saved from 20 ns, shows how the checks respond when the settle is cut further:

| Window start | IIP3 | Slope | Floor beside the tones | Margin |
|---|---|---|---|---|
| 30 ns | 3.84 dBm | 2.65 | -118 dBm | 10 dB |
| 40 ns | 4.22 dBm | 2.94 | -134 dBm | 24 dB |
| 50 ns | 4.29 dBm | 3.01 | -155 dBm | 44 dB |
| 100 ns | 4.29 dBm | 3.01 | -168 dBm | 55 dB |

The start of the run leaves a decaying residue that raises the floor beside the tones, and at 30 ns both checks refuse the result. From 50 ns the intercept agrees with the 100 ns window within 0.01 dB.

## On the extracted core: a product on the image side

Failure. With the drawn core extracted, the clean-clone CI run of 2026-12-23 refused the intercept at tt. The IM3 slope between -30 and -36 dBm was 1.95 on I and 3.92 on Q, and the floor check would have refused it too (10 dB of margin beside the tones, against 20).

Cause, as far as it was found. We split each run's 8 MHz outputs into the part on the wanted side, (I - jQ)/2, and the part on the image side, (I + jQ)/2. For the reference tone these are -32.8 dBV and -98.7 dBV (66 dB of image rejection).

| Two-tone run | Wanted side | Image side |
|---|---|---|
| -24 dBm per tone | -68.1 dBV, 81 deg | -110.2 dBV, -119 deg |
| -30 dBm per tone | -86.1 dBV, 85 deg | -101.1 dBV, 152 deg |
| -36 dBm per tone | -102.0 dBV, 136 deg | -104.0 dBV, 159 deg |

- The wanted side is a clean third-order product from -24 to -30 dBm: 18.0 dB for 6 dB, with its phase held within 4 degrees.
- The image side stays near -101 to -110 dBV at every level. It does not scale with any one power. At -36 dBm it was within 2 dB of the wanted side, and so it turned I and Q apart.
- It is about 2e-4 of the 88 MHz image of the first tone at the output (-27.9 dBV), which is near the simulator's reltol of 1e-4.
- Between the two halves of the 250 ns window, the I output at 8 MHz held within 0.4 dB and 1 degree at -36 dBm, but the Q output moved by 5 dB. Whether the image-side part settles within the window was therefore not shown.
- What makes it was not found. On the schematic core both slopes were 3.00 between -30 and -36 dBm, so there it was too small to matter.

Fix. The two levels moved up 6 dB, to -24 and -30 dBm per tone. Both stay 16 dB or more below the specification's -8 dBm and 30 dB or more below the measured intercept, and the wanted-side product now stands 15 dB or more above the image-side part. The window is one 8 MHz period, 50 to 175 ns, which every tone and the LO divide. The floor bins beside the tones moved from 4 and 12 MHz to 16 and 24 MHz, where no product of the two tones' IF images (88 and 168 MHz) below sixth order lands.

Result, `signoff sim signoff/megrim_quad.toml iip3 --corner tt --samples 0` on the extracted core (2026-12-23):
- IIP3 +6.60 dBm (I +6.66, Q +6.60).
- Slopes 2.87 on I and 3.09 on Q.
- IM3 25.2 dB above the floor beside the tones (-124.0 dBm equivalent input), with the no-tone floor at -137.9 dBm.
- The four runs took 20.3 CPU minutes, on a machine shared with the R_deg sweep.

## On the TIA with its blocker filter

Failure. After C_TIA went to 2.2 pF and C_in to 2.4 pF, the clean-clone CI run of 6d58793 (2026-12-24) refused the intercept at tt with IM3 slopes of 1.55 (I) and 0.88 (Q). `signoff sim` of the same bench repeated it.

Cause. Two things, found one after the other.
- The start transient. Every tone starts at full size, and the 88 and 168 MHz currents that it sends into the TIAs leave a transient that decays with the TIA's feedback time constant, now 12 ns at tt against about 6 ns before. A scratch run of the -24 dBm case to 425 ns showed the bins at 16 and 24 MHz near -72 to -80 dBV in the 50 to 175 ns window and near -115 to -136 dBV from 175 ns on, falling 0.73 dB a nanosecond. The 8 MHz product read -71.9 / -70.3 dBV from 50 ns and -79.8 / -79.5 dBV once settled. From 125 ns it is within 0.1 dB of the settled value.
- The tolerance. With the window from 125 ns, the slope rose to 4.4 (I) and 4.2 (Q). Repeats of the two-tone runs at reltol=1e-5 moved the product at -24 dBm by 0.9 dB (I) and 0.5 dB (Q), and the product at -30 dBm by 9.2 dB and 6.1 dB. With the TIA no longer adding its own IM3 at 88 and 168 MHz, the product at -30 dBm is about 10 dB weaker than before (-113 against -103 dBm) and reltol=1e-4 no longer resolves it. A third level at -36 dBm at reltol=1e-5 gave slopes of 2.6 (I) and 3.8 (Q) with the Q phase moved by 120 degrees, so that level is out of reach at 1e-5.

Fix. The two-tone runs and the no-tone run span 250 ns and are read from 125 to 250 ns. The no-tone run settles from its preset operating point with the same time constant, and read -118.8 dBm from 50 ns. The two-tone runs take reltol=1e-5 and the reference and no-tone runs keep 1e-4. The levels stay at -24 and -30 dBm.

Result, `signoff sim signoff/megrim_quad.toml iip3 --corner tt --samples 0` on the extracted core (2026-12-24):
- IIP3 +11.43 dBm (I +11.43, Q +11.43).
- Slopes 3.06 on I and 3.30 on Q.
- IM3 28.9 dB above the floor beside the tones (-130.7 dBm), with the no-tone floor at -149.6 dBm.
- The four runs took 40 CPU minutes, with about ten other runs on the machine. The two-tone runs at 1e-5 store twice the time points of the same runs at 1e-4.

One step tighter again. Both two-tone runs of that bench were repeated at reltol=1e-6 outside CI (scratch copies of its decks, 2026-12-24, about 2.1 times the time points of 1e-5):

| Run | I at 1e-5 (dBm) | I at 1e-6 (dBm) | Q at 1e-5 (dBm) | Q at 1e-6 (dBm) |
|---|---|---|---|---|
| -24 dBm per tone | -94.86 | -94.95 | -94.87 | -94.61 |
| -30 dBm per tone | -113.22 | -113.83 | -114.68 | -113.58 |

- The product at -24 dBm, which gives the intercept, moves by 0.08 dB (I) and 0.26 dB (Q), so the figure counts. At 1e-6 the intercept reads +11.30 dBm.
- The product at -30 dBm moves by 0.61 dB on I and by 1.09 dB on Q. The Q product at the lower level therefore misses the rule that one step tighter moves it by under 1 dB, by 0.09 dB, and the slope check on Q rests on a product resolved to about 1.1 dB. The slopes at 1e-6 are 3.15 (I) and 3.16 (Q), in range as at 1e-5.
- The bench keeps reltol=1e-5 for its two-tone runs. A third tone level or a 1e-6 run in CI would cost another 15 to 30 CPU minutes, and the row stands 19 dB clear of its limit.
