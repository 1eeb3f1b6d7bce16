// ---------------------------------------------------------------------------
// false_path.v   nand2 of a signal and its own inverse
// ---------------------------------------------------------------------------

module false_path(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  wire n2;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand2_1 u2 (
    .A(a),
    .B(n1),
    .Y(n2)
  );
  sg13g2_nand2_1 u3 (
    .A(n2),
    .B(b),
    .Y(y)
  );
endmodule
