// sg13g2_ebufn_4 driving the A pin of a second sg13g2_ebufn_4
module ebufn4_ebufn4 (a, y);
  input a;
  output y;
  wire z;

  sg13g2_ebufn_4 drv (.A(a), .TE_B(1'b0), .Z(z));
  sg13g2_ebufn_4 rcv (.A(z), .TE_B(1'b0), .Z(y));
endmodule
