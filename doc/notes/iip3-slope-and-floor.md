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
