// ==============================================================================
// dll_ref_monitor.sv : loss and return of the reference on ref_div
// ==============================================================================
`timescale 1ns / 1ps

module dll_ref_monitor #(
    parameter int LOSS_CYCLES   = 4,
    parameter int START_CYCLES  = 12,
    parameter int RETURN_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic ref_div,
    output logic lost,
    output logic toggled
);

    logic       last;
    logic       toggle;
    logic       seen;
    logic       pending;
    logic [3:0] quiet;
    logic [3:0] window;
    logic [3:0] limit;

    assign toggle  = ref_div != last;
    assign toggled = enable && !lost && toggle;
    assign limit  = seen ? 4'(LOSS_CYCLES - 1) : 4'(START_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last    <= 1'b0;
            seen    <= 1'b0;
            pending <= 1'b0;
            quiet   <= '0;
            window  <= '0;
            lost    <= 1'b0;
        end else begin
            last <= ref_div;

            // divider held in reset
            if (!enable) begin
                seen    <= 1'b0;
                pending <= 1'b0;
                quiet   <= '0;
                lost    <= 1'b0;

            // reference present
            end else if (!lost) begin
                if (toggle) begin
                    quiet <= '0;
                    seen  <= 1'b1;
                end else if (quiet >= limit) begin
                    lost    <= 1'b1;
                    pending <= 1'b0;
                end else begin
                    quiet <= quiet + 4'd1;
                end

            // A lone toggle can be a drifting divider node, so only a second
            // toggle inside the window counts as the reference returning.
            end else if (toggle) begin
                if (pending) begin
                    lost    <= 1'b0;
                    pending <= 1'b0;
                    quiet   <= '0;
                end else begin
                    pending <= 1'b1;
                    window  <= '0;
                end
            end else if (pending) begin
                if (window == 4'(RETURN_CYCLES - 1)) pending <= 1'b0;
                else                                 window  <= window + 4'd1;
            end
        end
    end

endmodule
