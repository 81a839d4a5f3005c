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
    output wire [3:0]  check,
    output wire [3:0]  revision
);

    localparam [3:0] REVISION = 4'b0101;

    wire [4:0] code;
    wire [7:0] level_core;
    wire       clipped_core;
    wire       clipped_n;
    wire       bubble_core;
    wire       bubble_n;

    flash_decode decode (
        .thermometer (thermometer),
        .code        (code),
        .bubble      (bubble_core)
    );

    trim gain_offset (
        .code    (code),
        .gain    (gain),
        .offset  (offset),
        .level   (level_core),
        .clipped (clipped_core)
    );

    window limits (
        .level          (level_core),
        .low_threshold  (low_threshold),
        .high_threshold (high_threshold),
        .below          (below),
        .in_window      (in_window),
        .above          (above)
    );

    crc4 result_check (
        .data  ({level_core, below, in_window, above, clipped_core, bubble_core}),
        .check (check)
    );

    // output drivers, instanced so that every drive of the library is used
    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : level_drive
            BUFX2 buffer (.A(level_core[index]), .Y(level[index]));
        end
    endgenerate

    INVX2 clipped_invert (.A(clipped_core), .Y(clipped_n));
    INVX4 clipped_drive  (.A(clipped_n),    .Y(clipped));

    // bubble flag through the variant cells
    // NAND2X2 takes the flag on both inputs, so it inverts it back.
    INVX1L10 bubble_invert (.A(bubble_core), .Y(bubble_n));
    NAND2X2  bubble_drive  (.A(bubble_n), .B(bubble_n), .Y(bubble));

    // tied off by the library's tie cells
    assign revision = REVISION;

endmodule
