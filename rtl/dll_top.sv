// ==============================================================================
// dll_top.sv : DLL control logic with host registers on APB4
// ==============================================================================
`timescale 1ns / 1ps

module dll_top
    import dll_regs_pkg::*;
(
    input  logic                                 hk_clk,
    input  logic                                 por_n,
    input  logic                                 rst_n,

    // host bus on hk_clk
    input  logic                                 psel,
    input  logic                                 penable,
    input  logic                                 pwrite,
    input  logic [2:0]                           pprot,
    input  logic [DLL_REGS_MIN_ADDR_WIDTH-1:0]   paddr,
    input  logic [DLL_REGS_DATA_WIDTH-1:0]       pwdata,
    input  logic [DLL_REGS_DATA_WIDTH/8-1:0]     pstrb,
    output logic                                 pready,
    output logic [DLL_REGS_DATA_WIDTH-1:0]       prdata,
    output logic                                 pslverr,
    output logic                                 irq,

    // from the analog
    input  logic [7:0]                           sample,
    input  logic                                 det,
    input  logic                                 ref_div,
    input  logic                                 vctrl_low,
    input  logic                                 vctrl_high,
    input  logic                                 cmd_ack,
    input  logic                                 wrs_ack,

    // to the analog
    output logic                                 bias_enable,
    output logic                                 preset,
    output logic [2:0]                           preset_code,
    output logic                                 pd_enable,
    output logic                                 cp_hold,
    output logic                                 det_enable,
    output logic                                 div_rst,
    output logic [2:0]                           det_select,
    output logic [6:0]                           band,
    output logic [31:0]                          trim,
    output logic [3:0]                           cmd_even,
    output logic [3:0]                           cmd_odd,
    output logic [7:0]                           cmd_leg,
    output logic                                 cmd_enable,
    output logic                                 cmd_req,
    output logic [3:0]                           wrs_even,
    output logic [3:0]                           wrs_odd,
    output logic [7:0]                           wrs_leg,
    output logic                                 wrs_enable,
    output logic                                 wrs_req
);

    localparam logic [3:0] STATE_OFF = 4'd0;

    dll_regs__in_t  hwif_in;
    dll_regs__out_t hwif_out;

    logic        rst_sync_n;
    logic        override;
    logic        locked, search_failed, trim_failed, trim_saturated, ref_lost, alarm, trim_busy;
    logic [3:0]  ctrl_state;
    logic [6:0]  ctrl_band;
    logic [31:0] ctrl_trim;
    logic [31:0] written_trim;
    logic        restart;
    logic        sweep_busy;
    logic [5:0]  sweep_position;
    logic [15:0] dwell_count;

    assign override = hwif_out.control.override.value;

    function automatic logic [6:0] thermometer(input logic [2:0] index);
        return 7'((8'd1 << index) - 8'd1);
    endfunction

    function automatic logic [2:0] ones(input logic [6:0] code);
        logic [2:0] count;
        count = '0;
        for (int index = 0; index < 7; index++) count = count + 3'(code[index]);
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Reset and host registers
    // ------------------------------------------------------------------------
    dll_reset_sync reset_sync (
        .clk        (hk_clk),
        .rst_n      (rst_n),
        .rst_n_sync (rst_sync_n)
    );

    dll_regs registers (
        .clk           (hk_clk),
        .arst_n        (rst_sync_n),
        .s_apb_psel    (psel),
        .s_apb_penable (penable),
        .s_apb_pwrite  (pwrite),
        .s_apb_pprot   (pprot),
        .s_apb_paddr   (paddr),
        .s_apb_pwdata  (pwdata),
        .s_apb_pstrb   (pstrb),
        .s_apb_pready  (pready),
        .s_apb_prdata  (prdata),
        .s_apb_pslverr (pslverr),
        .hwif_in       (hwif_in),
        .hwif_out      (hwif_out)
    );

    // ------------------------------------------------------------------------
    // Control logic
    // ------------------------------------------------------------------------
    dll_ctrl #(.RESET_SYNCED(1'b1)) control (
        .hk_clk         (hk_clk),
        .por_n          (por_n),
        .rst_n          (rst_sync_n),
        .start          (hwif_out.control.enable.value && !restart),
        .trim_request   (hwif_out.command.trim.value),
        .cmd_position   (hwif_out.position.cmd.value),
        .wrs_position   (sweep_busy ? sweep_position : hwif_out.position.wrs.value),
        .irq_clear      (hwif_out.control.clear.value),
        .locked         (locked),
        .search_failed  (search_failed),
        .trim_failed    (trim_failed),
        .trim_saturated (trim_saturated),
        .ref_lost       (ref_lost),
        .irq            (alarm),
        .ctrl_state     (ctrl_state),
        .trim_busy      (trim_busy),
        .sample         (sample),
        .det            (det),
        .ref_div        (ref_div),
        .vctrl_low      (vctrl_low),
        .vctrl_high     (vctrl_high),
        .cmd_ack        (cmd_ack),
        .wrs_ack        (wrs_ack),
        .bias_enable    (bias_enable),
        .preset         (preset),
        .preset_code    (preset_code),
        .pd_enable      (pd_enable),
        .cp_hold        (cp_hold),
        .det_enable     (det_enable),
        .div_rst        (div_rst),
        .det_select     (det_select),
        .band           (ctrl_band),
        .trim           (ctrl_trim),
        .cmd_even       (cmd_even),
        .cmd_odd        (cmd_odd),
        .cmd_leg        (cmd_leg),
        .cmd_enable     (cmd_enable),
        .cmd_req        (cmd_req),
        .wrs_even       (wrs_even),
        .wrs_odd        (wrs_odd),
        .wrs_leg        (wrs_leg),
        .wrs_enable     (wrs_enable),
        .wrs_req        (wrs_req)
    );

    // ------------------------------------------------------------------------
    // Start command
    // ------------------------------------------------------------------------
    // A start while the sequencer is not off holds its start low until it
    // has shut down, since it leaves the failed state only through off.
    always_ff @(posedge hk_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            restart <= 1'b0;
        else if (hwif_out.command.start.value && ctrl_state != STATE_OFF)
            restart <= 1'b1;
        else if (ctrl_state == STATE_OFF)
            restart <= 1'b0;
    end

    assign hwif_in.control.enable.hwset = hwif_out.command.start.value;

    // ------------------------------------------------------------------------
    // Band and trim override
    // ------------------------------------------------------------------------
    // The registers follow the logic's codes while the override is off, so
    // setting it holds the analog where it was.
    assign written_trim = {hwif_out.trim.stage8.value, hwif_out.trim.stage7.value,
                           hwif_out.trim.stage6.value, hwif_out.trim.stage5.value,
                           hwif_out.trim.stage4.value, hwif_out.trim.stage3.value,
                           hwif_out.trim.stage2.value, hwif_out.trim.stage1.value};

    assign band = override ? thermometer(hwif_out.band.index.value) : ctrl_band;
    assign trim = override ? written_trim : ctrl_trim;

    assign hwif_in.band.index.next  = ones(ctrl_band);
    assign hwif_in.band.index.we    = !override;
    assign hwif_in.trim.stage1.next = ctrl_trim[3:0];
    assign hwif_in.trim.stage2.next = ctrl_trim[7:4];
    assign hwif_in.trim.stage3.next = ctrl_trim[11:8];
    assign hwif_in.trim.stage4.next = ctrl_trim[15:12];
    assign hwif_in.trim.stage5.next = ctrl_trim[19:16];
    assign hwif_in.trim.stage6.next = ctrl_trim[23:20];
    assign hwif_in.trim.stage7.next = ctrl_trim[27:24];
    assign hwif_in.trim.stage8.next = ctrl_trim[31:28];
    assign hwif_in.trim.stage1.we   = !override;
    assign hwif_in.trim.stage2.we   = !override;
    assign hwif_in.trim.stage3.we   = !override;
    assign hwif_in.trim.stage4.we   = !override;
    assign hwif_in.trim.stage5.we   = !override;
    assign hwif_in.trim.stage6.we   = !override;
    assign hwif_in.trim.stage7.we   = !override;
    assign hwif_in.trim.stage8.we   = !override;

    // ------------------------------------------------------------------------
    // Strobe sweep
    // ------------------------------------------------------------------------
    always_ff @(posedge hk_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            sweep_busy     <= 1'b0;
            sweep_position <= '0;
            dwell_count    <= '0;
        end else if (!sweep_busy) begin
            if (hwif_out.command.sweep.value) begin
                sweep_busy     <= 1'b1;
                sweep_position <= '0;
                dwell_count    <= '0;
            end
        end else if (17'(dwell_count) + 17'd1 >= 17'(hwif_out.sweep.dwell.value)) begin
            dwell_count <= '0;
            if (sweep_position == 6'd63) begin
                sweep_busy     <= 1'b0;
                sweep_position <= '0;
            end else begin
                sweep_position <= sweep_position + 6'd1;
            end
        end else begin
            dwell_count <= dwell_count + 16'd1;
        end
    end

    assign hwif_in.sweep.current.next = sweep_position;

    // ------------------------------------------------------------------------
    // Status and interrupts
    // ------------------------------------------------------------------------
    assign hwif_in.status.locked.next        = locked;
    assign hwif_in.status.search_failed.next = search_failed;
    assign hwif_in.status.trim_failed.next   = trim_failed;
    assign hwif_in.status.ref_lost.next      = ref_lost;
    assign hwif_in.status.trim_busy.next     = trim_busy;
    assign hwif_in.status.sweep_busy.next    = sweep_busy;
    assign hwif_in.status.alarm.next         = alarm;
    assign hwif_in.status.state.next         = ctrl_state;
    assign hwif_in.status.trim_saturated.next = trim_saturated;

    assign hwif_in.int_status.lock.next          = locked;
    assign hwif_in.int_status.unlock.next        = locked;
    assign hwif_in.int_status.search_failed.next = search_failed;
    assign hwif_in.int_status.trim_failed.next   = trim_failed;
    assign hwif_in.int_status.ref_lost.next      = ref_lost;
    assign hwif_in.int_status.trim_done.next     = trim_busy;
    assign hwif_in.int_status.sweep_done.next    = sweep_busy;
    assign hwif_in.int_status.trim_saturated.next = trim_saturated;

    assign irq = hwif_out.int_status.intr;

endmodule
