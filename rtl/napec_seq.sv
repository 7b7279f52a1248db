module napec_seq #(
    parameter int COUNT_BITS      = 8,
    parameter int BIAS_ADVANCES   = 128,
    parameter int SETTLE_ADVANCES = 4,
    parameter int PULL_ADVANCES   = 512,
    parameter int FIRST_WINDOW    = 32,
    parameter int CODES_A_COUNT   = 112,
    parameter int RAIL            = 4,
    parameter int LOST_WINDOWS    = 2,
    parameter int WARM_WINDOWS    = 3,
    parameter int RETRIES         = 3
) (
    input  logic                  clk4,
    input  logic                  reset_n,
    input  logic [1:0]            mode,
    input  logic [2:0]            band_preset,
    input  logic [9:0]            trim_preset,
    input  logic                  restart,
    input  logic [COUNT_BITS-1:0] advances,
    output logic                  count_start,
    output logic [8:0]            count_window,
    input  logic                  count_done,
    input  logic signed [11:0]    difference,
    input  logic                  present,
    input  logic                  window_end,
    input  logic                  window_pass,
    input  logic                  slip,
    output logic                  lock_enable,
    output logic                  hold,
    input  logic                  blanking,
    input  logic                  at_track_gain,
    output logic                  track_load,
    output logic                  track_warm,
    output logic                  track_freeze,
    output logic [9:0]            track_preset,
    output logic [2:0]            band,
    output logic [6:0]            band_t,
    output logic                  inj_en,
    output logic                  cal_fail,
    output logic [3:0]            state_code
);

    localparam logic [1:0] NORMAL   = 2'd0;
    localparam logic [1:0] HOLD     = 2'd1;
    localparam logic [1:0] OVERRIDE = 2'd2;
    localparam logic [1:0] WARM     = 2'd3;

    localparam logic [9:0] MID       = 10'd512;
    localparam logic [1:0] LAST_STEP = 2'd3;

    localparam int TOTAL_BITS = 10;

    localparam logic [TOTAL_BITS-1:0] BIAS_LAST   = TOTAL_BITS'(BIAS_ADVANCES);
    localparam logic [TOTAL_BITS-1:0] SETTLE_LAST = TOTAL_BITS'(SETTLE_ADVANCES);
    localparam logic [TOTAL_BITS-1:0] PULL_LAST   = TOTAL_BITS'(PULL_ADVANCES);
    localparam logic [3:0]            MISS_LAST   = 4'(LOST_WINDOWS - 1);
    localparam logic [3:0]            WARM_LAST   = 4'(WARM_WINDOWS - 1);
    localparam logic [1:0]            RETRY_LAST  = 2'(RETRIES);

    localparam int WIDE = 17;

    localparam logic signed [WIDE-1:0] GAIN      = WIDE'(CODES_A_COUNT);
    localparam logic signed [WIDE-1:0] TOP_CODE  = WIDE'(1023);
    localparam logic signed [WIDE-1:0] LOW_RAIL  = WIDE'(RAIL);
    localparam logic signed [WIDE-1:0] HIGH_RAIL = WIDE'(1023 - RAIL);
    localparam logic signed [11:0]     HIGHEST   = 12'sd127;
    localparam logic signed [11:0]     LOWEST    = -12'sd128;

    typedef enum logic [2:0] {
        BIAS  = 3'd0,
        BAND  = 3'd1,
        TRIM  = 3'd2,
        PULL  = 3'd3,
        TRACK = 3'd4,
        LOCK  = 3'd5,
        LOST  = 3'd6,
        FAIL  = 3'd7
    } state_t;

    function automatic logic [6:0] thermometer(input logic [2:0] value);
        for (int i = 0; i < 7; i++)
            thermometer[i] = value > 3'(i);
    endfunction

    state_t                 state;
    state_t                 state_next;
    logic [TOTAL_BITS-1:0]  total;
    logic                   measuring;
    logic [1:0]             step;
    logic [2:0]             base;
    logic [2:0]             mask;
    logic                   fast_seen;
    logic                   slow_seen;
    logic [2:0]             fast_band;
    logic [2:0]             slow_band;
    logic signed [7:0]      fast_difference;
    logic signed [7:0]      slow_difference;
    logic [9:0]             code;
    logic                   warm;
    logic [3:0]             misses;
    logic [1:0]             retries;

    // advances since the state was entered or the last count ended
    logic [TOTAL_BITS:0]    total_sum;
    logic [TOTAL_BITS-1:0]  total_next;

    assign total_sum  = {1'b0, total} + (TOTAL_BITS + 1)'(advances);
    assign total_next = total_sum[TOTAL_BITS] ? '1 : total_sum[TOTAL_BITS-1:0];

    // band search
    // The bands are tried as the bits of a binary search for the slowest band still faster than the
    // reference, so the last fast and the last slow band tried are neighbours and the one nearer the
    // reference is kept. Band 0 is tried last only when no other band was fast.
    logic                   measured;
    logic                   fast;
    logic [2:0]             test;
    logic [2:0]             base_after;
    logic                   fast_seen_after;
    logic                   slow_seen_after;
    logic [2:0]             fast_band_after;
    logic [2:0]             slow_band_after;
    logic signed [7:0]      fast_difference_after;
    logic signed [7:0]      slow_difference_after;
    logic                   more_bands;
    logic [2:0]             chosen_band;
    logic signed [7:0]      chosen_difference;
    logic signed [7:0]      limited;

    // a count beyond 127 moves the trim past either end in any case
    assign limited = difference > HIGHEST ? 8'sd127 : difference < LOWEST ? -8'sd128 : difference[7:0];

    assign measured = measuring && count_done;
    assign fast     = limited > 0;
    assign test     = base | mask;

    always_comb begin
        base_after            = fast ? test : base;
        fast_seen_after       = fast_seen || fast;
        slow_seen_after       = slow_seen || !fast;
        fast_band_after       = fast ? test : fast_band;
        slow_band_after       = fast ? slow_band : test;
        fast_difference_after = fast ? limited : fast_difference;
        slow_difference_after = fast ? slow_difference : limited;
        more_bands            = mask > 3'd1 || (mask == 3'd1 && !fast_seen_after);

        if (fast_seen_after && slow_seen_after && fast_difference_after > -slow_difference_after) begin
            chosen_band       = slow_band_after;
            chosen_difference = slow_difference_after;
        end else if (fast_seen_after) begin
            chosen_band       = fast_band_after;
            chosen_difference = fast_difference_after;
        end else begin
            chosen_band       = slow_band_after;
            chosen_difference = slow_difference_after;
        end
    end

    // trim acquisition
    // Each step moves the trim by the count's error times the codes a count for its window, which
    // halve as the windows double. The gain assumes a band that spans 28.6% over the trim, a little
    // steeper than the 25% expected, so that a steep band falls short rather than overshoots.
    logic [9:0]             from_code;
    logic signed [7:0]      from_difference;
    logic [1:0]             from_step;
    logic signed [WIDE-1:0] target;
    logic [9:0]             target_code;
    logic                   target_railed;

    always_comb begin
        if (state == BAND) begin
            from_code       = MID;
            from_difference = chosen_difference;
            from_step       = 2'd0;
        end else begin
            from_code       = code;
            from_difference = limited;
            from_step       = step;
        end
        target = $signed({7'b0, from_code}) - ((WIDE'(from_difference) * GAIN) >>> from_step);
    end

    assign target_code   = target < 0 ? '0 : target > TOP_CODE ? '1 : target[9:0];
    assign target_railed = target < LOW_RAIL || target > HIGH_RAIL;

    assign count_window = 9'(FIRST_WINDOW) << step;

    // tracking and lock
    logic pulled_in;
    logic restart_allowed;
    logic give_up;
    logic slip_back;
    logic tracking;
    logic search_again;
    logic locking;

    assign pulled_in       = inj_en && ((!blanking && (at_track_gain || hold)) || total_next >= PULL_LAST);
    logic [3:0] miss_last;

    // Stored codes may lie a few tens of codes from lock after a temperature change, so warm start
    // walks for more windows before it falls back to band search.
    assign miss_last       = warm ? WARM_LAST : MISS_LAST;
    assign restart_allowed = mode == NORMAL || mode == WARM;
    assign give_up         = window_end && !window_pass && misses == miss_last && restart_allowed;
    assign slip_back       = slip && warm && restart_allowed;

    // Tracking's own exits are decoded apart from state_next, so that the retry count and the warm
    // flag stay off the long path through the trim step's rail test.
    assign tracking     = (state == TRACK || state == LOCK) && !restart && present;
    assign search_again = tracking && (slip_back || (give_up && retries != RETRY_LAST));
    assign locking      = tracking && state == TRACK && !search_again && window_end && window_pass;

    always_comb begin
        state_next = state;
        if (restart)
            state_next = BIAS;
        else if (!present && state != LOST && state != FAIL)
            state_next = LOST;
        else
            case (state)
                BIAS:
                    if (mode == WARM)
                        state_next = PULL;
                    else if (total_next >= BIAS_LAST)
                        if (mode == OVERRIDE)
                            state_next = TRIM;
                        else
                            state_next = BAND;
                BAND:
                    if (measured && !more_bands)
                        state_next = TRIM;
                TRIM:
                    if (measured && step == LAST_STEP) begin
                        if (target_railed)
                            state_next = FAIL;
                        else
                            state_next = PULL;
                    end
                PULL:
                    if (pulled_in)
                        state_next = TRACK;
                TRACK, LOCK:
                    if (search_again)
                        state_next = BAND;
                    else if (window_end && window_pass)
                        state_next = LOCK;
                    else if (give_up)
                        state_next = FAIL;
                    else if (window_end)
                        state_next = TRACK;
                LOST:
                    if (present)
                        state_next = BIAS;
                default: ;
            endcase
    end

    always_ff @(posedge clk4 or negedge reset_n) begin
        if (!reset_n) begin
            state           <= BIAS;
            total           <= '0;
            measuring       <= 1'b0;
            count_start     <= 1'b0;
            step            <= '0;
            base            <= '0;
            mask            <= '0;
            fast_seen       <= 1'b0;
            slow_seen       <= 1'b0;
            fast_band       <= '0;
            slow_band       <= '0;
            fast_difference <= '0;
            slow_difference <= '0;
            code            <= '0;
            band            <= '0;
            band_t          <= '0;
            inj_en          <= 1'b0;
            warm            <= 1'b0;
            misses          <= '0;
            retries         <= '0;
        end else begin
            state       <= state_next;
            count_start <= 1'b0;
            total       <= state_next == state ? total_next : '0;
            inj_en      <= state == PULL || state == TRACK || state == LOCK || (state == LOST && inj_en);

            // in each state
            case (state)
                BIAS: begin
                    band   <= band_preset;
                    band_t <= thermometer(band_preset);
                    code   <= trim_preset;
                end
                BAND, TRIM:
                    if (!measuring) begin
                        if (total_next >= SETTLE_LAST) begin
                            count_start <= 1'b1;
                            measuring   <= 1'b1;
                        end
                    end else if (count_done) begin
                        measuring <= 1'b0;
                        total     <= '0;
                        if (state == BAND) begin
                            base            <= base_after;
                            mask            <= mask >> 1;
                            fast_seen       <= fast_seen_after;
                            slow_seen       <= slow_seen_after;
                            fast_band       <= fast_band_after;
                            slow_band       <= slow_band_after;
                            fast_difference <= fast_difference_after;
                            slow_difference <= slow_difference_after;
                            band            <= base_after | (mask >> 1);
                            band_t          <= thermometer(base_after | (mask >> 1));
                        end else begin
                            code <= target_code;
                            step <= step + 1'b1;
                        end
                    end
                TRACK, LOCK:
                    if (window_end && !window_pass)
                        misses <= misses == miss_last ? '0 : misses + 1'b1;
                default: ;
            endcase

            // on entry
            if (state_next != state)
                case (state_next)
                    BIAS: begin
                        measuring <= 1'b0;
                        warm      <= 1'b0;
                    end
                    BAND: begin
                        base      <= '0;
                        mask      <= 3'd4;
                        fast_seen <= 1'b0;
                        slow_seen <= 1'b0;
                        band      <= 3'd4;
                        band_t    <= thermometer(3'd4);
                        code      <= MID;
                        measuring <= 1'b0;
                        warm      <= 1'b0;
                    end
                    TRIM: begin
                        measuring <= 1'b0;
                        if (state == BAND) begin
                            band   <= chosen_band;
                            band_t <= thermometer(chosen_band);
                            code   <= target_code;
                            step   <= 2'd1;
                        end else begin
                            band   <= band_preset;
                            band_t <= thermometer(band_preset);
                            code   <= MID;
                            step   <= 2'd0;
                        end
                    end
                    PULL: begin
                        warm <= state == BIAS;
                        if (state == TRIM)
                            code <= target_code;
                    end
                    TRACK:
                        if (state == PULL)
                            misses <= '0;
                    LOCK:
                        misses <= '0;
                    LOST:
                        measuring <= 1'b0;
                    default: ;
                endcase

            // A lock proves the stored codes, so a later loss is handled as in normal mode and a
            // slip alone never restarts band search.
            if (locking)
                warm <= 1'b0;

            // restarts from a lost lock since the last lock
            if (restart || locking)
                retries <= '0;
            else if (search_again && give_up)
                retries <= retries + 1'b1;

            if (restart)
                misses <= '0;
        end
    end

    // outputs
    assign hold         = mode == HOLD;
    assign lock_enable  = state == TRACK || state == LOCK;
    assign track_load   = state == BIAS || state == BAND || state == TRIM || (state == PULL && !inj_en);
    assign track_warm   = warm;
    assign track_freeze = state == LOST || (hold && (state == PULL || state == TRACK || state == LOCK));
    assign track_preset = state == BIAS ? trim_preset : code;
    assign cal_fail     = state == FAIL;
    assign state_code   = {1'b0, state};

endmodule
