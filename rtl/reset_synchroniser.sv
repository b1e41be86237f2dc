// Reset that asserts at once and releases on a clock edge.
`default_nettype none

module reset_synchroniser (
    input  wire  clock,
    input  wire  reset_n_in,
    output logic reset_n_out
);

    logic first_stage;

    always_ff @(posedge clock or negedge reset_n_in) begin
        if (!reset_n_in) begin
            first_stage <= 1'b0;
            reset_n_out <= 1'b0;
        end else begin
            first_stage <= 1'b1;
            reset_n_out <= first_stage;
        end
    end

endmodule

`default_nettype wire
