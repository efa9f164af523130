// nbc_logic closed around an event-driven model of the DCO, the divider and the TDC
`timescale 1ps / 1fs

module nbc_logic_tb;

    // model settings, each can be changed by a plusarg of the same name
    real    ref_hz = 1.0e8;
    real    top_hz = 4.3e9;       // band 0 at fine 128
    real    band_ratio = 0.97;    // frequency ratio from one band to the next
    real    fine_gain = 0.000625; // relative frequency per fine code
    real    step_ps = 30.0;       // TDC step
    real    jitter_ps = 0.0;      // rms white jitter of each feedback edge
    real    drift_per_us = 0.0;   // relative DCO drift per microsecond after drift_from_us
    real    drift_from_us = 0.0;
    real    stop_at_us = -1.0;    // reference stopped at this time
    real    stop_for_us = 3.0;
    real    hold_at_us = -1.0;    // hold set from this time
    real    hold_for_us = 2.0;
    real    run_us = 30.0;
    int     mode = 1;
    int     window_low = 0;
    int     window_high = 31;
    int     late_mode = -1;       // a second CTRL write with start and this mode, 1 us after start
    int     seed = 1;
    // faults
    int     cal_fault = 0;        // I period reads: 1 missing, 2 count 0 sign 1, 3 count 0 sign 0, 4 saturated
    real    cal_fault_until_us = 1.0e9;
    real    restart_at_us = -1.0; // a second start write at this time
    real    trim_scale = 1.0;     // fine gain while the sequencer is in TRIM
    int     noise_state = -1;     // feedback jitter noise_ps only while the sequencer is in this state
    real    noise_ps = 0.0;
    real    search_error = 0.0;   // relative error of the feedback clock while the sequencer is in SEARCH
    string  trace_name = "logic_tb.trace";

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

    nbc_logic dut (.*);

    // reset asserts just after time zero, so every asynchronous reset sees its edge
    initial #1 rst_n = 1'b0;

    // DCO and divider: the phase is integrated in half feedback periods, and every change of
    // band, code, divider or drift takes effect at once
    real    last_fb = 0.0, next_fb = 0.0;
    real    dco_hz = 1.0e9;
    real    drift = 0.0;
    real    half_rate = 0.0;    // half feedback periods per ps
    real    half_phase = 0.0;   // half periods since the last feedback edge
    real    updated = 0.0;
    event   retune;

    function automatic real dco(input int b, input real code);
        return top_hz * $pow(band_ratio, b) * (1.0 + fine_gain * (code - 128)) * (1.0 + drift);
    endfunction

    // In TRIM the fine code acts trim_scale times as strongly about the held code.
    function automatic real fine_in_use();
        real held;
        held = dut.integrator_code / 64.0;
        if (dut.state == 4'd6) return held + trim_scale * (fine - held);
        return fine;
    endfunction

    function automatic void advance();
        half_phase = half_phase + ($realtime - updated) * half_rate;
        updated = $realtime;
    endfunction

    event drifted;

    always @(band or fine or div8 or drifted or dut.state) begin
        if ((^{band, fine, div8}) !== 1'bx) begin
            advance();
            dco_hz = dco(band, fine_in_use());
            half_rate = 2.0 * dco_hz / (div8 ? 32.0 : 28.0) / 1.0e12
                        * (dut.state == 4'd2 ? 1.0 + search_error : 1.0);
            next_fb = $realtime + ((fb_clk ? 2.0 : 1.0) - half_phase) / half_rate;
            -> retune;
        end
    end

    initial begin
        #10000;
        updated = $realtime;
        forever begin
            real remaining;
            advance();
            remaining = half_rate > 0.0 ? (1.0 - half_phase) / half_rate : 1.0e9;
            // the time step is 1 fs, so an edge closer than that is taken now
            if (remaining > 0.002) begin
                fork
                    #(remaining);
                    @(retune);
                join_any
                disable fork;
                advance();
                remaining = half_rate > 0.0 ? (1.0 - half_phase) / half_rate : 1.0e9;
            end
            if (remaining <= 0.002) begin
                half_phase = 0.0;
                fb_clk = ~fb_clk;
                if (fb_clk) begin
                    last_fb = $realtime;
                    half_phase = -(dut.state == noise_state ? noise_ps : jitter_ps) * half_rate
                                 * $dist_normal(seed, 0, 1000) / 1000.0;
                    next_fb = $realtime + (2.0 - half_phase) / half_rate;
                end
            end
        end
    end

    // reference, with an optional stop
    real ref_period;
    initial begin
        #3000;
        forever begin
            if (stop_at_us >= 0 && $realtime >= stop_at_us * 1.0e6 && $realtime < (stop_at_us + stop_for_us) * 1.0e6)
                #((stop_at_us + stop_for_us) * 1.0e6 - $realtime);
            clk = 1'b1;
            #(ref_period / 2.0);
            clk = 1'b0;
            #(ref_period / 2.0);
        end
    end

    // TDC: the reference edge is delayed by the dither; a word is ready before the falling edge
    // and its toggle flips just after it. With cal high in the cycle before the edge the word is
    // one I period, two DCO periods.
    real    error_steps = 0.0;
    logic   cal_seen;
    always @(posedge clk) begin
        real  ref_edge, nearest, measured;
        int   count;
        logic faulty;
        cal_seen = cal;
        ref_edge = $realtime + dither * step_ps / 8.0;
        nearest = (ref_edge - last_fb < next_fb - ref_edge) ? last_fb : next_fb;
        error_steps = (nearest - $realtime) / step_ps;
        measured = cal_seen ? 2.0e12 / dco_hz / step_ps - dither / 8.0 : (nearest - ref_edge) / step_ps;
        count = (measured >= 0.0 ? measured : -measured) >= 48.0 ? 48 : $rtoi(measured >= 0.0 ? measured : -measured);
        faulty = cal_seen && cal_fault != 0 && $realtime < cal_fault_until_us * 1.0e6;
        if (faulty && cal_fault == 2) begin
            measured = 0.5;
            count = 0;
        end else if (faulty && cal_fault == 3) begin
            measured = -0.5;
            count = 0;
        end else if (faulty && cal_fault == 4) begin
            count = 48;
        end
        #2000;
        tdc_sign = (measured > 0.0);
        tdc_therm = (count == 48) ? {48{1'b1}} : ((48'd1 << count) - 48'd1);
        #(ref_period / 2.0 - 2000.0 + 150.0);
        if (!(faulty && cal_fault == 1)) tdc_toggle = ~tdc_toggle;
    end

    // trace, one line a reference cycle just before the rising edge
    int trace, cycle = 0;
    int lock_rise_ns = -1, lol_rise_ns = -1, lol_fall_ns = -1, relock_ns = -1;
    int lock_with_lol = 0, band_changes_after_lock = 0, lock_drops = 0, slips = 0;
    logic lock_last = 1'b0, lol_last = 1'b0;
    logic [4:0] band_last;
    // The line is written just after the falling edge, when the input register holds the word of
    // the rising edge before and count_error decodes it with the dither that delayed that edge.
    always @(negedge clk) begin
        #1;
        $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0.3f %0d %0d %0.3f %0d", cycle,
                  $rtoi($realtime / 1000.0), band, fine, dut.fine_code, dut.state, lock, lol, cal,
                  error_steps, dut.slip, dut.boost, dut.count_error / 8.0, cal_seen);
        cycle++;
    end

    // lock and lol are compared 1 ps after either moves, when both have settled
    always @(lock or lol) #1 if (lock && lol) lock_with_lol++;

    always @(lock or lol or band) begin
        if (lock && !lock_last) begin
            if (lock_rise_ns < 0) lock_rise_ns = $rtoi($realtime / 1000.0);
            else if (relock_ns < 0 && lol_rise_ns >= 0) relock_ns = $rtoi($realtime / 1000.0);
        end
        if (!lock && lock_last) lock_drops++;
        if (lol && !lol_last && lol_rise_ns < 0) lol_rise_ns = $rtoi($realtime / 1000.0);
        if (!lol && lol_last && lol_fall_ns < 0) lol_fall_ns = $rtoi($realtime / 1000.0);
        if (lock_rise_ns >= 0 && band !== band_last) band_changes_after_lock++;
        lock_last = lock;
        lol_last = lol;
        band_last = band;
    end

    always @(posedge dut.slip) slips++;

    // entries into FAIL and TRIM, and the counted G as the trim began
    int fail_ns = -1, trims = 0, counted_gain = -1, start_ns = -1;
    always @(dut.state) begin
        if (dut.state == 4'd11 && fail_ns < 0) fail_ns = $rtoi($realtime / 1000.0);
        if (dut.state == 4'd6) begin
            trims++;
            if (counted_gain < 0) counted_gain = dut.trim_gain;
        end
    end

    task automatic write(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_wr = 1'b1;
        @(negedge clk);
        reg_wr = 1'b0;
        reg_addr = 3'd6;
    endtask

    task automatic read(input logic [2:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
        @(negedge clk);
        reg_addr = 3'd6;
    endtask

    logic [15:0] value;
    initial begin
        void'($value$plusargs("ref_hz=%f", ref_hz));
        void'($value$plusargs("top_hz=%f", top_hz));
        void'($value$plusargs("band_ratio=%f", band_ratio));
        void'($value$plusargs("fine_gain=%f", fine_gain));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("jitter_ps=%f", jitter_ps));
        void'($value$plusargs("drift_per_us=%f", drift_per_us));
        void'($value$plusargs("drift_from_us=%f", drift_from_us));
        void'($value$plusargs("stop_at_us=%f", stop_at_us));
        void'($value$plusargs("stop_for_us=%f", stop_for_us));
        void'($value$plusargs("hold_at_us=%f", hold_at_us));
        void'($value$plusargs("hold_for_us=%f", hold_for_us));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("mode=%d", mode));
        void'($value$plusargs("window_low=%d", window_low));
        void'($value$plusargs("window_high=%d", window_high));
        void'($value$plusargs("late_mode=%d", late_mode));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cal_fault=%d", cal_fault));
        void'($value$plusargs("cal_fault_until_us=%f", cal_fault_until_us));
        void'($value$plusargs("restart_at_us=%f", restart_at_us));
        void'($value$plusargs("trim_scale=%f", trim_scale));
        void'($value$plusargs("noise_state=%d", noise_state));
        void'($value$plusargs("noise_ps=%f", noise_ps));
        void'($value$plusargs("search_error=%f", search_error));
        void'($value$plusargs("trace=%s", trace_name));
        ref_period = 1.0e12 / ref_hz;
        trace = $fopen(trace_name, "w");
        if (trace == 0) $fatal(1, "cannot open %s", trace_name);

        #20000;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        if (window_low != 0 || window_high != 31)
            write(3'd2, 16'((window_high << 10) | (window_low << 5)));
        start_ns = $rtoi($realtime / 1000.0);
        write(3'd0, 16'(1 | (mode << 1)));
        if (restart_at_us >= 0) begin
            #(restart_at_us * 1.0e6 - $realtime);
            write(3'd0, 16'(1 | (mode << 1)));
        end
        if (late_mode >= 0) begin
            #1000000;
            write(3'd0, 16'(1 | (late_mode << 1)));
        end
        if (hold_at_us >= 0) begin
            #(hold_at_us * 1.0e6 - $realtime);
            write(3'd0, 16'(3'b100 | (mode << 1) | 1));
            #(hold_for_us * 1.0e6);
            write(3'd0, 16'((mode << 1) | 1));
        end
        #(run_us * 1.0e6 - $realtime);

        read(3'd1, value);
        $display("status = %0d", value);
        $display("state = %0d", value[7:4]);
        $display("band_fail = %0d", value[2]);
        $display("cal_fail = %0d", value[9]);
        $display("fail_step = %0d", value[11:10]);
        read(3'd2, value);
        $display("band = %0d", value[4:0]);
        read(3'd3, value);
        $display("fine_code = %0d", value);
        read(3'd4, value);
        $display("trim_gain = %0d", value);
        read(3'd5, value);
        $display("trim_tdc = %0d", value);
        read(3'd0, value);
        $display("ctrl = %0d", value);
        $display("div8 = %0d", div8);
        $display("kp = %0d", dut.kp);
        $display("ki = %0d", dut.ki);
        $display("lock = %0d", lock);
        $display("lol = %0d", lol);
        $display("lock_ns = %0d", lock_rise_ns);
        $display("lol_rise_ns = %0d", lol_rise_ns);
        $display("lol_fall_ns = %0d", lol_fall_ns);
        $display("relock_ns = %0d", relock_ns);
        $display("lock_with_lol = %0d", lock_with_lol);
        $display("lock_drops = %0d", lock_drops);
        $display("band_changes_after_lock = %0d", band_changes_after_lock);
        $display("slips = %0d", slips);
        $display("cal = %0d", cal);
        $display("start_ns = %0d", start_ns);
        $display("fail_ns = %0d", fail_ns);
        $display("trims = %0d", trims);
        $display("counted_gain = %0d", counted_gain);
        $display("cycles = %0d", cycle);
        $fclose(trace);
        $finish;
    end

    // drift
    always #10000 if (drift_per_us != 0.0 && $realtime > drift_from_us * 1.0e6)
    begin
        drift = drift_per_us * ($realtime / 1.0e6 - drift_from_us);
        -> drifted;
    end

endmodule
