// ==============================================================================
// reset_tb.sv : unknown output bits of dll_ctrl after reset
// ==============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic        hk_clk = 1'b0;
    logic        por_n, rst_n;
    logic        start, trim_request, irq_clear;
    logic [5:0]  cmd_position, wrs_position;
    logic [7:0]  sample;
    logic        det, ref_div, vctrl_low, vctrl_high, cmd_ack, wrs_ack;

    logic        locked, search_failed, trim_failed, trim_saturated, ref_lost, irq, trim_busy;
    logic [3:0]  ctrl_state;
    logic        bias_enable, preset, pd_enable, cp_hold, det_enable, div_rst;
    logic [2:0]  det_select, preset_code;
    logic [6:0]  band;
    logic [31:0] trim;
    logic [3:0]  cmd_even, cmd_odd, wrs_even, wrs_odd;
    logic [7:0]  cmd_leg, wrs_leg;
    logic        cmd_enable, cmd_req, wrs_enable, wrs_req;

    integer unknown = 0;

    dll_ctrl dut (.*);

    always #20 hk_clk = ~hk_clk;

    wire [97:0] outputs = {locked, search_failed, trim_failed, trim_saturated, ref_lost, irq, ctrl_state, trim_busy,
                           bias_enable, preset, preset_code, pd_enable, cp_hold, det_enable, div_rst, det_select,
                           band, trim, cmd_even, cmd_odd, cmd_leg, cmd_enable, cmd_req,
                           wrs_even, wrs_odd, wrs_leg, wrs_enable, wrs_req};

    // every output bit, x and z alike
    task automatic count(input string when);
        integer found;
        found = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
        $display("unknown bits %s: %0d", when, found);
        unknown += found;
    endtask

    initial begin
        // Inputs float while reset is asserted, so nothing but the reset sets the outputs.
        rst_n        = 1'bx;
        por_n        = 1'bx;
        start        = 1'bz;
        trim_request = 1'bz;
        irq_clear    = 1'bz;
        cmd_position = 'z;
        wrs_position = 'z;
        {sample, det, ref_div, vctrl_low, vctrl_high, cmd_ack, wrs_ack} = 'x;
        #30 {por_n, rst_n} = 2'b00;
        #1 count("at reset");
        repeat (3) @(negedge hk_clk);
        count("in reset");

        // release with the host idle and the analog quiet
        {start, trim_request, irq_clear, cmd_position, wrs_position} = '0;
        {sample, det, ref_div, vctrl_low, vctrl_high, cmd_ack, wrs_ack} = '0;
        {por_n, rst_n} = 2'b11;
        repeat (20) @(negedge hk_clk);
        count("after release");

        // start, then reset asserted between clock edges
        start = 1'b1;
        repeat (20) @(negedge hk_clk);
        #7 rst_n = 1'b0;
        #1 count("at a second reset");
        repeat (3) @(negedge hk_clk);
        count("in a second reset");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
