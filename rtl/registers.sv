// ----------------------------------------------------------------------------
// registers.sv    register port, controls and status read
// ----------------------------------------------------------------------------

module registers (
    input  logic       ref2,
    input  logic       rst_n,
    input  logic       write,
    input  logic [2:0] address,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic       lock,
    input  logic       ref_lost,
    input  logic       search_fail,
    input  logic       monitor_flag,
    input  logic [3:0] state,
    input  logic [3:0] result,
    input  logic [7:0] monitor,
    input  logic       monitor_stuck,
    input  logic [8:0] count_a,
    input  logic [8:0] count_b,
    output logic [1:0] ratio,
    output logic       steer_alt,
    output logic       hold_band,
    output logic       override_en,
    output logic       pfd_only,
    output logic [3:0] override_band,
    output logic [2:0] pw,
    output logic       restart,
    output logic       flag_clear
);

    localparam logic [2:0] ADDRESS_CONTROL = 3'd0;
    localparam logic [2:0] ADDRESS_PW      = 3'd1;
    localparam logic [2:0] ADDRESS_BAND    = 3'd2;
    localparam logic [2:0] ADDRESS_STATUS  = 3'd3;
    localparam logic [2:0] ADDRESS_RESULT  = 3'd4;
    localparam logic [2:0] ADDRESS_MONITOR = 3'd5;
    localparam logic [2:0] ADDRESS_SIDE_A  = 3'd6;
    localparam logic [2:0] ADDRESS_SIDE_B  = 3'd7;

    localparam logic [1:0] RATIO_RESET     = 2'd2;
    localparam logic [2:0] PW_RESET        = 3'd2;

    localparam logic [1:0] STEER_AUTO      = 2'd0;
    localparam logic [1:0] STEER_ALTERNATE = 2'd1;
    localparam logic [1:0] STEER_SAME      = 2'd2;

    logic       control_write;
    logic [1:0] steering;
    logic [1:0] ratio_next;
    logic [1:0] steering_next;
    logic       steer_alt_next;
    logic [7:0] side_a;
    logic [7:0] side_b;

    function automatic logic steer_of(input logic [1:0] mode, input logic odd_code);
        case (mode)
            STEER_ALTERNATE: return 1'b1;
            STEER_SAME:      return 1'b0;
            default:         return ~odd_code;    // M = 13 and 15 alternate
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    assign control_write  = write && address == ADDRESS_CONTROL;
    assign restart        = control_write && wdata[6];
    assign flag_clear     = write && address == ADDRESS_STATUS && wdata[3];

    // Mode 3 is stored as auto, so it acts and reads back as auto
    assign ratio_next     = control_write ? wdata[1:0] : ratio;
    assign steering_next  = !control_write         ? steering   :
                            wdata[3:2] == 2'd3     ? STEER_AUTO : wdata[3:2];
    assign steer_alt_next = steer_of(steering_next, ratio_next[0]);

    always_ff @(posedge ref2 or negedge rst_n)
        if (!rst_n) begin
            ratio         <= RATIO_RESET;
            steering      <= STEER_AUTO;
            steer_alt     <= steer_of(STEER_AUTO, RATIO_RESET[0]);
            hold_band     <= 1'b0;
            override_en   <= 1'b0;
            pfd_only      <= 1'b0;
            pw            <= PW_RESET;
            override_band <= 4'd0;
        end else begin
            ratio         <= ratio_next;
            steering      <= steering_next;
            steer_alt     <= steer_alt_next;
            if (control_write) begin
                hold_band   <= wdata[4];
                override_en <= wdata[5];
                pfd_only    <= wdata[7];
            end
            if (write && address == ADDRESS_PW)   pw            <= wdata[2:0];
            if (write && address == ADDRESS_BAND) override_band <= wdata[3:0];
        end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    // A window of 256 early decisions reads 255, as does one of 255
    assign side_a = count_a[8] ? 8'hff : count_a[7:0];
    assign side_b = count_b[8] ? 8'hff : count_b[7:0];

    always_comb
        case (address)
            ADDRESS_CONTROL: rdata = {pfd_only, 1'b0, override_en, hold_band, steering, ratio};
            ADDRESS_PW:      rdata = {5'b00000, pw};
            ADDRESS_BAND:    rdata = {4'b0000, override_band};
            ADDRESS_STATUS:  rdata = {state, monitor_flag, search_fail, ref_lost, lock};
            ADDRESS_RESULT:  rdata = {3'b000, monitor_stuck, result};
            ADDRESS_MONITOR: rdata = monitor;
            ADDRESS_SIDE_A:  rdata = side_a;
            ADDRESS_SIDE_B:  rdata = side_b;
        endcase

endmodule
