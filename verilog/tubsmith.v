// tubsmith.v  Behaviour of the tub-smith cells
// Written by char/verilog.tcl from cells.tcl; do not edit.
// Specify delays from the Liberty at 3.3 V and 25 C, input slew 0.45 ns, load 0.012 pF.
`timescale 1ns / 1ps

module INVX1 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !A;
    specify
        (A => Y) = (0.203, 0.178);
    endspecify
endmodule

module NAND2X1 (A, B, Y, VDD, VNB, VSS);
    input  A;
    input  B;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !(A & B);
    specify
        (A => Y) = (0.148, 0.181);
        (B => Y) = (0.173, 0.155);
    endspecify
endmodule

module AOI21X1 (A, B, C, Y, VDD, VNB, VSS);
    input  A;
    input  B;
    input  C;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !(A & B | C);
    specify
        (A => Y) = (0.210, 0.242);
        (B => Y) = (0.211, 0.243);
        (C => Y) = (0.211, 0.148);
    endspecify
endmodule

module TAPBB (VDD, VNB, VSS);
    inout  VDD;
    inout  VNB;
    inout  VSS;
endmodule

module FILL (VDD, VNB, VSS);
    inout  VDD;
    inout  VNB;
    inout  VSS;
endmodule

module ENDCAP (VDD, VNB, VSS);
    inout  VDD;
    inout  VNB;
    inout  VSS;
endmodule

module INVX2 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !A;
    specify
        (A => Y) = (0.146, 0.120);
    endspecify
endmodule

module INVX4 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !A;
    specify
        (A => Y) = (0.112, 0.086);
    endspecify
endmodule

module BUFX2 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = A;
    specify
        (A => Y) = (0.258, 0.284);
    endspecify
endmodule

module NOR2X1 (A, B, Y, VDD, VNB, VSS);
    input  A;
    input  B;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !(A | B);
    specify
        (A => Y) = (0.156, 0.150);
        (B => Y) = (0.153, 0.147);
    endspecify
endmodule

module TIEHI (Y, VDD, VNB, VSS);
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = 1'b1;
endmodule

module TIELO (Y, VDD, VNB, VSS);
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = 1'b0;
endmodule

module NAND2X2 (A, B, Y, VDD, VNB, VSS);
    input  A;
    input  B;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !(A & B);
    specify
        (A => Y) = (0.117, 0.145);
        (B => Y) = (0.148, 0.124);
    endspecify
endmodule

module INVX1L10 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !A;
    specify
        (A => Y) = (0.338, 0.254);
    endspecify
endmodule
