// First-order error-feedback sigma-delta from the 8.6 fine code to the 8-bit DAC code
module nbc_logic_sdm #(
    parameter int unsigned FINE_RESET = 128 * 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] fine_code,
    output logic [7:0]  fine
);

    logic [5:0]  residue;
    logic [14:0] sum;
    logic [7:0]  level;

    assign sum = {1'b0, fine_code} + {9'd0, residue};

    // a carry out of code 255 is dropped and the residue kept, so the code stays at the end
    assign level = sum[14] ? 8'd255 : sum[13:6];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine    <= 8'(FINE_RESET >> 6);
            residue <= 6'd0;
        end else begin
            fine    <= level;
            residue <= sum[5:0];
        end
    end

endmodule
