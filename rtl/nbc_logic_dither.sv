// TDC dither: a bit-reversed 3-bit count, so all eight offsets come up once every eight cycles
module nbc_logic_dither (
    input  logic       clk,
    input  logic       rst_n,
    output logic [2:0] dither,
    output logic [2:0] dither_applied
);

    logic [2:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count          <= 3'd0;
            dither         <= 3'd0;
            dither_applied <= 3'd0;
        end else begin
            count          <= count + 3'd1;
            dither         <= {count[0], count[1], count[2]};
            // The word the TDC hands over now was measured on the previous
            // reference edge, which the value before this one delayed.
            dither_applied <= dither;
        end
    end

endmodule
