# Switch core layout: deg node wiring

## Problem

At RF an off switch's deg node hangs behind its R_deg, so every fF on it shunts common-gate drain current away from the on branch. In the first drawn core each deg net carried 37 to 43 fF of extracted wiring against 13 fF of device capacitance. About 12 fF of it went to the switch's own IF net, because the drain and source stubs ran side by side on metal2, 0.31 um apart, from the unit up past the IF trunks. Between 8 and 11 fF went to vss and the rest to the neighbouring trunks, which ran 0.8 um apart over the whole 77 um of the row.

On the gm bench at tt, k (the share of the common-gate drain current that reaches the IF) was 0.374 with the extracted core.

## Fix

The unit row, its slot order and the R_deg row are unchanged. The wiring around them was redrawn:

- The unit generator is called without its own via1 and metal2 on drain and source (`viadrn 0 viasrc 0`). Its full-height metal2 strips faced each other 0.31 um apart over the whole unit width.
- Only the drain leaves upwards, through one via1 at the top of the drain strip and a metal2 stub to the deg trunks. Nothing else lies above the row. The IF and vss shield tracks are gone from that channel.
- The sources join four metal3 IF tracks that run over the units at minimum pitch, from a via stack at the height of their own track. A source pad is wide rather than tall, so it stays 0.21 um clear of the gate via below.
- Every trunk is 0.2 um wide and ends 0.5 um past its outermost unit, R_deg segment or gate line, instead of at the end of the row.
- The deg trunks sit at a 1.2 um pitch. The gate trunks are separated by empty tracks, 2.2 um apart.
- The vias onto the 0.2 um trunks are no taller than the trunk. A via2 of 0.3 um next to a via3 of 0.3 um left 0.005 um notches on the trunk, which the kit's deck flags as M3.b.

We kept the rule that each drain stub runs on to the far trunk of its phase, so that both switches of a phase carry the same metal.

## Results

Sum of the extracted capacitors on each net, from `signoff extract`:

| Net | Before (fF) | After (fF) |
|---|---|---|
| deg0p, deg0n | 36.9, 37.5 | 14.5, 15.8 |
| deg90p, deg90n | 39.6, 40.0 | 17.6, 17.5 |
| deg180p, deg180n | 42.1, 41.5 | 18.8, 18.7 |
| deg270p, deg270n | 43.4, 42.8 | 19.5, 18.2 |
| deg to own IF | 10.2 to 12.4 | 2.0 to 2.6 |
| g0p, g0n | 28.6, 29.3 | 24.3, 24.4 |
| g90p, g90n | 27.9, 27.7 | 23.9, 23.6 |
| g180p, g180n | 26.5, 26.2 | 22.5, 22.3 |
| g270p, g270n | 25.2, 25.0 | 21.4, 20.9 |
| lo0 to lo270 | 32.3 to 32.7 | 32.3 to 32.7 |
| mixp, mixn | 13.4, 15.0 | 13.4, 15.0 |

The gm bench at tt gives k = 0.429 with the new core (0.374 before). The block measures 173.7 by 110.9 um (19,264 um2, 21,383 um2 before). The deg pitch was tried at 1.2, 1.6, 2.4 and 3.2 um while the trunks were still 0.4 um wide, which gave deg270p 21.8, 22.2, 24.9 and 28.3 fF. A wider pitch costs more in longer drain stubs than it saves on the trunks.

## What remains

The deg nets still carry 15 to 20 fF, above the aim of about 12 fF. The largest part is now coupling between deg nets (6 fF on deg0p, 11 fF on deg270p), because a one-row common-centroid array needs trunks of about 60 um. The outer tracks are the worst, since their stubs are longest. Reaching 12 fF will take a two-dimensional array with trunks a quarter as long. With 7 units per switch, no grid with an even number of rows puts a switch's centroid on the array's centre, since the sum of an odd number of half-integer heights is never zero. Four rows at heights of 2, 1, -1 and -2 pitches, 14 units per row, do allow it in that direction. Three switches take the row counts (2,1,3,1) from the top, three take (1,3,1,2), one (3,0,2,2) and one (2,2,0,3). Across the rows, a dummy in the centre column puts the units on integer positions. That array was not drawn.
