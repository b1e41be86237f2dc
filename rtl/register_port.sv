// Host register port on ref, with writes handed to the logic clock.
`default_nettype none

module register_port #(
    parameter logic [4:0] FALLBACK_TAIL_RESET
) (
    // ref domain
    input  wire        ref_clock,
    input  wire        ref_reset_n,
    input  wire  [2:0] reg_addr,
    input  wire  [7:0] reg_wdata,
    input  wire        reg_write,
    output logic [7:0] reg_rdata,
    output logic       reg_ready,

    // logic domain
    input  wire        logic_clock,
    input  wire        logic_reset_n,
    output logic       enable,
    output logic       fallback_mode,
    output logic       auto_restart,
    output logic       start,           // one cycle, enable rising or restart
    output logic [4:0] fallback_tail,
    output logic       override_enable,
    output logic [3:0] override_band,
    output logic       lost_lock,
    input  wire        lock_lost_event,
    input  wire        locked,
    input  wire        cal_failed,
    input  wire        busy,
    input  wire  [3:0] band,
    input  wire  [4:0] tail
);

    localparam logic [2:0] ADDR_CTRL          = 3'd0;
    localparam logic [2:0] ADDR_FALLBACK_TAIL = 3'd1;
    localparam logic [2:0] ADDR_BAND_OVERRIDE = 3'd2;
    localparam logic [2:0] ADDR_STATUS        = 3'd3;
    localparam logic [2:0] ADDR_RESULT_BAND   = 3'd4;
    localparam logic [2:0] ADDR_RESULT_TAIL   = 3'd5;

    logic       request;
    logic       acknowledge;
    logic       request_seen;
    logic       acknowledge_seen;
    logic [2:0] write_addr;
    // Bits 6 and 5 belong to no field in any register.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] write_data;
    /* verilator lint_on UNUSEDSIGNAL */
    logic       take;

    // WRITE REQUEST
    // A write is accepted only while reg_ready is high. Address and data are
    // held here until the logic clock has taken them. reg_ready stays low
    // until the port's own reset has been released, because a write made
    // while it is still synchronising would be lost.
    always_ff @(posedge ref_clock or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            request    <= 1'b0;
            write_addr <= '0;
            write_data <= '0;
            reg_ready  <= 1'b0;
        end else if (reg_write && reg_ready) begin
            request    <= ~request;
            write_addr <= reg_addr;
            write_data <= reg_wdata;
            reg_ready  <= 1'b0;
        end else if (acknowledge_seen == request) begin
            reg_ready  <= 1'b1;
        end
    end

    synchroniser acknowledge_sync (
        .clock    (ref_clock),
        .reset_n  (ref_reset_n),
        .data_in  (acknowledge),
        .data_out (acknowledge_seen)
    );

    // READ DATA
    // The logic clock is ref divided by two, so its registers are read here
    // as synchronous paths without a synchroniser.
    always_ff @(posedge ref_clock or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_CTRL:          reg_rdata <= {4'b0, auto_restart, 1'b0, fallback_mode, enable};
                ADDR_FALLBACK_TAIL: reg_rdata <= {3'b0, fallback_tail};
                ADDR_BAND_OVERRIDE: reg_rdata <= {override_enable, 3'b0, override_band};
                ADDR_STATUS:        reg_rdata <= {4'b0, busy, cal_failed, lost_lock, locked};
                ADDR_RESULT_BAND:   reg_rdata <= {4'b0, band};
                ADDR_RESULT_TAIL:   reg_rdata <= {3'b0, tail};
                default:            reg_rdata <= '0;
            endcase
        end
    end

    // WRITE TAKE
    synchroniser request_sync (
        .clock    (logic_clock),
        .reset_n  (logic_reset_n),
        .data_in  (request),
        .data_out (request_seen)
    );

    assign take = request_seen != acknowledge;

    always_ff @(posedge logic_clock or negedge logic_reset_n) begin
        if (!logic_reset_n) begin
            acknowledge     <= 1'b0;
            enable          <= 1'b0;
            fallback_mode   <= 1'b0;
            auto_restart    <= 1'b0;
            start           <= 1'b0;
            fallback_tail   <= FALLBACK_TAIL_RESET;
            override_enable <= 1'b0;
            override_band   <= '0;
            lost_lock       <= 1'b0;
        end else begin
            acknowledge <= request_seen;
            start       <= 1'b0;

            if (take) begin
                case (write_addr)
                    ADDR_CTRL: begin
                        enable        <= write_data[0];
                        fallback_mode <= write_data[1];
                        auto_restart  <= write_data[3];
                        start         <= write_data[0] && (!enable || write_data[2]);
                    end
                    ADDR_FALLBACK_TAIL: fallback_tail <= write_data[4:0];
                    ADDR_BAND_OVERRIDE: begin
                        override_band   <= write_data[3:0];
                        override_enable <= write_data[7];
                    end
                    default: ;
                endcase
            end

            // sticky, write 1 to clear; a new loss wins over a clear
            if (lock_lost_event)
                lost_lock <= 1'b1;
            else if (take && write_addr == ADDR_STATUS && write_data[1])
                lost_lock <= 1'b0;
        end
    end

endmodule

`default_nettype wire
