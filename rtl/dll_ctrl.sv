// ==============================================================================
// dll_ctrl.sv : DLL control logic on the housekeeping clock
// ==============================================================================
`timescale 1ns / 1ps

module dll_ctrl #(
    parameter bit RESET_SYNCED = 1'b0
) (
    input  logic        hk_clk,
    input  logic        por_n,
    input  logic        rst_n,

    // host
    input  logic        start,
    input  logic        trim_request,
    input  logic [5:0]  cmd_position,
    input  logic [5:0]  wrs_position,
    input  logic        irq_clear,
    output logic        locked,
    output logic        search_failed,
    output logic        trim_failed,
    output logic        trim_saturated,
    output logic        ref_lost,
    output logic        irq,
    output logic [3:0]  ctrl_state,
    output logic        trim_busy,

    // from the analog
    input  logic [7:0]  sample,
    input  logic        det,
    input  logic        ref_div,
    input  logic        vctrl_low,
    input  logic        vctrl_high,
    input  logic        cmd_ack,
    input  logic        wrs_ack,

    // to the analog
    output logic        bias_enable,
    output logic        preset,
    output logic [2:0]  preset_code,
    output logic        pd_enable,
    output logic        cp_hold,
    output logic        det_enable,
    output logic        div_rst,
    output logic [2:0]  det_select,
    output logic [6:0]  band,
    output logic [31:0] trim,
    output logic [3:0]  cmd_even,
    output logic [3:0]  cmd_odd,
    output logic [7:0]  cmd_leg,
    output logic        cmd_enable,
    output logic        cmd_req,
    output logic [3:0]  wrs_even,
    output logic [3:0]  wrs_odd,
    output logic [7:0]  wrs_leg,
    output logic        wrs_enable,
    output logic        wrs_req
);

    logic       rst_sync_n, por_sync_n;
    logic [7:0] sample_s;
    logic       det_s, ref_div_s, low_s, high_s, cmd_ack_s, wrs_ack_s;
    logic       reference_lost;
    logic       reference_toggled;
    logic       gate_open, cmd_closed, wrs_closed, cmd_ready, wrs_ready;
    logic       holding, trim_allow, alarm, trim_failure;
    logic       holding_last, failed_last;
    logic [5:0] cmd_now, wrs_now;

    // ------------------------------------------------------------------------
    // Reset and synchronisers
    // ------------------------------------------------------------------------
    // A reset already released on hk_clk, as dll_top's is, takes no second
    // synchroniser, so that the registers and this logic leave reset together.
    generate
        if (RESET_SYNCED) begin : reset_direct
            assign rst_sync_n = rst_n;
        end else begin : reset_release
            dll_reset_sync reset_sync (
                .clk        (hk_clk),
                .rst_n      (rst_n),
                .rst_n_sync (rst_sync_n)
            );
        end
    endgenerate

    dll_reset_sync power_on_sync (
        .clk        (hk_clk),
        .rst_n      (por_n),
        .rst_n_sync (por_sync_n)
    );

    dll_sync #(.WIDTH(12)) input_sync (
        .clk   (hk_clk),
        .rst_n (rst_sync_n),
        .in    ({sample, det, ref_div, vctrl_low, vctrl_high}),
        .out   ({sample_s, det_s, ref_div_s, low_s, high_s})
    );

    // The acknowledges run on with the steppers through a reset.
    dll_sync #(.WIDTH(2)) ack_sync (
        .clk   (hk_clk),
        .rst_n (por_sync_n),
        .in    ({cmd_ack, wrs_ack}),
        .out   ({cmd_ack_s, wrs_ack_s})
    );

    // ------------------------------------------------------------------------
    // Reference monitor and sequencer
    // ------------------------------------------------------------------------
    dll_ref_monitor ref_monitor (
        .clk     (hk_clk),
        .rst_n   (rst_sync_n),
        .enable  (!div_rst),
        .ref_div (ref_div_s),
        .lost    (reference_lost),
        .toggled (reference_toggled)
    );

    dll_sequencer sequencer (
        .clk           (hk_clk),
        .rst_n         (rst_sync_n),
        .start         (start),
        .sample        (sample_s),
        .vctrl_low     (low_s),
        .vctrl_high    (high_s),
        .ref_lost      (reference_lost),
        .ref_toggled   (reference_toggled),
        .gates_closed  (cmd_closed && wrs_closed),
        .codes_ready   (cmd_ready && wrs_ready),
        .bias_enable   (bias_enable),
        .preset        (preset),
        .preset_code   (preset_code),
        .pd_enable     (pd_enable),
        .cp_hold       (cp_hold),
        .div_rst       (div_rst),
        .band          (band),
        .gate_open     (gate_open),
        .locked        (locked),
        .search_failed (search_failed),
        .holding       (holding),
        .trim_allow    (trim_allow),
        .alarm         (alarm),
        .state         (ctrl_state)
    );

    // ------------------------------------------------------------------------
    // Spacing trim
    // ------------------------------------------------------------------------
    dll_trim trim_engine (
        .clk        (hk_clk),
        .rst_n      (rst_sync_n),
        .allow      (trim_allow),
        .request    (trim_request),
        .det        (det_s),
        .det_enable (det_enable),
        .det_select (det_select),
        .trim       (trim),
        .busy       (trim_busy),
        .failed     (trim_failed),
        .saturated  (trim_saturated),
        .failure    (trim_failure)
    );

    // ------------------------------------------------------------------------
    // Interpolator code steppers
    // ------------------------------------------------------------------------
    dll_stepper cmd_stepper (
        .clk       (hk_clk),
        .por_n     (por_sync_n),
        .rst_n     (rst_sync_n),
        .target    (cmd_position),
        .gate_open (gate_open),
        .ack       (cmd_ack_s),
        .even      (cmd_even),
        .odd       (cmd_odd),
        .leg       (cmd_leg),
        .enable    (cmd_enable),
        .req       (cmd_req),
        .closed    (cmd_closed),
        .ready     (cmd_ready),
        .position  (cmd_now)
    );

    dll_stepper wrs_stepper (
        .clk       (hk_clk),
        .por_n     (por_sync_n),
        .rst_n     (rst_sync_n),
        .target    (wrs_position),
        .gate_open (gate_open),
        .ack       (wrs_ack_s),
        .even      (wrs_even),
        .odd       (wrs_odd),
        .leg       (wrs_leg),
        .enable    (wrs_enable),
        .req       (wrs_req),
        .closed    (wrs_closed),
        .ready     (wrs_ready),
        .position  (wrs_now)
    );

    // ------------------------------------------------------------------------
    // Status and interrupt
    // ------------------------------------------------------------------------
    always_ff @(posedge hk_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ref_lost     <= 1'b0;
            irq          <= 1'b0;
            holding_last <= 1'b0;
            failed_last  <= 1'b0;
        end else begin
            ref_lost     <= holding;
            holding_last <= holding;
            failed_last  <= search_failed;
            if (alarm || trim_failure || (holding && !holding_last) || (search_failed && !failed_last))
                irq <= 1'b1;
            else if (irq_clear)
                irq <= 1'b0;
        end
    end

endmodule
