// ------------------------------------------------------------------------------
// hoyda_registers.sv   control, interpolator and status registers
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module hoyda_registers (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       write,
    input  logic [3:0] address,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] write_data,          // bit 7 is unused in every register
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] read_data,

    // control
    output logic       restart,
    output logic       override,
    output logic       force_open,
    output logic       lol_clear,
    output logic [2:0] manual_band,
    output logic [6:0] pi_code,

    // status
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       stepping,
    input  logic [1:0] attempts,
    input  logic [2:0] state,
    input  logic [2:0] band_code
);

    localparam logic [3:0] CONTROL  = 4'h0;
    localparam logic [3:0] BAND     = 4'h1;
    localparam logic [3:0] PI_CODE  = 4'h2;
    localparam logic [3:0] STATUS   = 4'h3;
    localparam logic [3:0] SEQUENCE = 4'h4;

    // writes
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            restart     <= 1'b0;
            override    <= 1'b0;
            force_open  <= 1'b0;
            lol_clear   <= 1'b0;
            manual_band <= 3'd0;
            pi_code     <= 7'd0;
        end else begin
            restart   <= write && address == CONTROL && write_data[0];
            lol_clear <= write && address == CONTROL && write_data[3];
            if (write && address == CONTROL) begin
                override   <= write_data[1];
                force_open <= write_data[2];
            end
            if (write && address == BAND) begin
                manual_band <= write_data[2:0];
            end
            if (write && address == PI_CODE) begin
                pi_code <= write_data[6:0];
            end
        end
    end

    // reads, combinational from the address
    always_comb begin
        case (address)
            CONTROL:  read_data = {5'd0, force_open, override, 1'b0};
            BAND:     read_data = {5'd0, manual_band};
            PI_CODE:  read_data = {1'b0, pi_code};
            STATUS:   read_data = {2'd0, attempts, stepping, cal_fail, lol, lock};
            SEQUENCE: read_data = {1'b0, band_code, 1'b0, state};
            default:  read_data = 8'd0;
        endcase
    end

endmodule
