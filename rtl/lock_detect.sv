// ----------------------------------------------------------------------------
// lock_detect.sv    fdiv count windows for closure, lock and loss of lock
// ----------------------------------------------------------------------------

module lock_detect #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   ref2,
    input  logic                   rst_n,
    input  logic [1:0]             mode,
    input  logic [COUNT_WIDTH-1:0] fdiv_count,
    output logic                   good_pair,
    output logic                   timeout,
    output logic                   loss
);

    localparam logic [1:0] MODE_IDLE    = 2'd0;
    localparam logic [1:0] MODE_COARSE  = 2'd1;     // 64-cycle windows before injection
    localparam logic [1:0] MODE_FINE    = 2'd2;     // 256-cycle windows before the lock flag
    localparam logic [1:0] MODE_TRACK   = 2'd3;     // 256-cycle windows in lock

    localparam int         SHORT_WINDOW = 64;
    localparam int         LONG_WINDOW  = 256;
    localparam logic [3:0] WINDOWS_LAST = 4'd15;    // 16 windows without a good pair

    logic [7:0]             cycle;
    logic [7:0]             cycle_last;
    logic [COUNT_WIDTH-1:0] start;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] target;
    logic                   streak;
    logic [3:0]             windows;
    logic                   window_end;
    logic                   good;
    logic                   qualifying;

    assign cycle_last = mode == MODE_COARSE ? 8'(SHORT_WINDOW - 1) : 8'(LONG_WINDOW - 1);
    assign target     = mode == MODE_COARSE ? COUNT_WIDTH'(SHORT_WINDOW) : COUNT_WIDTH'(LONG_WINDOW);
    assign count      = fdiv_count - start;
    assign window_end = mode != MODE_IDLE && cycle == cycle_last;

    // Within one count of the target; two counts off or more is an error
    assign good       = count + COUNT_WIDTH'(1) >= target && count <= target + COUNT_WIDTH'(1);

    assign qualifying = mode == MODE_COARSE || mode == MODE_FINE;
    assign good_pair  = window_end && qualifying && good && streak;
    assign timeout    = window_end && qualifying && !(good && streak) && windows == WINDOWS_LAST;
    assign loss       = window_end && mode == MODE_TRACK && !good;

    // Windows follow each other with no gap: one window's last sample starts
    // the next, so a count error is never lost between windows.
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            cycle   <= '0;
            start   <= '0;
            streak  <= 1'b0;
            windows <= '0;
        end else if (mode == MODE_IDLE) begin
            cycle   <= '0;
            start   <= fdiv_count;
            streak  <= 1'b0;
            windows <= '0;
        end else if (window_end) begin
            cycle   <= '0;
            start   <= fdiv_count;
            if (good_pair || timeout || !qualifying) begin
                streak  <= 1'b0;
                windows <= '0;
            end else begin
                streak  <= good;
                windows <= windows + 4'd1;
            end
        end else begin
            cycle   <= cycle + 8'd1;
        end

endmodule
