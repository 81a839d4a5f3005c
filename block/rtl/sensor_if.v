//------------------------------------------------------------------------
// sensor_if.v  Flash converter interface, top of the test block
//------------------------------------------------------------------------

module sensor_if (
    input  wire [30:0] thermometer,
    input  wire [1:0]  gain,
    input  wire [6:0]  offset,
    input  wire [7:0]  low_threshold,
    input  wire [7:0]  high_threshold,
    output wire [7:0]  level,
    output wire        below,
    output wire        in_window,
    output wire        above,
    output wire        clipped,
    output wire        bubble,
    output wire [3:0]  check
);

    wire [4:0] code;

    flash_decode decode (
        .thermometer (thermometer),
        .code        (code),
        .bubble      (bubble)
    );

    trim gain_offset (
        .code    (code),
        .gain    (gain),
        .offset  (offset),
        .level   (level),
        .clipped (clipped)
    );

    window limits (
        .level          (level),
        .low_threshold  (low_threshold),
        .high_threshold (high_threshold),
        .below          (below),
        .in_window      (in_window),
        .above          (above)
    );

    crc4 result_check (
        .data  ({level, below, in_window, above, clipped, bubble}),
        .check (check)
    );

endmodule
