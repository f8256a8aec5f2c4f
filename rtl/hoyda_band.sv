// ------------------------------------------------------------------------------
// hoyda_band.sv   band thermometers, stepped one stage at a time
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_band (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        load,
    input  logic [2:0]  load_code,
    input  logic        step,
    input  logic        faster,
    output logic [55:0] band,
    output logic [2:0]  code,
    output logic        busy
);

    localparam logic [2:0] RESET_CODE = 3'd4;

    logic       direction_faster;
    logic [2:0] stage;
    logic       moving;
    logic       moving_faster;
    logic [2:0] moving_stage;
    logic       step_legal;

    function automatic logic [6:0] thermometer(input logic [2:0] value);
        thermometer = 7'((8'd1 << value) - 8'd1);
    endfunction

    // stage to move this cycle
    assign step_legal    = step && (faster ? code != 3'd0 : code != 3'd7);
    assign moving        = busy || step_legal;
    assign moving_faster = busy ? direction_faster : faster;
    assign moving_stage  = busy ? stage : 3'd0;

    // A started step runs through all eight stages before a load or the
    // next step is taken, so no stage is left at another code.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band             <= {8{thermometer(RESET_CODE)}};
            code             <= RESET_CODE;
            busy             <= 1'b0;
            direction_faster <= 1'b0;
            stage            <= 3'd0;
        end else if (moving) begin
            for (int s = 0; s < 8; s++) begin
                if (moving_stage == 3'(s)) begin
                    band[7*s +: 7] <= moving_faster ? {1'b0, band[7*s+1 +: 6]}
                                                    : {band[7*s +: 6], 1'b1};
                end
            end
            busy             <= (moving_stage != 3'd7);
            direction_faster <= moving_faster;
            stage            <= moving_stage + 3'd1;
            if (moving_stage == 3'd7) begin
                code <= moving_faster ? code - 3'd1 : code + 3'd1;
            end
        end else if (load) begin
            band <= {8{thermometer(load_code)}};
            code <= load_code;
        end
    end

endmodule
