`timescale 1ns / 1ps
`default_nettype none

module pll_ctrl_tb;

    // DUT PORTS
    logic       reference = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic       pd_out = 1'b0;
    logic       phase_bad = 1'b1;
    logic       phase_early = 1'b0;
    logic [3:0] band;
    logic [4:0] tail;
    logic       cp_en;
    logic       vc_hold;
    logic       pd_clk;
    logic       locked;
    logic       lost_lock;
    logic       cal_failed;
    logic [2:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       reg_ready;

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

    // ENVIRONMENT SETTINGS
    real    top_mhz;          // band 0 at vctrl = VDD/2
    real    step_mhz;         // band to band
    real    lock_shift_mhz;   // centre of the closed-loop range against VDD/2
    real    half_range_mhz;
    integer reached_code;     // lowest tail code that reaches the swing target
    logic   force_bad;
    logic   force_early;
    integer failures = 0;
    integer pd_pulses = 0;
    integer seed = 7;

    localparam real LOCK_DELAY_NS = 1000.0;

    function automatic real band_mhz(input logic [3:0] code);
        return top_mhz - step_mhz * code;
    endfunction

    function automatic integer nearest_band();
        integer best = 0;
        for (int b = 1; b < 16; b++)
            if ((band_mhz(b) - 4000.0) ** 2 < (band_mhz(best) - 4000.0) ** 2)
                best = b;
        return best;
    endfunction

    // REFERENCE 125 MHz
    always #4 reference = ~reference;

    // Closed, the pump pulls the oscillator to 4.0 GHz or to the nearer end
    // of the band's range, where vctrl sits at a rail.
    function automatic real oscillator_mhz();
        real low;
        real high;
        if (!(cp_en && !vc_hold))
            return band_mhz(band);
        low  = band_mhz(band) + lock_shift_mhz - half_range_mhz;
        high = band_mhz(band) + lock_shift_mhz + half_range_mhz;
        if (low > 4000.0)
            return low;
        if (high < 4000.0)
            return high;
        return 4000.0;
    endfunction

    // OSCILLATOR DIVIDED BY 32
    always begin
        #(16000.0 / oscillator_mhz());
        fb = ~fb;
    end

    // LATCHED COMPARATOR
    always @(posedge pd_clk) begin
        pd_pulses++;
        pd_out <= #2 tail >= reached_code;
    end

    // LOCK WINDOW
    // The loop locks once closed for a while if 4.0 GHz lies inside the band's
    // tuning range. Otherwise fb slips against ref at the frequency error
    // divided by 32, and phase_early follows that sawtooth, early for half of
    // each slip and late for the other half.
    realtime closed_since = -1.0;
    real     slip_cycles;

    always @(posedge reference) begin
        if (!(cp_en && !vc_hold)) begin
            closed_since = -1.0;
            phase_bad   <= #0.5 1'b1;
            phase_early <= #0.5 $random(seed) & 1;
        end else begin
            if (closed_since < 0.0)
                closed_since = $realtime;
            if (force_bad) begin
                phase_bad   <= #0.5 1'b1;
                phase_early <= #0.5 force_early;
            end else if (oscillator_mhz() != 4000.0) begin
                slip_cycles = ($realtime - closed_since) * (oscillator_mhz() - 4000.0) / 32000.0;
                phase_bad   <= #0.5 1'b1;
                phase_early <= #0.5 slip_cycles - $floor(slip_cycles) < 0.5;
            end else if ($realtime - closed_since < LOCK_DELAY_NS) begin
                phase_bad   <= #0.5 1'b1;
                phase_early <= #0.5 $random(seed) & 1;
            end else begin
                phase_bad   <= #0.5 1'b0;
                phase_early <= #0.5 $random(seed) & 1;
            end
        end
    end

    // HOST
    // Address and data are presented after a falling edge of ref and held
    // until a rising edge finds reg_ready high.
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge reference);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        while (!reg_ready)
            @(negedge reference);
        @(posedge reference);
        #1 reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge reference);
        reg_addr = address;
        @(posedge reference);
        @(negedge reference);
        data = reg_rdata;
    endtask

    task automatic wait_idle_port();
        while (!reg_ready)
            @(negedge reference);
        repeat (4) @(posedge dut.logic_clock);
    endtask

    // CHECKS
    task automatic check(input string name, input integer actual, input integer expected);
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
        end else begin
            $display("pass %s: %0d", name, actual);
        end
    endtask

    task automatic check_below(input string name, input real actual, input real limit);
        if (!(actual < limit)) begin
            failures++;
            $display("FAIL %s: %0.2f, limit %0.2f", name, actual, limit);
        end else begin
            $display("pass %s: %0.2f", name, actual);
        end
    endtask

    // CASE SET-UP
    task automatic reset_case(input real top, input real shift, input integer code);
        top_mhz        = top;
        step_mhz       = 56.67;
        lock_shift_mhz = shift;
        half_range_mhz = 60.0;
        reached_code   = code;
        force_bad      = 1'b0;
        force_early    = 1'b0;
        rst_n          = 1'b0;
        #50;
        rst_n          = 1'b1;
        repeat (8) @(posedge reference);
        pd_pulses      = 0;
    endtask

    // Returns the time from the enabling write to lock in us, or 99 without lock.
    task automatic cold_start(input logic [7:0] control, input real limit_us, output real lock_us);
        realtime started;
        write_register(3'd0, control);
        started = $realtime;
        lock_us = 99.0;
        while (!locked && $realtime - started < limit_us * 1000.0)
            @(posedge reference);
        if (locked)
            lock_us = ($realtime - started) / 1000.0;
    endtask

    logic [7:0] data;
    real        lock_us;
    integer     was_locked;

    initial begin
        // CALIBRATED MODE
        reset_case(4300.0, 0.0, 18);
        check("reset band", band, 8);
        check("reset tail", tail, dut.FALLBACK_TAIL_RESET);
        cold_start(8'h01, 25.0, lock_us);
        check_below("calibrated lock time us", lock_us, 20.0);
        check("calibrated band", band, nearest_band());
        check("calibrated tail", tail, 18);
        check("calibrated pd_clk pulses", pd_pulses, 10);
        check("calibrated cal_failed", cal_failed, 0);
        check("calibrated lost_lock", lost_lock, 0);
        read_register(3'd4, data);
        check("result band register", data, nearest_band());
        read_register(3'd5, data);
        check("result tail register", data, 18);
        read_register(3'd3, data);
        check("status register", data, 8'h01);

        // SLOWER NEIGHBOUR NEARER
        reset_case(4320.0, 0.0, 12);
        cold_start(8'h01, 25.0, lock_us);
        check("neighbour band", band, nearest_band());
        check("neighbour tail", tail, 12);
        check("neighbour locked", locked, 1);

        // FALLBACK MODE
        reset_case(4300.0, 0.0, 18);
        write_register(3'd1, 8'd20);
        cold_start(8'h03, 25.0, lock_us);
        check_below("fallback lock time us", lock_us, 20.0);
        check("fallback band", band, nearest_band());
        check("fallback tail", tail, 20);
        check("fallback pd_clk pulses", pd_pulses, 0);
        check("fallback cal_failed", cal_failed, 0);

        // CALIBRATION CANNOT REACH THE TARGET
        reset_case(4300.0, 0.0, 32);
        cold_start(8'h01, 25.0, lock_us);
        check_below("failed calibration lock time us", lock_us, 20.0);
        check("failed calibration cal_failed", cal_failed, 1);
        check("failed calibration tail", tail, dut.FALLBACK_TAIL_RESET);
        check("failed calibration band", band, nearest_band());
        check("failed calibration pd_clk pulses", pd_pulses, 5);

        // BAND OVERRIDE
        reset_case(4300.0, 0.0, 18);
        write_register(3'd2, 8'h8b);
        cold_start(8'h01, 16.0, lock_us);
        check("override band", band, 11);
        check("override tail", tail, 18);
        check("override pd_clk pulses", pd_pulses, 10);
        check("override locked", locked, 0);

        // DR-5 RETRY, OSCILLATOR FAST
        // The range sits 90 MHz above the band's VDD/2 point, so the searched
        // band misses fast and one band slower locks.
        reset_case(4300.0, 90.0, 18);
        cold_start(8'h01, 25.0, lock_us);
        check_below("fast retry lock time us", lock_us, 20.0);
        check("fast retry band", band, nearest_band() + 1);
        check("fast retry lost_lock", lost_lock, 0);

        // DR-5 RETRY, OSCILLATOR SLOW
        // The range sits 90 MHz below, so the searched band misses slow and
        // one band faster locks.
        reset_case(4300.0, -90.0, 18);
        cold_start(8'h01, 25.0, lock_us);
        check_below("slow retry lock time us", lock_us, 20.0);
        check("slow retry band", band, nearest_band() - 1);
        check("slow retry lost_lock", lost_lock, 0);

        // LOSS OF LOCK WITHOUT RESTART
        reset_case(4300.0, 0.0, 18);
        cold_start(8'h01, 25.0, lock_us);
        force_bad   = 1'b1;
        force_early = 1'b1;
        repeat (24) @(posedge reference);
        check("loss locked", locked, 0);
        check("loss lost_lock", lost_lock, 1);
        force_bad = 1'b0;
        repeat (200) @(posedge reference);
        check("relock locked", locked, 1);
        check("relock lost_lock sticky", lost_lock, 1);
        check("relock band", band, nearest_band());
        write_register(3'd3, 8'h02);
        wait_idle_port();
        check("lost_lock cleared", lost_lock, 0);

        // LOSS OF LOCK WITH AUTO RESTART
        reset_case(4300.0, 0.0, 18);
        cold_start(8'h09, 25.0, lock_us);
        force_bad = 1'b1;
        repeat (24) @(posedge reference);
        force_bad = 1'b0;
        pd_pulses = 0;
        while (!locked && pd_pulses < 20)
            @(posedge reference);
        repeat (2000) @(posedge reference);
        check("restart pd_clk pulses", pd_pulses, 10);
        check("restart locked", locked, 1);
        check("restart lost_lock", lost_lock, 1);

        // DR-2 OSCILLATOR HELD FAST
        reset_case(4300.0, 1000.0, 18);
        write_register(3'd0, 8'h01);
        was_locked = 0;
        repeat (4000) begin
            @(posedge reference);
            if (locked)
                was_locked = 1;
        end
        check("held fast ever locked", was_locked, 0);
        check("held fast lost_lock", lost_lock, 1);
        check("held fast band after the retry", band, nearest_band() + 1);

        // DISABLE
        write_register(3'd0, 8'h00);
        wait_idle_port();
        check("disabled vc_hold", vc_hold, 1);
        check("disabled cp_en", cp_en, 0);
        check("disabled band", band, 8);

        // WRITES ON SUCCESSIVE REF CYCLES IN BOTH PHASES
        for (int phase = 0; phase < 2; phase++) begin
            reset_case(4300.0, 0.0, 18);
            repeat (phase) @(posedge reference);
            write_register(3'd1, 8'd9 + phase);
            write_register(3'd2, 8'h85 + phase);
            write_register(3'd0, 8'h0a);
            wait_idle_port();
            read_register(3'd1, data);
            check($sformatf("phase %0d fallback tail", phase), data, 9 + phase);
            read_register(3'd2, data);
            check($sformatf("phase %0d band override", phase), data, 8'h85 + phase);
            read_register(3'd0, data);
            check($sformatf("phase %0d control", phase), data, 8'h0a);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #2ms;
        $display("FAIL watchdog");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

`default_nettype wire
