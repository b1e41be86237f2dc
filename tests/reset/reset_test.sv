`timescale 1ns / 1ps
`default_nettype none

module reset_test;

    logic       reference = 1'bx;
    logic       rst_n = 1'bx;
    logic       fb = 1'bx;
    logic       pd_out = 1'bx;
    logic       phase_bad = 1'bx;
    logic       phase_early = 1'bx;
    logic [2:0] reg_addr = 'x;
    logic [7:0] reg_wdata = 'x;
    logic       reg_write = 1'bx;

    wire  [3:0] band;
    wire  [4:0] tail;
    wire        cp_en;
    wire        vc_hold;
    wire        pd_clk;
    wire        locked;
    wire        lost_lock;
    wire        cal_failed;
    wire  [7:0] reg_rdata;
    wire        reg_ready;

    pll_ctrl dut (
        .\ref        (reference),
        .rst_n       (rst_n),
        .fb          (fb),
        .pd_out      (pd_out),
        .phase_bad   (phase_bad),
        .phase_early (phase_early),
        .band        (band),
        .tail        (tail),
        .cp_en       (cp_en),
        .vc_hold     (vc_hold),
        .pd_clk      (pd_clk),
        .locked      (locked),
        .lost_lock   (lost_lock),
        .cal_failed  (cal_failed),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_write   (reg_write),
        .reg_rdata   (reg_rdata),
        .reg_ready   (reg_ready)
    );

    wire [26:0] outputs = {band, tail, cp_en, vc_hold, pd_clk, locked, lost_lock,
                           cal_failed, reg_rdata, reg_ready};

    integer total = 0;
    logic   clock_running = 1'b0;
    logic   fb_running = 1'b0;

    always #4 if (clock_running) reference = (reference === 1'b1) ? 1'b0 : 1'b1;
    always #3.97 if (fb_running) fb = (fb === 1'b1) ? 1'b0 : 1'b1;

    // Counts output bits that are X or Z and names the ports that hold them.
    task automatic count_unknowns(input string stage);
        integer unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        if (unknown != 0)
            $display("%s: %0d unknown output bits (band %b tail %b cp_en %b vc_hold %b pd_clk %b locked %b lost_lock %b cal_failed %b reg_rdata %b reg_ready %b)",
                     stage, unknown, band, tail, cp_en, vc_hold, pd_clk, locked, lost_lock,
                     cal_failed, reg_rdata, reg_ready);
        else
            $display("%s: no unknown output bits", stage);
        total += unknown;
    endtask

    initial begin
        // RESET WITH EVERY INPUT UNKNOWN
        #10 rst_n = 1'b0;
        #10 count_unknowns("reset, clocks unknown");

        // CLOCKS RUNNING IN RESET
        clock_running = 1'b1;
        fb_running    = 1'b1;
        #200 count_unknowns("reset, clocks running, inputs unknown");

        // RELEASE WITH QUIET INPUTS
        pd_out      = 1'b0;
        phase_bad   = 1'b1;
        phase_early = 1'b0;
        reg_addr    = 3'd3;
        reg_wdata   = 8'd0;
        reg_write   = 1'b0;
        #100 rst_n  = 1'b1;
        #1000 count_unknowns("released, 1 us later");

        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule

`default_nettype wire
