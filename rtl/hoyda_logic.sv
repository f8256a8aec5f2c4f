// ------------------------------------------------------------------------------
// hoyda_logic.sv   Hoyda logic top
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_logic (
    input  logic         clk_div,
    input  logic         rst_n,

    // register port
    input  logic         reg_we,
    input  logic [3:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    output logic [7:0]   reg_rdata,

    // core flags
    input  logic [8:0]   word,
    input  logic         w_early,
    input  logic         w_late,
    input  logic         vc_min,
    input  logic         vc_low,
    input  logic         vc_high,
    input  logic         vc_max,
    input  logic         lost,

    // core controls
    output logic         dcc_en,
    output logic         loop_en,
    output logic         preset,
    output logic [111:0] band,
    output logic [6:0]   pi_code,

    // flags
    output logic         lock,
    output logic         lol,
    output logic         cal_fail
);

    localparam logic [8:0] ODD_TAPS = 9'b0_1010_1010;

    logic       sequence_reset_n;
    logic [8:0] word_sync;
    logic       w_early_sync;
    logic       w_late_sync;
    logic       vc_min_sync;
    logic       vc_low_sync;
    logic       vc_high_sync;
    logic       vc_max_sync;

    logic       restart;
    logic       override;
    logic       force_open;
    logic       lol_clear;
    logic [2:0] manual_band;

    logic       load;
    logic [2:0] load_code;
    logic       tracking;
    logic       loss;
    logic [2:0] state;
    logic [1:0] attempts;
    logic [2:0] band_code;
    logic       band_busy;
    logic       step;
    logic       faster;
    logic       lol_held;
    logic       lost_held;
    logic       lost_clear_n;

    // Clock loss resets the sequencer at once, since clk_div has stopped,
    // and the reset is released on clk_div once the reference returns.
    hoyda_sync sequence_reset (
        .clock   (clk_div),
        .reset_n (rst_n && !lost),
        .d       (1'b1),
        .q       (sequence_reset_n)
    );

    // flag synchronisers
    hoyda_sync #(.WIDTH(15)) flags (
        .clock   (clk_div),
        .reset_n (rst_n),
        .d       ({word, w_early, w_late, vc_min, vc_low, vc_high, vc_max}),
        .q       ({word_sync, w_early_sync, w_late_sync, vc_min_sync, vc_low_sync,
                   vc_high_sync, vc_max_sync})
    );

    hoyda_registers registers (
        .clock       (clk_div),
        .reset_n     (rst_n),
        .write       (reg_we),
        .address     (reg_addr),
        .write_data  (reg_wdata),
        .read_data   (reg_rdata),
        .restart     (restart),
        .override    (override),
        .force_open  (force_open),
        .lol_clear   (lol_clear),
        .manual_band (manual_band),
        .pi_code     (pi_code),
        .lock        (lock),
        .lol         (lol),
        .cal_fail    (cal_fail),
        .stepping    (band_busy),
        .attempts    (attempts),
        .state       (state),
        .band_code   (band_code)
    );

    hoyda_sequencer sequencer (
        .clock       (clk_div),
        .reset_n     (sequence_reset_n),
        .taps        (word_sync ^ ODD_TAPS),
        .w_early     (w_early_sync),
        .w_late      (w_late_sync),
        .vc_min      (vc_min_sync),
        .vc_max      (vc_max_sync),
        .restart     (restart),
        .override    (override),
        .force_open  (force_open),
        .manual_band (manual_band),
        .band_code   (band_code),
        .band_busy   (band_busy),
        .load        (load),
        .load_code   (load_code),
        .tracking    (tracking),
        .dcc_en      (dcc_en),
        .loop_en     (loop_en),
        .preset      (preset),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .loss        (loss),
        .state       (state),
        .attempts    (attempts)
    );

    // The band and tracker keep rst_n alone, so a step that a clock loss
    // interrupts still finishes once clk_div returns.
    hoyda_tracker tracker (
        .clock   (clk_div),
        .reset_n (rst_n),
        .enable  (tracking),
        .vc_low  (vc_low_sync),
        .vc_high (vc_high_sync),
        .code    (band_code),
        .busy    (band_busy),
        .step    (step),
        .faster  (faster)
    );

    hoyda_band band_register (
        .clock     (clk_div),
        .reset_n   (rst_n),
        .load      (load),
        .load_code (load_code),
        .step      (step),
        .faster    (faster),
        .band      (band),
        .code      (band_code),
        .busy      (band_busy)
    );

    // sticky loss of lock
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            lol_held <= 1'b0;
        end else if (loss) begin
            lol_held <= 1'b1;
        end else if (lol_clear) begin
            lol_held <= 1'b0;
        end
    end

    // The clock-loss flag is held by its own rising edge, because clk_div has
    // stopped by then. lol_clear is a flop output, so the clear is clean.
    assign lost_clear_n = rst_n && !lol_clear;

    always_ff @(posedge lost or negedge lost_clear_n) begin
        if (!lost_clear_n) begin
            lost_held <= 1'b0;
        end else begin
            lost_held <= 1'b1;
        end
    end

    assign lol = lol_held || lost_held;

endmodule
