from sheet import Sheet

# Each stage is skewed toward the edge that starts its pulse, so the 25% pulse survives ss_cold.
STAGES = [
    ("1", "3u", "5u", "lo", "stage1", "weak side, ends the low pulse",
     "pulse starts here, 11 fF on the 100 ohm LO line"),
    ("2", "4u", "9u", "stage1", "stage2", "pulse starts here, fan-out 1.6",
     "weak side, ends the high pulse"),
    ("3", "8u", "15u", "stage2", "lob", "weak side, ends the low pulse",
     "pulse starts here, drives the last inverter and 15 fF of wire"),
]

sheet = Sheet("lo_driver.py")
for kind, net in [("ipin", "lo"), ("opin", "lob"), ("iopin", "vddlo"), ("iopin", "vss")]:
    sheet.port(kind, net)
for k, (tag, wn, wp, stage_in, stage_out, why_p, why_n) in enumerate(STAGES):
    sheet.mos("pmos", 400 * k, -100, f"MP{tag}", wp, "0.13u", 1, stage_out, stage_in, "vddlo", "vddlo", why_p)
    sheet.mos("nmos", 400 * k, 100, f"MN{tag}", wn, "0.13u", 1, stage_out, stage_in, "vss", "vss", why_n)
sheet.wire_load(1300, 0, "CW", "15f", "lob", "LO wire to the last inverter in the core, estimate")

sheet.write("lo_driver.sch")
sheet.write_symbol("lo_driver.sym", "lo_driver")
