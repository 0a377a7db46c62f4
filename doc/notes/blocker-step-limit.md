# Blocker bench: settling and step limit

The blocker bench (megrim/blocker.py) runs benches/iip3.sp twice at once. The reference run has two -50 dBm wanted tones at f_LO + 8 and + 12 MHz. The blocked run has the 12 MHz tone beside two -20 dBm blockers at f_LO + 40 and + 48 MHz, and the row reads the blockers' 8 MHz product there. That product must count near -90 dBm, about 70 dB under the blockers, which is where the simulator's own difference-frequency product matters (see the note on the IIP2 check's step limit). The settling time and the step limit below were chosen from runs on the circuit as it stood on 2026-12-24, before the change to the TIA and its IF inputs.

Every run below is a scratch run on 2026-12-24 at tt on the extracted core, one ngspice process per run and three at once on a shared machine. Each is benches/iip3.sp with the bench's parameters, the project's reltol=1e-4 unless stated, and `.option minbreak=1e-18` as the bench sets it. CPU time is user and system time from `/usr/bin/time`. Products are referred to the input through the reference run's 8 MHz gain, as the bench does.

## Settling

The blockers move the DC levels of the slow nodes. Taken over a 250 ns window, the mean of vcm lies 0.3 mV above its settled level when the window starts at 25 ns, vgb 0.5 mV and the RF-side node mixp 0.6 mV. They settle with the bias chain. We ran the blocked case for 800 ns with a 1 ps step limit and took the 8 MHz output over 250 ns windows from several start times. The residue is the phasor difference from the window starting at 500 ns, referred to the input. The gain change is that of the wanted tone at 12 MHz against the same late window.

| Window start | Residue on I (dBm) | Residue on Q (dBm) | 12 MHz gain on I (dB) | 12 MHz gain on Q (dB) |
|---|---|---|---|---|
| 50 ns | -110.4 | -114.8 | -0.0076 | -0.0047 |
| 100 ns | -122.8 | -120.9 | -0.0013 | -0.0006 |
| 125 ns | -126.8 | -142.3 | -0.0003 | +0.0002 |
| 150 ns | -140.0 | -129.2 | -0.0003 | -0.0008 |
| 200 ns | -162.5 | -156.6 | 0.0000 | +0.0001 |

The window of the blocked run starts at 150 ns, where the residue is 39 dB or more under -90 dBm and can move a product there by 0.1 dB at most. A start at 100 ns would have saved about 85 CPU seconds, but its residue could move a -90 dBm product by 0.25 dB, and the coming change lowers the TIA's feedback pole, which slows the IF path. The reference run has no blockers. Its gains at 8 and 12 MHz agree within 0.001 dB between windows starting at 50 ns and later, so its window starts at 50 ns.

## Step limit

The blocked run from 150 to 400 ns:

| Step limit | reltol | Product on I (dBm) | Product on Q (dBm) | Error against 1 ps, I (dBm) | Error against 1 ps, Q (dBm) | CPU s |
|---|---|---|---|---|---|---|
| 4 ps | 1e-4 | -76.745 | -77.526 | -113.0 | -112.6 | 621 |
| 2 ps | 1e-4 | -76.641 | -77.407 | -131.1 | -132.6 | 675 |
| 1 ps | 1e-4 | -76.625 | -77.392 | | | 1170 |
| 4 ps | 1e-5 | -76.667 | -77.431 | -123.0 | -124.4 | 1147 |
| 2 ps | 1e-5 | -76.658 | -77.421 | -125.0 | -126.2 | 1148 |

The error is the magnitude of the 8 MHz phasor difference from the 1 ps run at reltol=1e-4, referred to the input. The reference run (50 to 300 ns, 4 ps) took 452 CPU seconds.

Today's product is large, so every setting moves it by far less than 1 dB one step tighter:
- 4 ps moves by +0.08 dB (I) and +0.10 dB (Q) at reltol=1e-5.
- 2 ps moves by -0.017 dB (I) and -0.015 dB (Q) at reltol=1e-5.

By that rule alone 4 ps is the cheapest setting. We use 2 ps for the blocked run anyway, for two reasons:
- At 4 ps the simulator's own product lies near -113 dBm, only 23 dB under the -90 dBm that the row holds the product to. At the limit it could move the product by up to 0.6 dB, and the circuit change may move it further. At 2 ps it lies near -131 dBm, 41 dB under.
- At 4 ps, reltol=1e-5 removes only part of that error (from -113 to -123 dBm against 1 ps), as in the IIP2 check, so the tighter run of `make blocker-check` would not show it reliably there. At 2 ps the step limit holds the step, and reltol=1e-5 changes the product by under 0.02 dB.

At ss_cold the product lies at the row's limit (-90.53 dBm on I, -98.84 dBm on Q in the bench's run of 2026-12-24), so we repeated the blocked run there with the same scratch setup. One step tighter (reltol=1e-5, 1165 CPU s) it moved by +0.028 dB (I) and +0.018 dB (Q), and with a 1 ps limit (1377 CPU s) by +0.020 dB and -0.007 dB. The bench's run lies -143 dBm (I) and -155 dBm (Q) from the 1 ps run.

The 2 ps run costs 54 CPU seconds (9%) more than the 4 ps run. The 1 ps run costs 1.7 times as much and changes the product by 0.016 dB. The reference run keeps the deck's 4 ps, since it carries no small product.

Every run carries `.option minbreak=1e-18`, as the IIP2 check's runs do, so that a longer run does not stall past 477 ns (the 800 ns settling run needed it). The check's tighter run carries it too, so that only reltol differs from the bench's run.
