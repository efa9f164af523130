// nbc_logic started at loop closure (as the cosim wrapper starts it), fed TDC words from a file
// of "count sign new" lines, one a cycle. Each line of the trace is written after a rising edge:
// cycle, fine, filter code, dither, boost, lock, decoded error.
`timescale 1ps / 1ps

module nbc_logic_track_tb #(
    parameter int unsigned FINE_PRESET = 128 * 64,
    parameter int unsigned GAIN_PRESET = 819
);

    localparam int Kp = (184477 / GAIN_PRESET > 4095) ? 4095 : 184477 / GAIN_PRESET;
    localparam int Ki = (Kp * 961 + 512) / 1024;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb_clk = 1'b0;
    logic [47:0] tdc_therm = '0;
    logic        tdc_sign = 1'b0;
    logic        tdc_toggle = 1'b0;
    logic        reg_wr = 1'b0;
    logic [2:0]  reg_addr = 3'd6;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        div8;
    logic [2:0]  dither;
    logic        cal, lock, lol;

    nbc_logic #(
        .PRESET      (1'b1),
        .PRESET_MODE (1),
        .PRESET_BAND (9),
        .PRESET_FINE (FINE_PRESET),
        .PRESET_GAIN (GAIN_PRESET),
        .PRESET_TDC  (83),
        .PRESET_KP   (Kp),
        .PRESET_KI   (Ki)
    ) dut (.*);

    always #5000 clk = ~clk;
    always #5000 fb_clk = ~fb_clk;

    string words_name = "words.txt", trace_name = "track.trace";
    int    words, trace, count, sign, fresh, cycle = 0;
    logic  boost;

    initial begin
        void'($value$plusargs("words=%s", words_name));
        void'($value$plusargs("trace=%s", trace_name));
        words = $fopen(words_name, "r");
        trace = $fopen(trace_name, "w");
        if (words == 0 || trace == 0) $fatal(1, "cannot open %s or %s", words_name, trace_name);

        #1 rst_n = 1'b0;
        #23300 rst_n = 1'b1;
        wait (dut.rst_sync_n === 1'b1);
        while ($fscanf(words, "%d %d %d", count, sign, fresh) == 3) begin
            #2000;
            tdc_sign  = sign[0];
            tdc_therm = (count >= 48) ? {48{1'b1}} : ((48'd1 << count) - 48'd1);
            @(negedge clk);
            #150;
            if (fresh) tdc_toggle = ~tdc_toggle;
            // the gear the edge uses is read before the edge's own update
            @(posedge clk);
            boost = dut.boost;
            #1000;
            $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d", cycle, fine, dut.fine_code, dither, boost,
                      lock, dut.phase_error);
            cycle++;
        end
        $fclose(trace);
        $display("cycles = %0d", cycle);
        $finish(0);
    end

endmodule
