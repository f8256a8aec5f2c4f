// ------------------------------------------------------------------------------
// hoyda_sequencer.sv   start-up, band search, lock and false-lock detection
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_sequencer (
    input  logic       clock,
    input  logic       reset_n,

    // synchronised flags, taps re-inverted
    input  logic [8:0] taps,
    input  logic       w_early,
    input  logic       w_late,
    input  logic       vc_min,
    input  logic       vc_max,

    // registers
    input  logic       restart,
    input  logic       override,
    input  logic       force_open,
    input  logic [2:0] manual_band,

    // band
    input  logic [2:0] band_code,
    input  logic       band_busy,
    output logic       load,
    output logic [2:0] load_code,
    output logic       tracking,

    // core controls and flags
    output logic       dcc_en,
    output logic       loop_en,
    output logic       preset,
    output logic       lock,
    output logic       cal_fail,
    output logic       loss,
    output logic [2:0] state,
    output logic [1:0] attempts
);

    localparam logic [2:0] START  = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] CLOSE  = 3'd2;
    localparam logic [2:0] LOCKED = 3'd3;
    localparam logic [2:0] FAIL   = 3'd4;

    localparam int START_CYCLES  = 32;
    localparam int SETTLE_CYCLES = 6;
    localparam int LOCK_CYCLES   = 32;
    localparam int CLOSE_CYCLES  = 256;
    localparam int EDGE_CYCLES   = 64;
    localparam int WRONG_SAMPLES = 4;
    // Two window failures in a row mean loss of lock. The loop pulls a step from 4.0 to
    // 2.4 GHz back inside the window within about three logic cycles, so a longer run
    // would miss it, and in lock the error stays well inside the window.
    localparam int WINDOW_CYCLES = 2;
    localparam int MAX_ATTEMPTS  = 3;
    localparam int SYNC_STAGES   = 2;

    logic       none;
    logic       one;
    logic       early;
    logic       late;
    logic       in_window;
    logic       in_range;
    logic       no_band_left;
    logic       good;
    logic       stale;

    logic [7:0] timer;
    logic [5:0] good_count;
    logic [1:0] wrong_count;
    logic [3:0] window_count;
    logic [5:0] edge_count;
    logic [2:0] trial;
    logic [1:0] bit_index;

    logic       slower;
    logic [2:0] kept;
    logic       timer_done;
    logic       locking;
    logic       wrong_run;
    logic       window_run;
    logic       edge_run;
    logic       attempt_failed;

    logic [2:0] next_state;
    logic [1:0] next_attempts;

    hoyda_periods periods (
        .taps  (taps),
        .none  (none),
        .one   (one),
        .early (early),
        .late  (late)
    );

    // lock conditions
    assign in_window    = !w_early && w_late;
    assign in_range     = vc_min && !vc_max;
    assign no_band_left = (band_code == 3'd7 && !vc_min) || (band_code == 3'd0 && vc_max);
    assign good         = one && in_window && in_range;

    // The first samples after closing come through the synchronisers from the
    // open loop, so no run counts them.
    assign stale = state == CLOSE && timer < 8'(SYNC_STAGES);

    // runs of samples
    assign locking    = !stale && good && good_count == 6'(LOCK_CYCLES - 1);
    assign wrong_run  = !stale && !one && wrong_count == 2'(WRONG_SAMPLES - 1);
    assign window_run = !in_window && window_count == 4'(WINDOW_CYCLES - 1);
    assign edge_run   = !stale && no_band_left && edge_count == 6'(EDGE_CYCLES - 1);

    // Search step. A line under half a period, or one clearly short by the
    // word, wants a slower band. Near one period the window samplers give the
    // sign, since they alias only beyond half a period of error.
    assign slower = none || (one && (early || (!late && w_late)));
    assign kept   = slower ? trial : trial & ~(3'd1 << bit_index);

    always_comb begin
        case (state)
            START:   timer_done = (timer == 8'(START_CYCLES - 1));
            SEARCH:  timer_done = (timer == 8'(SETTLE_CYCLES - 1));
            default: timer_done = (timer == 8'(CLOSE_CYCLES - 1));
        endcase
    end

    assign attempt_failed = state == CLOSE && !locking && !edge_run && (wrong_run || timer_done);

    // next state and band loads
    always_comb begin
        next_state    = state;
        next_attempts = attempts;
        load          = 1'b0;
        load_code     = trial;
        loss          = 1'b0;

        case (state)
            START: begin
                if (timer_done && !band_busy && !force_open) begin
                    load = 1'b1;
                    if (override) begin
                        load_code  = manual_band;
                        next_state = CLOSE;
                    end else begin
                        load_code  = 3'd4;
                        next_state = SEARCH;
                    end
                end
            end

            SEARCH: begin
                if (timer_done) begin
                    load = 1'b1;
                    if (bit_index != 2'd0) begin
                        load_code = kept | (3'd1 << (bit_index - 2'd1));
                    end else begin
                        load_code  = kept;
                        next_state = CLOSE;
                    end
                end
            end

            CLOSE: begin
                if (locking) begin
                    next_state = LOCKED;
                end else if (edge_run) begin
                    next_state = FAIL;
                end else if (attempt_failed) begin
                    next_attempts = attempts + 2'd1;
                    next_state    = (attempts == 2'(MAX_ATTEMPTS - 1)) ? FAIL : START;
                end
            end

            LOCKED: begin
                if (wrong_run || window_run || no_band_left) begin
                    loss          = 1'b1;
                    next_attempts = 2'd0;
                    next_state    = START;
                end
            end

            default: ;
        endcase

        if (restart || force_open) begin
            next_attempts = 2'd0;
            next_state    = START;
        end
    end

    assign tracking = (state == CLOSE || state == LOCKED) && !override;

    // state, counters and search code
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state        <= START;
            attempts     <= 2'd0;
            timer        <= '0;
            good_count   <= '0;
            wrong_count  <= '0;
            window_count <= '0;
            edge_count   <= '0;
            trial        <= 3'd4;
            bit_index    <= 2'd2;
        end else begin
            state    <= next_state;
            attempts <= next_attempts;

            if (next_state != state || restart || force_open) begin
                timer        <= '0;
                good_count   <= '0;
                wrong_count  <= '0;
                window_count <= '0;
                edge_count   <= '0;
            end else begin
                timer <= timer_done ? (state == SEARCH ? '0 : timer) : timer + 8'd1;
                if (!stale) begin
                    good_count   <= good ? good_count + 6'd1 : '0;
                    wrong_count  <= !one ? wrong_count + 2'd1 : '0;
                    window_count <= !in_window ? window_count + 4'd1 : '0;
                    edge_count   <= no_band_left ? edge_count + 6'd1 : '0;
                end
            end

            if (state == START) begin
                trial     <= 3'd4;
                bit_index <= 2'd2;
            end else if (state == SEARCH && timer_done) begin
                trial     <= load_code;
                bit_index <= bit_index - 2'd1;
            end
        end
    end

    // The corrector makes rclk, and clk_div with it, so it stays enabled
    // through reset and clock loss. Disabling it would stop this logic.
    assign dcc_en = 1'b1;

    // registered controls, so the core sees no decode glitch
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            loop_en  <= 1'b0;
            preset   <= 1'b1;
            lock     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            loop_en  <= next_state == CLOSE || next_state == LOCKED;
            preset   <= !(next_state == CLOSE || next_state == LOCKED);
            lock     <= next_state == LOCKED;
            cal_fail <= next_state == FAIL;
        end
    end

endmodule
