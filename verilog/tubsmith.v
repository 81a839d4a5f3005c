// tubsmith.v  Behaviour of the tub-smith cells
// Written by char/verilog.tcl from cells.tcl; do not edit.
`timescale 1ns / 1ps

module INVX1 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !A;
endmodule

module NAND2X1 (A, B, Y, VDD, VNB, VSS);
    input  A;
    input  B;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !(A & B);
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
