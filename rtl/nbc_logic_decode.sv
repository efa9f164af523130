// TDC word to a signed phase error in eighths of a TDC step
//
// The error is s(8n + 4) + d. Its three low bits are {~d[2], d[1], d[0]} with either sign, and its
// upper seven bits are n + d[2] for s = 1 and ~n + d[2] for s = 0. With z = 48 - n zeros, ~n is
// z + 79 modulo 128. The input register holds the taps inverted for s = 0 in counts of three, so
// the upper bits are one sum of those counts, 79 for s = 0 and d[2], with no negation after it.
module nbc_logic_decode (
    input  logic               [15:0] group_sum,
    input  logic               [15:0] group_carry,
    input  logic                      sign,
    input  logic               [2:0]  dither_applied,
    output logic                      saturated,
    output logic signed        [9:0]  error
);

    logic [6:0] upper;
    always_comb begin
        upper = sign ? 7'd0 : 7'd79;
        upper = upper + 7'(dither_applied[2]);
        for (int g = 0; g < 16; g++)
            upper = upper + 7'(group_sum[g]) + (7'(group_carry[g]) << 1);
    end

    // all 48 taps set: every count of three is 3, or 0 with the taps inverted
    assign saturated = sign ? &{group_sum, group_carry} : ~|{group_sum, group_carry};
    assign error = $signed({upper, !dither_applied[2], dither_applied[1:0]});

endmodule
