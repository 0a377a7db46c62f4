# LO-harmonic terms of the frozen noise

## Problem

The frozen-phase `.noise` took its output across the IF nodes. At the LO harmonics the IF nodes are shunted by C_c (about 22 ohm at f_LO and 3 ohm at 7 f_LO), so the voltage there falls as 1/n for the same current, and every harmonic term came out n^2 too small beside its folding weight. At tt in phase 0 the RF source's density at 3 f_LO over its density at f_LO read 0.026 across the IF nodes and 0.228 as the current into the TIA, 9 apart, and the two readings were 25 and 49 apart at n = 5 and 7. The estimate at tt read 8.97 dB at 2 MHz.

## Fix

- The frozen decks place the blocks as mixer_top does, with a 0 V probe between the core and each TIA input, and `.noise` reads the differential probe current through two current-controlled voltage sources, which add no noise. The IP's netlists are unchanged.
- R_deg's and the switches' densities, read as current, rise with frequency. At tt in phase 0, R_deg's density relative to the source's fundamental is 1.53 at f_LO and 2.4 to 2.5 from 3 f_LO to 9 f_LO, and the switches' grows from 0.48 at f_LO to 4.0 at 15 f_LO. The bench therefore runs the odd harmonics up to 15 and adds the rest of the odd weights (pi^2/8 less those summed, 0.031) at the density of the 15th. It stops if that tail is more than 5% of F - 1. At tt the tail is 0.20 against F - 1 of 7.9.
- With the source's folding share at 0.031 (was 0.003), R_deg's at 2.05 (was 1.53) and the switches' at 0.91 (was 0.50), the estimate at tt is 9.48 dB at 2 MHz.
- `make nf-check` checks the estimate at tt against a transient with seeded pseudo-noise in series with rsp and with one R_deg. The RF source agrees within 0.03 dB. R_deg's total agrees within 0.27 dB up to 7 f_LO, though the transient puts 60% of its power at DC and the even harmonics, which the estimate does not count (see the README, section Noise figure).
