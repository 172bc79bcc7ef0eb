// sg13g2_ebufn_4 driving one sg13g2_inv_1
module ebufn4_inv1 (a, y);
  input a;
  output y;
  wire z;

  sg13g2_ebufn_4 drv (.A(a), .TE_B(1'b0), .Z(z));
  sg13g2_inv_1 rcv (.A(z), .Y(y));
endmodule
