from sheet import Sheet

sheet = Sheet("lo_driver.py")
for kind, net in [("ipin", "lo"), ("opin", "lob"), ("iopin", "vddlo"), ("iopin", "vss")]:
    sheet.port(kind, net)

# One inverter ahead of the last one in the core. Every further stage erodes the 25% pulse more at
# ss than at ff, and that spread is what sets the overlap at ff.
sheet.mos("pmos", 0, -100, "MP", "24u", "0.13u", 6, "lob", "lo", "vddlo", "vddlo",
          "ends the low pulse on lob, trip point near vddlo/2 so the LO edges set the width")
sheet.mos("nmos", 0, 100, "MN", "12u", "0.13u", 3, "lob", "lo", "vss", "vss",
          "starts the low pulse on lob, 30 fF on the LO line with MP, 3 ps through 100 ohm")
sheet.wire_load(400, 0, "CW", "15f", "lob", "LO wire to the last inverter in the core, estimate")

sheet.write("lo_driver.sch")
sheet.write_symbol("lo_driver.sym", "lo_driver")
