//------------------------------------------------------------------------
// crc4.v  CRC-4 of the result word
//------------------------------------------------------------------------

// Polynomial x^4 + x^3 + x^2 + 1, seed 0101, data taken MSB first.
module crc4 (
    input  wire [12:0] data,
    output wire [3:0]  check
);

    function [3:0] step;
        input [3:0] remainder;
        input       data_bit;
        reg         feedback;
        begin
            feedback = remainder[3] ^ data_bit;
            step     = {remainder[2:0], 1'b0} ^ (feedback ? 4'b1101 : 4'b0000);
        end
    endfunction

    function [3:0] checksum;
        input [12:0] word;
        integer      index;
        begin
            checksum = 4'b0101;
            for (index = 12; index >= 0; index = index - 1)
                checksum = step(checksum, word[index]);
        end
    endfunction

    assign check = checksum(data);

endmodule
