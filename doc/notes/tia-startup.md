# TIA start-up latch

The TIA has a second stable state. With vdd up and ibias off, leakage through the PMOS loads lifts the first-stage outputs (d1p, d1n) to vdd. When ibias arrives, the sinks pull the outputs to ground and R_TIA takes the inputs with them, so the input pair stays off. The common-mode pair only controls the load current, and with the outputs low it turns the loads off, so nothing pulls d1 down. In a scratch run at ss_cold (schematic), started with vdd up and d1 at vdd, a TIA without a start-up path still sat at an output common mode of 0.09 V after 3 us.

Our first fix was an NMOS from each d1 node to the sense midpoint (ocm) with its gate on vcm. It opened a new latch. When d1 fell below ocm the device conducted the other way, clamped ocm near 0.39 V with the outputs at vdd, and the operating point at tt settled there.

The start-up path now pulls d1 to vss. A weak PMOS (2 uA) pulls node su high, and an NMOS with its gate on ocm holds su low once the output common mode passes about 0.4 V. Two small NMOS from d1p and d1n to vss, gated by su, are off in normal operation (under 1 nA at every corner in the operating point). From the latched state the output common mode passes 0.6 V within 45 ns at ss_cold.

The startup bench first ran only from all nodes at 0 V. That run never reaches the latch, because the outputs float up during the vdd ramp, and it passed with the start-up path removed. The bench now adds a second run with vdd already up and d1 preset to vdd. Without the start-up path that run reads cm_err_mv = 618 at ss_cold, and with it 2.1 (startup bench, schematic).
