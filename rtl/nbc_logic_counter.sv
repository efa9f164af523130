// Feedback edge counter: Gray count on fb_clk, synchronised into the reference domain
module nbc_logic_counter (
    input  logic       fb_clk,
    input  logic       fb_rst_n,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] count
);

    // feedback domain
    logic [9:0] fb_binary;
    logic [9:0] fb_gray;

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 10'd1;
            fb_gray   <= (fb_binary + 10'd1) ^ ((fb_binary + 10'd1) >> 1);
        end
    end

    // Only one bit of fb_gray changes per edge, so each sample is the old or the new count.
    // The bus must reach the first stage with less skew than one feedback period.
    logic [9:0] sample, gray;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= '0;
            gray   <= '0;
        end else begin
            sample <= fb_gray;
            gray   <= sample;
        end
    end

    // Gray to binary, registered; a count is a difference of two samples, so the cycle cancels
    logic [9:0] binary;
    always_comb begin
        logic parity;
        parity = 1'b0;
        for (int i = 9; i >= 0; i--) begin
            parity = parity ^ gray[i];
            binary[i] = parity;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= binary;
    end

endmodule
