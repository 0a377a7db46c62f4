# gm_cccg device width

## What went wrong

The first cut used sg13_lv_nmos at W = 28 um (14 fingers of 2 um), L = 0.13 um, at 0.7 mA per side. The gm bench at tt gave gm/ID near 9.5, not 14. At 25 uA/um the short device is still in strong inversion. Gm into the stand-in load was 7.6 mS and the per-side input resistance was 63 ohm, so the stage fell short on gain and sat off the 50 ohm match.

## Fix

We kept the current and the 2 um finger and widened the device to 42 fingers (W = 84 um). At about 8 uA/um, gm/ID is near 13 at tt and 15 at ss_cold. The extra gate capacitance pulled A down from 0.95 to 0.87, so C_cp was raised from 1 pF to 1.5 pF, which brings A back to 0.91. A wider device gives little more: 112 um reaches gm/ID 14.4 but S11 worsens by 2 dB from the added input capacitance.

The vbn replica must follow at the same finger width. With three 2 um fingers at 50 uA and 4.2 kohm under the source, the side current is 0.69 mA at tt. A replica drawn as a single 5 um finger moved the side current by about 5% in the same bench, so the replica must not use a wider finger.

## Notes on the figures

- The bench defines A as |v_gs| / (2 |v(rfp)|). The gate follows the opposite pin through C_cp, so A = (1 + a)/2, where a is the C_cp divider ratio. A therefore reads higher than C_cp / (C_cp + C_gs).
- gm.gm_ms is the current into the stand-in load, so it already contains the share lost to R_L and the drain capacitance. The drain current per side is near 2 A gm, about 17 mS at tt.
