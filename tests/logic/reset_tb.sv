// ----------------------------------------------------------------------------
// reset_tb.sv          Unknown output bits of pll_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Device under test, every input at a defined level
    // ------------------------------------------------------------------------
    logic       clk_ref   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       reg_we    = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       fbi       = 1'b0;
    logic       fbq       = 1'b0;
    logic       late      = 1'b0;
    logic       early     = 1'b0;
    wire  [7:0] reg_rdata;
    wire        en;
    wire        rst_div;
    wire  [3:0] band;
    wire        mode;
    wire  [5:0] kp;
    wire  [4:0] ki;
    wire  [1:0] preset_p;
    wire  [1:0] preset_i;
    wire        lock;
    wire        loss_of_lock;
    wire        cal_fail;

    pll_ctrl dut (.*);

    always #4 clk_ref = ~clk_ref;

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    // A bit counts once, however many sample points or read addresses see it
    // unknown. Read data is checked at every address.
    logic [32:0] unknown = '0;

    task automatic sample();
        logic [32:0] outputs;
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            outputs = {reg_rdata, en, rst_div, band, mode, kp, ki, preset_p, preset_i,
                       lock, loss_of_lock, cal_fail};
            for (int i = 0; i < 33; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
        reg_addr = 3'd0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // reference cycles from one sample point to the next
    int gaps[8] = '{1, 1, 2, 4, 8, 48, 192, 768};

    initial begin
        int count;

        // in reset, then 1 to 1024 reference cycles after release
        repeat (4) @(negedge clk_ref);
        sample();
        rst_n = 1'b1;
        foreach (gaps[i]) begin
            repeat (gaps[i]) @(negedge clk_ref);
            sample();
        end

        count = 0;
        for (int i = 0; i < 33; i++)
            count += int'(unknown[i]);
        $display("reset_unknown_bits = %0d", count);
        $finish(0);
    end

endmodule
