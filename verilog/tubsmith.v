// tubsmith.v  Behaviour of the tub-smith cells
`timescale 1ns / 1ps

module INVX1 (A, Y, VDD, VNB, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VNB;
    inout  VSS;
    assign Y = !A;
endmodule
