// nbc_logic closed around a sampled phase model of DCO, dividers and TDC
`timescale 1ps / 1ps

module nbc_logic_tb #(
    parameter int unsigned MODE        = 1,
    parameter int unsigned BAND_PRESET = 16,
    parameter int unsigned FINE_PRESET = 128 * 64,
    parameter int          INT_PRESET  = 0,
    parameter int unsigned KP          = 227,
    parameter int unsigned KI          = 213
);

    localparam int Period = 10000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [47:0] tdc_therm = '0;
    logic        tdc_sign = 1'b0;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        div8;
    logic [2:0]  dither;

    nbc_logic #(
        .MODE        (MODE),
        .BAND_PRESET (BAND_PRESET),
        .FINE_PRESET (FINE_PRESET),
        .INT_PRESET  (INT_PRESET),
        .KP          (KP),
        .KI          (KI)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .tdc_therm (tdc_therm),
        .tdc_sign  (tdc_sign),
        .band      (band),
        .fine      (fine),
        .div8      (div8),
        .dither    (dither)
    );

    always #(Period / 2) clk = ~clk;

    // model settings
    real    gain = 0.2;         // TDC steps of phase per fine code per reference cycle
    real    code_lock = 131.3;  // fine code at which the DCO runs at exactly N times the reference
    real    phase = 7.8;        // phase error in TDC steps, positive when the reference leads
    real    jitter = 0.0;       // rms of a white phase error added at the TDC, in steps
    int     cycles = 1000;
    int     reset_cycles = 4;
    int     seed = 1;
    string  trace_name = "logic_tb.trace";
    int     trace;

    // TDC sample of the edge just past
    real    measured;
    int     count;
    logic   sign_measured;
    logic   measuring = 1'b0;
    int     cycle = 0;
    int     reset_unknowns = 0;
    int     unknown_checks = 0;

    // the dither before this edge delays the reference edge
    always @(posedge clk) begin
        measured = phase - $itor(dither) / 8.0 + jitter * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
        sign_measured = (measured > 0.0);
        count = $rtoi(measured > 0.0 ? measured : -measured);
        if (count > 48) count = 48;
    end

    // every output known from the first clock edge in reset on
    always @(negedge clk) begin
        unknown_checks++;
        if ((^{band, fine, div8, dither}) === 1'bx) reset_unknowns++;

        if (measuring) begin
            // retiming flop of the TDC
            tdc_sign  = sign_measured;
            tdc_therm = (count == 48) ? {48{1'b1}} : ((48'd1 << count) - 48'd1);

            // boost in the trace is the one this word will be filtered with
            #1;
            $fdisplay(trace, "%0d %0.6f %0d %0d %0d %0d %0d", cycle, phase, fine, dither, dut.boost, count, tdc_sign);

            // the code set at this rising edge runs the DCO until the next one
            phase = phase + gain * (code_lock - $itor(fine));
            cycle++;
        end
    end

    initial begin
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("code_lock=%f", code_lock));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("jitter=%f", jitter));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trace=%s", trace_name));
        trace = $fopen(trace_name, "w");
        if (trace == 0) $fatal(1, "cannot open %s", trace_name);

        // +no_reset never asserts rst_n, to show that the unknown count works
        if ($test$plusargs("no_reset")) rst_n = 1'b1;

        // asynchronous release away from a clock edge
        #(reset_cycles * Period + 3300);
        rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        measuring = 1'b1;
        repeat (cycles) @(posedge clk);

        $fclose(trace);
        $display("unknown_checks = %0d", unknown_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("cycles = %0d", cycle);
        $finish;
    end

endmodule
