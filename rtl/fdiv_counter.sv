// ----------------------------------------------------------------------------
// fdiv_counter.sv    Gray-coded fdiv counter and its ref2 synchroniser
// ----------------------------------------------------------------------------

module fdiv_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fdiv,
    input  logic             fdiv_rst_n,
    input  logic             ref2,
    input  logic             ref2_rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] sample_fall;
    logic [WIDTH-1:0] sample_rise;
    logic [WIDTH-1:0] sample_sync;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // fdiv domain
    // ------------------------------------------------------------------------

    assign binary_next = binary + 1'b1;

    // Gray code straight from flops, so one bit changes per fdiv edge
    always_ff @(posedge fdiv or negedge fdiv_rst_n)
        if (!fdiv_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // ------------------------------------------------------------------------
    // ref2 domain
    // ------------------------------------------------------------------------

    // In lock the rising edges of fdiv and ref2 coincide, so the first stage
    // samples on the falling edge of ref2, half a period from every fdiv edge.
    always_ff @(negedge ref2 or negedge ref2_rst_n)
        if (!ref2_rst_n) sample_fall <= '0;
        else             sample_fall <= gray;

    always_ff @(posedge ref2 or negedge ref2_rst_n)
        if (!ref2_rst_n) begin
            sample_rise <= '0;
            sample_sync <= '0;
            count       <= '0;
        end else begin
            sample_rise <= sample_fall;
            sample_sync <= sample_rise;
            count       <= gray_to_binary(sample_sync);
        end

endmodule
