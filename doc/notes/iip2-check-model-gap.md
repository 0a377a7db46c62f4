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
