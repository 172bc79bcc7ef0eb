* made-up cell netlist
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
