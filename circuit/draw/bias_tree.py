from sheet import Grid, Sheet

sheet = Sheet("bias_tree.py", [("ipin", "ibias"), ("opin", "vbn"), ("opin", "vcm"), ("opin", "vgb"),
         ("opin", "ibti"), ("opin", "ibtq"), ("iopin", "vdd"), ("iopin", "vss")])
grid = Grid(sheet, columns=5)

grid.nmos("MB0", "ibias", "ibias", "vss", "6u", "2u", 1, "sinks the 50 uA reference, L 2 um and strong inversion against DIBL")
grid.nmos("MB1", "vbp", "ibias", "vss", "6u", "2u", 1, "copies 50 uA into the PMOS diode")
grid.pmos("MP0", "vdd", "vbp", "vbp", "120u", "2u", 24, "PMOS reference diode, L 2 um so outputs hold 50 uA down to 0.19 V")
grid.pmos("MP1", "vdd", "vbp", "ibti", "120u", "2u", 24, "50 uA to the I TIA bias diode")
grid.pmos("MP2", "vdd", "vbp", "ibtq", "120u", "2u", 24, "50 uA to the Q TIA bias diode")
grid.pmos("MP3", "vdd", "vbp", "vgb", "120u", "2u", 24, "50 uA down the vgb and vcm chain, 0.19 V across it at ss_cold")
grid.pmos("MP4", "vdd", "vbp", "vbn", "120u", "2u", 24, "50 uA into the common-gate replica, 0.23 V across it at ss_cold")
grid.rppd("Rgb", "vgb", "vcm", "1e-6", "15.36e-6", "4 kohm, vgb 0.2 V above vcm, so the switches conduct near 20% of the period at ss")
grid.nmos("Mrep", "vcm", "vcm", "vrs", "20u", "0.3u", 4, "TIA input device replica, 2.5 uA/um as in the pair")
grid.rppd("Rcm", "vrs", "vss", "1e-6", "20.3e-6", "5.3 kohm, 0.26 V for the TIA tail")
grid.nmos("Mcg", "vbn", "vbn", "vsr", "6u", "0.13u", 3, "gm_cccg replica, 3 of its 42 fingers of 2 um (1/14)")
grid.rppd("Rsr", "vsr", "vss", "1e-6", "16.2e-6", "4.2 kohm, 14 R_S with R_S = 300 ohm")
grid.cmim("Cvcm", "vcm", "vss", "30e-6", "30e-6", "1.35 pF bypass against LO and RF feedthrough")
grid.cmim("Cvgb", "vgb", "vss", "30e-6", "30e-6", "1.35 pF bypass against LO and RF feedthrough")
grid.cmim("Cvbn", "vbn", "vss", "30e-6", "30e-6", "1.35 pF bypass against LO and RF feedthrough")

sheet.write("bias_tree.sch")
sheet.write_symbol("bias_tree.sym", "bias_tree")
