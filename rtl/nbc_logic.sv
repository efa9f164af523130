// Loop logic of the PLL on the reference clock. After reset release it drives the
// preset band and closes the fine loop at once: the TDC word is decoded to a
// phase error, the PI filter turns it into an 8.6 fine code, and a sigma-delta
// sends the integer part to the DCO. A bit-reversed count dithers the TDC.
module nbc_logic #(
    parameter int unsigned MODE        = 1,
    parameter int unsigned BAND_PRESET = 16,
    parameter int unsigned FINE_PRESET = 128 * 64,
    parameter int          INT_PRESET  = 0,
    parameter int unsigned KP          = 227,
    parameter int unsigned KI          = 213
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [47:0] tdc_therm,
    input  logic        tdc_sign,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        div8,
    output logic [2:0]  dither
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

    logic rst_sync_n;

    nbc_logic_reset u_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // dither
    logic [2:0] dither_applied;

    nbc_logic_dither u_dither (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .dither         (dither),
        .dither_applied (dither_applied)
    );

    // TDC decode
    // The TDC word is retimed on the falling reference edge, so the path from
    // tdc_therm and tdc_sign through the filter to fine has half a cycle.
    logic [5:0]        tdc_count;
    logic              tdc_saturated;
    logic signed [9:0] phase_error;

    nbc_logic_decode u_decode (
        .therm          (tdc_therm),
        .sign           (tdc_sign),
        .dither_applied (dither_applied),
        .count          (tdc_count),
        .saturated      (tdc_saturated),
        .error          (phase_error)
    );

    // loop filter
    logic [13:0] fine_code;
    logic        boost;

    nbc_logic_pi #(
        .KP         (KP),
        .KI         (KI),
        .INT_PRESET (INT_PRESET)
    ) u_pi (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .error     (phase_error),
        .saturated (tdc_saturated),
        .center    (14'(FINE_PRESET)),
        .fine_code (fine_code),
        .boost     (boost)
    );

    // sigma-delta to the DAC
    nbc_logic_sdm #(
        .FINE_PRESET (FINE_PRESET)
    ) u_sdm (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .fine_code (fine_code),
        .fine      (fine)
    );

    assign band = 5'(BAND_PRESET);
    assign div8 = (MODE == 1);

endmodule
