// Reference watchdog. The reference domain runs a 2-bit Gray count, which the feedback domain
// samples on each falling fb_clk edge. Eight feedback cycles without a change raise lol at once,
// without a reference clock. lol falls again only after the reference domain has seen it and
// acknowledged, so a short stop still reaches the sequencer.
module nbc_logic_watchdog (
    input  logic clk,
    input  logic rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    output logic lol_fb,
    output logic lost
);

    // reference domain
    logic [1:0] ref_gray;
    logic [1:0] lol_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_gray   <= 2'b00;
            lol_sample <= 2'b00;
        end else begin
            ref_gray   <= {ref_gray[0], ~ref_gray[1]};
            lol_sample <= {lol_sample[0], lol_fb};
        end
    end

    assign lost = lol_sample[1];

    // feedback domain
    logic [1:0] gray_first, gray_second, gray_last;
    logic [1:0] ack_sample;
    logic [3:0] quiet;
    logic       changed;

    assign changed = (gray_second != gray_last);

    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_first  <= 2'b00;
            gray_second <= 2'b00;
            gray_last   <= 2'b00;
            ack_sample  <= 2'b00;
            quiet       <= 4'd0;
            lol_fb      <= 1'b0;
        end else begin
            gray_first  <= ref_gray;
            gray_second <= gray_first;
            gray_last   <= gray_second;
            ack_sample  <= {ack_sample[0], lost};

            if (changed)          quiet <= 4'd0;
            else if (quiet != 8)  quiet <= quiet + 4'd1;

            if (!changed && quiet == 4'd7) lol_fb <= 1'b1;
            else if (changed && ack_sample[1]) lol_fb <= 1'b0;
        end
    end

endmodule
