# bias_tree mirror accuracy

The bench's 50 uA enters an NMOS diode and is copied into a PMOS diode, which feeds five PMOS outputs (ibti, ibtq, the vgb and vcm chain, and the vbn replica). The vgb output sits only 0.19 V below vdd at ss_cold.

The first cut used 30 um by 1 um NMOS and 60 um by 1 um PMOS, both in weak inversion. The NMOS copy delivered 60.5 uA at tt instead of 50 uA, from drain-induced threshold shift between the diode at 0.45 V and the copy at 0.7 V. Narrowing the PMOS outputs by 5/6 restored 50 uA at tt, but at ss_cold the copy carried 54 uA and the vbn output, then only 0.19 V below vdd, lost another 6%. The replica ran at 42.5 uA and vbn sat about 35 mV low, which would have starved the common-gate stage at the corner where its gain is tightest.

Moving to 6 um by 2 um NMOS in strong inversion and 120 um by 2 um PMOS keeps both replica currents between 48 and 54 uA at the four corners (operating point, schematic, with the common-gate replica at three 2 um fingers). vcm is 0.653 V at tt and 0.731 V at ss_cold, and vbn is 0.767 V at tt.
