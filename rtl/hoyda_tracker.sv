// ------------------------------------------------------------------------------
// hoyda_tracker.sv   drift tracker: band moves from the control monitor
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_tracker (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       vc_low,
    input  logic       vc_high,
    input  logic [2:0] code,
    input  logic       busy,
    output logic       step,
    output logic       faster
);

    localparam int DWELL_CYCLES   = 16;
    localparam int SPACING_CYCLES = 32;

    logic       toward_fast;
    logic       toward_slow;
    logic       wanted;
    logic [4:0] dwell;
    logic [5:0] spacing;
    logic       dwelt;
    logic       spaced;
    logic       dwell_fast;

    // vctrl high means the starving current is high, so the line is slow
    // for its band and needs a faster band, which is a lower code.
    assign toward_fast = vc_high && code != 3'd0;
    assign toward_slow = !vc_low && !vc_high && code != 3'd7;
    assign wanted      = enable && !busy && (toward_fast || toward_slow);

    assign dwelt  = (dwell == 5'(DWELL_CYCLES)) && dwell_fast == toward_fast;
    assign spaced = (spacing == 6'(SPACING_CYCLES));
    assign step   = wanted && dwelt && spaced;
    assign faster = toward_fast;

    // dwell beyond the 80% marks, one direction at a time
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            dwell      <= '0;
            dwell_fast <= 1'b0;
        end else if (!wanted || step) begin
            dwell      <= '0;
        end else if (dwell == 0 || dwell_fast != toward_fast) begin
            dwell      <= 5'd1;
            dwell_fast <= toward_fast;
        end else if (!dwelt) begin
            dwell      <= dwell + 5'd1;
        end
    end

    // settling time after each move
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            spacing <= 6'(SPACING_CYCLES);
        end else if (step || busy) begin
            spacing <= '0;
        end else if (!spaced) begin
            spacing <= spacing + 6'd1;
        end
    end

endmodule
