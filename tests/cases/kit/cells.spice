* Small cell netlist for port reading
.subckt tiny_inv_2 Y A VDD VSS
MN0 Y A VSS VSS nmos w=1u l=130n
MP0 Y A VDD VDD pmos w=2u l=130n
.ends

.subckt tiny_inv Y A VDD VSS
MN0 Y A VSS VSS nmos w=0.5u l=130n
MP0 Y A VDD VDD pmos w=1u l=130n
.ends

* Header split over two lines and followed by parameters
.SUBCKT tiny_nand2 Y A
+ B VDD VSS wn=0.74u wp=1.12u
MN0 Y A n1 VSS nmos w=wn l=130n
MN1 n1 B VSS VSS nmos w=wn l=130n
MP0 Y A VDD VDD pmos w=wp l=130n
MP1 Y B VDD VDD pmos w=wp l=130n
.ENDS
