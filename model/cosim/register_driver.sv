// Scripted host on the register port, read from register_script.hex in the run folder.
`default_nettype none

module register_driver #(
    parameter int LENGTH = 64
) (
    input  wire        ref_clock,
    input  wire        reset_n,
    input  wire        locked,
    input  wire        vc_hold,
    input  wire  [7:0] reg_rdata,
    input  wire        reg_ready,
    output logic [2:0] reg_addr,
    output logic [7:0] reg_wdata,
    output logic       reg_write,
    output logic       push
);

    // SCRIPT WORDS
    // [31:28] operation, [26:24] address, [23:16] data, [15:0] count in ref cycles
    localparam logic [3:0] OP_WRITE     = 4'd1;
    localparam logic [3:0] OP_READ      = 4'd2;
    localparam logic [3:0] OP_WAIT      = 4'd3;
    localparam logic [3:0] OP_LOCKED    = 4'd4;
    localparam logic [3:0] OP_UNLOCKED  = 4'd5;
    localparam logic [3:0] OP_PUSH      = 4'd6;
    localparam logic [3:0] OP_CLOSED    = 4'd7;

    logic [31:0] script [LENGTH];
    logic  [5:0] index;
    logic [15:0] count;
    logic        busy;

    initial begin
        for (int i = 0; i < LENGTH; i++) script[i] = '0;
        $readmemh("register_script.hex", script);
    end

    wire [31:0] word      = script[index];
    wire  [3:0] operation = word[31:28];

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            index     <= '0;
            count     <= '0;
            busy      <= 1'b0;
            reg_addr  <= '0;
            reg_wdata <= '0;
            reg_write <= 1'b0;
            push      <= 1'b0;
        end else if (busy) begin
            // WRITE HELD UNTIL TAKEN
            if (reg_write) begin
                if (reg_ready) begin
                    $display("register write %0d %02x", reg_addr, reg_wdata);
                    $fflush;
                    reg_write <= 1'b0;
                    busy      <= 1'b0;
                    index     <= index + 1'b1;
                    if (script[index + 6'd1][31:28] == OP_WRITE) begin
                        // the next write is requested on the very next cycle
                        reg_write <= 1'b1;
                        reg_addr  <= script[index + 6'd1][26:24];
                        reg_wdata <= script[index + 6'd1][23:16];
                        busy      <= 1'b1;
                    end
                end

            // READ AFTER count CYCLES
            end else if (count != 0) begin
                count <= count - 1'b1;
            end else begin
                if (operation == OP_READ) begin
                    $display("register read %0d %02x", reg_addr, reg_rdata);
                    $fflush;
                end
                busy  <= 1'b0;
                index <= index + 1'b1;
            end
        end else begin
            case (operation)
                OP_WRITE: begin
                    reg_write <= 1'b1;
                    reg_addr  <= word[26:24];
                    reg_wdata <= word[23:16];
                    busy      <= 1'b1;
                end
                // a read waits for the last write to reach the logic clock
                OP_READ: if (reg_ready) begin
                    reg_addr <= word[26:24];
                    count    <= word[15:0];
                    busy     <= 1'b1;
                end
                OP_WAIT: begin
                    count <= word[15:0];
                    busy  <= 1'b1;
                end
                OP_LOCKED:   if (locked)  index <= index + 1'b1;
                OP_UNLOCKED: if (!locked) index <= index + 1'b1;
                OP_CLOSED:   if (!vc_hold) index <= index + 1'b1;
                OP_PUSH: begin
                    push  <= word[16];
                    index <= index + 1'b1;
                end
                default: ;   // end of the script
            endcase
        end
    end

endmodule

`default_nettype wire
