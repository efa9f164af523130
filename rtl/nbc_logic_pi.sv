// PI loop filter on the TDC error, giving the fine code in 8.6 fixed point. The integrator holds
// the whole code (c0 included), so a preset or a band move loads it directly. The proportional
// path and the integrator both use this cycle's error, and a cycle without a new loop word, or with
// freeze, repeats the code. The acquisition gear multiplies Kp by 4 and Ki by 16 for 100 cycles
// after gear_start, while the TDC is saturated and for eight unsaturated words after it.
module nbc_logic_pi #(
    parameter int unsigned FINE_RESET = 128 * 64,
    parameter int unsigned GEAR_RESET = 0,
    parameter int unsigned KP_RESET   = 0,
    parameter int unsigned KI_RESET   = 0
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [9:0]  error,
    input  logic               update,
    input  logic               saturated,
    input  logic               saturated_next,
    input  logic               freeze,
    input  logic        [11:0] kp,
    input  logic        [11:0] ki,
    input  logic               gear_start,
    input  logic               load,
    input  logic        [13:0] load_code,
    output logic        [13:0] fine_code,
    output logic        [13:0] integrator_code,
    output logic               gear,
    output logic               boost
);

    // integrator LSB is 2^-19 code: Ki LSB 2^-16 times the error LSB of 1/8 step
    localparam int Shift = 13;
    localparam int FineMax = 16383;
    localparam int Width = 32;
    localparam logic [28:0] IntegratorMax = 29'((FineMax + 1) * (1 << Shift) - 1);
    localparam logic [Width-1:0] Round = Width'(1 << (Shift - 1));

    // acquisition gear
    logic [6:0] gear_cycles;
    logic [3:0] calm_words;
    logic       running;

    assign running = update && !freeze;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear_cycles <= 7'(GEAR_RESET);
            calm_words  <= 4'd8;
        end else begin
            if (gear_start)             gear_cycles <= 7'd100;
            else if (gear_cycles != 0)  gear_cycles <= gear_cycles - 7'd1;

            if (running && saturated)                calm_words <= 4'd0;
            else if (running && calm_words < 4'd8)   calm_words <= calm_words + 4'd1;
        end
    end

    assign gear  = (gear_cycles != 0);
    assign boost = gear || (running && saturated) || (calm_words < 4'd8);

    // Gains, one cycle behind the sequencer's. Kp and Ki multiply the same error, so the sum
    // uses Ki + 64 Kp. The gear other than for a saturated word is known a cycle ahead, and the
    // word's own saturation comes from the decode half a cycle ahead, so each gain is registered
    // with the gear already applied, beside the word it multiplies. Without running the sums are
    // not used.
    logic gear_next, calm_next, boost_word;
    assign gear_next  = gear_start || gear_cycles > 7'd1;
    assign calm_next  = (running && saturated) || (calm_words < 4'd8 && !(running && calm_words == 4'd7));
    assign boost_word = saturated_next || gear_next || calm_next;

    logic [21:0] gain_total;
    logic [15:0] gain_integral;
    logic [19:0] gain_proportional;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_total        <= 22'(GEAR_RESET != 0 ? 16 * KI_RESET + 256 * KP_RESET
                                                     : KI_RESET + 64 * KP_RESET);
            gain_integral     <= 16'(GEAR_RESET != 0 ? 16 * KI_RESET : KI_RESET);
            gain_proportional <= 20'(GEAR_RESET != 0 ? 256 * KP_RESET : 64 * KP_RESET);
        end else if (boost_word) begin
            gain_total        <= (22'(ki) << 4) + (22'(kp) << 8);
            gain_integral     <= {ki, 4'd0};
            gain_proportional <= {kp, 8'd0};
        end else begin
            gain_total        <= 22'(ki) + (22'(kp) << 6);
            gain_integral     <= 16'(ki);
            gain_proportional <= {2'd0, kp, 6'd0};
        end
    end

    // I + Ki e, the next integrator before its clamp
    logic signed [28:0] integrator, integral;
    assign integral = integrator + error * $signed({1'b0, gain_integral});

    // I + (Ki + 64 Kp) e + rounding, the code inside the range, in one sum so that it has a
    // single carry chain; 64 Kp e + rounding, the code when the integrator clamps low
    logic signed [Width-1:0] ranged, low, high;
    assign ranged = integrator + error * $signed({1'b0, gain_total}) + $signed(Round);
    assign low    = error * $signed({1'b0, gain_proportional}) + $signed(Round);
    assign high   = low + $signed(Width'(IntegratorMax));

    // integrator clamp to the fine range, to avoid wind-up at either end
    logic below, above;
    logic signed [28:0] integrator_next;
    assign below = integral[28];
    assign above = !integral[28] && integral[27];
    assign integrator_next = below ? '0 : above ? $signed(IntegratorMax) : integral;

    // code rounded to 1/64 and clamped; the clamp reads only the top bits
    logic signed [Width-1:0] total;
    logic        [13:0]      code_sum, code_held;

    always_comb begin
        if (below)      total = low;
        else if (above) total = high;
        else            total = ranged;
        if (total[Width-1])                  code_sum = 14'd0;
        else if (|total[Width-2:Shift + 14]) code_sum = 14'(FineMax);
        else                                 code_sum = total[Shift + 13:Shift];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= 29'(FINE_RESET * (1 << Shift));
            code_held  <= 14'(FINE_RESET);
        end else if (load) begin
            integrator <= 29'({load_code, 13'd0});
            code_held  <= load_code;
        end else if (running) begin
            integrator <= integrator_next;
            code_held  <= code_sum;
        end
    end

    assign fine_code = load ? load_code : (running ? code_sum : code_held);

    // integrator rounded to 1/64 code
    logic [15:0] integrator_rounded;
    assign integrator_rounded = 16'((integrator + 29'(1 <<< (Shift - 1))) >>> Shift);
    assign integrator_code = integrator_rounded[14] ? 14'(FineMax) : integrator_rounded[13:0];

endmodule
