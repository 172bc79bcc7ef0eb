// inv_8, nand3_1 and inv_8 in a row for the k-factor study
module kfactor_path (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2;

  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(b), .C(c), .Y(n2));
  sg13g2_inv_8 u3 (.A(n2), .Y(y));
endmodule
