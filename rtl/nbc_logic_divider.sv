// Restoring divider, one quotient bit a cycle; a zero divisor gives all ones
module nbc_logic_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] numerator,
    input  logic [15:0] denominator,
    output logic        busy,
    output logic [31:0] quotient
);

    logic [16:0] remainder;
    logic [15:0] divisor;
    logic [5:0]  bits_left;
    logic [16:0] trial;

    assign trial = {remainder[15:0], quotient[31]} - {1'b0, divisor};
    assign busy = (bits_left != 6'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            bits_left <= '0;
        end else if (start) begin
            remainder <= '0;
            divisor   <= denominator;
            quotient  <= numerator;
            bits_left <= 6'd32;
        end else if (busy) begin
            bits_left <= bits_left - 6'd1;
            if (!trial[16]) begin
                remainder <= trial;
                quotient  <= {quotient[30:0], 1'b1};
            end else begin
                remainder <= {remainder[15:0], quotient[31]};
                quotient  <= {quotient[30:0], 1'b0};
            end
        end
    end

endmodule
