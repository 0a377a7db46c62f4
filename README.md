# megrim-quad

megrim-quad is a 2.4 GHz quadrature downconversion mixer IP for the low-IF receiver of a wearable health-patch radio, on IHP SG13G2 with 1.2 V sg13_lv devices only. A capacitor cross-coupled common-gate stage turns the differential RF voltage into current, a double-balanced I/Q switch core commutates it with a four-phase 25% LO, and two Miller TIAs turn the I and Q currents into voltage at a 2 MHz IF. Every switch has a matched rppd resistor R_deg in series, larger than its on-resistance at every corner, so that switch mismatch barely moves the second-order products. The main figure is uncalibrated IIP2.

```
rfp ─┐                  ┌─ ifip ─┐            ┌─ outip
     ├─ gm_cccg ─ C_ac ─┤        ├─ tia (I) ──┤
rfn ─┘    │             │ switch │            └─ outin
          │ vbn         │  core  ├─ ifin ─┘
          │             │        ├─ ifqp ─┐            ┌─ outqp
     bias_tree ── vcm ──┤        │        ├─ tia (Q) ──┤
          │             │        ├─ ifqn ─┘            └─ outqn
        ibias           └───┬────┘
                   lob0 lob90 lob180 lob270
                            │
             lo_driver x4  ─┴─ lo0 lo90 lo180 lo270
```

## Results

RESULTS_TABLE

## Ports of mixer_top

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfp, rfn | in | DC near 0.21 V | 50 ohm per side through an external DC block |
| lo0, lo90, lo180, lo270 | in | 0 to vddlo, 25% duty | lo90 is a quarter period after lo0 |
| ibias | in | 50 uA into the pin | reference current, sunk by the IP |
| vcm | out | near 0.65 V | common-mode reference, no DC load |
| vgb | out | near vcm + 0.15 V | switch gate bias, no DC load |
| vg0p, vg0n, vg90p, vg90n, vg180p, vg180n, vg270p, vg270n | in | DC | gate bias of each of the eight switches, tied to vgb in use |
| outip, outin, outqp, outqn | out | DC at vcm | each loaded by 2 pF |
| vdd | supply | 1.08 to 1.32 V | transconductance stage, TIAs, bias |
| vddlo | supply | 1.08 to 1.32 V | LO drivers and the last LO inverters |
| vss | ground | 0 | |

For RF above the LO, Q leads I by 90 degrees.

Each switch has its own gate-bias pin, so that a later IIP2 trim can move the switch on ifip against the one on ifin in each phase. One pin per phase would move both switches of a phase together and could not cancel an imbalance of the form (S0p - S0n) + (S180n - S180p).

## Design

- `circuit/` holds one xschem schematic and symbol per leaf cell (gm_cccg, switch_core, lo_driver, tia, bias_tree) and `mixer_top.spice`, which joins them. tia, bias_tree, switch_core and lo_driver are drawn from device lists by the scripts in `circuit/draw/` (`make schematics`). gm_cccg is drawn by hand.
- `benches/` holds the ngspice decks. `megrim/` holds the measurements: the coherent DFT on ngspice's own time points (`tones.py`), the figures of the rx and iip3 benches, and the noise figure estimate (`nf.py`).
- `doc/design_review.rst` keeps the review of the plan and what covers each finding. `doc/notes/` keeps a note on each design failure met, with its cause and fix.

The stacked complementary current-reuse input of the reference paper (Kim, Aparin and Larson, "A Resistively Degenerated Wide-Band Passive Mixer with Low Noise Figure and +60dBm IIP2 in 0.18 um CMOS") is not used. A PMOS stacked on the NMOS common-gate device needs about 2 V of supply, and the IP runs from 1.08 to 1.32 V.

## Noise figure

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure here is an estimate. The nf bench takes it from three kinds of run at the same corner:
- a switching transient of gm_cccg, the LO path and the core with the IF nodes held at vcm, for the gate levels, the mixer's IF resistance R_mix and its conversion transconductance, at 2 MHz and at 8 MHz
- `.noise` of the whole circuit in each of the four frozen LO phases at n f_LO + f_IF (n = 1, 3, 5, 7), which gives each RF-side source's density at the core output as a ratio to the RF source resistor's, weighted by the 25% mixer's harmonic conversion
- `.noise` and `.ac` of a TIA in place with the core held off at its inputs and R_mix as a noiseless stand-in across them, for the TIA's own output noise and its transimpedance

The bench reports the worse of 2 MHz and 8 MHz as nf_dsb_db. It also prints nf_frozen_db, the same estimate with the TIA's noise gain taken from the frozen state (C_c alone at its inputs), which reads low.

## Sign-off

The project needs `signoff`, the installed sign-off command (see `signoff help`). It runs the benches at the corners of `signoff/megrim_quad.limits.toml`, a copy of the locked limits, and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names each part not built yet with its reason.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, make and signoff, two commands do all the set-up and the work:

```
make rx      # the whole receiver at typical: gain, S11, image rejection, I/Q phase, supply current
make test    # pytest, then signoff run on every configuration in signoff/
```

`make rx` runs at tt. `make BENCH CORNER=ss_cold` runs one bench at another corner (rx, iip3, nf, core, loop, gm, gm_two_tone, startup). CI runs `.ci/run`, which installs the Python packages, runs `make test` and prints `signoff/pending`.

## CPU time

CPU_TABLE
