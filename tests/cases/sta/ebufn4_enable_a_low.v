// sg13g2_ebufn_4 enabled from a port with A tied low, Z on an output port
module ebufn4_enable_a_low (te_b, z);
  input te_b;
  output z;

  sg13g2_ebufn_4 drv (.A(1'b0), .TE_B(te_b), .Z(z));
endmodule
