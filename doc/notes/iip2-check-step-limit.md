# IIP2 check: the simulator's own product at the difference frequency

Failure. The first IIP2 check put its tones at f_LO + 4 and + 12 MHz, inside the passband, and its 8 MHz product rose only 1.1 to 1.3 dB per dB with switch 0p's gate-bias pin 200 mV up. Review runs with the tones at f_LO + 40 and + 48 MHz showed that at the project's reltol of 1e-4 an unbalanced two-tone run makes a difference-frequency product of its own. It rises 1 dB per dB of tone level, holds over the window, vanishes with one tone, and falls only 4 to 7 dB at reltol=1e-5.

Cause. The transient's step is set by the local error control, and the error estimate follows the envelope of the two tones, which beats at 8 MHz. The step sequence is then modulated at 8 MHz, and so is the integration error of every large signal in the circuit (the LO above all). In a balanced circuit the two halves see the same error and it cancels; with an imbalance it does not.

Runs. Scratch runs on 2026-12-24, tt, extracted core, switch 0p's pin 200 mV above vgb, tones at -38 dBm, window 300 to 425 ns (one 8 MHz period), each a single whole-receiver transient:

| reltol | Step limit | 8 MHz on I (dBV) | 8 MHz on Q (dBV) | CPU s |
|---|---|---|---|---|
| 1e-5 | 4 ps | -87.33 | -98.01 | 1460 |
| 1e-6 | 4 ps | -88.21 | -98.34 | 2200 |
| 1e-4 | 1 ps | -90.90 | -101.16 | 1225 |
| 1e-5 | 1 ps | -90.91 | -101.16 | 1487 |

With a 1 ps step limit the step stays at the limit nearly everywhere outside the LO edges, whose breakpoints repeat every period, so the step sequence no longer follows the tones. reltol=1e-4 and 1e-5 then agree within 0.01 dB, while at the 4 ps limit reltol=1e-5 still reads 3.6 dB high on I, and reltol=1e-6 2.7 dB high at half again the cost. With no imbalance at -38 dBm (reltol=1e-5, 4 ps) the product was -118.3 dBV on I, 31 dB under the unbalanced one.

Fix. The two-tone runs of `make iip2-check` and `make iip2-draws` use a 1 ps step limit at reltol=1e-4, and the check repeats the lowest tone level of every imbalance at reltol=1e-5 and refuses a figure that moves by more than 1 dB. A 1 ps run of 550 ns costs about 26 CPU minutes, against about 31 at reltol=1e-5 with the 4 ps limit.

Second failure. The first full check with the 1 ps limit stopped every two-tone run at 476.87 ns with "timestep too small". Past 2^-21 s (476.84 ns) the rounding step of the simulation time grows to 1.06e-22 s, and a deck of the four LO pulse sources and RC loads alone showed ngspice then taking steps of that size at the LO breakpoints, which the receiver cannot converge. With `.option minbreak=1e-18` the same deck took no such step, and the rerun check passed 550 ns in every run. The option only merges breakpoints closer than 1e-18 s.
