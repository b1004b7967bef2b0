// ----------------------------------------------------------------------------
// freq_monitor.sv    in-lock count error over four sub-windows
// ----------------------------------------------------------------------------

module freq_monitor #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   ref2,
    input  logic                   rst_n,
    input  logic                   locked,
    input  logic                   lock_drop,
    input  logic                   flag_clear,
    input  logic [COUNT_WIDTH-1:0] fdiv_count,
    output logic                   flag,
    output logic [7:0]             error_sum
);

    localparam int         SUB_WINDOW  = 1024;
    localparam int         ERROR_WIDTH = COUNT_WIDTH + 1;
    localparam int         SUM_WIDTH   = ERROR_WIDTH + 2;
    localparam logic [9:0] CYCLE_LAST  = 10'(SUB_WINDOW - 1);
    localparam logic [2:0] FILLED      = 3'd4;       // sub-windows before the flag is armed
    localparam int         THRESHOLD   = 3;          // counts over four sub-windows

    logic [9:0]                    cycle;
    logic [COUNT_WIDTH-1:0]        start;
    logic [COUNT_WIDTH-1:0]        count;
    logic signed [ERROR_WIDTH-1:0] error_now;
    logic signed [ERROR_WIDTH-1:0] history_1;     // last sub-window
    logic signed [ERROR_WIDTH-1:0] history_2;
    logic signed [ERROR_WIDTH-1:0] history_3;
    logic signed [SUM_WIDTH-1:0]   sum;
    logic signed [SUM_WIDTH-1:0]   sum_next;
    logic [2:0]                    filled;
    logic                          window_end;
    logic                          armed;
    logic                          out_of_range;
    logic                          flag_set;

    function automatic logic [7:0] saturate(input logic signed [SUM_WIDTH-1:0] value);
        if (value > SUM_WIDTH'(127))       return 8'sd127;
        else if (value < -SUM_WIDTH'(128)) return -8'sd128;
        else                               return value[7:0];
    endfunction

    // ------------------------------------------------------------------------
    // Sub-windows
    // ------------------------------------------------------------------------

    assign count      = fdiv_count - start;
    assign error_now  = $signed({1'b0, count}) - ERROR_WIDTH'(SUB_WINDOW);
    assign window_end = locked && cycle == CYCLE_LAST;

    // The sum over the last four sub-windows, the oldest one dropped
    assign sum_next   = SUM_WIDTH'(error_now) + SUM_WIDTH'(history_1)
                      + SUM_WIDTH'(history_2) + SUM_WIDTH'(history_3);

    // Sums start afresh when lock is declared or lost: outside lock every
    // sub-window is cleared, and the first one starts with the lock flag.
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            cycle      <= '0;
            start      <= '0;
            history_1  <= '0;
            history_2  <= '0;
            history_3  <= '0;
            sum        <= '0;
            filled     <= '0;
            error_sum  <= '0;
        end else if (!locked) begin
            cycle      <= '0;
            start      <= fdiv_count;
            history_1  <= '0;
            history_2  <= '0;
            history_3  <= '0;
            sum        <= '0;
            filled     <= '0;
            error_sum  <= '0;
        end else if (window_end) begin
            cycle      <= '0;
            start      <= fdiv_count;
            history_1  <= error_now;
            history_2  <= history_1;
            history_3  <= history_2;
            sum        <= sum_next;
            filled     <= filled < FILLED ? filled + 3'd1 : FILLED;
            error_sum  <= saturate(sum_next);
        end else begin
            cycle      <= cycle + 10'd1;
        end

    // ------------------------------------------------------------------------
    // Sticky flag
    // ------------------------------------------------------------------------

    assign armed        = filled == FILLED;
    assign out_of_range = sum >= SUM_WIDTH'(THRESHOLD) || sum <= -SUM_WIDTH'(THRESHOLD);
    assign flag_set     = (armed && out_of_range) || lock_drop;

    // Setting wins over a clear in the same cycle
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n)          flag <= 1'b0;
        else if (flag_set)   flag <= 1'b1;
        else if (flag_clear) flag <= 1'b0;

endmodule
