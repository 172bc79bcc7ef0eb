* sg13g2_ebufn_4 with a 1 MOhm pull-up on Z
.subckt three_state_pullup_1meg Z A TE_B VDD VSS
xbuffer Z A TE_B VDD VSS sg13g2_ebufn_4
rpull Z VDD 1meg
.ends
