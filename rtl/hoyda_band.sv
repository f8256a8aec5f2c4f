// ------------------------------------------------------------------------------
// hoyda_band.sv   band half units, moved one half at a time
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_band (
    input  logic         clock,
    input  logic         reset_n,
    input  logic         load,
    input  logic [2:0]   load_code,
    input  logic         step,
    input  logic         faster,
    output logic [111:0] band,
    output logic [2:0]   code,
    output logic         busy
);

    // Bit (s-1)*14 + 2*(u-1) + half of band drives half unit u of stage s (half 0 is the
    // first half, 1 the second), so stage 1's first half of unit 1 is bit 0. A stage with
    // h halves in has its first h bits high.
    localparam int STAGES      = 8;
    localparam int STAGE_BITS  = 14;
    localparam int STEP_MOVES  = 16;
    localparam int MOVE_CYCLES = 4;

    localparam logic [2:0] RESET_CODE = 3'd4;

    // A band step moves the halves of unit k+1 in bit-reversed stage order, stages 1, 5,
    // 3, 7, 2, 6, 4, 8 for the first halves and then the same for the second halves.
    // A step toward a faster band takes the same moves in reverse, so the line passes
    // through the same settings either way. The rank of stage s in that order is s-1
    // with its three bits reversed.
    function automatic int rank(input int stage_index);
        rank = 4 * (stage_index % 2) + 2 * ((stage_index / 2) % 2) + stage_index / 4;
    endfunction

    logic [6:0] position;
    logic [6:0] next_position;
    logic [3:0] moves;
    logic [1:0] wait_count;
    logic       direction_faster;
    logic       step_legal;
    logic       move_now;
    logic       moving_faster;
    logic       last_move;

    // Band bits after a number of half moves from every half out. The bit of half h of
    // unit u in stage s is high once more than 16*(u-1) + 8*h + rank(s) moves are made.
    function automatic logic [111:0] halves_in(input logic [6:0] moves_made);
        for (int s = 0; s < STAGES; s++) begin
            for (int b = 0; b < STAGE_BITS; b++) begin
                halves_in[s*STAGE_BITS + b] = moves_made > 7'(16*(b/2) + 8*(b%2) + rank(s));
            end
        end
    endfunction

    // move timing
    assign step_legal    = step && !busy && (faster ? code != 3'd0 : code != 3'd7);
    assign move_now      = step_legal || (busy && wait_count == 2'(MOVE_CYCLES - 1));
    assign moving_faster = busy ? direction_faster : faster;
    assign last_move     = busy && moves == 4'(STEP_MOVES - 1);

    always_comb begin
        next_position = position;
        if (move_now) begin
            next_position = moving_faster ? position - 7'd1 : position + 7'd1;
        end else if (load && !busy) begin
            next_position = 7'(16 * int'(load_code));
        end
    end

    // A started step makes all sixteen moves before a load or the next step is taken, so
    // no stage is left a unit apart from the others.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            position         <= 7'(16 * int'(RESET_CODE));
            band             <= halves_in(7'(16 * int'(RESET_CODE)));
            code             <= RESET_CODE;
            busy             <= 1'b0;
            direction_faster <= 1'b0;
            moves            <= '0;
            wait_count       <= '0;
        end else begin
            position <= next_position;
            band     <= halves_in(next_position);

            if (step_legal) begin
                busy             <= 1'b1;
                direction_faster <= faster;
                moves            <= 4'd1;
                wait_count       <= '0;
            end else if (busy) begin
                wait_count <= wait_count + 2'd1;
                if (move_now) begin
                    moves <= moves + 4'd1;
                    if (last_move) begin
                        busy <= 1'b0;
                        code <= direction_faster ? code - 3'd1 : code + 3'd1;
                    end
                end
            end else if (load) begin
                code <= load_code;
            end
        end
    end

endmodule
