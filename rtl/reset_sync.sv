// ----------------------------------------------------------------------------
// reset_sync.sv    asynchronous assert, synchronised release
// ----------------------------------------------------------------------------

module reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic [1:0] stages;

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) stages <= 2'b00;
        else        stages <= {stages[0], 1'b1};

    assign sync_rst_n = stages[1];

endmodule
