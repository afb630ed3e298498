// ==============================================================================
// logic_reset_stub.sv : dll_ctrl ports with 42 bits never set
// ==============================================================================
`timescale 1ns / 1ps

// trim is never driven (32 bits of z), and band and preset_code are registers
// without reset (10 bits of x); every other output is reset.
module dll_ctrl (
    input  logic        hk_clk, rst_n, start, trim_request, irq_clear,
    input  logic [5:0]  cmd_position, wrs_position,
    output logic        locked, search_failed, trim_failed, trim_saturated, ref_lost, irq,
    output logic [3:0]  ctrl_state,
    output logic        trim_busy,
    input  logic [7:0]  sample,
    input  logic        det, ref_div, vctrl_low, vctrl_high, cmd_ack, wrs_ack,
    output logic        bias_enable, preset,
    output logic [2:0]  preset_code,
    output logic        pd_enable, cp_hold, det_enable, div_rst,
    output logic [2:0]  det_select,
    output logic [6:0]  band,
    output wire  [31:0] trim,
    output logic [3:0]  cmd_even, cmd_odd,
    output logic [7:0]  cmd_leg,
    output logic        cmd_enable, cmd_req,
    output logic [3:0]  wrs_even, wrs_odd,
    output logic [7:0]  wrs_leg,
    output logic        wrs_enable, wrs_req
);
    always_ff @(posedge hk_clk or negedge rst_n)
        if (!rst_n) begin
            {locked, search_failed, trim_failed, trim_saturated, ref_lost, irq, ctrl_state, trim_busy} <= '0;
            {bias_enable, preset, pd_enable, cp_hold, det_enable, div_rst, det_select} <= '0;
            {cmd_even, cmd_odd, cmd_leg, cmd_enable, cmd_req} <= '0;
            {wrs_even, wrs_odd, wrs_leg, wrs_enable, wrs_req} <= '0;
        end
    always_ff @(posedge hk_clk) {band, preset_code} <= {band, preset_code};
endmodule
