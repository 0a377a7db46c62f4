# TIA loops with the mixer in place

The loop bench first loaded each TIA with a stand-in for the core (C_c, and 1.1 kohm with 2 pF per side). It now holds the whole of mixer_top: bias_tree, gm_cccg, the LO drivers, the switch core and both TIAs. A short switching run of the whole circuit gives each gate's on and off level at mid-pulse, as the core bench reads them. Each of the four LO phases is then frozen in turn through the gate-bias pins, and both TIAs are measured in every phase with the loop break at the output resistors (doc/notes/tia-loop-break.md). In each phase one TIA sees its own switches on and the other sees all of its switches off.

At tt the two states differ:

| Loop | Own switches on | Own switches off | Stand-in |
|---|---|---|---|
| Differential, PM | 70.3 deg | 67.5 deg | 71.6 deg |
| Common mode, PM | 57.9 deg | 60.1 deg | 58.1 deg |

With its switches off, a TIA's inputs see only C_c and the off switches, so the differential loop crosses higher (61 MHz against 52 MHz) and loses about 3 degrees. The bench reports the worst over the four phases and over I and Q, and prints the on and off cases beside it. The stand-in case was dropped, since every in-place case holds a real load.

## Problems met on the way

- Vectors made with `let` after the switching run belong to the transient plot. A phase counter created there could not be found from the AC plots, so every phase was set up as phase 0 while the deck still printed figures. Every vector that the AC loop updates is now made before the first analysis, in the constant plot.
- The `save` list of the switching run stays in force for the later analyses, so the AC runs first held only the gate nodes. The deck now names the AC probes in a second `save`.
- Every `ac` computes its own operating point. For the whole circuit, plain Newton iteration failed from the default start and ngspice fell back to gmin and then source stepping in each of the 32 runs, which took 62 CPU s at tt. A `.nodeset` on vcm and the four outputs, at the level of vcm from the bench's own first operating point, lets Newton converge directly. The bench now takes about 6 CPU s.
- A failed AC run leaves the previous plot current, and its measures would read that plot again. The deck compares the plot name before and after each run, and resets each measure to a sentinel, so that either failure stops the bench before it prints.
