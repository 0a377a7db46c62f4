# IIP2 draws on the changed circuit: the operating point under mismatch

Failure. `signoff sim checks/iip2_check.toml iip2_draws --corner tt --samples 4 -j 4` ran on 2026-12-24 on the circuit with the TIA's blocker filter and its 640 um input pair (477 CPU minutes, 60.5 minutes of wall time). All four draws were refused. In each draw at least one of the four runs of benches/iip3.sp (reference, -38 dBm, -44 dBm, floor) warned of a singular matrix at outqn while it found its operating point: true gmin stepping failed, source stepping completed, and the warning followed. The runs went on to the end, but megrim/spice.py voids any run with that warning, so no draw has a figure.

| Draw | Runs with the warning |
|---|---|
| tt_sample_1 | reference, -38 dBm, -44 dBm, floor |
| tt_sample_2 | -44 dBm |
| tt_sample_3 | floor |
| tt_sample_4 | reference, -38 dBm, -44 dBm, floor |

Cause, as far as it was found. The same deck finds its operating point without mismatch (the iip3, blocker and model_gain benches in the clean-clone CI run of c5f22ae) and found it with mismatch on the earlier TIA (draws 1 and 2 on the circuit before the change). The iip3 deck starts vgb, vcm and the switch gates with .ic but gives the TIAs' signal nodes and ibias no start. The nf and IF load decks stopped on the same kind of warning after the input pair was widened, and a .nodeset of the TIA nodes to vcm, with ibias and vcm, mended them. The TIA also has a latched state with its outputs at ground.

Fix. benches/iip3.sp now starts the four TIA outputs and each TIA's ocm at vcm, and ibias at 0.6 V, with .nodeset. A scratch bench ran the four cases of each draw for 2 ns only (the operating point, the gate-level run and the start of the transient) through `signoff sim` at tt with mismatch, on 2026-12-24:

| Deck | Draws 1 to 4 | Draws 1 to 6 | ff_cold, ss_cold, ss_hot, tt without mismatch |
|---|---|---|---|
| before | 10 of 16 runs warned (the table above) | not run | ff_cold: none warned (the other corners not run here) |
| .nodeset on the TIA outputs, ocm, ibias and the four IF nodes | none warned | none warned | tt, ss_cold and ss_hot: none warned; ff_cold: all four runs warned, at mixn |
| .nodeset on the TIA outputs, ocm and ibias (kept) | (within draws 1 to 6) | none warned | none warned at any of the four |

At ff_cold the start on the IF nodes left mixn singular; why was not looked into, and the IF nodes get no start. Without mismatch the kept deck finds the same operating point: over the first 2 ns of the -38 dBm run every saved node moved by at most 3.6 uV at ff_cold against the deck before, and by at most 13 nV at tt against the deck that also started the IF nodes (the deck before was not compared at tt). The clean-clone CI run of 2327127, with the kept deck, gave the figures of c5f22ae for the blocker and model_gain benches to the digits the README shows but for 0.33839 against 0.3384 dB of desense and 0.16132 against 0.16133 dB of model gain error, and moved the iip3 bench's intercept from +11.427 to +11.400 dBm.
