* sg13g2_ebufn_4 with a 50 kOhm pull-up on Z
.subckt three_state_pullup_50k Z A TE_B VDD VSS
xbuffer Z A TE_B VDD VSS sg13g2_ebufn_4
rpull Z VDD 50k
.ends
