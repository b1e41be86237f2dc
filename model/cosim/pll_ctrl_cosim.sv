// pll_ctrl and its register driver behind one input and one output vector for d_cosim.
`default_nettype none

module pll_ctrl_cosim (
    input  wire  [5:0] from_spice,   // ref rst_n fb pd_out phase_bad phase_early
    output wire [25:0] to_spice      // band tail cp_en vc_hold pd_clk locked lost_lock cal_failed
                                     // reg_ready reg_write push reg_rdata
);

    wire       ref_clock, rst_n, fb, pd_out, phase_bad, phase_early;
    wire [3:0] band;
    wire [4:0] tail;
    wire       cp_en, vc_hold, pd_clk, locked, lost_lock, cal_failed;
    wire [2:0] reg_addr;
    wire [7:0] reg_wdata, reg_rdata;
    wire       reg_write, reg_ready, push;

    // d_cosim gives element 0 of a vector to its most significant bit
    assign {ref_clock, rst_n, fb, pd_out, phase_bad, phase_early} = from_spice;
    assign to_spice = {band, tail, cp_en, vc_hold, pd_clk, locked, lost_lock, cal_failed,
                       reg_ready, reg_write, push, reg_rdata};

    pll_ctrl control (
        .\ref        (ref_clock),
        .rst_n       (rst_n),
        .fb          (fb),
        .pd_out      (pd_out),
        .phase_bad   (phase_bad),
        .phase_early (phase_early),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_write   (reg_write),
        .band        (band),
        .tail        (tail),
        .cp_en       (cp_en),
        .vc_hold     (vc_hold),
        .pd_clk      (pd_clk),
        .locked      (locked),
        .lost_lock   (lost_lock),
        .cal_failed  (cal_failed),
        .reg_rdata   (reg_rdata),
        .reg_ready   (reg_ready)
    );

    register_driver driver (
        .ref_clock (ref_clock),
        .reset_n   (rst_n),
        .locked    (locked),
        .vc_hold   (vc_hold),
        .reg_rdata (reg_rdata),
        .reg_ready (reg_ready),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .push      (push)
    );

endmodule

`default_nettype wire
