# Breaking the TIA loops

R_TIA, C_TIA, the common-mode sense network and the 2 pF load all connect to the output pins inside or beside the tia cell, so no series break can be made from the ports. Each output therefore passes through a 5 ohm rppd (Rop, Ron, 40 um by 0.5 um) between the second-stage drain (aop, aon) and the output pin. It serves only as the break point. Its pole with the 4.3 pF or so that hangs on the pin lies near 7 GHz, and it sits inside both loops.

The loop bench opens these resistors with `alter` (length set to 1 m) and puts a copy of each (same width and length) in series with a Tian probe, on the amplifier side: aop, then the copy, then the probe, then the pin. So the loops that it measures hold the resistors exactly as the receiver does. Before it opens them, the deck compares the length and width of each copy with the resistor in the cell and stops with an error where they differ. A scratch run with one copy 4.5 um wide stopped that way.

One run injects voltage and one injects current, both antisymmetric for the differential loop and symmetric for the common-mode loop. The loop gain is T = (Ti Tv - 1)/(Ti + Tv + 2), with Tv = -v(b)/v(outp), where b is the node between the copy and the probe, and Ti the ratio of the current into the amplifier side to the current into the load side. We checked the formula in a scratch deck against a controlled-source loop with a known gain of 50 and a 1 kohm to 1 kohm split, and it agreed to the printed digits.

The bench depends on the instance names XRop and XRon and the net names aop and aon. A renamed device or net makes the bench stop with an error, so it cannot pass silently.
