// Cold start, calibration, band search and lock detection on the logic clock.
`default_nettype none

module sequencer #(
    parameter logic [4:0] FALLBACK_TAIL_RESET
) (
    input  wire         clock,
    input  wire         reset_n,

    // configuration
    input  wire         enable,
    input  wire         start,
    input  wire         fallback_mode,
    input  wire         auto_restart,
    input  wire  [4:0]  fallback_tail,
    input  wire         override_enable,
    input  wire  [3:0]  override_band,

    // synchronised inputs
    input  wire         pd_reached,
    input  wire         phase_bad,
    input  wire  [10:0] edge_total,     // settled fb-domain count, read after the quiet time

    // codes and loop control
    output logic [3:0]  band,
    output logic [4:0]  tail,
    output logic        cp_en,
    output logic        vc_hold,
    output logic        pd_clk,
    output logic        counter_run,
    output logic        window,

    // status
    output logic        locked,
    output logic        cal_failed,
    output logic        busy,
    output logic        lock_lost_event
);

    // TIMING IN LOGIC CYCLES
    // Each constant is the last cycle of its phase.
    localparam logic [7:0] STARTUP_LAST    = 8'd31;    // 32 cycles
    localparam logic [7:0] WINDOW_OPEN     = 8'd3;     // 4 cycles of band settling
    localparam logic [7:0] WINDOW_CLOSE    = 8'd131;   // 128 cycles counted
    localparam logic [7:0] COUNT_READ      = 8'd135;   // 4 quiet cycles
    localparam logic [7:0] CLOSE_LAST      = 8'd124;   // 125 cycles of loop settling
    localparam logic [7:0] RETRY_HOLD_LAST = 8'd15;    // 16 cycles with vctrl held

    // DECISION THRESHOLDS
    localparam logic [10:0] TARGET_EDGES     = 11'd512;  // 4.0 GHz over the window
    localparam logic [5:0]  LOCK_LAST        = 6'd31;    // 32 clean samples
    localparam logic [1:0]  LOSS_LAST        = 2'd3;     // 4 bad samples
    localparam logic [5:0]  RETRY_BAD        = 6'd24;    // bad samples of a block of 32
    localparam logic [1:0]  RETRY_LIMIT      = 2'd1;    // two retries would take the cold start past 20 us
    localparam logic [2:0]  ACQUIRE_LAST     = 3'd7;     // 8 blocks without lock

    typedef enum logic [3:0] {
        IDLE,
        STARTUP,
        CALIBRATE,
        SEARCH,
        CLOSE,
        ACQUIRE,
        TRACK,
        RETRY_COUNT,
        RETRY_HOLD
    } state_t;

    state_t      state;
    logic [7:0]  cycle;
    logic [2:0]  bit_index;
    logic        second_cal;
    logic [4:0]  cal_result;

    logic        run_fallback;
    logic [4:0]  run_fallback_tail;
    logic        run_override;
    logic [3:0]  run_override_band;

    logic        pass_seen;
    logic [10:0] pass_count;
    logic [10:0] fail_count;

    logic [1:0]  retries;
    logic [5:0]  clean_run;
    logic [1:0]  bad_run;
    logic [4:0]  sample_index;
    logic [5:0]  bad_count;
    logic [2:0]  miss_blocks;

    // CALIBRATION STEP
    // pd_out low means the trial code did not reach the target, so the trial
    // becomes the new lower bound and the final code is one above it.
    logic [4:0] cal_next;
    logic       cal_last;
    logic       cal_fails;

    assign cal_next  = pd_reached ? cal_result : tail;
    assign cal_last  = bit_index == 3'd0;
    assign cal_fails = cal_next == 5'd31;

    // BAND SEARCH STEP
    // A count below the target means the trial band is too slow, so its bit is
    // cleared. The slower neighbour of the final band is always the last trial
    // that counted short, so its count is already held in fail_count.
    logic        search_fast;
    logic [3:0]  search_kept;
    logic        final_pass_seen;
    logic [11:0] final_pass_excess;
    logic [11:0] final_fail_shortfall;
    logic        slower_nearer;
    logic [3:0]  chosen_band;

    assign search_fast = edge_total >= TARGET_EDGES;
    assign search_kept = search_fast ? band : band & ~(4'b0001 << bit_index[1:0]);

    assign final_pass_seen      = pass_seen || search_fast;
    assign final_pass_excess    = {1'b0, search_fast ? edge_total : pass_count} - {1'b0, TARGET_EDGES};
    assign final_fail_shortfall = {1'b0, TARGET_EDGES} - {1'b0, search_fast ? fail_count : edge_total};
    assign slower_nearer = final_pass_seen && search_kept != 4'd15
                           && final_fail_shortfall < final_pass_excess;
    assign chosen_band   = slower_nearer ? search_kept + 4'd1 : search_kept;

    // LOCK WINDOW STATISTICS
    logic [5:0] bad_next;
    logic       block_end;

    assign bad_next  = bad_count + {5'b0, phase_bad};
    assign block_end = sample_index == 5'd31;

    // RETRY DIRECTION
    // The count is taken with the loop closed, so vctrl sits at the rail that
    // points towards 4.0 GHz. phase_early is not used here, because a band
    // that misses leaves the phase slipping and its sign follows a sawtooth.
    logic retry_faster;
    logic retry_slower;

    assign retry_slower = edge_total >= TARGET_EDGES && band != 4'd15;
    assign retry_faster = edge_total < TARGET_EDGES && band != 4'd0;

    // LOCK EVENTS
    logic lock_reached;
    logic retry_now;
    logic acquire_timeout;
    logic lock_loss;
    logic cold_start;

    assign lock_reached    = state == ACQUIRE && !phase_bad && clean_run == LOCK_LAST;
    assign retry_now       = state == ACQUIRE && !lock_reached && block_end && !run_override
                             && retries != RETRY_LIMIT && bad_next >= RETRY_BAD;
    assign acquire_timeout = state == ACQUIRE && !lock_reached && block_end && !retry_now
                             && miss_blocks == ACQUIRE_LAST;
    assign lock_loss       = state == TRACK && phase_bad && bad_run == LOSS_LAST;
    assign cold_start      = start || state == IDLE || (auto_restart && (acquire_timeout || lock_loss));

    assign busy = state != IDLE && state != TRACK;

    // SEQUENCER
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state             <= IDLE;
            cycle             <= '0;
            bit_index         <= '0;
            second_cal        <= 1'b0;
            cal_result        <= '0;
            run_fallback      <= 1'b0;
            run_fallback_tail <= '0;
            run_override      <= 1'b0;
            run_override_band <= '0;
            pass_seen         <= 1'b0;
            pass_count        <= '0;
            fail_count        <= '0;
            retries           <= '0;
            clean_run         <= '0;
            bad_run           <= '0;
            sample_index      <= '0;
            bad_count         <= '0;
            miss_blocks       <= '0;
            band              <= 4'd8;
            tail              <= FALLBACK_TAIL_RESET;
            cp_en             <= 1'b0;
            vc_hold           <= 1'b1;
            pd_clk            <= 1'b0;
            counter_run       <= 1'b0;
            window            <= 1'b0;
            locked            <= 1'b0;
            cal_failed        <= 1'b0;
            lock_lost_event   <= 1'b0;
        end else begin
            pd_clk          <= 1'b0;
            lock_lost_event <= acquire_timeout || lock_loss;
            cycle           <= cycle + 8'd1;

            if (!enable) begin
                // IDLE OUTPUTS
                state       <= IDLE;
                band        <= 4'd8;
                tail        <= fallback_tail;
                cp_en       <= 1'b0;
                vc_hold     <= 1'b1;
                counter_run <= 1'b0;
                window      <= 1'b0;
                locked      <= 1'b0;

            end else if (cold_start) begin
                // COLD START
                // The mode bit and overrides are taken here only, so a write
                // never reaches a closed loop.
                state             <= STARTUP;
                cycle             <= '0;
                run_fallback      <= fallback_mode;
                run_fallback_tail <= fallback_tail;
                run_override      <= override_enable;
                run_override_band <= override_band;
                retries           <= '0;
                band              <= 4'd8;
                tail              <= fallback_tail;
                cp_en             <= 1'b0;
                vc_hold           <= 1'b1;
                counter_run       <= 1'b0;
                window            <= 1'b0;
                locked            <= 1'b0;
                cal_failed        <= 1'b0;

            end else begin
                // COUNT WINDOW
                // Band search and the retry share one window timing.
                if (state == SEARCH || state == RETRY_COUNT) begin
                    if (cycle == 8'd0)
                        counter_run <= 1'b1;
                    if (cycle == WINDOW_OPEN)
                        window <= 1'b1;
                    if (cycle == WINDOW_CLOSE)
                        window <= 1'b0;
                    if (cycle == COUNT_READ)
                        counter_run <= 1'b0;
                end

                case (state)

                    STARTUP: begin
                        if (cycle == STARTUP_LAST) begin
                            cycle <= '0;
                            if (!run_fallback) begin
                                state      <= CALIBRATE;
                                second_cal <= 1'b0;
                                bit_index  <= 3'd4;
                                cal_result <= '0;
                                tail       <= 5'b10000;
                            end else if (run_override) begin
                                state   <= CLOSE;
                                band    <= run_override_band;
                                cp_en   <= 1'b1;
                                vc_hold <= 1'b0;
                            end else begin
                                state     <= SEARCH;
                                band      <= 4'b1000;
                                bit_index <= 3'd3;
                                pass_seen <= 1'b0;
                            end
                        end
                    end

                    CALIBRATE: begin
                        // pd_clk is high in step cycle 4 and pd_out is read at the
                        // end of cycle 7, four logic edges later, because the
                        // two-flop synchroniser needs three.
                        pd_clk <= cycle[2:0] == 3'd3;

                        if (cycle[2:0] == 3'd7) begin
                            cycle <= '0;
                            if (!cal_last) begin
                                cal_result <= cal_next;
                                bit_index  <= bit_index - 3'd1;
                                tail       <= cal_next | (5'b00001 << (bit_index - 3'd1));
                            end else begin
                                if (cal_fails) begin
                                    cal_failed   <= 1'b1;
                                    run_fallback <= 1'b1;
                                    tail         <= run_fallback_tail;
                                end else begin
                                    tail <= cal_next + 5'd1;
                                end

                                if (second_cal) begin
                                    state   <= CLOSE;
                                    cp_en   <= 1'b1;
                                    vc_hold <= 1'b0;
                                end else if (run_override) begin
                                    band <= run_override_band;
                                    if (cal_fails) begin
                                        state   <= CLOSE;
                                        cp_en   <= 1'b1;
                                        vc_hold <= 1'b0;
                                    end else begin
                                        second_cal <= 1'b1;
                                        bit_index  <= 3'd4;
                                        cal_result <= '0;
                                        tail       <= 5'b10000;
                                    end
                                end else begin
                                    state     <= SEARCH;
                                    band      <= 4'b1000;
                                    bit_index <= 3'd3;
                                    pass_seen <= 1'b0;
                                end
                            end
                        end
                    end

                    SEARCH: begin
                        if (cycle == COUNT_READ) begin
                            cycle <= '0;
                            if (search_fast) begin
                                pass_seen  <= 1'b1;
                                pass_count <= edge_total;
                            end else begin
                                fail_count <= edge_total;
                            end

                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                band      <= search_kept | (4'b0001 << (bit_index[1:0] - 2'd1));
                            end else begin
                                band <= chosen_band;
                                if (run_fallback) begin
                                    state   <= CLOSE;
                                    cp_en   <= 1'b1;
                                    vc_hold <= 1'b0;
                                end else begin
                                    state      <= CALIBRATE;
                                    second_cal <= 1'b1;
                                    bit_index  <= 3'd4;
                                    cal_result <= '0;
                                    tail       <= 5'b10000;
                                end
                            end
                        end
                    end

                    CLOSE: begin
                        if (cycle == CLOSE_LAST) begin
                            state        <= ACQUIRE;
                            cycle        <= '0;
                            clean_run    <= '0;
                            sample_index <= '0;
                            bad_count    <= '0;
                            miss_blocks  <= '0;
                        end
                    end

                    ACQUIRE: begin
                        clean_run    <= phase_bad ? 6'd0 : clean_run + 6'd1;
                        sample_index <= sample_index + 5'd1;
                        bad_count    <= block_end ? 6'd0 : bad_next;

                        if (lock_reached) begin
                            state   <= TRACK;
                            locked  <= 1'b1;
                            bad_run <= '0;
                        end else if (retry_now) begin
                            // The loop stays closed while the retry counts.
                            state   <= RETRY_COUNT;
                            cycle   <= '0;
                            retries <= retries + 2'd1;
                        end else if (block_end) begin
                            // No lock after the retries counts as a lost lock.
                            miss_blocks <= acquire_timeout ? 3'd0 : miss_blocks + 3'd1;
                        end
                    end

                    TRACK: begin
                        bad_run <= phase_bad ? bad_run + 2'd1 : 2'd0;
                        if (lock_loss) begin
                            state        <= ACQUIRE;
                            locked       <= 1'b0;
                            clean_run    <= '0;
                            sample_index <= '0;
                            bad_count    <= '0;
                            miss_blocks  <= '0;
                        end
                    end

                    RETRY_COUNT: begin
                        if (cycle == COUNT_READ) begin
                            cycle <= '0;
                            if (retry_slower || retry_faster) begin
                                state   <= RETRY_HOLD;
                                band    <= retry_slower ? band + 4'd1 : band - 4'd1;
                                cp_en   <= 1'b0;
                                vc_hold <= 1'b1;
                            end else begin
                                // No band lies beyond this one, so the detector
                                // waits for its timeout without another count.
                                state        <= ACQUIRE;
                                retries      <= RETRY_LIMIT;
                                clean_run    <= '0;
                                sample_index <= '0;
                                bad_count    <= '0;
                            end
                        end
                    end

                    RETRY_HOLD: begin
                        if (cycle == RETRY_HOLD_LAST) begin
                            state   <= CLOSE;
                            cycle   <= '0;
                            cp_en   <= 1'b1;
                            vc_hold <= 1'b0;
                        end
                    end

                    default: state <= IDLE;

                endcase
            end
        end
    end

endmodule

`default_nettype wire
