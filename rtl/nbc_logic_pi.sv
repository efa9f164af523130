// PI loop filter on the TDC error, giving the fine code in 8.6 fixed point.
// The proportional path and the integrator both use this cycle's error, so the
// code follows the TDC word within the same reference cycle. While the TDC is
// saturated, and for eight unsaturated cycles after it, Kp is four times and Ki
// sixteen times larger. The integrator is clamped so that c0 plus it stays in the
// fine range, to avoid wind-up while the code sits at an end.
module nbc_logic_pi #(
    parameter int unsigned KP = 227,
    parameter int unsigned KI = 213,
    parameter int          INT_PRESET = 0
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [9:0]  error,
    input  logic               saturated,
    input  logic        [13:0] center,
    output logic        [13:0] fine_code,
    output logic               boost
);

    // integrator LSB is 2^-19 code: Ki LSB 2^-16 times the error LSB of 1/8 step
    localparam int IntegratorWidth = 31;
    localparam int IntegratorShift = 13;
    localparam int FineMax = 16383;

    if (KP > 4095) begin : g_kp_range
        $error("KP must fit 12 bits");
    end
    if (KI > 4095) begin : g_ki_range
        $error("KI must fit 12 bits");
    end
    if (INT_PRESET < -FineMax || INT_PRESET > FineMax) begin : g_preset_range
        $error("INT_PRESET must lie within the fine range");
    end

    localparam logic signed [12:0] KpGain = $signed({1'b0, 12'(KP)});
    localparam logic signed [12:0] KiGain = $signed({1'b0, 12'(KI)});
    localparam logic signed [IntegratorWidth-1:0] IntegratorPreset =
        IntegratorWidth'(INT_PRESET) <<< IntegratorShift;

    // acquisition gains
    logic [3:0] calm_cycles;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                calm_cycles <= 4'd8;
        else if (saturated)        calm_cycles <= 4'd0;
        else if (calm_cycles < 8)  calm_cycles <= calm_cycles + 4'd1;
    end

    assign boost = saturated || (calm_cycles < 4'd8);

    // proportional term, LSB 2^-13 code
    logic signed [22:0] proportional_base;
    logic signed [24:0] proportional;
    assign proportional_base = KpGain * error;
    assign proportional = boost ? (25'(proportional_base) <<< 2) : 25'(proportional_base);

    // integrator step, LSB 2^-19 code
    logic signed [22:0] step_base;
    logic signed [26:0] step;
    assign step_base = KiGain * error;
    assign step = boost ? (27'(step_base) <<< 4) : 27'(step_base);

    // integrator with clamp
    logic signed [IntegratorWidth-1:0] integrator, integrator_next;
    logic signed [IntegratorWidth:0]   integrator_sum, integrator_low, integrator_high;
    logic signed [IntegratorWidth:0]   center_wide;

    always_comb begin
        center_wide     = $signed({{(IntegratorWidth + 1 - 14){1'b0}}, center});
        integrator_low  = -(center_wide <<< IntegratorShift);
        integrator_high = ((FineMax - center_wide) <<< IntegratorShift) + ((1 <<< IntegratorShift) - 1);
        integrator_sum  = (IntegratorWidth + 1)'(integrator) + (IntegratorWidth + 1)'(step);
        if (integrator_sum < integrator_low)       integrator_next = IntegratorWidth'(integrator_low);
        else if (integrator_sum > integrator_high) integrator_next = IntegratorWidth'(integrator_high);
        else                                       integrator_next = IntegratorWidth'(integrator_sum);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) integrator <= IntegratorPreset;
        else        integrator <= integrator_next;
    end

    // sum, round to 1/64 code, clamp
    logic signed [33:0] total, rounded;

    always_comb begin
        total = (34'(center_wide) <<< IntegratorShift) + (34'(proportional) <<< 6)
              + 34'(integrator_next) + 34'(1 <<< (IntegratorShift - 1));
        rounded = total >>> IntegratorShift;
        if (rounded < 0)            fine_code = 14'd0;
        else if (rounded > FineMax) fine_code = 14'(FineMax);
        else                        fine_code = 14'(rounded);
    end

endmodule
