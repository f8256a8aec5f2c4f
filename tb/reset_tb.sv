// ------------------------------------------------------------------------------
// reset_tb.sv   unknown outputs of hoyda_logic after reset
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    localparam int HALF_PERIOD    = 1667;
    localparam int CYCLES_IN      = 4;
    localparam int CYCLES_AFTER   = 8;
    localparam int OUTPUT_BITS    = 133;

    logic        clk_div   = 1'b0;
    logic        rst_n     = 1'b1;
    logic        reg_we    = 1'b0;
    logic [3:0]  reg_addr  = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic [8:0]  word      = 9'b1_0101_0101;
    logic        w_early   = 1'b0;
    logic        w_late    = 1'b1;
    logic        vc_min    = 1'b1;
    logic        vc_low    = 1'b1;
    logic        vc_high   = 1'b0;
    logic        vc_max    = 1'b0;
    logic        lost      = 1'b0;

    logic        dcc_en;
    logic        loop_en;
    logic        preset;
    logic [111:0] band;
    logic [6:0]  pi_code;
    logic        lock;
    logic        lol;
    logic        cal_fail;
    logic [7:0]  reg_rdata;

    int after_reset   = 0;
    int after_release = 0;

    hoyda_logic dut (.*);

    // Every output bit, with the read data at each of the 16 addresses.
    task automatic count_unknowns(output int count);
        logic [OUTPUT_BITS-1:0] outputs;
        count = 0;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            outputs = {reg_rdata, dcc_en, loop_en, preset, band, pi_code, lock, lol, cal_fail};
            for (int i = 0; i < OUTPUT_BITS; i++) begin
                if ((address == 0 || i >= OUTPUT_BITS - 8) && $isunknown(outputs[i])) begin
                    count++;
                end
            end
        end
        reg_addr = 4'h0;
    endtask

    always #(HALF_PERIOD) clk_div = !clk_div;

    initial begin
        // asynchronous reset, before any clock edge
        #50 rst_n = 1'b0;
        #50;
        count_unknowns(after_reset);

        // reset held over a few clock edges, then released
        repeat (CYCLES_IN) @(posedge clk_div);
        @(negedge clk_div);
        rst_n = 1'b1;
        repeat (CYCLES_AFTER) @(posedge clk_div);
        @(negedge clk_div);
        count_unknowns(after_release);

        $display("unknowns_after_reset = %0d", after_reset);
        $display("unknowns_after_release = %0d", after_release);
        $display("reset_unknowns = %0d", after_reset + after_release);
        $finish;
    end

endmodule
