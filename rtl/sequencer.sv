// ----------------------------------------------------------------------------
// sequencer.sv    start-up, band search, loop closure, lock and relock
// ----------------------------------------------------------------------------

module sequencer (
    input  logic       ref2,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       ref_lost,
    input  logic       hold_band,
    input  logic       override_en,
    input  logic       search_done,
    input  logic       search_failed,
    input  logic       good_pair,
    input  logic       timeout,
    input  logic       loss,
    output logic [3:0] state,
    output logic       search_run,
    output logic [1:0] detect_mode,
    output logic       bias_en,
    output logic       tail_bypass,
    output logic       preset,
    output logic       closing_next,     // the next state closes the loop
    output logic       injecting_next,   // the next state enables injection
    output logic       inj_en,
    output logic       lock,
    output logic       search_fail
);

    localparam logic [3:0] BIAS    = 4'd0;
    localparam logic [3:0] SEARCH  = 4'd1;
    localparam logic [3:0] PRESET  = 4'd2;
    localparam logic [3:0] CLOSE   = 4'd3;
    localparam logic [3:0] COARSE  = 4'd4;
    localparam logic [3:0] SETTLE  = 4'd5;
    localparam logic [3:0] FINE    = 4'd6;
    localparam logic [3:0] LOCKED  = 4'd7;
    localparam logic [3:0] FAILED  = 4'd8;
    localparam logic [3:0] REFLOST = 4'd9;

    localparam logic [1:0] MODE_IDLE   = 2'd0;
    localparam logic [1:0] MODE_COARSE = 2'd1;
    localparam logic [1:0] MODE_FINE   = 2'd2;
    localparam logic [1:0] MODE_TRACK  = 2'd3;

    // Cycles of ref2 in each timed state. The bias step lasts 480 cycles, since
    // the bias branch (35 uA at ss) needs about 1.4 us to charge the 30 pF of
    // the tail bias filter through its bypass. A preset before a closure on a kept band
    // lasts 384 cycles, about four R1 C1 time constants at ss, so C1 returns
    // to vmid as it does during a full search.
    localparam logic [8:0] BIAS_CYCLES   = 9'd480;
    localparam logic [8:0] PRESET_CYCLES = 9'd384;
    localparam logic [8:0] CLOSE_CYCLES  = 9'd160;
    localparam logic [8:0] SETTLE_CYCLES = 9'd32;

    logic [3:0] state_next;
    logic [8:0] timer;
    logic [8:0] timer_next;
    logic       enter;
    logic       retried;
    logic       retried_next;

    function automatic logic [8:0] duration(input logic [3:0] target);
        case (target)
            BIAS:    return BIAS_CYCLES   - 9'd1;
            PRESET:  return PRESET_CYCLES - 9'd1;
            CLOSE:   return CLOSE_CYCLES  - 9'd1;
            SETTLE:  return SETTLE_CYCLES - 9'd1;
            default: return 9'd0;
        endcase
    endfunction

    function automatic logic closed(input logic [3:0] target);
        return target == CLOSE || target == COARSE || target == SETTLE
            || target == FINE  || target == LOCKED;
    endfunction

    function automatic logic injecting(input logic [3:0] target);
        return target == SETTLE || target == FINE || target == LOCKED;
    endfunction

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next   = state;
        enter        = 1'b0;
        retried_next = retried;

        case (state)
            BIAS:
                if (timer == '0) begin
                    state_next = override_en ? PRESET : SEARCH;
                    enter      = 1'b1;
                end
            SEARCH:
                if (search_done) begin
                    state_next   = search_failed ? FAILED : CLOSE;
                    enter        = 1'b1;
                    retried_next = 1'b0;
                end
            PRESET, CLOSE, SETTLE:
                if (timer == '0) begin
                    state_next = state == PRESET ? CLOSE  :
                                 state == CLOSE  ? COARSE : FINE;
                    enter      = 1'b1;
                end
            COARSE, FINE:
                if (good_pair) begin
                    state_next   = state == COARSE ? SETTLE : LOCKED;
                    enter        = 1'b1;
                    retried_next = state == COARSE ? retried : 1'b0;
                end else if (timeout) begin
                    // A first failed closure presets and closes once more on the same band
                    state_next   = retried ? FAILED : PRESET;
                    enter        = 1'b1;
                    retried_next = 1'b1;
                end
            LOCKED:
                if (loss) begin
                    state_next = hold_band || override_en ? PRESET : SEARCH;
                    enter      = 1'b1;
                end
            FAILED: ;
            REFLOST:
                if (!ref_lost) begin
                    state_next   = hold_band || override_en ? PRESET : SEARCH;
                    enter        = 1'b1;
                    retried_next = 1'b0;
                end
            default: begin
                state_next   = BIAS;
                enter        = 1'b1;
                retried_next = 1'b0;
            end
        endcase

        // The bias wait runs on regardless, and a failed search stays reported
        if (ref_lost && state != BIAS && state != REFLOST && state != FAILED) begin
            state_next   = REFLOST;
            enter        = 1'b1;
        end

        if (restart) begin
            state_next   = BIAS;
            enter        = 1'b1;
            retried_next = 1'b0;
        end
    end

    assign timer_next = enter         ? duration(state_next) :
                        timer != '0   ? timer - 9'd1         : timer;

    // ------------------------------------------------------------------------
    // State and registered outputs
    // ------------------------------------------------------------------------

    // Outputs are decoded from the next state and registered, so the analog
    // controls change with the state and never glitch. tail_bypass is high in
    // the bias step and low in every other state and in reset, so the tail
    // bias filter's resistor is shorted only while its capacitor charges.
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            state       <= BIAS;
            timer       <= duration(BIAS);
            retried     <= 1'b0;
            bias_en     <= 1'b0;
            tail_bypass <= 1'b0;
            preset      <= 1'b1;
            inj_en      <= 1'b0;
            lock        <= 1'b0;
            search_fail <= 1'b0;
        end else begin
            state       <= state_next;
            timer       <= timer_next;
            retried     <= retried_next;
            bias_en     <= 1'b1;
            tail_bypass <= state_next == BIAS;
            preset      <= ~closed(state_next);
            inj_en      <= injecting(state_next);
            lock        <= state_next == LOCKED;
            search_fail <= state_next == FAILED;
        end

    // The two pumps' enables are registered from these in inj_monitor, on
    // the same edge as inj_en
    assign closing_next   = closed(state_next);
    assign injecting_next = injecting(state_next);

    // ------------------------------------------------------------------------
    // Controls of the search and the windows
    // ------------------------------------------------------------------------

    assign search_run  = state == SEARCH;

    always_comb
        case (state)
            COARSE:  detect_mode = MODE_COARSE;
            FINE:    detect_mode = MODE_FINE;
            LOCKED:  detect_mode = MODE_TRACK;
            default: detect_mode = MODE_IDLE;
        endcase

endmodule
