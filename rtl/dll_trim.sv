// ==============================================================================
// dll_trim.sv : spacing trim from the duty counts of the eight pairs
// ==============================================================================
`timescale 1ns / 1ps

// Each pass reads the eight pairs and moves every stage whose count lies more
// than MARGIN from the mean by one code toward it. A stage that must move past
// code 0 or 15 is held there and flags saturated, and the others still move.
// The trim ends on a pass that moves nothing, or after PASSES. It fails only
// when the worst |count - mean| of the last pass read exceeds that of the
// first, and then walks every code back to where it started.
module dll_trim #(
    parameter int SKIP_CYCLES  = 16,
    parameter int COUNT_CYCLES = 1024,
    parameter int MARGIN       = 3,
    parameter int PASSES       = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        allow,
    input  logic        request,
    input  logic        det,
    output logic        det_enable,
    output logic [2:0]  det_select,
    output logic [31:0] trim,
    output logic        busy,
    output logic        failed,
    output logic        saturated,
    output logic        failure
);

    typedef enum logic [2:0] {
        T_IDLE, T_SKIP, T_COUNT, T_MEAN, T_APPLY, T_RESTORE
    } trim_state_t;

    trim_state_t state;
    logic [31:0] saved;
    logic [87:0] counts;
    logic [13:0] sum;
    logic [10:0] mean;
    logic [10:0] ones;
    logic [10:0] timer;
    logic [3:0]  pass;
    logic        moved;
    logic        held;
    logic [10:0] worst, worst_first;

    logic [10:0] count_now;
    logic [3:0]  code_now;
    logic        too_slow, too_fast, at_end;
    logic [10:0] deviation, worst_now;
    logic        last_pass;
    logic [10:0] total;
    logic        restore_found;
    logic [2:0]  restore_stage;
    logic [3:0]  restore_code;

    assign count_now = counts[11 * det_select +: 11];
    assign code_now  = trim[4 * det_select +: 4];
    assign too_slow  = {1'b0, count_now} > {1'b0, mean} + 12'(MARGIN);
    assign too_fast  = {1'b0, count_now} + 12'(MARGIN) < {1'b0, mean};
    assign at_end    = (too_slow && code_now == 4'd0) || (too_fast && code_now == 4'd15);
    assign deviation = count_now >= mean ? count_now - mean : mean - count_now;
    assign worst_now = deviation > worst ? deviation : worst;
    assign last_pass = !(moved || ((too_slow || too_fast) && !at_end)) || pass == 4'(PASSES - 1);
    assign total     = ones + {10'd0, det};
    assign busy      = state != T_IDLE;

    // ------------------------------------------------------------------------
    // First stage still away from its saved code
    // ------------------------------------------------------------------------
    always_comb begin
        restore_found = 1'b0;
        restore_stage = 3'd0;
        restore_code  = 4'd0;
        for (int stage = 7; stage >= 0; stage--) begin
            if (trim[4 * stage +: 4] != saved[4 * stage +: 4]) begin
                restore_found = 1'b1;
                restore_stage = 3'(stage);
                restore_code  = trim[4 * stage +: 4] < saved[4 * stage +: 4]
                              ? trim[4 * stage +: 4] + 4'd1
                              : trim[4 * stage +: 4] - 4'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= T_IDLE;
            trim        <= {8{4'd8}};
            saved       <= {8{4'd8}};
            counts      <= '0;
            sum         <= '0;
            mean        <= '0;
            ones        <= '0;
            timer       <= '0;
            pass        <= '0;
            moved       <= 1'b0;
            held        <= 1'b0;
            worst       <= '0;
            worst_first <= '0;
            det_enable  <= 1'b0;
            det_select  <= 3'd0;
            failed      <= 1'b0;
            saturated   <= 1'b0;
            failure     <= 1'b0;
        end else begin
            failure <= 1'b0;

            // Loss of lock stops a measurement, and the codes stay where they are.
            if (!allow && state != T_IDLE && state != T_RESTORE) begin
                state      <= T_IDLE;
                det_enable <= 1'b0;
            end else begin
                case (state)

                    // --------------------------------------------------------
                    // Start
                    // --------------------------------------------------------
                    T_IDLE: if (request && allow) begin
                        saved      <= trim;
                        failed     <= 1'b0;
                        saturated  <= 1'b0;
                        pass       <= '0;
                        sum        <= '0;
                        timer      <= '0;
                        det_select <= 3'd0;
                        det_enable <= 1'b1;
                        state      <= T_SKIP;
                    end

                    // --------------------------------------------------------
                    // Count each pair
                    // --------------------------------------------------------
                    T_SKIP: if (timer == 11'(SKIP_CYCLES - 1)) begin
                        timer <= '0;
                        ones  <= '0;
                        state <= T_COUNT;
                    end else begin
                        timer <= timer + 11'd1;
                    end

                    T_COUNT: if (timer == 11'(COUNT_CYCLES - 1)) begin
                        counts[11 * det_select +: 11] <= total;
                        sum   <= sum + {3'd0, total};
                        timer <= '0;
                        if (det_select == 3'd7) begin
                            state <= T_MEAN;
                        end else begin
                            det_select <= det_select + 3'd1;
                            state      <= T_SKIP;
                        end
                    end else begin
                        ones  <= total;
                        timer <= timer + 11'd1;
                    end

                    T_MEAN: begin
                        mean       <= sum[13:3];
                        det_select <= 3'd0;
                        moved      <= 1'b0;
                        held       <= 1'b0;
                        worst      <= '0;
                        state      <= T_APPLY;
                    end

                    // --------------------------------------------------------
                    // One stage a cycle, one LSB a move
                    // --------------------------------------------------------
                    T_APPLY: begin
                        if (!at_end) begin
                            if (too_slow) trim[4 * det_select +: 4] <= code_now - 4'd1;
                            if (too_fast) trim[4 * det_select +: 4] <= code_now + 4'd1;
                        end
                        if (det_select != 3'd7) begin
                            det_select <= det_select + 3'd1;
                            moved      <= moved || ((too_slow || too_fast) && !at_end);
                            held       <= held || at_end;
                            worst      <= worst_now;
                        end else begin
                            if (pass == '0) worst_first <= worst_now;

                            // Worse spacing than at the start: back to the saved codes
                            if (last_pass && pass != '0 && worst_now > worst_first) begin
                                failed     <= 1'b1;
                                failure    <= 1'b1;
                                det_enable <= 1'b0;
                                state      <= T_RESTORE;
                            end else if (last_pass) begin
                                saturated  <= held || at_end;
                                det_select <= 3'd0;
                                det_enable <= 1'b0;
                                state      <= T_IDLE;
                            end else begin
                                pass       <= pass + 4'd1;
                                sum        <= '0;
                                timer      <= '0;
                                det_select <= 3'd0;
                                state      <= T_SKIP;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // Back to the codes before the trim
                    // --------------------------------------------------------
                    T_RESTORE: if (allow) begin
                        if (restore_found) begin
                            trim[4 * restore_stage +: 4] <= restore_code;
                        end else begin
                            det_select <= 3'd0;
                            state      <= T_IDLE;
                        end
                    end

                    default: state <= T_IDLE;
                endcase
            end
        end
    end

endmodule
