// ----------------------------------------------------------------------------
// undriven_ctrl.sv     pll_ctrl stand-in with one undriven output bit
// ----------------------------------------------------------------------------
// Known answer for reset_tb.sv: every output is tied to a constant except
// cal_fail, which floats, so the test must read exactly one unknown bit.
module pll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       fbi,
    input  logic       fbq,
    input  logic       late,
    input  logic       early,
    output logic       en,
    output logic       rst_div,
    output logic [3:0] band,
    output logic       mode,
    output logic [5:0] kp,
    output logic [4:0] ki,
    output logic [1:0] preset_p,
    output logic [1:0] preset_i,
    output logic       lock,
    output logic       loss_of_lock,
    output wire        cal_fail
);

    assign reg_rdata    = 8'd0;
    assign en           = 1'b0;
    assign rst_div      = 1'b1;
    assign band         = 4'd0;
    assign mode         = 1'b0;
    assign kp           = 6'd0;
    assign ki           = 5'd0;
    assign preset_p     = 2'b00;
    assign preset_i     = 2'b00;
    assign lock         = 1'b0;
    assign loss_of_lock = 1'b0;

endmodule
