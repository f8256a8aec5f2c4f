// ------------------------------------------------------------------------------
// hoyda_sync.sv   two-flop synchroniser
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= '0;
            q     <= '0;
        end else begin
            first <= d;
            q     <= first;
        end
    end

endmodule
