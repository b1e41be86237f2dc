// Control logic of the PLL: registers, cold start, band search, calibration and lock detection.
`default_nettype none

module pll_ctrl (
    input  wire        \ref ,
    input  wire        rst_n,
    input  wire        fb,
    input  wire        pd_out,
    input  wire        phase_bad,
    // Kept for the PFD interface but not read, because the band retry takes
    // its direction from the fb count.
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire        phase_early,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [3:0] band,
    output logic [4:0] tail,
    output logic       cp_en,
    output logic       vc_hold,
    output logic       pd_clk,
    output logic       locked,
    output logic       lost_lock,
    output logic       cal_failed,
    input  wire  [2:0] reg_addr,
    input  wire  [7:0] reg_wdata,
    input  wire        reg_write,
    output logic [7:0] reg_rdata,
    output logic       reg_ready
);

    // Set from the oscillator's worst-case calibrated code plus two codes.
    localparam logic [4:0] FALLBACK_TAIL_RESET = 5'd25;

    logic ref_reset_n;
    logic logic_clock;
    logic logic_reset_n;

    // CLOCK AND RESETS
    reset_synchroniser ref_reset (
        .clock       (\ref ),
        .reset_n_in  (rst_n),
        .reset_n_out (ref_reset_n)
    );

    always_ff @(posedge \ref  or negedge ref_reset_n) begin
        if (!ref_reset_n)
            logic_clock <= 1'b0;
        else
            logic_clock <= ~logic_clock;
    end

    reset_synchroniser logic_reset (
        .clock       (logic_clock),
        .reset_n_in  (rst_n),
        .reset_n_out (logic_reset_n)
    );

    // INPUT SYNCHRONISERS
    logic pd_reached;
    logic phase_bad_seen;

    synchroniser pd_out_sync (
        .clock    (logic_clock),
        .reset_n  (logic_reset_n),
        .data_in  (pd_out),
        .data_out (pd_reached)
    );

    synchroniser phase_bad_sync (
        .clock    (logic_clock),
        .reset_n  (logic_reset_n),
        .data_in  (phase_bad),
        .data_out (phase_bad_seen)
    );

    // REGISTERS
    logic       enable;
    logic       fallback_mode;
    logic       auto_restart;
    logic       start;
    logic [4:0] fallback_tail;
    logic       override_enable;
    logic [3:0] override_band;
    logic       busy;
    logic       lock_lost_event;

    register_port #(
        .FALLBACK_TAIL_RESET (FALLBACK_TAIL_RESET)
    ) registers (
        .ref_clock       (\ref ),
        .ref_reset_n     (ref_reset_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .reg_ready       (reg_ready),
        .logic_clock     (logic_clock),
        .logic_reset_n   (logic_reset_n),
        .enable          (enable),
        .fallback_mode   (fallback_mode),
        .auto_restart    (auto_restart),
        .start           (start),
        .fallback_tail   (fallback_tail),
        .override_enable (override_enable),
        .override_band   (override_band),
        .lost_lock       (lost_lock),
        .lock_lost_event (lock_lost_event),
        .locked          (locked),
        .cal_failed      (cal_failed),
        .busy            (busy),
        .band            (band),
        .tail            (tail)
    );

    // FB EDGE COUNT
    logic        counter_run;
    logic        window;
    logic [10:0] edge_total;

    edge_counter #(
        .WIDTH (10)
    ) fb_count (
        .fb         (fb),
        .clear_n    (counter_run),
        .window     (window),
        .edge_total (edge_total)
    );

    // SEQUENCER
    sequencer #(
        .FALLBACK_TAIL_RESET (FALLBACK_TAIL_RESET)
    ) control (
        .clock           (logic_clock),
        .reset_n         (logic_reset_n),
        .enable          (enable),
        .start           (start),
        .fallback_mode   (fallback_mode),
        .auto_restart    (auto_restart),
        .fallback_tail   (fallback_tail),
        .override_enable (override_enable),
        .override_band   (override_band),
        .pd_reached      (pd_reached),
        .phase_bad       (phase_bad_seen),
        .edge_total      (edge_total),
        .band            (band),
        .tail            (tail),
        .cp_en           (cp_en),
        .vc_hold         (vc_hold),
        .pd_clk          (pd_clk),
        .counter_run     (counter_run),
        .window          (window),
        .locked          (locked),
        .cal_failed      (cal_failed),
        .busy            (busy),
        .lock_lost_event (lock_lost_event)
    );

endmodule

`default_nettype wire
