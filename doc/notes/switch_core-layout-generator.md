# Switch core layout: kit generator traps

## Problem

The first GDS of the switch core, drawn with the kit's Magic generators, failed in three places:

- Magic writes no EXTBlock (111/0) around rppd and rhigh, and no nSD (7/0) on rhigh. Read back for extraction, an rhigh without nSD is taken for an rppd and an rppd without EXTBlock is no resistor at all.
- The kit's KLayout deck found 83 M1.d errors (metal1 area under 0.09 um2) on the gate contacts of the MOS generator with `viagate 0`, and 8 M2.d errors (metal2 area under 0.144 um2) on the free end of each R_g.
- The cap_cmim generator clamps its sides to 30 um, so it cannot draw the 45 um C_c.

## Fix

- `layout/resistor_marks.py` copies the pSD of every rppd and rhigh cell in the written GDS onto EXTBlock, and for rhigh onto nSD too, which is how the kit's PCells draw them. `make layout` runs it after Magic and fails when it finds no resistor cell.
- Each switch unit gets a metal1 pad on its upper gate contact and its own via1 below the lower one, placed clear of the drain and source metal2. The inverters' outer gate contacts are joined by one metal1 bar, and the R_g pad that carries the vg pin is 0.4 um square.
- C_c is painted in the top cell with the generator's layer stack (metal5 0.6 um past the MIM, Vmim 0.2 um inside it). MIM.g allows a 75 um square, and LVS reads it as one cap_cmim of 45 by 45 um.

Magic also exits with code 0 when its script stops on an error, so the make rule deletes the GDS first and fails when none is written.
