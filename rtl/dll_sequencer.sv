// ==============================================================================
// dll_sequencer.sv : start-up, arm procedure, lock and reference loss
// ==============================================================================
`timescale 1ns / 1ps

// A tap read after a code step must see vctrl settled on the new preset
// level, since a class boundary can lie a few ps from a code's delay (code 7
// at fast 400 MHz is 0.804 T). SETTLE_CYCLES leaves about 4.5 preset time
// constants at the slowest fitted corner (72 ns) and PRESET_CYCLES about 6
// for the step to code 0 from any level. With 3 and 4 cycles, fast 400 MHz
// read code 7 short and armed one band up. A band step leaves vctrl where it
// is, so its read waits BAND_CYCLES for the sampler and synchroniser only.
module dll_sequencer #(
    parameter int BIAS_CYCLES    = 10,
    parameter int PRESET_CYCLES  = 12,
    parameter int SETTLE_CYCLES  = 9,
    parameter int BAND_CYCLES    = 3,
    parameter int READ_CYCLES    = 2,
    parameter int READ_LIMIT     = 8,
    parameter int ARM_BLANK      = 6,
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
    input  logic       ref_toggled,
    input  logic       gates_closed,
    input  logic       codes_ready,
    output logic       bias_enable,
    output logic       preset,
    output logic [2:0] preset_code,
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

    localparam logic [1:0] R_ARM   = 2'd0;
    localparam logic [1:0] R_SHORT = 2'd1;
    localparam logic [1:0] R_LONG  = 2'd2;

    logic [2:0] band_index;
    logic [7:0] count;
    logic [3:0] lock_count;
    logic [3:0] holdoff;
    logic [1:0] misses;
    logic [1:0] searches;
    logic [3:0] reads, agreed, agreement;
    logic [1:0] reading, last_reading;
    logic       relock;
    logic       codes_valid;
    logic       gates_dirty;
    logic       step_up;
    logic       stepped, stepped_up;
    logic       moved, moved_up;
    logic       longer, band_move, range_end, reversal, give_up;
    logic       low_last, high_last;
    logic       blank_arm;
    logic       low_hit, high_hit, window_hit, window_ok;
    logic       pattern_ok;
    logic       short_end;
    logic [2:0] next_band;

    // ------------------------------------------------------------------------
    // Readings
    // ------------------------------------------------------------------------
    // Lock pattern: taps 1 to 3 low and 5 to 7 high, for 0.8 T < D < 1.14 T.
    // Tap 4 is left out because near D = T it shows the falling edge, which
    // moves with the input duty.
    assign pattern_ok = sample[2:0] == 3'b000 && sample[6:4] == 3'b111;

    // Arm point: tap 5 high with taps 1 to 3 low holds only for
    // 0.8 T < D < 1.33 T, and taps 1 to 5 all low only below 0.8 T, for any
    // line shorter than 4 T. Every other word is a line too long.
    // At a band's last code the line must also reach T (tap 4 high): below
    // it the lock point lies under the last code's level, the lowest preset,
    // and can fall under the window's low threshold (fast 400 MHz armed band
    // 0 at code 7 at 0.80 T and settled 1 mV under it). Such a read counts
    // as short and takes the line to the top band with the code kept, where
    // the lock point lies furthest above that threshold (a band adds only
    // about 2.5 % of delay, so single steps would take 7 reads). The top band
    // keeps the plain rule, since no band lies beyond it.
    assign short_end = preset && preset_code == 3'd7 && band_index != 3'd7 && !sample[3];
    assign reading = sample[4] && sample[2:0] == 3'b000 && !short_end ? R_ARM
                   : sample[4:0] == 5'b00000 || short_end               ? R_SHORT
                   :                                                     R_LONG;

    // A class is taken once READ_CYCLES reads in a row agree on it.
    assign agreement = reads != '0 && reading == last_reading ? agreed + 4'd1 : 4'd1;

    // Step one code toward the period, and the band beyond the last code.
    // A step back after a step the other way means that no code arms, so the
    // procedure gives up rather than swing between two codes.
    assign longer    = reading == R_SHORT;
    assign band_move = longer ? preset_code == 3'd7 : preset_code == 3'd0;
    assign range_end = band_move && (longer ? band_index == 3'd7 : band_index == 3'd0);
    assign next_band = short_end ? 3'd7 : longer ? band_index + 3'd1 : band_index - 3'd1;
    assign reversal  = moved && moved_up != longer;
    assign give_up   = range_end || reversal || (relock && band_move);

    // A window flag counts after two cycles in a row, because the monitor's
    // comparators can chatter near their thresholds.
    assign low_hit    = vctrl_low && low_last;
    assign high_hit   = vctrl_high && high_last;
    assign window_hit = low_hit || high_hit;
    assign window_ok  = !vctrl_low && !vctrl_high;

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
            preset_code   <= '0;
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
            reads         <= '0;
            agreed        <= '0;
            last_reading  <= R_ARM;
            relock        <= 1'b0;
            codes_valid   <= 1'b0;
            gates_dirty   <= 1'b0;
            step_up       <= 1'b0;
            stepped       <= 1'b0;
            stepped_up    <= 1'b0;
            moved         <= 1'b0;
            moved_up      <= 1'b0;
            low_last      <= 1'b0;
            high_last     <= 1'b0;
            blank_arm     <= 1'b0;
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
                        preset_code   <= '0;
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
                    // Gates closed before a search from the shortest delay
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
                            relock      <= 1'b0;
                            preset      <= 1'b1;
                            preset_code <= '0;
                            band_index  <= '0;
                            band        <= '0;
                            count       <= 8'(PRESET_CYCLES);
                            reads       <= '0;
                            moved       <= 1'b0;
                        end
                    end

                    // --------------------------------------------------------
                    // Arm procedure: read the taps, step codes to the arm point
                    // --------------------------------------------------------
                    // A relock starts here from the held codes with the first
                    // read on the held vctrl. It may step codes with the gates
                    // open but never the band, so a relock that needs another
                    // band, or gives up, goes back to a search behind closed gates.
                    S_SEARCH: if (ref_lost) begin
                        state <= S_HOLD;
                    end else if (count != '0) begin
                        count <= count - 8'd1;
                    end else if (agreement == 4'(READ_CYCLES) && reading == R_ARM) begin
                        state     <= S_ARM;
                        preset    <= 1'b0;
                        pd_enable <= 1'b1;
                        cp_hold   <= 1'b0;
                        blank_arm <= preset;
                    end else if (agreement == 4'(READ_CYCLES) && !give_up) begin
                        if (band_move) begin
                            band_index <= next_band;
                            band       <= thermometer(next_band);
                        end else begin
                            preset_code <= longer ? preset_code + 3'd1 : preset_code - 3'd1;
                        end
                        // A read on the held vctrl with preset open sets no
                        // direction, since the held level need not be a code's.
                        moved    <= preset;
                        moved_up <= longer;
                        preset   <= 1'b1;
                        count    <= band_move ? 8'(BAND_CYCLES) : 8'(SETTLE_CYCLES);
                        reads    <= '0;
                    end else if (agreement == 4'(READ_CYCLES) || reads == 4'(READ_LIMIT - 1)) begin
                        if (relock) begin
                            state     <= S_CLOSE;
                            gate_open <= 1'b0;
                        end else begin
                            state         <= S_FAILED;
                            search_failed <= 1'b1;
                        end
                    end else begin
                        reads        <= reads + 4'd1;
                        agreed       <= agreement;
                        last_reading <= reading;
                    end

                    // Preset opens on the edge that enables the detector and
                    // the pump: the latches release on the next tap 0 fall,
                    // after the preset switch is off, and the loop capacitor
                    // holds the preset level with no settling once it is
                    // open. After a preset the window check waits for the
                    // two synchroniser flops, the monitor's clocked
                    // comparator and the loop's first moves, and forgets
                    // what it saw before the arm. An arm on the held vctrl
                    // keeps the check and its history, because vctrl has not
                    // moved since the monitor read it.
                    S_ARM: begin
                        state      <= S_ACQUIRE;
                        count      <= '0;
                        lock_count <= '0;
                        holdoff    <= blank_arm ? 4'(ARM_BLANK) : '0;
                        stepped    <= 1'b0;
                        if (blank_arm) begin
                            low_last  <= 1'b0;
                            high_last <= 1'b0;
                        end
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
                        // The band steps only in a cycle that saw ref_div
                        // toggle. The unpaired last edge of a stopping
                        // reference can pull vctrl out of the window before
                        // the loss is seen, and the codes must be held then.
                        end else if (window_hit && ref_toggled) begin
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
                    // at the arm code with the band held once a window flag is seen.
                    S_HOLD: begin
                        pd_enable <= 1'b0;
                        cp_hold   <= 1'b1;
                        if (window_hit) preset <= 1'b1;
                        if (!ref_lost) begin
                            if (codes_valid) begin
                                state  <= S_SEARCH;
                                relock <= 1'b1;
                                count  <= '0;
                                reads  <= '0;
                                moved  <= 1'b0;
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
