// Sequencer of the loop: waits for start, lets the bias and DCO settle, finds the band by
// counting feedback edges, presets the fine code from two counts while it reads the TDC's I
// period, closes the loop, centres the band, trims the fine gain and declares lock. In tracking it
// watches for saturation and re-reads the TDC step every 1024 cycles, and after a loss of the
// reference or of lock it re-acquires. The parameters PRESET_* give the state at loop closure,
// for benches that start there; the product leaves PRESET at 0.
module nbc_logic_sequencer #(
    parameter bit          PRESET        = 1'b0,
    parameter int unsigned PRESET_BAND   = 16,
    parameter int unsigned PRESET_GAIN   = 0,
    parameter int unsigned PRESET_TDC    = 0,
    parameter int unsigned PRESET_KP     = 0,
    parameter int unsigned PRESET_KI     = 0
) (
    input  logic               clk,
    input  logic               rst_n,

    // registers
    input  logic               start,
    input  logic               mode,
    input  logic               hold,
    input  logic        [4:0]  window_low,
    input  logic        [4:0]  window_high,
    input  logic               status_read,

    // measurements
    input  logic        [9:0]  fb_count,
    input  logic               word_new,
    input  logic signed [9:0]  error,
    input  logic               saturated,
    input  logic               lost,

    // filter
    input  logic        [13:0] integrator_code,
    input  logic               gear,
    output logic               loop_word,
    output logic               freeze,
    output logic               gear_start,
    output logic               load,
    output logic        [13:0] load_code,
    output logic               open_loop,
    output logic        [13:0] open_code,

    // outputs and readback
    output logic        [3:0]  state,
    output logic        [4:0]  band,
    output logic               cal,
    output logic        [11:0] kp,
    output logic        [11:0] ki,
    output logic        [15:0] trim_gain,
    output logic        [15:0] trim_tdc,
    output logic               lock,
    output logic               lol_hold,
    output logic               slip,
    output logic               locked_once,
    output logic               band_fail,
    output logic               cal_fail,
    output logic        [1:0]  fail_step
);

    localparam logic [3:0] Idle = 4'd0, Startup = 4'd1, Search = 4'd2, Preset = 4'd3,
                           Acquire = 4'd4, Centre = 4'd5, Trim = 4'd6, Settle = 4'd7,
                           Track = 4'd8, Hold = 4'd9, Lost = 4'd10, Fail = 4'd11;

    localparam logic [1:0] StepReads = 2'd0, StepAcquire = 2'd1, StepTrim = 2'd2, StepSettle = 2'd3;

    // calibration bounds in reference cycles
    localparam logic [8:0] ReadCycles   = 9'd511;     // cal high in PRESET for 64 good reads
    localparam logic [9:0] AcquireLimit = 10'd511;    // ACQUIRE to 16 clean words
    localparam logic [1:0] TrimTries    = 2'd3;       // trims for one plausible G
    localparam logic [9:0] SettleLimit  = 10'd1023;   // SETTLE to lock

    localparam logic [13:0] FineCentre = 14'd8192;
    localparam logic [13:0] FineTop    = 14'd16320;   // fine 255.0
    localparam logic [1:0]  CentreMoves = 2'd3;       // centring moves before the band is taken
    localparam logic [31:0] KpNumerator = 32'd184477;   // 2π 0.007 in 2.10 over G in 4.12

    if (PRESET_BAND > 31) begin : g_band_range
        $error("PRESET_BAND must fit 5 bits");
    end
    if (PRESET_GAIN > 65535 || PRESET_TDC > 65535) begin : g_trim_range
        $error("PRESET_GAIN and PRESET_TDC must fit 16 bits");
    end
    if (PRESET_KP > 4095 || PRESET_KI > 4095) begin : g_gain_range
        $error("PRESET_KP and PRESET_KI must fit 12 bits");
    end

    // Divider, shared by the steps and the gain jobs. The numerator register shifts into the
    // quotient in place, and the denominator register is the divisor, because neither is written
    // again before the division it starts has finished.
    logic        divide_start, divide_busy, divide_running, divide_ready, divide_bit;
    logic [31:0] divide_numerator, divide_quotient;
    logic [15:0] divide_denominator;

    nbc_logic_divider u_divider (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (divide_start),
        .dividend_top (divide_numerator[31]),
        .denominator  (divide_denominator),
        .busy         (divide_busy),
        .quotient_bit (divide_bit)
    );

    assign divide_quotient = divide_numerator;

    assign divide_ready = divide_running && !divide_start && !divide_busy;

    logic [11:0] kp_quotient;
    assign kp_quotient = (divide_quotient > 32'd4095) ? 12'd4095 : divide_quotient[11:0];

    // state
    logic [2:0]  phase;
    logic [9:0]  timer;
    logic [8:0]  read_cycles;
    logic [1:0]  trim_tries;
    logic [2:0]  bit_index;
    logic        extra_step;
    logic        end_counted;
    logic [4:0]  home_band;
    logic [13:0] home_code;
    logic        home_settled;
    logic [1:0]  moves;
    logic [13:0] step_code;
    logic        settled;
    logic [9:0]  count_start, count_last;
    logic [9:0]  count_low, count_high, count_neighbour;
    logic [13:0] code_register;
    logic        centred;
    logic        cal_prev, cal_older, cal_oldest;
    logic [15:0] tdc_sum;
    logic [6:0]  tdc_reads;
    logic        tdc_ready;
    logic [15:0] tdc_at_trim, gain_at_trim;
    logic        tdc_reference_due;
    logic [3:0]  ramp_index;
    logic [4:0]  ramp_cycle;
    logic signed [17:0] ramp_sum;
    logic        ramp_void;
    logic [6:0]  clean_words, saturated_words;
    logic [3:0]  calm_words;
    logic        armed;
    logic [9:0]  background;
    logic        lost_seen;
    logic [2:0]  job;
    logic        negative;

    localparam logic [2:0] JobNone = 3'd0, JobGainNow = 3'd1, JobGains = 3'd2, JobStep = 3'd3,
                           JobScale = 3'd4;

    // words
    // A word arrives here two edges after the edge that measured it, so cal_older is cal as the
    // analog saw it at that edge. The words on either side of an I period read are not used
    // either, so that a read that lands one edge early or late cannot reach the filter.
    logic cal_word, clean;
    assign cal_word  = word_new && cal_older;
    assign loop_word = word_new && !cal_prev && !cal_older && !cal_oldest;
    assign clean     = loop_word && !saturated && error >= -10'sd16 && error <= 10'sd16;

    // An I period read is used only with sign 1, unsaturated and a count of at least one. A count
    // of zero decodes to at most 11 eighths with either sign, so the bound on the error covers
    // sign and zero in one compare.
    logic good_read;
    assign good_read = cal_word && !saturated && error >= 10'sd12;

    logic [9:0] interval;
    assign interval = fb_count - count_start;

    // Ramp codes of the gain trim, from the integrator's code registered the cycle before. TRIM
    // holds the filter for one cycle before the first ramp, by which time ramp_centre holds the
    // frozen integrator's code.
    logic [13:0] ramp_high, ramp_low, ramp_centre, ramp_code;
    logic        ramp_ready;

    assign ramp_high = (ramp_centre > 14'd15871) ? 14'd16383 : ramp_centre + 14'd512;
    assign ramp_low  = (ramp_centre < 14'd512) ? 14'd0 : ramp_centre - 14'd512;

    always_comb begin
        if (ramp_index < 4'd8 && ramp_cycle < 5'd8)       ramp_code = ramp_high;
        else if (ramp_index < 4'd8 && ramp_cycle < 5'd16) ramp_code = ramp_low;
        else                                              ramp_code = ramp_centre;
    end

    logic open_register;
    assign open_loop = open_register || (state == Trim && ramp_ready);
    assign open_code = (state == Trim) ? ramp_code : code_register;
    assign freeze = open_register || state == Trim || state == Hold || state == Lost;

    // average of 64 reads in eighths per DCO period; only positive reads are taken
    logic [15:0] tdc_average;
    assign tdc_average = 16'((17'(tdc_sum) + 17'($unsigned(error)) + 17'd64) >> 7);

    // counted gain in 4.12: N T (c192 - c64) / 32
    // One multiplier by the TDC step serves the counted gain and the scaling job. The scaling
    // job lasts one cycle in TRACK or HOLD, while the counted gain is read only in PRESET, so the
    // register keeps its value for that cycle.
    logic [9:0]  count_rise;
    logic [9:0]  tdc_narrow;
    logic [15:0] tdc_factor;
    logic [25:0] tdc_product;
    logic [19:0] count_product;
    logic [22:0] counted_product;
    logic [15:0] counted_gain, counted_gain_next;
    assign count_rise = count_high - count_low;
    assign tdc_narrow = (trim_tdc > 16'd1023) ? 10'd1023 : trim_tdc[9:0];
    assign tdc_factor = (job == JobScale) ? gain_at_trim : 16'(count_rise);
    assign tdc_product = tdc_narrow * tdc_factor;
    assign count_product = tdc_product[19:0];
    assign counted_product = mode ? 23'(count_product) : 23'((23'(count_product) * 23'd7) >> 3);
    assign counted_gain_next = (counted_product == 0) ? 16'd1 :
                               (counted_product > 23'd65535) ? 16'hFFFF : counted_product[15:0];

    // registered, because the preset reads it only after a division, long after its inputs settled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                counted_gain <= 16'd1;
        else if (job != JobScale)  counted_gain <= counted_gain_next;
    end

    // search results against the band step
    logic signed [11:0] measured, previous;
    assign measured = $signed({2'b00, interval});
    assign previous = $signed({2'b00, count_last});

    // preset and centring arithmetic
    logic signed [33:0] shifted_code;
    logic signed [15:0] distance_now, distance_new;

    // centring: the band step in codes, exact once the loop has settled on two neighbours
    logic signed [15:0] home_distance, work_distance, step_now;
    logic               faster;
    logic signed [6:0]  next_band;
    logic               next_allowed;
    logic [13:0]        work_code;
    logic [4:0]         work_band;
    logic [1:0]         work_moves;

    function automatic logic outside_window(input logic [4:0] value, input logic [4:0] low,
                                            input logic [4:0] high);
        return value < low || value > high;
    endfunction

    function automatic logic signed [15:0] magnitude(input logic signed [15:0] value);
        return value < 0 ? -value : value;
    endfunction

    always_comb begin
        shifted_code = negative ? 34'(code_register) - 34'(divide_quotient)
                                : 34'(code_register) + 34'(divide_quotient);
        distance_now = magnitude($signed({2'b00, code_register}) - 16'sd8192);
        distance_new = magnitude(16'(shifted_code) - 16'sd8192);

        // a code above the centre asks for a faster band, which is the lower band code
        home_distance = magnitude($signed({2'b00, home_code}) - 16'sd8192);
        work_distance = magnitude($signed({2'b00, work_code}) - 16'sd8192);
        step_now      = (moves == 2'd1) ? magnitude($signed({2'b00, code_register}) - $signed({2'b00, home_code}))
                                        : $signed({2'b00, step_code});
        faster        = code_register > FineCentre;
        next_band     = $signed({2'b00, work_band}) + (faster ? -7'sd1 : 7'sd1);
        next_allowed  = next_band >= 0 && next_band <= 7'sd31
                        && !outside_window(5'(next_band), window_low, window_high);
    end

    assign settled = !gear && clean_words >= 16;

    // search decision
    logic [4:0]         kept;
    logic signed [11:0] excess, band_step;
    logic               window_fail, far_off, end_fail;

    always_comb begin
        kept = (interval > 10'd64) ? band : (band & ~(5'd1 << bit_index));
        if (extra_step) begin
            excess    = 12'sd64 - measured;
            band_step = measured - previous;
        end else begin
            excess    = measured - 12'sd64;
            band_step = previous - measured;
        end
        if (band_step < 1) band_step = 12'sd1;
        window_fail = outside_window(extra_step ? band : kept, window_low, window_high);
        far_off     = extra_step ? excess > band_step : (kept == 5'd31 && excess > band_step);
        // 128 cycles at the end of the fine range: band 0 at fine 255 must not be slower than
        // the target, band 31 at fine 0 not faster
        end_fail    = (band == 5'd0) ? interval < 10'd128 : interval > 10'd128;
    end

    // gain trim words, two edges after they were measured: start at cycle 2, middle at cycle 10,
    // end at cycle 1 of the next ramp
    logic               ramp_word;
    logic signed [17:0] ramp_half;
    logic signed [18:0] counted_twice;
    logic               trim_good;

    always_comb begin
        ramp_word = (ramp_index < 4'd8 && (ramp_cycle == 5'd2 || ramp_cycle == 5'd10))
                    || (ramp_index != 4'd0 && ramp_index != 4'd9 && ramp_cycle == 5'd1);
        ramp_half = (ramp_sum + 18'sd1) >>> 1;
        counted_twice = $signed({2'b00, trim_gain, 1'b0});
    end

    // A trimmed G is taken when no ramp word was missing or saturated and it lies within a factor
    // of two of the counted G, which trim_gain still holds here.
    assign trim_good = !ramp_void && ramp_half > 0
                       && 19'(ramp_half) <= counted_twice
                       && (19'(ramp_half) <<< 1) >= $signed({3'b000, trim_gain});

    always_ff @(posedge clk or negedge rst_n) begin : step
        logic go_search, go_preset, go_acquire, go_trim, go_fail, go_cal_fail;
        logic [1:0] cal_step;
        go_search  = 1'b0;
        go_cal_fail = 1'b0;
        cal_step   = StepReads;
        go_preset  = 1'b0;
        go_acquire = 1'b0;
        go_trim    = 1'b0;
        go_fail    = 1'b0;
        if (!rst_n) begin
            state            <= PRESET ? Settle : Idle;
            phase            <= '0;
            timer            <= '0;
            read_cycles      <= '0;
            trim_tries       <= '0;
            bit_index        <= '0;
            extra_step       <= 1'b0;
            end_counted      <= 1'b0;
            band             <= 5'(PRESET ? PRESET_BAND : 16);
            home_band        <= '0;
            home_code        <= FineCentre;
            home_settled     <= 1'b0;
            moves            <= '0;
            step_code        <= '0;
            work_code        <= FineCentre;
            work_band        <= '0;
            work_moves       <= '0;
            count_start      <= '0;
            count_last       <= '0;
            count_low        <= '0;
            count_high       <= '0;
            count_neighbour  <= '0;
            code_register    <= FineCentre;
            open_register    <= !PRESET;
            centred          <= PRESET;
            cal              <= 1'b0;
            cal_prev         <= 1'b0;
            cal_older        <= 1'b0;
            cal_oldest       <= 1'b0;
            tdc_sum          <= '0;
            tdc_reads        <= '0;
            tdc_ready        <= PRESET;
            trim_tdc         <= 16'(PRESET_TDC);
            tdc_at_trim      <= 16'(PRESET_TDC);
            tdc_reference_due <= 1'b0;
            trim_gain        <= 16'(PRESET_GAIN);
            gain_at_trim     <= 16'(PRESET_GAIN);
            kp               <= 12'(PRESET_KP);
            ki               <= 12'(PRESET_KI);
            ramp_index       <= '0;
            ramp_cycle       <= '0;
            ramp_ready       <= 1'b0;
            ramp_centre      <= FineCentre;
            ramp_sum         <= '0;
            ramp_void        <= 1'b0;
            clean_words      <= '0;
            saturated_words  <= '0;
            calm_words       <= 4'd8;
            armed            <= 1'b0;
            background       <= '0;
            lost_seen        <= 1'b0;
            lock             <= 1'b0;
            lol_hold         <= 1'b0;
            slip             <= 1'b0;
            locked_once      <= 1'b0;
            band_fail        <= 1'b0;
            cal_fail         <= 1'b0;
            fail_step        <= StepReads;
            gear_start       <= 1'b0;
            load             <= 1'b0;
            load_code        <= FineCentre;
            job              <= JobNone;
            divide_start     <= 1'b0;
            divide_running   <= 1'b0;
            divide_numerator <= '0;
            divide_denominator <= '0;
            negative         <= 1'b0;
        end else begin
            gear_start   <= 1'b0;
            load         <= 1'b0;
            divide_start <= 1'b0;
            cal_prev     <= cal;
            cal_older    <= cal_prev;
            cal_oldest   <= cal_older;
            lost_seen    <= lost;
            ramp_centre  <= integrator_code;
            if (divide_busy) divide_numerator <= {divide_numerator[30:0], divide_bit};
            if (divide_start)     divide_running <= 1'b1;
            else if (!divide_busy) divide_running <= 1'b0;

            // saturation and slip, armed only after lock. An episode of saturation ends after
            // eight unsaturated words in a row, so that the few words a large frequency error
            // reads while the edges pass each other do not restart the count.
            if (loop_word) begin
                if (saturated) begin
                    calm_words <= '0;
                    if (saturated_words != 127) saturated_words <= saturated_words + 7'd1;
                end else if (calm_words != 4'd8) begin
                    calm_words <= calm_words + 4'd1;
                    if (calm_words == 4'd7) saturated_words <= '0;
                end
            end
            if (armed && loop_word && saturated && saturated_words >= 7)
                slip <= 1'b1;
            else if (status_read)
                slip <= 1'b0;

            // clean words for the trims and for lock
            if (clean && clean_words != 127) clean_words <= clean_words + 7'd1;
            else if (loop_word && !clean)    clean_words <= '0;

            // gain jobs: G now from the trim and the TDC step, then Kp and Ki
            if (job == JobScale) begin
                divide_numerator   <= 32'(tdc_product);
                divide_denominator <= tdc_at_trim;
                divide_start       <= 1'b1;
                job                <= JobGainNow;
            end else if (job == JobGainNow && divide_ready) begin
                trim_gain          <= (divide_quotient == 0) ? 16'd1 :
                                      (divide_quotient > 32'hFFFF) ? 16'hFFFF : divide_quotient[15:0];
                divide_numerator   <= KpNumerator;
                divide_denominator <= (divide_quotient == 0) ? 16'd1 :
                                      (divide_quotient > 32'hFFFF) ? 16'hFFFF : divide_quotient[15:0];
                divide_start       <= 1'b1;
                job                <= JobGains;
            end else if (job == JobGains && divide_ready) begin
                kp  <= kp_quotient;
                ki  <= 12'((22'(kp_quotient) * 22'd961 + 22'd512) >> 10);
                job <= JobNone;
            end

            case (state)
                Idle: begin
                    if (start) begin
                        state <= Startup;
                        timer <= '0;
                    end
                end

                Startup: begin
                    timer <= timer + 10'd1;
                    if (timer == 10'd99) go_search = 1'b1;
                end

                // binary search, a count above 64 means too fast, so the bit stays. A search that
                // ends on band 0 or 31 more than one band step off counts that band once more at
                // the end of its fine range, which decides whether the DCO can reach the target.
                Search: begin
                    timer <= timer + 10'd1;
                    if (timer == 10'd3) count_start <= fb_count;
                    if (end_counted) begin
                        if (timer == 10'd131) begin
                            if (end_fail) go_fail = 1'b1;
                            else          go_preset = 1'b1;
                        end
                    end else if (timer == 10'd67) begin
                        timer      <= '0;
                        count_last <= interval;
                        if (bit_index != 0 && !extra_step) begin
                            band      <= kept | (5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end else if (kept == 5'd0 && !extra_step) begin
                            // band 0 was not counted yet
                            band       <= 5'd0;
                            extra_step <= 1'b1;
                        end else begin
                            if (!extra_step) band <= kept;
                            if (window_fail) begin
                                go_fail = 1'b1;
                            end else if (far_off) begin
                                end_counted   <= 1'b1;
                                code_register <= extra_step ? FineTop : 14'd0;
                            end else begin
                                go_preset = 1'b1;
                            end
                        end
                    end
                end

                // two counts of 128 cycles at fine 64 and 192; 64 TDC reads of the I period meanwhile
                Preset: begin
                    timer <= timer + 10'd1;
                    case (phase)
                        3'd0, 3'd1: begin
                            if (timer == 10'd3) count_start <= fb_count;
                            if (timer == 10'd131) begin
                                timer <= '0;
                                if (phase == 3'd0) begin
                                    count_low     <= interval;
                                    code_register <= 14'd12288;
                                    phase         <= 3'd1;
                                end else begin
                                    count_high    <= interval;
                                    phase         <= 3'd2;
                                end
                            end
                        end
                        3'd2: begin
                            if (tdc_ready && job == JobNone) begin
                                if (count_high <= count_low || count_high - count_low > 10'd511) begin
                                    go_fail = 1'b1;
                                end else begin
                                    negative           <= count_low > 10'd128;
                                    divide_numerator   <= (count_low > 10'd128) ? 32'(count_low - 10'd128) << 13
                                                                                : 32'(10'd128 - count_low) << 13;
                                    divide_denominator <= 16'(count_high - count_low);
                                    divide_start       <= 1'b1;
                                    code_register      <= 14'd4096;
                                    job                <= JobStep;
                                    phase              <= 3'd3;
                                end
                            end
                        end
                        3'd3: begin
                            if (divide_ready) begin
                                job <= JobNone;
                                if ((band == 5'd0 || band == 5'd31) && !end_counted
                                    && (shifted_code < 0 || shifted_code > 34'sd16383)) begin
                                    go_fail = 1'b1;
                                end else begin
                                    code_register <= (shifted_code < 0) ? 14'd0 :
                                                     (shifted_code > 34'sd16383) ? 14'd16383 : 14'(shifted_code);
                                    trim_gain          <= counted_gain;
                                    divide_numerator   <= KpNumerator;
                                    divide_denominator <= counted_gain;
                                    divide_start       <= 1'b1;
                                    job                <= JobGains;
                                    phase              <= 3'd4;
                                end
                            end
                        end
                        default: begin
                            if (job == JobNone) begin
                                go_acquire = 1'b1;
                                load_code <= code_register;
                            end
                        end
                    endcase
                end

                // loop closed with the acquisition gear; trims after 16 clean words. A loop that
                // has not settled after 511 cycles may sit at an end of the fine range, so it goes
                // to the centring, which can move the band, if it has not been there yet.
                Acquire: begin
                    if (timer != AcquireLimit) timer <= timer + 10'd1;
                    if (settled && centred) begin
                        go_trim = 1'b1;
                    end else if (!centred && settled) begin
                        state         <= Centre;
                        phase         <= '0;
                        code_register <= integrator_code;
                        if (moves == 2'd0) home_settled <= 1'b1;
                    end else if (timer == AcquireLimit) begin
                        if (centred || moves != 2'd0) begin
                            go_cal_fail = 1'b1;
                            cal_step    = StepAcquire;
                        end else begin
                            state         <= Centre;
                            phase         <= '0;
                            code_register <= integrator_code;
                            home_settled  <= 1'b0;
                        end
                    end
                end

                // The first move counts the neighbour band at the loop's code and goes there if
                // that is nearer the centre. Once the loop has settled on both, their codes give
                // the band step exactly, and later moves jump as many bands as bring the code
                // within half a step of the centre, or return when a move went too far.
                Centre: begin
                    case (phase)
                        3'd0: begin
                            if (moves == 2'd0) begin
                                if (distance_now <= 16'sd512
                                    || (faster && (band == 5'd0 || band - 5'd1 < window_low))
                                    || (!faster && (band == 5'd31 || band + 5'd1 > window_high))) begin
                                    // no move; a loop sent here unsettled goes on acquiring
                                    centred <= 1'b1;
                                    timer   <= '0;
                                    if (clean_words >= 16) go_trim = 1'b1;
                                    else                   state <= Acquire;
                                end else begin
                                    home_band     <= band;
                                    home_code     <= code_register;
                                    band          <= faster ? band - 5'd1 : band + 5'd1;
                                    open_register <= 1'b1;
                                    timer         <= '0;
                                    phase         <= 3'd1;
                                end
                            end else if (!home_settled) begin
                                // the first code sat at a clamp, so the step is unknown
                                centred <= 1'b1;
                                go_trim = 1'b1;
                            end else if (distance_now > home_distance) begin
                                centred   <= 1'b1;
                                band      <= home_band;
                                load_code <= home_code;
                                go_acquire = 1'b1;
                            end else begin
                                step_code  <= 14'(step_now);
                                work_code  <= code_register;
                                work_band  <= band;
                                work_moves <= '0;
                                phase      <= 3'd4;
                            end
                        end
                        3'd1: begin
                            timer <= timer + 10'd1;
                            if (timer == 10'd3) count_start <= fb_count;
                            if (timer == 10'd131) begin
                                count_neighbour <= interval;
                                phase           <= 3'd2;
                            end
                        end
                        3'd2: begin
                            if (job == JobNone) begin
                                negative           <= count_neighbour > 10'd128;
                                divide_numerator   <= (count_neighbour > 10'd128) ? 32'(count_neighbour - 10'd128) << 13
                                                                                  : 32'(10'd128 - count_neighbour) << 13;
                                divide_denominator <= 16'(count_high - count_low);
                                divide_start       <= 1'b1;
                                job                <= JobStep;
                                phase              <= 3'd3;
                            end
                        end
                        3'd3: begin
                            if (divide_ready) begin
                                job <= JobNone;
                                go_acquire = 1'b1;
                                if (distance_new < distance_now && shifted_code >= 0
                                    && shifted_code <= 34'sd16383) begin
                                    moves     <= 2'd1;
                                    load_code <= 14'(shifted_code);
                                end else begin
                                    centred   <= 1'b1;
                                    band      <= home_band;
                                    load_code <= code_register;
                                end
                            end
                        end
                        // one band a cycle while the code lies more than half a step off
                        3'd4: begin
                            if (moves != CentreMoves && work_moves != 2'd3 && step_code >= 14'd64
                                && work_distance > $signed({3'b000, step_code[13:1]}) && next_allowed) begin
                                work_code  <= faster ? work_code - step_code : work_code + step_code;
                                work_band  <= 5'(next_band);
                                work_moves <= work_moves + 2'd1;
                            end else begin
                                phase <= 3'd5;
                            end
                        end
                        default: begin
                            if (work_band == band) begin
                                centred <= 1'b1;
                                go_trim = 1'b1;
                            end else begin
                                home_band <= band;
                                home_code <= code_register;
                                band      <= work_band;
                                load_code <= work_code;
                                moves     <= moves + 2'd1;
                                go_acquire = 1'b1;
                            end
                        end
                    endcase
                end

                // eight ramps of +8 and -8 codes around the held code, 17 cycles each
                Trim: begin
                    if (!ramp_ready) begin
                        ramp_ready <= 1'b1;
                    end else if (ramp_index != 4'd9) begin
                        if (ramp_word) begin
                            if (ramp_cycle == 5'd10) ramp_sum <= ramp_sum - (18'(error) <<< 1);
                            else                     ramp_sum <= ramp_sum + 18'(error);
                            if (!loop_word || saturated) ramp_void <= 1'b1;
                        end
                        if (ramp_index == 4'd8 && ramp_cycle == 5'd1) begin
                            ramp_index <= 4'd9;
                        end else if (ramp_cycle == 5'd16) begin
                            ramp_cycle <= '0;
                            ramp_index <= ramp_index + 4'd1;
                        end else begin
                            ramp_cycle <= ramp_cycle + 5'd1;
                        end
                    end else if (job == JobNone && !divide_running) begin
                        ramp_index <= '0;
                        if (trim_good) begin
                            tdc_at_trim        <= trim_tdc;
                            tdc_reference_due  <= 1'b1;
                            trim_gain          <= 16'(ramp_half);
                            gain_at_trim       <= 16'(ramp_half);
                            divide_numerator   <= KpNumerator;
                            divide_denominator <= 16'(ramp_half);
                            divide_start       <= 1'b1;
                            job                <= JobGains;
                            state              <= Settle;
                            timer              <= '0;
                            clean_words        <= '0;
                        end else if (trim_tries == TrimTries - 2'd1) begin
                            go_cal_fail = 1'b1;
                            cal_step    = StepTrim;
                        end else begin
                            // the loop closes again on the held code and trims once more
                            trim_tries  <= trim_tries + 2'd1;
                            state       <= Acquire;
                            timer       <= '0;
                            gear_start  <= 1'b1;
                            clean_words <= '0;
                        end
                    end
                end

                // trimmed gains; 64 clean words with the gear off declare lock
                Settle: begin
                    if (timer != SettleLimit) timer <= timer + 10'd1;
                    if (!gear && clean_words >= 64 && job == JobNone) begin
                        state      <= Track;
                        lock       <= 1'b1;
                        lol_hold   <= 1'b0;
                        locked_once <= 1'b1;
                        armed      <= 1'b1;
                        background <= '0;
                        tdc_sum    <= '0;
                        tdc_reads  <= '0;
                    end else if (timer == SettleLimit) begin
                        go_cal_fail = 1'b1;
                        cal_step    = StepSettle;
                    end
                end

                Track, Hold: begin
                    // one I period read every 1024 cycles, on a dither code that moves each read
                    background <= background + 10'd1;
                    cal <= (background == {7'h7F, tdc_reads[2:0]});
                    if (good_read) begin
                        if (tdc_reads == 7'd63) begin
                            trim_tdc  <= tdc_average;
                            tdc_sum   <= '0;
                            tdc_reads <= '0;
                            // The first average after a trim becomes the reference, because
                            // the preset's reads ran at fine 64 and not at the lock frequency.
                            if (tdc_reference_due) begin
                                tdc_at_trim       <= tdc_average;
                                tdc_reference_due <= 1'b0;
                            end else if (job == JobNone && tdc_at_trim != 0) begin
                                // the scaling starts next cycle from the registered TRIM_TDC
                                job <= JobScale;
                            end
                        end else begin
                            tdc_sum   <= tdc_sum + 16'(error);
                            tdc_reads <= tdc_reads + 7'd1;
                        end
                    end

                    if (state == Track) begin
                        if (!armed && loop_word && !saturated) begin
                            armed           <= 1'b1;
                            saturated_words <= '0;
                        end
                        if (hold) begin
                            state <= Hold;
                        end else if (armed && loop_word && saturated && saturated_words >= 64) begin
                            state       <= Settle;
                            timer       <= '0;
                            lock        <= 1'b0;
                            lol_hold    <= 1'b1;
                            armed       <= 1'b0;
                            gear_start  <= 1'b1;
                            clean_words <= '0;
                            cal         <= 1'b0;
                        end
                    end else if (!hold) begin
                        state      <= Track;
                        armed      <= 1'b0;
                        gear_start <= 1'b1;
                    end
                end

                Lost: begin
                    cal <= 1'b0;
                    if (!lost) begin
                        if (locked_once) begin
                            state       <= Settle;
                            timer       <= '0;
                            gear_start  <= 1'b1;
                            clean_words <= '0;
                        end else begin
                            // a count taken across the stop is wrong, so everything is measured again
                            go_search = 1'b1;
                        end
                    end
                end

                Fail: begin
                    cal <= 1'b0;
                    if (start) go_search = 1'b1;
                end

                default: state <= Idle;
            endcase

            // entry actions
            if (go_search) begin
                band_fail     <= 1'b0;
                cal_fail      <= 1'b0;
                fail_step     <= StepReads;
                trim_tries    <= '0;
                band          <= 5'd16;
                bit_index     <= 3'd4;
                extra_step    <= 1'b0;
                end_counted   <= 1'b0;
                moves         <= '0;
                home_settled  <= 1'b0;
                timer         <= '0;
                open_register <= 1'b1;
                code_register <= FineCentre;
                centred       <= 1'b0;
                tdc_ready     <= 1'b0;
                trim_tdc      <= '0;
                tdc_at_trim   <= '0;
                trim_gain     <= '0;
                gain_at_trim  <= '0;
                job           <= JobNone;
                state         <= Search;
                if (window_low > window_high) go_fail = 1'b1;
            end
            if (go_preset) begin
                state         <= Preset;
                phase         <= '0;
                timer         <= '0;
                read_cycles   <= '0;
                code_register <= 14'd4096;
                tdc_sum       <= '0;
                tdc_reads     <= '0;
                tdc_ready     <= 1'b0;
            end
            if (go_acquire) begin
                state         <= Acquire;
                timer         <= '0;
                open_register <= 1'b0;
                load          <= 1'b1;
                gear_start    <= 1'b1;
                clean_words   <= '0;
            end
            if (go_trim) begin
                state      <= Trim;
                ramp_ready <= 1'b0;
                ramp_index <= '0;
                ramp_cycle <= '0;
                ramp_sum   <= '0;
                ramp_void  <= 1'b0;
            end
            if (go_fail) begin
                state         <= Fail;
                band_fail     <= 1'b1;
                open_register <= 1'b1;
                code_register <= FineCentre;
            end

            // TDC reads of the preset: cal stays high until 64 good reads are in, for at most
            // ReadCycles cycles
            if (state == Preset && !tdc_ready) begin
                cal         <= 1'b1;
                read_cycles <= read_cycles + 9'd1;
                if (good_read && tdc_reads == 7'd63) begin
                    trim_tdc  <= tdc_average;
                    tdc_ready <= 1'b1;
                    cal       <= 1'b0;
                end else if (read_cycles == ReadCycles) begin
                    go_cal_fail = 1'b1;
                    cal_step    = StepReads;
                end else if (good_read) begin
                    tdc_sum   <= tdc_sum + 16'(error);
                    tdc_reads <= tdc_reads + 7'd1;
                end
            end

            // a calibration that cannot succeed stops in FAIL with the step that failed
            if (go_cal_fail && !(lost && !lost_seen)) begin
                state         <= Fail;
                cal_fail      <= 1'b1;
                fail_step     <= cal_step;
                open_register <= 1'b1;
                code_register <= FineCentre;
                cal           <= 1'b0;
                lock          <= 1'b0;
            end

            // loss of the reference: wait for it, then re-acquire
            if (lost && !lost_seen && state != Idle && state != Fail) begin
                state     <= Lost;
                lock      <= 1'b0;
                lol_hold  <= 1'b1;
                armed     <= 1'b0;
                cal       <= 1'b0;
            end
        end
    end

endmodule
