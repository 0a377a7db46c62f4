from sheet import Sheet

PHASES = ["0", "90", "180", "270"]
SWITCHES = [("0p", "mixp", "ifip"), ("0n", "mixn", "ifin"),
            ("180p", "mixp", "ifin"), ("180n", "mixn", "ifip"),
            ("90p", "mixp", "ifqp"), ("90n", "mixn", "ifqn"),
            ("270p", "mixp", "ifqn"), ("270n", "mixn", "ifqp")]
UNITS = 7
UNIT_WIDTH = "2u"

sheet = Sheet("switch_core.py")
for net in ["mixp", "mixn", "ifip", "ifin", "ifqp", "ifqn"]:
    sheet.port("iopin", net)
for phase in PHASES:
    sheet.port("ipin", f"lob{phase}")
for phase in PHASES:
    for side in "pn":
        sheet.port("ipin", f"vg{phase}{side}")
sheet.port("iopin", "vddlo")
sheet.port("iopin", "vss")

# LAST LO INVERTERS
for k, phase in enumerate(PHASES):
    x = 1200 * k
    sheet.mos("pmos", x, -900, f"MP{phase}", "28u", "0.13u", 7, f"lo{phase}", f"lob{phase}", "vddlo", "vddlo",
              "starts the gate pulse, full gate swing within the pulse at ss on the drawn core")
    sheet.mos("nmos", x, -700, f"MN{phase}", "24u", "0.13u", 6, f"lo{phase}", f"lob{phase}", "vss", "vss",
              "ends the gate pulse in 16 ps at tt, so the next phase starts after this one stops")

# SWITCHES WITH R_DEG, C_G AND R_G
for k, (switch, rf, out) in enumerate(SWITCHES):
    x = 600 * k
    phase = switch[:-1]
    sheet.resistor("rppd", x, -300, f"RD{switch}", "4e-6", "4.5e-6", rf, f"deg{switch}",
                   "R_deg 310 ohm, wide for matching")
    sheet.mim(x + 300, -300, f"CG{switch}", "14e-6", "14e-6", f"g{switch}", f"lo{phase}",
              "0.29 pF, about 11 gate loads for a near 0.92")
    sheet.resistor("rhigh", x + 300, -100, f"RG{switch}", "0.5e-6", "4.5e-6", f"g{switch}", f"vg{switch}",
                   "13.6 kohm, R_g C_g near 4 ns")
    for unit in range(UNITS):
        why = (f"unit 1 of {UNITS}, 14 um switch, R_on near 87 ohm at tt" if unit == 0
               else "unit switch, mismatch per unit")
        sheet.mos("nmos", x, 200 + 200 * unit, f"MS{switch}{unit + 1}", UNIT_WIDTH, "0.13u", 1,
                  f"deg{switch}", f"g{switch}", out, "vss", why)

# IF CAPACITORS AND RF WIRES
sheet.mim(5000, -300, "CCI", "45e-6", "45e-6", "ifip", "ifin", "C_c 3 pF")
sheet.mim(5000, 0, "CCQ", "45e-6", "45e-6", "ifqp", "ifqn", "C_c 3 pF")

sheet.write("switch_core.sch")
sheet.write_symbol("switch_core.sym", "switch_core")
