// ----------------------------------------------------------------------------
// reset_test.sv    outputs of gumlock_logic known under reset
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_test;

    localparam int  SEED          = 1187;
    localparam int  REF2_HALF     = 1600;      // ps
    localparam int  RUN_CYCLES    = 6000;      // ref2 cycles before the reset with clocks running
    localparam int  RERUN_CYCLES  = 3000;      // ref2 cycles before the reset with clocks stopped
    localparam int  SEGMENT       = 1500;      // ref2 cycles of one fdiv behaviour
    localparam int  SETTLE        = 20000;     // ps from rst_n low to the second check
    localparam int  ONE_SIDED     = 4096;      // ref2 cycles of mixed or one-sided decisions

    localparam int  FDIV_RANDOM   = 0;
    localparam int  FDIV_FAST     = 1;
    localparam int  FDIV_STOPPED  = 2;
    localparam int  FDIV_FOLLOW   = 3;         // near ref2 in closed loop, else 8 % a band from band 6

    logic       ref2;
    logic       fdiv;
    logic       rst_n;
    logic       reg_write;
    logic [2:0] reg_address;
    logic [7:0] reg_wdata;
    logic       early_a;
    logic       early_b;
    logic [7:0] reg_rdata;
    logic       bias_en;
    logic       tail_bypass;
    logic [3:0] band;
    logic [1:0] m;
    logic [2:0] pw;
    logic       steer_alt;
    logic       preset;
    logic       cp_en;
    logic       bb_en;
    logic       inj_en;
    logic       lock;
    logic       ref_lost;
    logic       search_fail;
    logic       monitor_flag;
    logic       monitor_stuck;

    gumlock_logic dut (.*);

    int         seed           = SEED;
    int         decision_seed  = SEED;
    int         decision_cycle = 0;
    int         unknown_bits   = 0;
    bit         ref2_running   = 1'b0;
    bit         fdiv_running   = 1'b0;
    bit         ref2_paused    = 1'b0;
    bit         one_sided      = 1'b0;
    int         fdiv_mode      = FDIV_RANDOM;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    always begin
        #REF2_HALF;
        if (ref2_running && !ref2_paused) ref2 = ~ref2;
    end

    always begin
        int half;
        if (fdiv_mode == FDIV_FOLLOW && (cp_en === 1'b1 || bb_en === 1'b1))
            half = REF2_HALF - 20 + $urandom_range(40);
        else if (fdiv_mode == FDIV_FOLLOW && !$isunknown(band))
            half = $rtoi(REF2_HALF * 1.08 ** ($itor(band) - 6.0)) - 20 + $urandom_range(40);
        else if (fdiv_mode == FDIV_FAST)
            half = 300 + $urandom_range(700);
        else
            half = 500 + $urandom_range(3500);
        #half;
        if (fdiv_running && fdiv_mode != FDIV_STOPPED) fdiv = ~fdiv;
    end

    // Decisions change half a ref2 period from the edge that samples them.
    // They are one-sided in every second stretch of ONE_SIDED cycles, long
    // enough for the monitor's verdict, and draw on a stream of their own,
    // which leaves the clocks' and the register writes' draws as they were.
    always @(negedge ref2) begin
        decision_cycle++;
        one_sided = (decision_cycle / ONE_SIDED) % 2 == 1;
        early_a   = one_sided ? 1'b1 : 1'($random(decision_seed));
        early_b   = one_sided ? 1'b0 : 1'($random(decision_seed));
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Every output bit is copied into a variable and tested alone, and the
    // read port is tested at every address.
    task automatic check_outputs();
        logic [20:0] pins;
        logic [7:0]  read;
        pins = {bias_en, tail_bypass, band, m, pw, steer_alt, preset, cp_en, bb_en, inj_en,
                lock, ref_lost, search_fail, monitor_flag, monitor_stuck};
        for (int i = 0; i < $bits(pins); i++)
            if ($isunknown(pins[i])) unknown_bits++;
        for (int address = 0; address < 8; address++) begin
            reg_address = address[2:0];
            #1;
            read = reg_rdata;
            for (int i = 0; i < $bits(read); i++)
                if ($isunknown(read[i])) unknown_bits++;
        end
        reg_address = 3'd0;
    endtask

    task automatic check_now_and_later();
        #1;
        check_outputs();
        #SETTLE;
        check_outputs();
    endtask

    // ------------------------------------------------------------------------
    // Seeded activity
    // ------------------------------------------------------------------------

    task automatic run_random(input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (cycle % SEGMENT == 0) begin
                fdiv_mode = $urandom_range(1) == 0 ? FDIV_FOLLOW : $urandom_range(2);
                if ($urandom_range(1) == 0) begin
                    @(negedge ref2);
                    reg_write   = 1'b1;
                    reg_address = 3'd0;
                    reg_wdata   = 8'($urandom) | 8'h40;
                end
            end
            if (cycle % SEGMENT == SEGMENT / 2 && $urandom_range(3) == 0) begin
                ref2_paused = 1'b1;
                #(40 * REF2_HALF);
                ref2_paused = 1'b0;
            end
            @(negedge ref2);
            reg_write   = $urandom_range(31) == 0;
            reg_address = 3'($urandom_range(7));
            reg_wdata   = 8'($urandom) & 8'hbf;
        end
        @(negedge ref2);
        reg_write = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        void'($urandom(seed));
        ref2        = 1'b0;
        fdiv        = 1'b0;
        reg_write   = 1'b0;
        reg_address = 3'd0;
        reg_wdata   = 8'h00;
        early_a     = 1'b0;
        early_b     = 1'b0;

        // Power-up: every flop unknown, no clock
        #1000 rst_n = 1'b0;
        check_now_and_later();

        // Reset with the clocks running
        rst_n        = 1'b1;
        ref2_running = 1'b1;
        fdiv_running = 1'b1;
        run_random(RUN_CYCLES);
        #($urandom_range(2 * REF2_HALF));
        rst_n = 1'b0;
        check_now_and_later();

        // Reset with the clocks stopped, from illegal states of the sequencer
        // and the band search
        rst_n = 1'b1;
        run_random(RERUN_CYCLES);
        #($urandom_range(2 * REF2_HALF));
        ref2_running = 1'b0;
        fdiv_running = 1'b0;
        #(4 * REF2_HALF);
        dut.u_sequencer.state  = 4'd13;
        dut.u_band_search.step = 3'd7;
        #(4 * REF2_HALF);
        rst_n = 1'b0;
        check_now_and_later();

        $display("reset_unknown_outputs = %0d", unknown_bits);
        $finish(0);
    end

endmodule
