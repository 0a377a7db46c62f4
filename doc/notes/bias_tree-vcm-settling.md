# vcm settling in the whole-receiver runs

## Problem

In the rx bench vcm and the output common mode were still moving through the 250 ns window, about 14 mV above their final level at the window's start at tt. The differential outputs were not affected, but the figures of common-mode error depended on when the window began.

A scratch run of the rx deck at tt with no tone, saved from t = 0, shows the cause. The operating point is found with the LO inputs at rest, so every switch gate starts at vgb with its C_g charged to that level. Once the LO runs, each gate rides on its own LO node through C_g and its mean must come back down to vgb through R_g. The charge of eight C_g flows into vgb, which sits 3 kohm above vcm in the same bias chain:

| Node | At rest | Peak after LO start | At 100 ns |
|---|---|---|---|
| gate g0p, mean over 8 LO periods | 0.808 V | 1.027 V | 0.829 V |
| vgb | 0.808 V | 0.936 V | 0.827 V |
| vcm | 0.653 V | 0.743 V | 0.667 V |

vgb and vcm then recover through the vcm replica diode and its 5.3 kohm with a time constant of 46 ns, and the TIAs' common-mode loops carry vcm to the outputs. The gate nodes alone settle in about 4 ns (R_g C_g), so the slow part is the shared bias chain.

## Fix

A stiffer vcm would need more current in the bias chain, and nothing in the specification asks for a fast start of the LO. We kept the circuit and preset the slow nodes in the rx and iip3 benches instead:

- An operating point gives vgb and vcm, and `.ic` holds both at those levels at the start of the transient. Without that, the clamped gate nodes would pull vgb down through R_g during the transient's own operating point.
- A short switching run of two LO periods after five gives each gate's drop from its mean to its mid-low level. At the start every LO input is low, so each gate is preset to vgb less its own drop (0.31 V at tt).

With the presets, vcm moves by 0.74 mV and the output common mode by 0.82 mV across the window at tt (rx bench, schematic), and the settle before the window was cut from 100 ns to 50 ns. In a scratch run of the same deck at tt, saved from 20 ns, a window from 50 ns and one from 100 ns gave the same gain and S11 within 0.001 dB. The image rejection read 95 dB from 50 ns and 126 dB from 100 ns, both far above the specification's 30 dB, so the small residue is left in.
