// ----------------------------------------------------------------------------
// gumlock_logic.sv    logic top: sequence, search, lock, monitors, registers
// ----------------------------------------------------------------------------

module gumlock_logic (
    input  logic       ref2,          // 312.5 MHz, the logic's clock
    input  logic       fdiv,          // divided ring clock, clocks only the Gray counter and the watchdog
    input  logic       rst_n,         // pin reset, asynchronous assert, synchronised release in each domain
    input  logic       reg_write,     // register port, ref2 domain
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_wdata,
    input  logic       early_a,       // last decision of the pulse where ref2 rises, held one ref2 period
    input  logic       early_b,       // last decision of the next pulse, held one ref2 period
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       tail_bypass,   // shorts the tail bias filter's resistor, high in the bias step only
    output logic [3:0] band,
    output logic [1:0] m,             // divider ratio M - 13
    output logic [2:0] pw,
    output logic       steer_alt,     // 1: alternate sides, 0: same side
    output logic       preset,        // charge pump ties vctrl to vmid
    output logic       cp_en,
    output logic       bb_en,         // bang-bang pump on the zero node
    output logic       inj_en,
    output logic       lock,
    output logic       ref_lost,
    output logic       search_fail,
    output logic       monitor_flag,
    output logic       monitor_stuck  // injection-phase-error monitor one-sided for four windows
);

    localparam int COUNT_WIDTH = 12;

    logic                   ref2_rst_n;
    logic                   fdiv_rst_n;
    logic [COUNT_WIDTH-1:0] fdiv_count;
    logic                   ref_lost_held;
    logic                   ref_stopped;

    logic                   hold_band;
    logic                   override_en;
    logic                   pfd_only;
    logic [3:0]             override_band;
    logic                   restart;
    logic                   flag_clear;

    logic                   search_run;
    logic                   search_done;
    logic                   search_failed;
    logic [3:0]             search_result;

    logic [1:0]             detect_mode;
    logic                   good_pair;
    logic                   detect_timeout;
    logic                   lock_loss;

    logic [3:0]             state;
    logic                   closing_next;
    logic                   injecting_next;
    logic                   cp_en_seq;
    logic                   bb_en_seq;
    logic                   inj_en_seq;
    logic                   lock_seq;
    logic [7:0]             monitor_error;
    logic [8:0]             count_a;
    logic [8:0]             count_b;

    // ------------------------------------------------------------------------
    // Resets and clock crossings
    // ------------------------------------------------------------------------

    reset_sync u_ref2_reset (
        .clock      (ref2),
        .rst_n      (rst_n),
        .sync_rst_n (ref2_rst_n)
    );

    reset_sync u_fdiv_reset (
        .clock      (fdiv),
        .rst_n      (rst_n),
        .sync_rst_n (fdiv_rst_n)
    );

    fdiv_counter #(.WIDTH(COUNT_WIDTH)) u_fdiv_counter (
        .fdiv       (fdiv),
        .fdiv_rst_n (fdiv_rst_n),
        .ref2       (ref2),
        .ref2_rst_n (ref2_rst_n),
        .count      (fdiv_count)
    );

    watchdog u_watchdog (
        .ref2          (ref2),
        .ref2_rst_n    (ref2_rst_n),
        .fdiv          (fdiv),
        .fdiv_rst_n    (fdiv_rst_n),
        .ref_lost      (ref_lost),
        .ref_lost_held (ref_lost_held)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    registers u_registers (
        .ref2          (ref2),
        .rst_n         (ref2_rst_n),
        .write         (reg_write),
        .address       (reg_address),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .lock          (lock),
        .ref_lost      (ref_lost_held),
        .search_fail   (search_fail),
        .monitor_flag  (monitor_flag),
        .state         (state),
        .result        (search_result),
        .monitor       (monitor_error),
        .monitor_stuck (monitor_stuck),
        .count_a       (count_a),
        .count_b       (count_b),
        .ratio         (m),
        .steer_alt     (steer_alt),
        .hold_band     (hold_band),
        .override_en   (override_en),
        .pfd_only      (pfd_only),
        .override_band (override_band),
        .pw            (pw),
        .restart       (restart),
        .flag_clear    (flag_clear)
    );

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    sequencer u_sequencer (
        .ref2           (ref2),
        .rst_n          (ref2_rst_n),
        .restart        (restart),
        .ref_lost       (ref_lost_held),
        .hold_band      (hold_band),
        .override_en    (override_en),
        .search_done    (search_done),
        .search_failed  (search_failed),
        .good_pair      (good_pair),
        .timeout        (detect_timeout),
        .loss           (lock_loss),
        .state          (state),
        .search_run     (search_run),
        .detect_mode    (detect_mode),
        .bias_en        (bias_en),
        .tail_bypass    (tail_bypass),
        .preset         (preset),
        .closing_next   (closing_next),
        .injecting_next (injecting_next),
        .inj_en         (inj_en_seq),
        .lock           (lock_seq),
        .search_fail    (search_fail)
    );

    band_search #(.COUNT_WIDTH(COUNT_WIDTH)) u_band_search (
        .ref2          (ref2),
        .rst_n         (ref2_rst_n),
        .run           (search_run),
        .override_en   (override_en),
        .override_band (override_band),
        .fdiv_count    (fdiv_count),
        .band          (band),
        .result        (search_result),
        .done          (search_done),
        .fail          (search_failed)
    );

    lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) u_lock_detect (
        .ref2       (ref2),
        .rst_n      (ref2_rst_n),
        .mode       (detect_mode),
        .fdiv_count (fdiv_count),
        .good_pair  (good_pair),
        .timeout    (detect_timeout),
        .loss       (lock_loss)
    );

    freq_monitor #(.COUNT_WIDTH(COUNT_WIDTH)) u_freq_monitor (
        .ref2       (ref2),
        .rst_n      (ref2_rst_n),
        .locked     (lock_seq),
        .lock_drop  (lock_loss),
        .flag_clear (flag_clear),
        .fdiv_count (fdiv_count),
        .flag       (monitor_flag),
        .error_sum  (monitor_error)
    );

    inj_monitor u_inj_monitor (
        .ref2       (ref2),
        .rst_n      (ref2_rst_n),
        .restart    (restart),
        .monitor_on (~pfd_only),
        .closing    (closing_next),
        .injecting  (injecting_next),
        .inj_en     (inj_en_seq),
        .early_a    (early_a),
        .early_b    (early_b),
        .cp_en      (cp_en_seq),
        .bb_en      (bb_en_seq),
        .count_a    (count_a),
        .count_b    (count_b),
        .stuck      (monitor_stuck)
    );

    // ------------------------------------------------------------------------
    // Outputs gated by the watchdog
    // ------------------------------------------------------------------------

    // The ref2-domain registers freeze when ref2 stops, so the watchdog's flag
    // gates the enables here. The ref2-domain copy of the flag outlasts it and
    // covers the cycles after ref2 returns, until the sequencer has left the
    // closed-loop states. A bang-bang pump left on its last decision would run
    // vctrl to a rail, so bb_en is gated with the others.
    assign ref_stopped = ref_lost | ref_lost_held;
    assign cp_en       = cp_en_seq  & ~ref_stopped;
    assign bb_en       = bb_en_seq  & ~ref_stopped;
    assign inj_en      = inj_en_seq & ~ref_stopped;
    assign lock        = lock_seq   & ~ref_stopped;

endmodule
