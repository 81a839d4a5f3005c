//------------------------------------------------------------------------
// vote_foreign.v  vote_mapped.v with a cell that is not built
//------------------------------------------------------------------------

module vote(a, b, c, majority, parity);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output majority;
  wire majority;
  output parity;
  wire parity;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  INVX1 _10_ (
    .A(_01_),
    .Y(_02_)
  );
  NAND2X1 _11_ (
    .A(_02_),
    .B(_06_),
    .Y(_03_)
  );
  NAND2X1 _12_ (
    .A(_01_),
    .B(a),
    .Y(_04_)
  );
  XOR2X1 _13_ (
    .A(_03_),
    .B(_04_),
    .Y(parity)
  );
  NAND2X1 _14_ (
    .A(_09_),
    .B(a),
    .Y(_05_)
  );
  NAND2X1 _15_ (
    .A(_05_),
    .B(_00_),
    .Y(majority)
  );
  INVX1 _16_ (
    .A(a),
    .Y(_06_)
  );
  INVX1 _17_ (
    .A(c),
    .Y(_07_)
  );
  INVX1 _18_ (
    .A(b),
    .Y(_08_)
  );
  NAND2X1 _19_ (
    .A(_07_),
    .B(_08_),
    .Y(_09_)
  );
  NAND2X1 _20_ (
    .A(c),
    .B(b),
    .Y(_00_)
  );
  NAND2X1 _21_ (
    .A(_09_),
    .B(_00_),
    .Y(_01_)
  );
endmodule
