// ---------------------------------------------------------------------------
// reconverge.v   nand2 into a21oi with a reconvergent input
// ---------------------------------------------------------------------------

module reconverge(a, b, c, d, e, f, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  input e;
  wire e;
  input f;
  wire f;
  output y;
  wire y;
  wire n1;
  wire n3;
  wire n4;
  sg13g2_nand2_1 u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sg13g2_nor3_2 u2 (
    .A(a),
    .B(d),
    .C(e),
    .Y(n3)
  );
  sg13g2_a21oi_1 u3 (
    .A1(n1),
    .A2(c),
    .B1(n3),
    .Y(n4)
  );
  sg13g2_xor2_1 u4 (
    .A(n4),
    .B(f),
    .X(y)
  );
endmodule
