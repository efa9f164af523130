// Loop logic of the PLL on the reference clock. The TDC word is taken on the falling reference
// edge and decoded to a phase error with the dither added back, the PI filter turns it into an
// 8.6 fine code, and a sigma-delta sends the integer part to the DCO. The sequencer runs start-up,
// band search, preset, trims and lock, and a watchdog on the feedback clock raises lol when the
// reference stops. The PRESET parameters start the logic at loop closure for benches.
module nbc_logic #(
    parameter bit          PRESET      = 1'b0,
    parameter int unsigned PRESET_MODE = 0,
    parameter int unsigned PRESET_BAND = 16,
    parameter int unsigned PRESET_FINE = 128 * 64,
    parameter int unsigned PRESET_GAIN = 0,
    parameter int unsigned PRESET_TDC  = 0,
    parameter int unsigned PRESET_KP   = 0,
    parameter int unsigned PRESET_KI   = 0,
    parameter int unsigned PRESET_GEAR = 100
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic [47:0] tdc_therm,
    input  logic        tdc_sign,
    input  logic        tdc_toggle,
    input  logic        reg_wr,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        div8,
    output logic [2:0]  dither,
    output logic        cal,
    output logic        lock,
    output logic        lol
);

    if (PRESET_MODE > 1) begin : g_mode_range
        $error("PRESET_MODE must be 0 (N=28) or 1 (N=32)");
    end
    if (PRESET_FINE > 16383) begin : g_fine_range
        $error("PRESET_FINE must fit 14 bits (8.6)");
    end
    if (PRESET_GEAR > 100) begin : g_gear_range
        $error("PRESET_GEAR must be 0 to 100 cycles");
    end

    logic rst_sync_n, fb_rst_sync_n;

    nbc_logic_reset u_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    nbc_logic_reset u_fb_reset (
        .clk        (fb_clk),
        .rst_n      (rst_n),
        .rst_sync_n (fb_rst_sync_n)
    );

    // TDC input register on the falling edge, toggle on the rising edge. The register holds the
    // word as sixteen 2-bit counts of three taps each, the taps inverted for sign 0, so that the
    // first level of the decode runs in the 3 ns between the capture flops and the falling edge
    // instead of in the decode's half cycle.
    logic [47:0] taps;
    logic [15:0] group_sum, group_carry;
    logic        sign_held;

    assign taps = tdc_therm ^ {48{!tdc_sign}};

    logic        toggle_last;
    logic        word_new;

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            group_sum   <= '0;
            group_carry <= '0;
            sign_held   <= 1'b0;
        end else begin
            for (int g = 0; g < 16; g++) begin
                group_sum[g]   <= ^taps[3 * g +: 3];
                group_carry[g] <= (taps[3 * g] & taps[3 * g + 1]) | (taps[3 * g] & taps[3 * g + 2])
                                  | (taps[3 * g + 1] & taps[3 * g + 2]);
            end
            sign_held <= tdc_sign;
        end
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) toggle_last <= 1'b0;
        else             toggle_last <= tdc_toggle;
    end

    assign word_new = (tdc_toggle != toggle_last);

    // dither, a bit-reversed count on the falling edge so that every code comes once in eight
    // cycles. The word read at a rising edge was measured at the rising edge before, which the
    // code set on the falling edge before that delayed; that code is kept as dither_applied.
    logic [2:0] dither_count, dither_applied;

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            dither_count   <= 3'd0;
            dither         <= 3'd0;
            dither_applied <= 3'd0;
        end else begin
            dither_count   <= dither_count + 3'd1;
            dither         <= {dither_count[0], dither_count[1], dither_count[2]};
            dither_applied <= dither;
        end
    end

    // TDC decode, registered on the rising edge
    // The decode has the half cycle after the input register. The filter then has a whole cycle,
    // so a word measured at rising edge k sets the fine code at rising edge k + 2. A half-cycle
    // path through decode, filter and sigma-delta is three times too long for the kit's cells.
    logic              count_saturated;
    logic signed [9:0] count_error;
    logic              tdc_saturated;
    logic signed [9:0] phase_error;

    nbc_logic_decode u_decode (
        .group_sum      (group_sum),
        .group_carry    (group_carry),
        .sign           (sign_held),
        .dither_applied (dither_applied),
        .saturated      (count_saturated),
        .error          (count_error)
    );

    logic word_fresh;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase_error   <= '0;
            tdc_saturated <= 1'b0;
            word_fresh    <= 1'b0;
        end else begin
            phase_error   <= count_error;
            tdc_saturated <= count_saturated;
            word_fresh    <= word_new;
        end
    end

    // registers
    logic       started, mode, hold;
    logic [4:0] window_low, window_high;
    logic       ctrl_write, start_write, status_read;

    assign ctrl_write  = reg_wr && reg_addr == 3'd0;
    assign start_write = ctrl_write && reg_wdata[0];
    assign status_read = !reg_wr && reg_addr == 3'd1;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            started     <= PRESET;
            mode        <= PRESET ? 1'(PRESET_MODE) : 1'b0;
            hold        <= 1'b0;
            window_low  <= 5'd0;
            window_high <= 5'd31;
        end else begin
            if (ctrl_write) hold <= reg_wdata[2];
            if (start_write && !started) begin
                started <= 1'b1;
                mode    <= reg_wdata[1];
            end
            if (reg_wr && reg_addr == 3'd2) begin
                window_low  <= reg_wdata[9:5];
                window_high <= reg_wdata[14:10];
            end
        end
    end

    // feedback count and watchdog
    logic [9:0] fb_count;
    logic       lol_fb, lost;

    nbc_logic_counter u_counter (
        .fb_clk   (fb_clk),
        .fb_rst_n (fb_rst_sync_n),
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .count    (fb_count)
    );

    nbc_logic_watchdog u_watchdog (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .fb_clk   (fb_clk),
        .fb_rst_n (fb_rst_sync_n),
        .lol_fb   (lol_fb),
        .lost     (lost)
    );

    // sequencer
    logic [13:0] integrator_code, load_code, open_code, filter_code;
    logic        gear, boost, loop_word, freeze, gear_start, load, open_loop;
    logic [3:0]  state;
    logic [11:0] kp, ki;
    logic [15:0] trim_gain, trim_tdc;
    logic        locked, lol_hold, slip, locked_once, band_fail, cal_fail;
    logic [1:0]  fail_step;

    nbc_logic_sequencer #(
        .PRESET      (PRESET),
        .PRESET_BAND (PRESET_BAND),
        .PRESET_GAIN (PRESET_GAIN),
        .PRESET_TDC  (PRESET_TDC),
        .PRESET_KP   (PRESET_KP),
        .PRESET_KI   (PRESET_KI)
    ) u_sequencer (
        .clk             (clk),
        .rst_n           (rst_sync_n),
        .start           (start_write),
        .mode            (mode),
        .hold            (hold),
        .window_low      (window_low),
        .window_high     (window_high),
        .status_read     (status_read),
        .fb_count        (fb_count),
        .word_new        (word_fresh),
        .error           (phase_error),
        .saturated       (tdc_saturated),
        .lost            (lost),
        .integrator_code (integrator_code),
        .gear            (gear),
        .loop_word       (loop_word),
        .freeze          (freeze),
        .gear_start      (gear_start),
        .load            (load),
        .load_code       (load_code),
        .open_loop       (open_loop),
        .open_code       (open_code),
        .state           (state),
        .band            (band),
        .cal             (cal),
        .kp              (kp),
        .ki              (ki),
        .trim_gain       (trim_gain),
        .trim_tdc        (trim_tdc),
        .lock            (locked),
        .lol_hold        (lol_hold),
        .slip            (slip),
        .locked_once     (locked_once),
        .band_fail       (band_fail),
        .cal_fail        (cal_fail),
        .fail_step       (fail_step)
    );

    // loop filter
    nbc_logic_pi #(
        .FINE_RESET (PRESET ? PRESET_FINE : 128 * 64),
        .GEAR_RESET (PRESET ? PRESET_GEAR : 0),
        .KP_RESET   (PRESET ? PRESET_KP : 0),
        .KI_RESET   (PRESET ? PRESET_KI : 0)
    ) u_pi (
        .clk             (clk),
        .rst_n           (rst_sync_n),
        .error           (phase_error),
        .update          (loop_word),
        .saturated       (tdc_saturated),
        .saturated_next  (count_saturated),
        .freeze          (freeze),
        .kp              (kp),
        .ki              (ki),
        .gear_start      (gear_start),
        .load            (load),
        .load_code       (load_code),
        .fine_code       (filter_code),
        .integrator_code (integrator_code),
        .gear            (gear),
        .boost           (boost)
    );

    // sigma-delta to the DAC, and the code it was given
    logic [13:0] code_next, fine_code;

    assign code_next = open_loop ? open_code : filter_code;

    nbc_logic_sdm #(
        .FINE_RESET (PRESET ? PRESET_FINE : 128 * 64)
    ) u_sdm (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .fine_code (code_next),
        .fine      (fine)
    );

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) fine_code <= 14'(PRESET ? PRESET_FINE : 128 * 64);
        else             fine_code <= code_next;
    end

    // pins
    assign div8 = mode;
    assign lol  = lol_fb || lol_hold;
    assign lock = locked && !lol;

    // readback
    always_comb begin
        case (reg_addr)
            3'd0:    reg_rdata = {13'd0, hold, mode, started};
            3'd1:    reg_rdata = {4'd0, fail_step, cal_fail, locked_once, state, slip, band_fail,
                                  lost || lol_hold, locked && !lol};
            3'd2:    reg_rdata = {1'b0, window_high, window_low, band};
            3'd3:    reg_rdata = {2'd0, fine_code};
            3'd4:    reg_rdata = trim_gain;
            3'd5:    reg_rdata = trim_tdc;
            default: reg_rdata = 16'd0;
        endcase
    end

endmodule
