//------------------------------------------------------------------------
// silent.v  Module with inputs and no outputs
//------------------------------------------------------------------------

module silent (
    input wire a,
    input wire b
);

    wire both = a & b;

endmodule
