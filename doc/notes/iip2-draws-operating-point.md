# IIP2 draws on the changed circuit: the operating point under mismatch

Failure. `signoff sim checks/iip2_check.toml iip2_draws --corner tt --samples 4 -j 4` ran on 2026-12-24 on the circuit with the TIA's blocker filter and its 640 um input pair (477 CPU minutes, 60.5 minutes of wall time). All four draws were refused. In each draw at least one of the four runs of benches/iip3.sp (reference, -38 dBm, -44 dBm, floor) warned of a singular matrix at outqn while it found its operating point: true gmin stepping failed, source stepping completed, and the warning followed. The runs went on to the end, but megrim/spice.py voids any run with that warning, so no draw has a figure.

| Draw | Runs with the warning |
|---|---|
| tt_sample_1 | reference, -38 dBm, -44 dBm, floor |
| tt_sample_2 | -44 dBm |
| tt_sample_3 | floor |
| tt_sample_4 | reference, -38 dBm, -44 dBm, floor |

Cause, as far as it was found. The same deck finds its operating point without mismatch (the iip3, blocker and model_gain benches in the clean-clone CI run of c5f22ae) and found it with mismatch on the earlier TIA (draws 1 and 2 on the circuit before the change). The iip3 deck starts vgb, vcm and the switch gates with .ic but gives the TIAs' signal nodes and ibias no start. The nf and IF load decks stopped on the same kind of warning after the input pair was widened, and a .nodeset of the TIA nodes to vcm, with ibias and vcm, mended them. The TIA also has a latched state with its outputs at ground.

Fix. Not made in this round. The next step is the same .nodeset in benches/iip3.sp (outip, outin, outqp, outqn, each TIA's ocm, ibias and vcm), which every whole-receiver bench that uses the deck then shares, so it must go through CI before the draws run again. The item stays on the pending list.
