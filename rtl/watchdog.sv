// ----------------------------------------------------------------------------
// watchdog.sv    ref2 activity check clocked by fdiv
// ----------------------------------------------------------------------------

module watchdog (
    input  logic ref2,
    input  logic ref2_rst_n,
    input  logic fdiv,
    input  logic fdiv_rst_n,
    output logic ref_lost,
    output logic ref_lost_held
);

    localparam logic [2:0] QUIET_LAST = 3'd7;

    logic [2:0] count;
    logic [2:0] gray;
    logic [2:0] gray_first;
    logic [2:0] gray_second;
    logic [2:0] gray_last;
    logic [1:0] acknowledge_sync;
    logic [2:0] quiet;
    logic       armed;
    logic       change;
    logic [1:0] held;

    // ref2 activity
    // A three-bit Gray count on the falling edge of ref2. In lock fdiv rises
    // with ref2, half a period from these changes, and a sampled count can
    // only stand still over eight fdiv cycles when fdiv is below ref2 / 8,
    // where a single toggle would alias with any fdiv near ref2 / 2. The
    // Gray code is registered, so the fdiv flops never sample the glitch of
    // an XOR whose inputs change together.
    always_ff @(negedge ref2 or negedge ref2_rst_n)
        if (!ref2_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 3'd1;
            gray  <= (count + 3'd1) ^ ((count + 3'd1) >> 1);
        end

    // ------------------------------------------------------------------------
    // fdiv domain
    // ------------------------------------------------------------------------

    assign change = gray_last != gray_second;

    // ref_lost rises on the eighth fdiv edge after the last change seen. It
    // falls only once ref2 runs again and the ref2 domain has taken the flag,
    // so the sequencer sees every loss however short. The count is armed by
    // the first change, since a fast ring can pass eight fdiv cycles before
    // the ref2 domain leaves reset, and without ref2 bias_en stays low.
    always_ff @(posedge fdiv or negedge fdiv_rst_n)
        if (!fdiv_rst_n) begin
            gray_first       <= '0;
            gray_second      <= '0;
            gray_last        <= '0;
            acknowledge_sync <= '0;
            quiet            <= '0;
            armed            <= 1'b0;
            ref_lost         <= 1'b0;
        end else begin
            gray_first       <= gray;
            gray_second      <= gray_first;
            gray_last        <= gray_second;
            acknowledge_sync <= {acknowledge_sync[0], held[1]};
            if (change) begin
                armed <= 1'b1;
                quiet <= '0;
            end else if (quiet != QUIET_LAST) begin
                quiet <= quiet + 3'd1;
            end
            if (armed && !change && quiet == QUIET_LAST) ref_lost <= 1'b1;
            else if (change && acknowledge_sync[1])      ref_lost <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Copy in the ref2 domain
    // ------------------------------------------------------------------------

    always_ff @(posedge ref2 or negedge ref2_rst_n)
        if (!ref2_rst_n) held <= 2'b00;
        else             held <= {held[0], ref_lost};

    assign ref_lost_held = held[1];

endmodule
