//------------------------------------------------------------------------
// trim.v  Gain and offset trim with clipping
//------------------------------------------------------------------------

module trim (
    input  wire [4:0] code,
    input  wire [1:0] gain,
    input  wire [6:0] offset,
    output wire [7:0] level,
    output wire       clipped
);

    // code on the 8-bit output scale
    wire [7:0] scaled = {code, 3'b000};

    // gain of 1 + gain/16 by shift and add
    wire [7:0] eighth    = gain[1] ? scaled >> 3 : 8'd0;
    wire [7:0] sixteenth = gain[0] ? scaled >> 4 : 8'd0;
    wire [8:0] gained    = {1'b0, scaled} + {1'b0, eighth} + {1'b0, sixteenth};

    // offset in two's complement
    wire [9:0] sum = {1'b0, gained} + {{3{offset[6]}}, offset};

    // clip to 0 and 255
    wire low_clip  = sum[9];
    wire high_clip = ~sum[9] & sum[8];

    assign level   = low_clip ? 8'd0 : (high_clip ? 8'd255 : sum[7:0]);
    assign clipped = low_clip | high_clip;

endmodule
