// nbc_logic with its ports packed into vectors for ngspice d_cosim; bench only, not synthesised
`timescale 1ps / 1ps

module nbc_logic_cosim #(
    parameter int unsigned MODE        = 1,
    parameter int unsigned BAND_PRESET = 16,
    parameter int unsigned FINE_PRESET = 128 * 64,
    parameter int unsigned GAIN_PRESET = 819,
    parameter int unsigned TDC_PRESET  = 83,
    parameter int unsigned KP          = 0,
    parameter int unsigned KI          = 0,
    parameter int unsigned GEAR        = 100,
    parameter bit          SELF_TOGGLE = 1'b0
) (
    input  logic [52:32] din_high,
    input  logic [31:0]  din_low,
    output logic [33:32] dout_high,
    output logic [31:0]  dout_low
);

    if (MODE > 1) begin : g_mode_range
        $error("MODE must be 0 (N=28) or 1 (N=32)");
    end
    if (BAND_PRESET > 31) begin : g_band_range
        $error("BAND_PRESET must fit 5 bits");
    end
    if (FINE_PRESET > 16383) begin : g_fine_range
        $error("FINE_PRESET must fit 14 bits (8.6)");
    end
    if (GAIN_PRESET < 1 || GAIN_PRESET > 65535 || TDC_PRESET > 65535) begin : g_trim_range
        $error("GAIN_PRESET must be 1 to 65535 and TDC_PRESET at most 65535");
    end
    if (KP > 4095 || KI > 4095) begin : g_gain_range
        $error("KP and KI must fit 12 bits");
    end

    // the gains the logic derives from G, as its divider computes them
    localparam int unsigned KpFromGain = (184477 / GAIN_PRESET > 4095) ? 4095 : 184477 / GAIN_PRESET;
    localparam int unsigned KpPreset = (KP != 0) ? KP : KpFromGain;
    localparam int unsigned KiPreset = (KI != 0) ? KI : (KpPreset * 961 + 512) / 1024;

    // The Icarus shim of d_cosim holds each port in one 32-bit word, so both vectors are split.
    // It fills ports in order and each port from its top bit, so the node lists still run from
    // bit 52 (inputs) and bit 33 (outputs) down to bit 0.
    logic [52:0] din;
    logic [33:0] dout;
    assign din = {din_high, din_low};
    assign {dout_high, dout_low} = dout;

    // Older decks without a toggle line: a flop on the falling edge marks every word as new.
    logic toggle_local = 1'b0;
    always @(negedge din[0]) toggle_local <= ~toggle_local;

    logic [13:0] fine_code;

    nbc_logic #(
        .PRESET      (1'b1),
        .PRESET_MODE (MODE),
        .PRESET_BAND (BAND_PRESET),
        .PRESET_FINE (FINE_PRESET),
        .PRESET_GAIN (GAIN_PRESET),
        .PRESET_TDC  (TDC_PRESET),
        .PRESET_KP   (KpPreset),
        .PRESET_KI   (KiPreset),
        .PRESET_GEAR (GEAR)
    ) u_logic (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .fb_clk     (din[2]),
        .tdc_therm  (din[50:3]),
        .tdc_sign   (din[51]),
        .tdc_toggle (SELF_TOGGLE ? toggle_local : din[52]),
        .reg_wr     (1'b0),
        .reg_addr   (3'd6),
        .reg_wdata  (16'd0),
        .reg_rdata  (),
        .band       (dout[4:0]),
        .fine       (dout[12:5]),
        .div8       (dout[13]),
        .dither     (dout[16:14]),
        .cal        (dout[17]),
        .lock       (dout[18]),
        .lol        (dout[19])
    );

    assign fine_code = u_logic.fine_code;
    assign dout[33:20] = fine_code;

endmodule
