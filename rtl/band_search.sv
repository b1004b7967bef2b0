// ----------------------------------------------------------------------------
// band_search.sv    binary band search at preset vctrl, band output
// ----------------------------------------------------------------------------

module band_search #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   ref2,
    input  logic                   rst_n,
    input  logic                   run,
    input  logic                   override_en,
    input  logic [3:0]             override_band,
    input  logic [COUNT_WIDTH-1:0] fdiv_count,
    output logic [3:0]             band,
    output logic [3:0]             result,
    output logic                   done,
    output logic                   fail
);

    localparam logic [6:0] SETTLE_LAST = 7'd31;     // 32 cycles after a band change
    localparam logic [6:0] STEP_LAST   = 7'd95;     // then 64 cycles counted
    localparam int         TARGET      = 64;
    localparam int         SLOW_LIMIT  = 61;        // band 0 counting fewer: ring too slow
    localparam int         FAST_LIMIT  = 67;        // band 15 counting more: ring too fast

    localparam logic [2:0] STEP_LOW    = 3'd3;      // trial of bit 0
    localparam logic [2:0] STEP_BASE   = 3'd4;      // recount of b
    localparam logic [2:0] STEP_UPPER  = 3'd5;      // recount of b + 1
    localparam logic [2:0] STEP_HELD   = 3'd6;      // finished, waiting for run to fall

    logic                   active;
    logic [2:0]             step;
    logic [6:0]             cycle;
    logic [3:0]             kept;
    logic [COUNT_WIDTH-1:0] start;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] base_count;
    logic                   window_end;
    logic [3:0]             probe;
    logic [3:0]             kept_next;
    logic [3:0]             chosen;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] value);
        return value >= COUNT_WIDTH'(TARGET) ? value - COUNT_WIDTH'(TARGET)
                                             : COUNT_WIDTH'(TARGET) - value;
    endfunction

    // ------------------------------------------------------------------------
    // Window and decisions
    // ------------------------------------------------------------------------

    assign count      = fdiv_count - start;
    assign window_end = active && cycle == STEP_LAST;

    always_comb
        case (step)
            3'd0:    probe = 4'b1000;
            3'd1:    probe = 4'b0100;
            3'd2:    probe = 4'b0010;
            3'd3:    probe = 4'b0001;
            default: probe = 4'b0000;
        endcase

    // A trial band keeps its bit while the ring counts at least the target
    assign kept_next = count >= COUNT_WIDTH'(TARGET) ? band : kept;

    // b + 1 wins only when strictly nearer the target
    always_comb begin
        chosen = kept;
        fail   = 1'b0;
        done   = 1'b0;
        if (window_end && step == STEP_BASE && kept == 4'd15) begin
            done = 1'b1;
            fail = count > COUNT_WIDTH'(FAST_LIMIT);
        end else if (window_end && step == STEP_UPPER) begin
            done = 1'b1;
            if (distance(count) < distance(base_count))
                chosen = kept + 4'd1;
            fail = (kept == 4'd0  && base_count < COUNT_WIDTH'(SLOW_LIMIT))
                || (kept == 4'd14 && count      > COUNT_WIDTH'(FAST_LIMIT));
        end
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            active     <= 1'b0;
            step       <= '0;
            cycle      <= '0;
            kept       <= '0;
            start      <= '0;
            base_count <= '0;
            result     <= '0;
            band       <= '0;
        end else if (!run) begin
            active     <= 1'b0;
            step       <= '0;
            cycle      <= '0;
            kept       <= '0;
            band       <= override_en ? override_band : result;
        end else if (!active || step > STEP_HELD) begin
            active     <= 1'b1;
            step       <= '0;
            cycle      <= '0;
            kept       <= '0;
            band       <= 4'b1000;
        end else if (step != STEP_HELD) begin
            cycle <= window_end ? '0 : cycle + 7'd1;
            if (cycle == SETTLE_LAST)
                start <= fdiv_count;
            if (window_end) begin
                step <= step + 3'd1;
                if (step <= STEP_LOW) begin
                    kept <= kept_next;
                    band <= step == STEP_LOW ? kept_next : kept_next | (probe >> 1);
                end else if (!done) begin
                    base_count <= count;
                    band       <= kept + 4'd1;
                end else begin
                    step   <= STEP_HELD;
                    result <= chosen;
                    band   <= override_en ? override_band : chosen;
                end
            end
        end

endmodule
