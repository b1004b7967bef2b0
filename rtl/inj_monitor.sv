// ----------------------------------------------------------------------------
// inj_monitor.sv    loop hand-over and the sampler's decision windows
// ----------------------------------------------------------------------------

module inj_monitor (
    input  logic       ref2,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       monitor_on,
    input  logic       closing,          // sequencer's next state closes the loop
    input  logic       injecting,        // sequencer's next state enables injection
    input  logic       inj_en,
    input  logic       early_a,
    input  logic       early_b,
    output logic       cp_en,
    output logic       bb_en,
    output logic [8:0] count_a,
    output logic [8:0] count_b,
    output logic       stuck
);

    localparam logic [7:0] CYCLE_LAST    = 8'd255;
    localparam logic [8:0] WINDOW        = 9'd256;
    localparam logic [2:0] STUCK_WINDOWS = 3'd4;

    logic [1:0] sync_a;
    logic [1:0] sync_b;
    logic [2:0] started;
    logic       active;
    logic [7:0] cycle;
    logic [8:0] early_count_a;
    logic [8:0] early_count_b;
    logic [8:0] total_a;
    logic [8:0] total_b;
    logic       monitored;
    logic       window_end;
    logic       one_sided_a;
    logic       one_sided_b;
    logic [2:0] streak_a;
    logic [2:0] streak_b;
    logic [2:0] streak_a_next;
    logic [2:0] streak_b_next;

    // ------------------------------------------------------------------------
    // Hand-over
    // ------------------------------------------------------------------------

    // Decoded from the sequencer's next state and registered on the edge that
    // registers inj_en, so the two pumps change with injection and never
    // glitch. In the PFD-only mode cp_en stays high with injection.
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            cp_en <= 1'b0;
            bb_en <= 1'b0;
        end else begin
            cp_en <= closing && !(monitor_on && injecting);
            bb_en <= monitor_on && injecting;
        end

    // ------------------------------------------------------------------------
    // Resynchronisers
    // ------------------------------------------------------------------------

    // The loop's equilibrium is the sampler's metastable point, so each side
    // passes two flops before any count. The windows start three cycles after
    // injection, when the first injected pulse's decision leaves them.
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            sync_a  <= '0;
            sync_b  <= '0;
            started <= '0;
        end else begin
            sync_a  <= {sync_a[0], early_a};
            sync_b  <= {sync_b[0], early_b};
            started <= inj_en ? {started[1:0], 1'b1} : 3'b000;
        end

    // ------------------------------------------------------------------------
    // Windows of 256 decisions a side
    // ------------------------------------------------------------------------

    assign active      = started[2] && inj_en;
    assign window_end  = active && cycle == CYCLE_LAST;
    assign total_a     = early_count_a + 9'(sync_a[1]);
    assign total_b     = early_count_b + 9'(sync_b[1]);
    assign one_sided_a = total_a == '0 || total_a == WINDOW;
    assign one_sided_b = total_b == '0 || total_b == WINDOW;

    // Only windows with the bang-bang pump on throughout are judged
    assign streak_a_next = !(monitored && bb_en && one_sided_a) ? 3'd0     :
                           streak_a == STUCK_WINDOWS             ? streak_a :
                                                                   streak_a + 3'd1;
    assign streak_b_next = !(monitored && bb_en && one_sided_b) ? 3'd0     :
                           streak_b == STUCK_WINDOWS             ? streak_b :
                                                                   streak_b + 3'd1;

    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            cycle         <= '0;
            early_count_a <= '0;
            early_count_b <= '0;
            monitored     <= 1'b0;
            streak_a      <= '0;
            streak_b      <= '0;
            count_a       <= '0;
            count_b       <= '0;
        end else if (!active) begin
            cycle         <= '0;
            early_count_a <= '0;
            early_count_b <= '0;
            monitored     <= bb_en;
            streak_a      <= '0;
            streak_b      <= '0;
        end else if (window_end) begin
            cycle         <= '0;
            early_count_a <= '0;
            early_count_b <= '0;
            monitored     <= bb_en;
            streak_a      <= streak_a_next;
            streak_b      <= streak_b_next;
            count_a       <= total_a;
            count_b       <= total_b;
        end else begin
            cycle         <= cycle + 8'd1;
            early_count_a <= total_a;
            early_count_b <= total_b;
            monitored     <= monitored && bb_en;
        end

    // ------------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------------

    // Set by a fourth one-sided window of either side in a row, cleared by a
    // judged window in which both sides are mixed; a hand-back keeps it.
    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n)
            stuck <= 1'b0;
        else if (restart)
            stuck <= 1'b0;
        else if (window_end && (streak_a_next == STUCK_WINDOWS || streak_b_next == STUCK_WINDOWS))
            stuck <= 1'b1;
        else if (window_end && monitored && bb_en && !one_sided_a && !one_sided_b)
            stuck <= 1'b0;

endmodule
