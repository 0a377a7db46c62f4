from sheet import Sheet

# Each stage is skewed toward the edge that starts its pulse, so the 25% pulse survives ss_cold.
STAGES = [
    ("1", "2u", "3.5u", "lo", "stage1", "weak side, ends the low pulse",
     "pulse starts here, 8 fF on the 100 ohm LO line"),
    ("2", "2.5u", "5.5u", "stage1", "stage2", "pulse starts here, fan-out 1.5",
     "weak side, ends the high pulse"),
    ("3", "4.5u", "8u", "stage2", "lob", "weak side, ends the low pulse",
     "pulse starts here, fan-out 1.7 into the last inverter"),
]

sheet = Sheet("lo_driver.py")
for kind, net in [("ipin", "lo"), ("opin", "lob"), ("iopin", "vddlo"), ("iopin", "vss")]:
    sheet.port(kind, net)
for k, (tag, wn, wp, stage_in, stage_out, why_p, why_n) in enumerate(STAGES):
    sheet.mos("pmos", 400 * k, -100, f"MP{tag}", wp, "0.13u", 1, stage_out, stage_in, "vddlo", "vddlo", why_p)
    sheet.mos("nmos", 400 * k, 100, f"MN{tag}", wn, "0.13u", 1, stage_out, stage_in, "vss", "vss", why_n)

sheet.write("lo_driver.sch")
sheet.write_symbol("lo_driver.sym", "lo_driver")
