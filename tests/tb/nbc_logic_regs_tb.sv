// Register semantics of nbc_logic: reset values, reserved addresses, read-only registers, mode
// taken from the first start write, the band window, and the slip bit sticky until read. Each
// check prints "name = value" for the test to compare.
`timescale 1ps / 1ps

module nbc_logic_regs_tb;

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

    // the same logic started at loop closure, for lock, hold and slip
    logic        track_wr = 1'b0;
    logic [2:0]  track_addr = 3'd6;
    logic [15:0] track_wdata = '0;
    logic [15:0] track_rdata;
    logic [4:0]  track_band;
    logic [7:0]  track_fine;
    logic        track_div8, track_cal, track_lock, track_lol;
    logic [2:0]  track_dither;

    nbc_logic #(
        .PRESET      (1'b1),
        .PRESET_MODE (0),
        .PRESET_BAND (12),
        .PRESET_FINE (140 * 64),
        .PRESET_GAIN (819),
        .PRESET_TDC  (83),
        .PRESET_KP   (225),
        .PRESET_KI   (211)
    ) tracker (
        .clk (clk), .rst_n (rst_n), .fb_clk (fb_clk), .tdc_therm (tdc_therm), .tdc_sign (tdc_sign),
        .tdc_toggle (tdc_toggle), .reg_wr (track_wr), .reg_addr (track_addr), .reg_wdata (track_wdata),
        .reg_rdata (track_rdata), .band (track_band), .fine (track_fine), .div8 (track_div8),
        .dither (track_dither), .cal (track_cal), .lock (track_lock), .lol (track_lol)
    );

    always #5000 clk = ~clk;
    always #4400 fb_clk = ~fb_clk;

    // TDC words: count and sign before each falling edge, a new toggle after it
    int word_count = 0;
    int word_sign = 1;
    always @(posedge clk) begin
        #2000;
        tdc_sign = word_sign[0];
        tdc_therm = (word_count >= 48) ? {48{1'b1}} : ((48'd1 << word_count) - 48'd1);
        @(negedge clk);
        #150 tdc_toggle = ~tdc_toggle;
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

    task automatic show(input string name, input logic [2:0] address);
        @(negedge clk);
        reg_addr = address;
        #1;
        $display("%s = %0d", name, reg_rdata);
        @(negedge clk);
        reg_addr = 3'd6;
    endtask

    task automatic track_write(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk);
        track_addr = address;
        track_wdata = data;
        track_wr = 1'b1;
        @(negedge clk);
        track_wr = 1'b0;
        track_addr = 3'd6;
    endtask

    task automatic track_show(input string name, input logic [2:0] address);
        @(negedge clk);
        track_addr = address;
        #1;
        $display("%s = %0d", name, track_rdata);
        @(negedge clk);
        track_addr = 3'd6;
    endtask

    int searched = 0;
    always @(posedge clk) if (dut.state == 4'd2) searched = 1;

    initial begin
        logic [13:0] code;
        #1 rst_n = 1'b0;
        #23300 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        for (int a = 0; a < 8; a++) show($sformatf("reset_%0d", a), 3'(a));

        // reserved and read-only addresses ignore writes
        write(3'd6, 16'hFFFF);
        write(3'd7, 16'hFFFF);
        write(3'd1, 16'hFFFF);
        write(3'd3, 16'h1234);
        write(3'd4, 16'h4321);
        write(3'd5, 16'h5555);
        for (int a = 0; a < 8; a++) show($sformatf("after_writes_%0d", a), 3'(a));

        // mode without start changes nothing; the band field of BAND is read-only
        write(3'd0, 16'b010);
        show("ctrl_mode_only", 3'd0);
        $display("div8_mode_only = %0d", div8);
        write(3'd2, 16'((20 << 10) | (5 << 5) | 31));
        show("band_window", 3'd2);

        // the first start write takes the mode, later ones do not
        write(3'd0, 16'b011);
        show("ctrl_started", 3'd0);
        $display("div8_started = %0d", div8);
        write(3'd0, 16'b001);
        write(3'd0, 16'b100);
        show("ctrl_later", 3'd0);
        $display("div8_later = %0d", div8);
        show("status_started", 3'd1);

        // a window with low above high fails at the start of the search, without searching
        write(3'd2, 16'((10 << 10) | (20 << 5)));
        repeat (120) @(posedge clk);
        show("status_bad_window", 3'd1);
        $display("searched = %0d", searched);

        // from FAIL, a start write with a good window searches again, with the mode unchanged
        write(3'd2, 16'((31 << 10) | (0 << 5)));
        write(3'd0, 16'b001);
        repeat (110) @(posedge clk);
        show("status_restart", 3'd1);
        $display("div8_restart = %0d", div8);

        // tracker: clean words until lock (gear 100 cycles, then 64 clean)
        word_count = 0;
        repeat (200) begin
            @(posedge clk);
            word_sign = 1 - word_sign;
        end
        track_show("track_status_locked", 3'd1);
        $display("track_lock_pin = %0d", track_lock);

        // hold freezes the code and keeps lock; saturation in hold sets only slip
        // hold reaches the filter two edges after the write
        track_write(3'd0, 16'b100);
        @(posedge clk);
        #1 code = tracker.fine_code;
        word_count = 48;
        word_sign = 1;
        repeat (100) @(posedge clk);
        $display("hold_code_kept = %0d", tracker.fine_code == code);
        $display("hold_lock_pin = %0d", track_lock);
        $display("hold_lol_pin = %0d", track_lol);
        track_show("track_status_hold", 3'd1);

        // release while still saturated: lock stays and the rules wait for an unsaturated word
        track_write(3'd0, 16'b000);
        repeat (100) @(posedge clk);
        $display("release_lock_pin = %0d", track_lock);
        track_show("track_status_release", 3'd1);
        track_show("track_status_reread", 3'd1);

        // back in the lock window, then a saturation of 10 cycles: slip, no loss of lock
        word_count = 0;
        repeat (30) begin
            @(posedge clk);
            word_sign = 1 - word_sign;
        end
        track_show("track_status_before_slip", 3'd1);
        word_count = 48;
        repeat (10) @(posedge clk);
        word_count = 0;
        repeat (20) begin
            @(posedge clk);
            word_sign = 1 - word_sign;
        end
        $display("slip_lock_pin = %0d", track_lock);
        track_show("track_status_slip", 3'd1);
        track_show("track_status_slip_reread", 3'd1);

        // saturation for more than 64 cycles in tracking: lock falls and lol rises
        word_count = 48;
        repeat (80) @(posedge clk);
        $display("long_lock_pin = %0d", track_lock);
        $display("long_lol_pin = %0d", track_lol);
        track_show("track_status_long", 3'd1);
        $display("done = 1");
        $finish(0);
    end

endmodule
