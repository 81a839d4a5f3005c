//------------------------------------------------------------------------
// flash_decode.v  Flash thermometer code to binary
//------------------------------------------------------------------------

module flash_decode (
    input  wire [30:0] thermometer,
    output wire [4:0]  code,
    output wire        bubble
);

    // bubble correction
    // Each level takes the majority of itself and its two neighbours. The
    // comparator below level 0 reads as set and the one above level 30 as
    // clear, so the ends reduce to an OR and an AND.
    wire [30:0] smooth;

    assign smooth[0]  = thermometer[0] | thermometer[1];
    assign smooth[30] = thermometer[29] & thermometer[30];

    genvar level;
    generate
        for (level = 1; level < 30; level = level + 1) begin : vote
            assign smooth[level] = thermometer[level - 1] & thermometer[level]
                                 | thermometer[level - 1] & thermometer[level + 1]
                                 | thermometer[level]     & thermometer[level + 1];
        end
    endgenerate

    // a clear comparator under a set one
    assign bubble = |(~thermometer[29:0] & thermometer[30:1]);

    // top of the code, one-hot
    wire [31:1] top;

    assign top[31] = smooth[30];

    generate
        for (level = 1; level < 31; level = level + 1) begin : edge_find
            assign top[level] = smooth[level - 1] & ~smooth[level];
        end
    endgenerate

    // one-hot to binary
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1) begin : encode
            wire [31:1] selected;
            for (level = 1; level < 32; level = level + 1) begin : pick
                localparam [4:0] position = level;
                assign selected[level] = position[bit_index] & top[level];
            end
            assign code[bit_index] = |selected;
        end
    endgenerate

endmodule
