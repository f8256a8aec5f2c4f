// ------------------------------------------------------------------------------
// hoyda_periods.sv   periods spanned by the sampled line
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_periods (
    input  logic [8:0] taps,
    output logic       none,
    output logic       one,
    output logic       early,
    output logic       late
);

    // Tap k holds the reference k stages back, so each low-to-high step
    // from tap k to tap k+1 is one period of the reference inside the line.
    logic [7:0] rises;

    assign rises = ~taps[7:0] & taps[8:1];
    assign none  = (rises == 8'd0);
    assign one   = !none && ((rises & (rises - 8'd1)) == 8'd0);

    // With one period, half a period back lies near tap 4.5 for a line of
    // one period, nearer tap 8 for a short line and nearer tap 0 for a long one.
    assign early = |rises[7:5];
    assign late  = |rises[3:0];

endmodule
