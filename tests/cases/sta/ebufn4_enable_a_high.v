// sg13g2_ebufn_4 enabled from a port with A tied high, Z on an output port
module ebufn4_enable_a_high (te_b, z);
  input te_b;
  output z;

  sg13g2_ebufn_4 drv (.A(1'b1), .TE_B(te_b), .Z(z));
endmodule
