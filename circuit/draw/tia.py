from sheet import Grid, Sheet

sheet = Sheet("tia.py", [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
         ("ipin", "vcm"), ("ipin", "ib"), ("iopin", "vdd"), ("iopin", "vss")])
grid = Grid(sheet, columns=6)


# BIAS
grid.nmos("Mb", "ib", "ib", "vss", "15u", "0.5u", 3, "bias diode, 50 uA from bias_tree, 3 units of 5 um")
grid.nmos("M0", "tail", "ib", "vss", "250u", "0.5u", 50, "tail 0.8 mA (50 units), saturated with 0.26 V across it")
grid.nmos("M7p", "aop", "ib", "vss", "100u", "0.5u", 20, "sink near 0.45 mA, 20 units")
grid.nmos("M7n", "aon", "ib", "vss", "100u", "0.5u", 20, "sink near 0.45 mA, 20 units")
grid.nmos("M11", "etail", "ib", "vss", "45u", "0.5u", 9, "common-mode pair tail 150 uA, keeps the mirror pole high")

# INPUT PAIR
grid.nmos("M1p", "d1p", "inp", "tail", "160u", "0.3u", 40, "0.4 mA, gm near 7 mS, area for flicker at the IF")
grid.nmos("M1n", "d1n", "inn", "tail", "160u", "0.3u", 40, "0.4 mA, gm near 7 mS, area for flicker at the IF")

# LOADS
grid.pmos("M3p", "vdd", "vcf", "d1p", "50u", "0.25u", 10, "load 0.4 mA at gm/ID near 8, L traded between flicker and mirror pole")
grid.pmos("M3n", "vdd", "vcf", "d1n", "50u", "0.25u", 10, "load 0.4 mA at gm/ID near 8, L traded between flicker and mirror pole")
grid.pmos("M4", "vdd", "vcf", "vcf", "8.3u", "0.25u", 2, "mirror diode at 75 uA, ratio trimmed so the pair balances at vcm")
grid.pmos("M5", "vdd", "vcr", "vcr", "8.3u", "0.25u", 2, "dummy diode, balances the pair's drains")

# SECOND STAGE
grid.pmos("M6p", "vdd", "d1p", "aop", "70u", "0.13u", 14, "gm near 5.5 mS at 0.45 mA, V_SG near 0.55 V sets the first-stage level")
grid.pmos("M6n", "vdd", "d1n", "aon", "70u", "0.13u", 14, "gm near 5.5 mS at 0.45 mA, V_SG near 0.55 V sets the first-stage level")

# COMPENSATION
grid.rppd("Rzp", "d1p", "mp", "2e-6", "3e-6", "nulling 430 ohm, zero beyond the second pole")
grid.rppd("Rzn", "d1n", "mn", "2e-6", "3e-6", "nulling 430 ohm, zero beyond the second pole")
grid.cmim("Cmp", "mp", "aop", "36e-6", "36e-6", "Miller 1.95 pF, differential PM above 70 deg")
grid.cmim("Cmn", "mn", "aon", "36e-6", "36e-6", "Miller 1.95 pF, differential PM above 70 deg")

# OUTPUT AND FEEDBACK
grid.rppd("Rop", "aop", "outp", "4e-6", "0.5e-6", "40 ohm output isolation, the loop bench breaks the loop here")
grid.rppd("Ron", "aon", "outn", "4e-6", "0.5e-6", "40 ohm output isolation, the loop bench breaks the loop here")
grid.rppd("Rfp", "outn", "inp", "2e-6", "42.9e-6", "R_TIA 5.6 kohm, gain margin at ss_hot on the drawn core")
grid.rppd("Rfn", "outp", "inn", "2e-6", "42.9e-6", "R_TIA 5.6 kohm, gain margin at ss_hot on the drawn core")
grid.cmim("Cfp", "outn", "inp", "26e-6", "26e-6", "C_TIA 1.0 pF, feedback pole near 31 MHz")
grid.cmim("Cfn", "outp", "inn", "26e-6", "26e-6", "C_TIA 1.0 pF, feedback pole near 31 MHz")

# COMMON-MODE FEEDBACK
grid.rppd("Rsp", "outp", "ocm", "0.5e-6", "38e-6", "sense 20 kohm, light load beside R_TIA")
grid.rppd("Rsn", "outn", "ocm", "0.5e-6", "38e-6", "sense 20 kohm, light load beside R_TIA")
grid.cmim("Csp", "outp", "ocm", "8e-6", "8e-6", "0.1 pF, cancels the sense pole")
grid.cmim("Csn", "outn", "ocm", "8e-6", "8e-6", "0.1 pF, cancels the sense pole")
grid.nmos("Me1", "vcf", "ocm", "etail", "8u", "0.3u", 2, "error pair at 75 uA, narrow to hold the common-mode loop gain down")
grid.nmos("Me2", "vcr", "vcm", "etail", "8u", "0.3u", 2, "error pair at 75 uA, narrow to hold the common-mode loop gain down")

# START-UP
grid.pmos("Mpu", "vdd", "vss", "su", "0.3u", "4u", 1, "weak pull-up, 2 uA")
grid.nmos("Mdet", "su", "ocm", "vss", "1u", "0.5u", 1, "holds su low once the output common mode is above 0.4 V")
grid.nmos("Msp", "d1p", "su", "vss", "2u", "0.3u", 1, "start-up pull-down, off in normal operation")
grid.nmos("Msn", "d1n", "su", "vss", "2u", "0.3u", 1, "start-up pull-down, off in normal operation")

# WIRE LOADS
grid.cpara("Cw1", "d1p", "vss", "10f", "wire estimate")
grid.cpara("Cw2", "d1n", "vss", "10f", "wire estimate")
grid.cpara("Cw3", "outp", "vss", "20f", "wire estimate")
grid.cpara("Cw4", "outn", "vss", "20f", "wire estimate")
grid.cpara("Cw5", "inp", "vss", "20f", "wire estimate")
grid.cpara("Cw6", "inn", "vss", "20f", "wire estimate")

sheet.write("tia.sch")
sheet.write_symbol("tia.sym", "tia")
