// ==============================================================================
// dll_sequencer.sv : start-up, band search, lock and reference loss
// ==============================================================================
`timescale 1ns / 1ps

module dll_sequencer #(
    parameter int BIAS_CYCLES    = 10,
    parameter int PRESET_CYCLES  = 4,
    parameter int SETTLE_CYCLES  = 3,
    parameter int READ_CYCLES    = 2,
    parameter int LOCK_CYCLES    = 8,
    parameter int ACQUIRE_CYCLES = 48,
    parameter int WINDOW_HOLD    = 4,
    parameter int UNLOCK_CYCLES  = 3,
    parameter int SEARCHES       = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] sample,
    input  logic       vctrl_low,
    input  logic       vctrl_high,
    input  logic       ref_lost,
    input  logic       gates_closed,
    input  logic       codes_ready,
    output logic       bias_enable,
    output logic       preset,
    output logic       pd_enable,
    output logic       cp_hold,
    output logic       div_rst,
    output logic [6:0] band,
    output logic       gate_open,
    output logic       locked,
    output logic       search_failed,
    output logic       holding,
    output logic       trim_allow,
    output logic       alarm,
    output logic [3:0] state
);

    localparam logic [3:0] S_OFF      = 4'd0;
    localparam logic [3:0] S_BIAS     = 4'd1;
    localparam logic [3:0] S_CLOSE    = 4'd2;
    localparam logic [3:0] S_SEARCH   = 4'd3;
    localparam logic [3:0] S_ARM      = 4'd4;
    localparam logic [3:0] S_ACQUIRE  = 4'd5;
    localparam logic [3:0] S_LOCKED   = 4'd6;
    localparam logic [3:0] S_DRIFT    = 4'd7;
    localparam logic [3:0] S_HOLD     = 4'd8;
    localparam logic [3:0] S_FAILED   = 4'd9;
    localparam logic [3:0] S_SHUTDOWN = 4'd10;

    logic [2:0] band_index;
    logic [7:0] count;
    logic [3:0] lock_count;
    logic [3:0] holdoff;
    logic [1:0] misses;
    logic [1:0] searches;
    logic       first_band;
    logic       relock;
    logic       codes_valid;
    logic       gates_dirty;
    logic       step_up;
    logic       stepped, stepped_up;
    logic       low_last, high_last;
    logic       low_hit, high_hit, window_hit, window_ok;
    logic       pattern_ok, period_reached;
    logic [6:0] falls;
    logic [7:0] settle;

    // ------------------------------------------------------------------------
    // Readings
    // ------------------------------------------------------------------------
    // Lock pattern: taps 1 to 3 low and 5 to 7 high, for 0.8 T < D < 1.14 T.
    // Tap 4 is left out because near D = T it shows the falling edge, which
    // moves with the input duty.
    assign pattern_ok = sample[2:0] == 3'b000 && sample[6:4] == 3'b111;

    // Search: taps 1 to 8 fall from high to low exactly once for T < D < 2 T,
    // never below T and at least twice from 2 T to 3 T. A tap on an edge
    // changes the count only when it is tap 8 at D = T or D = 2 T.
    assign falls          = sample[6:0] & ~sample[7:1];
    assign period_reached = falls != 7'd0 && (falls & (falls - 7'd1)) == 7'd0;

    // A window flag counts after two cycles in a row, because the monitor's
    // comparators can chatter near their thresholds.
    assign low_hit    = vctrl_low && low_last;
    assign high_hit   = vctrl_high && high_last;
    assign window_hit = low_hit || high_hit;
    assign window_ok  = !vctrl_low && !vctrl_high;

    assign settle     = first_band ? 8'(PRESET_CYCLES) : 8'(SETTLE_CYCLES);
    assign trim_allow = state == S_LOCKED;
    assign holding    = state == S_HOLD;

    function automatic logic [6:0] thermometer(input logic [2:0] n);
        return 7'((8'd1 << n) - 8'd1);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_OFF;
            bias_enable   <= 1'b0;
            preset        <= 1'b0;
            pd_enable     <= 1'b0;
            cp_hold       <= 1'b1;
            div_rst       <= 1'b1;
            band          <= '0;
            band_index    <= '0;
            gate_open     <= 1'b0;
            locked        <= 1'b0;
            search_failed <= 1'b0;
            alarm         <= 1'b0;
            count         <= '0;
            lock_count    <= '0;
            holdoff       <= '0;
            misses        <= '0;
            searches      <= '0;
            first_band    <= 1'b0;
            relock        <= 1'b0;
            codes_valid   <= 1'b0;
            gates_dirty   <= 1'b0;
            step_up       <= 1'b0;
            stepped       <= 1'b0;
            stepped_up    <= 1'b0;
            low_last      <= 1'b0;
            high_last     <= 1'b0;
        end else begin
            alarm     <= 1'b0;
            low_last  <= vctrl_low;
            high_last <= vctrl_high;
            if (holdoff != '0) holdoff <= holdoff - 4'd1;
            if (gate_open)         gates_dirty <= 1'b1;
            else if (gates_closed) gates_dirty <= 1'b0;

            // ----------------------------------------------------------------
            // Host stop: gates first, then the analog
            // ----------------------------------------------------------------
            if (!start && state != S_OFF && state != S_SHUTDOWN) begin
                state     <= S_SHUTDOWN;
                gate_open <= 1'b0;
                pd_enable <= 1'b0;
                cp_hold   <= 1'b1;
                locked    <= 1'b0;
            end else begin
                case (state)

                    S_OFF: if (start) begin
                        state         <= S_BIAS;
                        bias_enable   <= 1'b1;
                        preset        <= 1'b1;
                        search_failed <= 1'b0;
                        codes_valid   <= 1'b0;
                        searches      <= '0;
                        count         <= '0;
                    end

                    S_BIAS: if (count == 8'(BIAS_CYCLES - 1)) begin
                        state   <= S_CLOSE;
                        div_rst <= 1'b0;
                    end else begin
                        count <= count + 8'd1;
                    end

                    // --------------------------------------------------------
                    // Gates closed before any band search
                    // --------------------------------------------------------
                    S_CLOSE: if (ref_lost) begin
                        state <= S_HOLD;
                    end else if (gates_closed) begin
                        if (searches == 2'(SEARCHES)) begin
                            state         <= S_FAILED;
                            search_failed <= 1'b1;
                            preset        <= 1'b1;
                        end else begin
                            state       <= S_SEARCH;
                            searches    <= searches + 2'd1;
                            codes_valid <= 1'b0;
                            preset      <= 1'b1;
                            band_index  <= '0;
                            band        <= '0;
                            first_band  <= 1'b1;
                            count       <= '0;
                        end
                    end

                    // --------------------------------------------------------
                    // Band search at vpreset, shortest delay first
                    // --------------------------------------------------------
                    S_SEARCH: if (ref_lost) begin
                        state <= S_HOLD;
                    end else if (count < settle) begin
                        count <= count + 8'd1;
                    end else if (!period_reached) begin
                        if (band_index == 3'd7) begin
                            state         <= S_FAILED;
                            search_failed <= 1'b1;
                        end else begin
                            band_index <= band_index + 3'd1;
                            band       <= thermometer(band_index + 3'd1);
                            first_band <= 1'b0;
                            count      <= '0;
                        end
                    end else if (count == settle + 8'(READ_CYCLES - 1)) begin
                        state  <= S_ARM;
                        preset <= 1'b0;
                        relock <= 1'b0;
                    end else begin
                        count <= count + 8'd1;
                    end

                    // preset opened one cycle before the detector
                    S_ARM: begin
                        state      <= S_ACQUIRE;
                        pd_enable  <= 1'b1;
                        cp_hold    <= 1'b0;
                        count      <= '0;
                        lock_count <= '0;
                        holdoff    <= '0;
                        stepped    <= 1'b0;
                    end

                    // --------------------------------------------------------
                    // Acquire and confirm lock
                    // --------------------------------------------------------
                    S_ACQUIRE: if (ref_lost) begin
                        state     <= S_HOLD;
                        pd_enable <= 1'b0;
                        cp_hold   <= 1'b1;
                    end else if (window_hit && holdoff == '0) begin
                        if (relock) begin
                            state     <= S_CLOSE;
                            gate_open <= 1'b0;
                            pd_enable <= 1'b0;
                            cp_hold   <= 1'b1;
                        // A step back means that no band holds the period
                        // inside the window, and the steps would never end.
                        end else if ((low_hit ? band_index == 3'd7 : band_index == 3'd0) ||
                                     (stepped && stepped_up != low_hit)) begin
                            state         <= S_FAILED;
                            search_failed <= 1'b1;
                            gate_open     <= 1'b0;
                            pd_enable     <= 1'b0;
                            cp_hold       <= 1'b1;
                        end else begin
                            band_index <= low_hit ? band_index + 3'd1 : band_index - 3'd1;
                            band       <= thermometer(low_hit ? band_index + 3'd1 : band_index - 3'd1);
                            stepped    <= 1'b1;
                            stepped_up <= low_hit;
                            holdoff    <= 4'(WINDOW_HOLD);
                            lock_count <= '0;
                            count      <= '0;
                        end
                    end else if (count == 8'(ACQUIRE_CYCLES - 1)) begin
                        state     <= S_CLOSE;
                        gate_open <= 1'b0;
                        pd_enable <= 1'b0;
                        cp_hold   <= 1'b1;
                    end else begin
                        count <= count + 8'd1;
                        if (pattern_ok && window_ok && holdoff == '0) begin
                            if (lock_count == 4'(LOCK_CYCLES - 1)) begin
                                state       <= S_LOCKED;
                                locked      <= 1'b1;
                                codes_valid <= 1'b1;
                                searches    <= '0;
                                misses      <= '0;
                            end else begin
                                lock_count <= lock_count + 4'd1;
                            end
                        end else begin
                            lock_count <= '0;
                        end
                    end

                    // --------------------------------------------------------
                    // Locked: gates open once the codes are restored
                    // --------------------------------------------------------
                    S_LOCKED: begin
                        if (codes_ready) gate_open <= 1'b1;
                        if (ref_lost) begin
                            state     <= S_HOLD;
                            locked    <= 1'b0;
                            pd_enable <= 1'b0;
                            cp_hold   <= 1'b1;
                            alarm     <= 1'b1;
                        end else if (window_hit) begin
                            state   <= S_DRIFT;
                            step_up <= low_hit;
                            locked  <= 1'b0;
                            alarm   <= 1'b1;
                        end else if (!pattern_ok) begin
                            if (misses == 2'(UNLOCK_CYCLES - 1)) begin
                                state      <= S_ACQUIRE;
                                relock     <= 1'b1;
                                locked     <= 1'b0;
                                alarm      <= 1'b1;
                                count      <= '0;
                                lock_count <= '0;
                                misses     <= '0;
                            end else begin
                                misses <= misses + 2'd1;
                            end
                        end else begin
                            misses <= '0;
                        end
                    end

                    // The band moves one cycle after trim stops, so band and
                    // trim never change on the same edge with the detector on.
                    S_DRIFT: if (step_up ? band_index == 3'd7 : band_index == 3'd0) begin
                        state         <= S_FAILED;
                        search_failed <= 1'b1;
                        gate_open     <= 1'b0;
                        pd_enable     <= 1'b0;
                        cp_hold       <= 1'b1;
                    end else begin
                        state      <= S_ACQUIRE;
                        relock     <= 1'b0;
                        band_index <= step_up ? band_index + 3'd1 : band_index - 3'd1;
                        band       <= thermometer(step_up ? band_index + 3'd1 : band_index - 3'd1);
                        stepped    <= 1'b1;
                        stepped_up <= step_up;
                        holdoff    <= 4'(WINDOW_HOLD);
                        count      <= '0;
                        lock_count <= '0;
                    end

                    // --------------------------------------------------------
                    // Reference lost: hold the pump and every code
                    // --------------------------------------------------------
                    // A long loss lets vctrl leak to a rail, so preset parks it
                    // at vpreset with the band held once a window flag is seen.
                    S_HOLD: begin
                        pd_enable <= 1'b0;
                        cp_hold   <= 1'b1;
                        if (window_hit) preset <= 1'b1;
                        if (!ref_lost) begin
                            if (codes_valid) begin
                                state  <= S_ARM;
                                preset <= 1'b0;
                                relock <= 1'b1;
                            end else begin
                                state <= S_CLOSE;
                            end
                        end
                    end

                    S_FAILED: begin
                        gate_open <= 1'b0;
                        pd_enable <= 1'b0;
                        cp_hold   <= 1'b1;
                    end

                    // Stopped taps freeze the gates, so a lost reference ends the wait.
                    S_SHUTDOWN: if (gates_closed || ref_lost || !gates_dirty) begin
                        state       <= S_OFF;
                        bias_enable <= 1'b0;
                        preset      <= 1'b0;
                        div_rst     <= 1'b1;
                        relock      <= 1'b0;
                    end

                    default: state <= S_OFF;
                endcase
            end
        end
    end

endmodule
