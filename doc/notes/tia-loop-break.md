# Breaking the TIA loops

R_TIA, C_TIA and the common-mode sense resistors all connect to the output nets inside the tia cell, so no series break can be made from the ports. Each output therefore passes through a 40 ohm rppd (Rop, Ron) between the second-stage drain (aop, aon) and the output pin. In normal use it only isolates the 2 pF load.

The loop bench opens these resistors with `alter` (length set to 1 m) and puts Tian probes across them, from the pin to the internal drain net. One run injects voltage and one injects current, both antisymmetric for the differential loop and symmetric for the common-mode loop. The loop gain is T = (Ti Tv - 1)/(Ti + Tv + 2), with Tv = -v(aop)/v(outp) and Ti the ratio of the current into the amplifier side to the current into the load side. We checked the formula in a scratch deck against a controlled-source loop with a known gain of 50 and a 1 kohm to 1 kohm split, and it agreed to the printed digits.

The bench depends on the instance names XRop and XRon and the net names aop and aon. A renamed device or net makes the bench stop with an error, so it cannot pass silently.
