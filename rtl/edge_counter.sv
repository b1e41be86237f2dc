// Counts both edges of fb while the band-search window is open.
`default_nettype none

module edge_counter #(
    parameter int WIDTH = 10
) (
    input  wire              fb,
    input  wire              clear_n,   // low between windows, from the logic domain
    input  wire              window,    // logic-domain level, asynchronous to fb
    output logic [WIDTH:0]   edge_total
);

    logic             rise_window;
    logic             fall_window;
    logic [WIDTH-1:0] rise_count;
    logic [WIDTH-1:0] fall_count;

    // WINDOW SYNCHRONISERS
    // Each edge has its own two-flop synchroniser, so the two windows open
    // and close up to half an fb cycle apart and the sum resolves single edges.
    logic rise_first;
    logic fall_first;

    always_ff @(posedge fb or negedge clear_n) begin
        if (!clear_n) begin
            rise_first  <= 1'b0;
            rise_window <= 1'b0;
        end else begin
            rise_first  <= window;
            rise_window <= rise_first;
        end
    end

    always_ff @(negedge fb or negedge clear_n) begin
        if (!clear_n) begin
            fall_first  <= 1'b0;
            fall_window <= 1'b0;
        end else begin
            fall_first  <= window;
            fall_window <= fall_first;
        end
    end

    // COUNTERS
    // clear_n is released only while window is low, so every flop here holds
    // its value at the release and no recovery race can corrupt it.
    always_ff @(posedge fb or negedge clear_n) begin
        if (!clear_n)
            rise_count <= '0;
        else if (rise_window && rise_count != '1)
            rise_count <= rise_count + 1'b1;
    end

    always_ff @(negedge fb or negedge clear_n) begin
        if (!clear_n)
            fall_count <= '0;
        else if (fall_window && fall_count != '1)
            fall_count <= fall_count + 1'b1;
    end

    assign edge_total = {1'b0, rise_count} + {1'b0, fall_count};

endmodule

`default_nettype wire
