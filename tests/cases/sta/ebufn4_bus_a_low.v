// sg13g2_ebufn_4 on a bus with a disabled sg13g2_ebufn_4 (A low) and one sg13g2_inv_1
module ebufn4_bus_a_low (a, y);
  input a;
  output y;
  wire z;

  sg13g2_ebufn_4 drv (.A(a), .TE_B(1'b0), .Z(z));
  sg13g2_ebufn_4 off (.A(1'b0), .TE_B(1'b1), .Z(z));
  sg13g2_inv_1 rcv (.A(z), .Y(y));
endmodule
