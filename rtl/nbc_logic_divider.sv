// Restoring divider, one quotient bit a cycle for 32 cycles after start. The caller's numerator
// register shifts left by one each busy cycle, taking quotient_bit in at the bottom, so that it
// holds the quotient at the end; the denominator must stay put meanwhile. A zero divisor gives
// all ones.
module nbc_logic_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dividend_top,
    input  logic [15:0] denominator,
    output logic        busy,
    output logic        quotient_bit
);

    logic [16:0] remainder;
    logic [5:0]  bits_left;
    logic [16:0] trial;

    assign trial = {remainder[15:0], dividend_top} - {1'b0, denominator};
    assign busy = (bits_left != 6'd0);
    assign quotient_bit = !trial[16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            bits_left <= '0;
        end else if (start) begin
            remainder <= '0;
            bits_left <= 6'd32;
        end else if (busy) begin
            bits_left <= bits_left - 6'd1;
            if (!trial[16]) remainder <= trial;
            else            remainder <= {remainder[15:0], dividend_top};
        end
    end

endmodule
