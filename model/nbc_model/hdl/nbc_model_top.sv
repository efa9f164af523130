// Clocks and packed ports around nbc_logic for the Python loop model
`timescale 1ns/1fs
module nbc_model_top #(
    // logic started at loop closure, for the comparison with the loop bench's runs
    parameter bit          PRESET      = 1'b0,
    parameter int unsigned PRESET_MODE = 0,
    parameter int unsigned PRESET_BAND = 16,
    parameter int unsigned PRESET_FINE = 128 * 64,
    parameter int unsigned PRESET_GAIN = 0,
    parameter int unsigned PRESET_TDC  = 0,
    parameter int unsigned PRESET_KP   = 0,
    parameter int unsigned PRESET_KI   = 0,
    parameter int unsigned PRESET_GEAR = 100
);

    // reference clock, stopped at its present level while ref_run is low
    logic clk = 1'b0;
    logic ref_run = 1'b1;
    integer ref_half_fs = 5000000;

    always begin
        #(ref_half_fs * 1.0e-6);
        if (ref_run) clk = ~clk;
    end

    // model tick a quarter period after each rising edge
    logic tick = 1'b0;

    always @(posedge clk) begin
        #(ref_half_fs * 0.5e-6);
        tick = ~tick;
    end

    // TDC word and feedback clock from the model
    // drive_control: [15:0] therm[47:32], [16] sign, [17] toggle, [20:18] fb_clk toggles, [21] sequence
    integer drive_therm = 0;
    integer drive_control = 0;
    integer fb_first_fs = 0;
    integer fb_half_fs = 0;
    logic   fb_clk = 1'b0;
    logic   tdc_toggle = 1'b0;

    always @(negedge clk) tdc_toggle <= drive_control[17];

    // The model writes every toggle of the next period at once, so fb_clk needs no Python event
    // of its own. Each write starts its own thread, because after a reference restart the next
    // write can come before the last period's toggles are done; the toggle times never interleave.
    task automatic feedback_period(input integer count, input integer first_fs, input integer half_fs);
        integer k;
        if (count != 0) begin
            #(first_fs * 1.0e-6) fb_clk = ~fb_clk;
            for (k = 1; k < count; k = k + 1)
                #(half_fs * 1.0e-6) fb_clk = ~fb_clk;
        end
    endtask

    always @(posedge drive_control[21] or negedge drive_control[21])
        fork
            feedback_period(32'(drive_control[20:18]), fb_first_fs, fb_half_fs);
        join_none

    // logic
    logic        rst_n = 1'b0;
    logic        reg_wr = 1'b0;
    logic [2:0]  reg_addr = 3'd1;
    logic [15:0] reg_wdata = 16'd0;
    wire  [15:0] reg_rdata;
    wire  [4:0]  band;
    wire  [7:0]  fine;
    wire  [2:0]  dither;
    wire         div8, cal, lock, lol;

    nbc_logic #(
        .PRESET      (PRESET),
        .PRESET_MODE (PRESET_MODE),
        .PRESET_BAND (PRESET_BAND),
        .PRESET_FINE (PRESET_FINE),
        .PRESET_GAIN (PRESET_GAIN),
        .PRESET_TDC  (PRESET_TDC),
        .PRESET_KP   (PRESET_KP),
        .PRESET_KI   (PRESET_KI),
        .PRESET_GEAR (PRESET_GEAR)
    ) u_logic (
        .clk        (clk),
        .rst_n      (rst_n),
        .fb_clk     (fb_clk),
        .tdc_therm  ({drive_control[15:0], drive_therm}),
        .tdc_sign   (drive_control[16]),
        .tdc_toggle (tdc_toggle),
        .reg_wr     (reg_wr),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .band       (band),
        .fine       (fine),
        .div8       (div8),
        .dither     (dither),
        .cal        (cal),
        .lock       (lock),
        .lol        (lol)
    );

    // register read as a bus sees it at the rising edge
    logic [15:0] rdata_edge = 16'd0;

    always @(posedge clk) rdata_edge <= reg_rdata;

    // outputs in one word: [7:0] fine, [12:8] band, [15:13] dither, [16] div8, [17] cal,
    // [18] lock, [19] lol, [31:20] rdata_edge[11:0]
    integer observe;
    integer read_data;

    always @* begin
        observe = {rdata_edge[11:0], lol, lock, cal, div8, dither, band, fine};
        read_data = {16'd0, rdata_edge};
    end

endmodule
