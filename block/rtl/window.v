//------------------------------------------------------------------------
// window.v  Window comparator on the trimmed level
//------------------------------------------------------------------------

module window (
    input  wire [7:0] level,
    input  wire [7:0] low_threshold,
    input  wire [7:0] high_threshold,
    output wire       below,
    output wire       in_window,
    output wire       above
);

    assign below = level < low_threshold;
    assign above = level > high_threshold;

    // inside the window, as the library's own NOR2
    NOR2X1 inside (.A(below), .B(above), .Y(in_window));

endmodule
