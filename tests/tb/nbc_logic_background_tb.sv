// Background TDC reads in tracking: the logic, started at loop closure with TRIM_TDC 83, gets
// a locked loop's words and, after each cycle with cal high, one I period of period_steps TDC
// steps read with its dither. Prints TRIM_TDC, TRIM_GAIN, Kp and Ki after the first average.
`timescale 1ps / 1ps

module nbc_logic_background_tb;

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
        .PRESET_FINE (140 * 64),
        .PRESET_GAIN (819),
        .PRESET_TDC  (83),
        .PRESET_KP   (225),
        .PRESET_KI   (211)
    ) dut (.*);

    always #5000 clk = ~clk;
    always #5000 fb_clk = ~fb_clk;

    real period_steps = 22.88;
    int  reads = 0, sign = 0, cal_cycles = 0;

    always @(posedge clk) if (cal) cal_cycles++;

    always @(posedge clk) begin
        int count;
        if (cal) begin
            count = $rtoi(period_steps - dither / 8.0);
            sign = 1;
            reads++;
        end else begin
            count = 0;
            sign = 1 - sign;
        end
        #2000;
        tdc_sign = sign[0];
        tdc_therm = (count >= 48) ? {48{1'b1}} : ((48'd1 << count) - 48'd1);
        @(negedge clk);
        #150 tdc_toggle = ~tdc_toggle;
    end

    initial begin
        void'($value$plusargs("period_steps=%f", period_steps));
        #1 rst_n = 1'b0;
        #23300 rst_n = 1'b1;
        repeat (66500) @(posedge clk);
        $display("tdc = %0d", dut.trim_tdc);
        $display("gain = %0d", dut.trim_gain);
        $display("kp = %0d", dut.u_sequencer.kp);
        $display("ki = %0d", dut.u_sequencer.ki);
        $display("cal_cycles = %0d", cal_cycles);
        $display("reads = %0d", reads);
        $display("lock = %0d", lock);
        $finish(0);
    end

endmodule
