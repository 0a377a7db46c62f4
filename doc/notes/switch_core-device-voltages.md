# Gate voltages of the switches and the last LO inverters

The rx bench prints the largest gate-to-source and gate-to-drain voltage over its window for two groups of sg13_lv devices in the core:

- switch_vg_max_v, the eight switches, from each gate (g0p and so on) to its R_deg side (deg0p) and to its IF node
- lo_inv_vg_max_v, the four last LO inverters, from each input (lob0) to vss, to vddlo and to its output (lo0)

The SG13G2 Process Specification gives the thin-oxide devices a gate voltage of at most 1.65 V at 125 C (section 2.1 for NMOS and 2.2 for PMOS, Process Control Parameters). The specification's highest supply, 1.32 V, is the lower of the two, so it is the limit we hold these figures to.

| Figure | tt | ff_cold |
|---|---|---|
| switch_vg_max_v | 1.00 V | 1.07 V |
| lo_inv_vg_max_v | 1.28 V | 1.40 V |

(rx bench, schematic)

## Problem

The switches keep 0.25 V of margin at ff_cold, since the gate swings on C_g around vgb and never reaches a full supply across the oxide. The last inverters do not. At ff_cold their input lob rises to 1.40 V, 80 mV above vddlo, for about 10 ps just before each falling edge. This is the Miller step of the lo_driver's last stage: its input rises fast and couples through the gate-drain capacitance into lob before the NMOS pulls it down. The core inverter shows the same step on its own output (lo0 dips to -0.06 V before it rises), so the input-to-output voltage reaches 1.39 V.

The step comes with the fast edges that the 25% pulse needs at the slow corners (see the note on the LO driver pulse width). It stays 0.25 V under the process rating, but a limit of 1.32 V on lo_inv_vg_max_v is not met at ff_cold. That figure stays unmet and open until the LO path is changed.
