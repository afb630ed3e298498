// ==============================================================================
// dll_stepper.sv : interpolator code stepper with request and acknowledge
// ==============================================================================
`timescale 1ns / 1ps

// The code walks a ring of 80 states, ten for each tap interval k. With the
// muxes on a = k + 1 and b = k + 2, state j = 0 to 8 has j legs on b. State
// (k, 9) lies between (k, 8) and (k + 1, 0) and holds the idle mux on a and
// k + 3 at once, so the idle mux takes its new tap before it lets the old one
// go. Every move along the ring changes one wire, and no code leaves a mux
// without a select.
module dll_stepper (
    input  logic       clk,
    input  logic       por_n,
    input  logic       rst_n,
    input  logic [5:0] target,
    input  logic       gate_open,
    input  logic       ack,
    output logic [3:0] even,
    output logic [3:0] odd,
    output logic [7:0] leg,
    output logic       enable,
    output logic       req,
    output logic       closed,
    output logic       ready,
    output logic [5:0] position
);

    localparam logic [2:0] RESET_K = 3'd7;
    localparam logic [3:0] RESET_J = 4'd8;

    logic [2:0] k, k_target, k_next;
    logic [3:0] j, j_target, j_next;
    logic [6:0] index, index_target;
    logic [7:0] difference, distance;
    logic       at_target, upward, handshake_done, issued_closed;
    logic       running, running_sync;

    // ------------------------------------------------------------------------
    // Ring distance to the target
    // ------------------------------------------------------------------------
    // Position 8k + m is state (k, m) for m > 0 and state (k - 1, 8) for
    // m = 0, so the idle mux still holds the earlier tap, as in the codes of
    // positions 16 and 40. States (k - 1, 9) and (k, 0) carry the same
    // position and are only passed through.
    assign k_target     = target[2:0] != 3'd0 ? target[5:3] : target[5:3] - 3'd1;
    assign j_target     = target[2:0] != 3'd0 ? {1'b0, target[2:0]} : 4'd8;
    assign index        = 7'(k) * 7'd10 + 7'(j);
    assign index_target = 7'(k_target) * 7'd10 + 7'(j_target);
    assign difference   = {1'b0, index_target} - {1'b0, index};
    assign distance     = difference[7] ? difference + 8'd80 : difference;
    assign at_target    = distance == 8'd0;
    assign upward       = distance <= 8'd40;

    // ------------------------------------------------------------------------
    // Next ring state
    // ------------------------------------------------------------------------
    always_comb begin
        k_next = k;
        j_next = j;
        if (upward) begin
            if (j >= 4'd9) begin
                k_next = k + 3'd1;
                j_next = 4'd0;
            end else begin
                j_next = j + 4'd1;
            end
        end else begin
            if (j == 4'd0) begin
                k_next = k - 3'd1;
                j_next = 4'd9;
            end else begin
                j_next = j - 4'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Mux and leg code of a ring state
    // ------------------------------------------------------------------------
    function automatic logic [15:0] interval_code(input logic [2:0] kk, input logic [3:0] jj);
        logic [7:0] moved;
        logic [3:0] early, late;
        moved = (jj >= 4'd8) ? 8'hff : ((8'd1 << jj) - 8'd1);
        early = 4'd1 << kk[2:1];
        if (!kk[0]) begin
            late = 4'd1 << kk[2:1];
            return {late, early, moved};
        end else begin
            late = 4'd1 << (kk[2:1] + 2'd1);
            return {early, late, ~moved};
        end
    endfunction

    // Both-taps state: the leg codes of (k, 8) and (k + 1, 0) are equal
    function automatic logic [15:0] code_of(input logic [2:0] kk, input logic [3:0] jj);
        if (jj >= 4'd9)
            return interval_code(kk, 4'd8) | interval_code(kk + 3'd1, 4'd0);
        return interval_code(kk, jj);
    endfunction

    // ------------------------------------------------------------------------
    // Handshake and gate
    // ------------------------------------------------------------------------
    // A request toggled while enable is low and then acknowledged proves that
    // the taps ran after the gate was told to close, and the gate closes at
    // the first low output within that period.
    assign handshake_done = ack == req;

    // ------------------------------------------------------------------------
    // Gate
    // ------------------------------------------------------------------------
    // A reset closes the gate at once; the gate itself waits for a low output.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable <= 1'b0;
        else
            enable <= gate_open;
    end

    // A reset seen on hk_clk, so that the code flops never see it change
    // between edges
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            {running, running_sync} <= 2'b00;
        else
            {running, running_sync} <= {running_sync, rst_n};
    end

    // ------------------------------------------------------------------------
    // Codes and handshake
    // ------------------------------------------------------------------------
    // Only power-on sets the codes. Through a later reset they hold until the
    // handshake proves the gate closed, and then walk one wire a step, so no
    // reset moves a code at an open output.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            k                <= RESET_K;
            j                <= RESET_J;
            {even, odd, leg} <= code_of(RESET_K, RESET_J);
            req              <= 1'b0;
            closed           <= 1'b0;
            issued_closed    <= 1'b0;
        end else begin
            if (gate_open) begin
                closed        <= 1'b0;
                issued_closed <= 1'b0;
            end

            if (handshake_done) begin
                if (!at_target && (running || closed)) begin
                    k                <= k_next;
                    j                <= j_next;
                    {even, odd, leg} <= code_of(k_next, j_next);
                    req              <= ~req;
                    issued_closed    <= !gate_open;
                    if (!gate_open && issued_closed) closed <= 1'b1;
                end else if (!gate_open && !issued_closed) begin
                    req           <= ~req;
                    issued_closed <= 1'b1;
                end else if (!gate_open) begin
                    closed <= 1'b1;
                end
            end
        end
    end

    assign ready    = at_target && handshake_done;
    assign position = 6'({k, 3'b000} + (j >= 4'd9 ? 6'd8 : {2'b00, j}));

endmodule
