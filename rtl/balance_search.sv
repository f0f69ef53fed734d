// Successive-approximation search that balances the bridge, one trial bit per
// 200 ns beat, the rising edge of the synchronised LO sample. The inverted LO
// sampled on the falling clock edge tells in which half of the clock cycle the
// beat began. After a first beat for settling, each bit is set, the comparator
// strobed strobe_delay half cycles after the beat, and the bit kept or cleared by
// the synchronised decision. A last strobe decides at_limit, then round and done rise.
// start and reset pass synchronisers on the free-running clock, and the rest of
// the logic runs on a kit clock gate that is open only while a search runs or a
// change of start has not yet been taken.

`timescale 1ns / 1ps

module balance_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       lo_clk,
    input  logic       comp,
    input  logic [4:0] strobe_delay,
    output logic [5:0] t,
    output logic       round,
    output logic       strobe,
    output logic       done,
    output logic       at_limit
);

    localparam logic [4:0] PULSE_CYCLES = 5'd3;
    localparam logic [4:0] READ_CYCLES = 5'd4;  // two synchroniser flops and a cycle of margin

    typedef enum logic [1:0] {IDLE, ARM, WAIT, TIMED} state_t;

    state_t     state;
    logic       reset_meta_n, reset_n;
    logic       start_meta, start_sync, start_seen;
    logic       search_enable, search_clk;
    logic       flush;
    logic       lo_meta, lo_sync, lo_armed;
    logic       lo_fall_meta, lo_fall_sync, early_sample, early;
    logic [4:0] delay, delay_early;
    logic       comp_meta, comp_sync;
    logic       beat;
    logic [2:0] bit_index;
    logic       final_trial;
    logic [4:0] elapsed;
    logic [3:0] whole_cycles;
    logic       strobe_rise, strobe_fall, decide;
    logic       strobe_pos, strobe_neg;

    // reset: asserted at once, released on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
        end
    end

    // Clock gate. The enable is built from registers of the same clock, and the
    // cell's latch holds it through the high phase. After the last decision, or
    // once an abort or the end of start has been taken, the gate closes and t,
    // round, done and at_limit hold without a clock.
    assign search_enable = (start_sync != start_seen) || (state != IDLE);

    sg13g2_lgcp_1 search_gate (
        .CLK(clk),
        .GATE(search_enable),
        .GCLK(search_clk)
    );

    // LO and comparator synchronisers
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            lo_meta   <= 1'b0;
            lo_sync   <= 1'b0;
            lo_armed  <= 1'b0;
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
            early_sample <= 1'b0;
        end else begin
            lo_meta   <= lo_clk;
            lo_sync   <= lo_meta;
            early_sample <= ~lo_fall_sync;
            if (beat || flush) lo_armed <= 1'b0;
            else if (!lo_sync) lo_armed <= 1'b1;
            comp_meta <= comp;
            comp_sync <= comp_meta;
        end
    end

    // Falling-edge samples, with a whole cycle to settle. Half a drive cycle on, the
    // LO has turned half a cycle plus half a beat step, so the inverted falling-edge
    // sample continues the beat at twice the rate; early_sample holds the one half a
    // cycle before the sample in lo_sync.
    always_ff @(negedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            lo_fall_meta <= 1'b0;
            lo_fall_sync <= 1'b0;
        end else begin
            lo_fall_meta <= lo_clk;
            lo_fall_sync <= lo_fall_meta;
        end
    end

    // armed by a low sample rather than the last sample, so an unknown LO sample
    // in simulation delays the beat by a cycle instead of losing it
    assign beat = lo_armed & lo_sync;

    // The LO synchronisers stand still while the gate is closed, so their first
    // two samples after it opens are stale. Arming waits for a fresh low sample.
    assign flush = (state == IDLE) || (state == ARM && elapsed == 5'd0);

    // strobe timing from the clock edge that registers the beat, half a cycle
    // earlier when the beat had already begun at the falling edge before it
    assign delay_early  = strobe_delay - 5'd1;
    assign delay        = early ? delay_early : strobe_delay;
    assign whole_cycles = delay[4:1];
    assign strobe_rise  = (elapsed == {1'b0, whole_cycles});
    assign strobe_fall  = (elapsed == {1'b0, whole_cycles} + PULSE_CYCLES);
    assign decide       = (elapsed == {1'b0, whole_cycles} + READ_CYCLES);

    // search
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            start_seen  <= 1'b0;
            t           <= 6'b100000;
            round       <= 1'b1;
            done        <= 1'b0;
            at_limit    <= 1'b0;
            bit_index   <= 3'd5;
            final_trial <= 1'b0;
            elapsed     <= 5'd0;
            strobe_pos  <= 1'b0;
            early       <= 1'b0;
        end else begin
            start_seen <= start_sync;

            if (!start_sync) begin
                // abort restores the reset code; a finished search keeps its result
                if (state != IDLE) begin
                    t        <= 6'b100000;
                    round    <= 1'b1;
                    at_limit <= 1'b0;
                end
                state      <= IDLE;
                done       <= 1'b0;
                strobe_pos <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (!start_seen) begin
                            t           <= 6'b100000;
                            round       <= 1'b0;
                            done        <= 1'b0;
                            at_limit    <= 1'b0;
                            bit_index   <= 3'd5;
                            final_trial <= 1'b0;
                            elapsed     <= 5'd0;
                            state       <= ARM;
                        end
                    end

                    // the first beat only starts the settling beat
                    ARM: begin
                        elapsed <= 5'd1;
                        if (beat) state <= WAIT;
                    end

                    WAIT: begin
                        if (beat) begin
                            elapsed <= 5'd1;
                            state   <= TIMED;
                            // an unknown sample counts as late
                            if (early_sample && strobe_delay != 5'd0) begin
                                early      <= 1'b1;
                                strobe_pos <= (delay_early[4:1] == 4'd0);
                            end else begin
                                early      <= 1'b0;
                                strobe_pos <= (strobe_delay[4:1] == 4'd0);
                            end
                        end
                    end

                    TIMED: begin
                        elapsed <= elapsed + 5'd1;
                        if (strobe_rise) strobe_pos <= 1'b1;
                        if (strobe_fall) strobe_pos <= 1'b0;

                        if (decide) begin
                            if (final_trial) begin
                                if (t == 6'd0 && !comp_sync) at_limit <= 1'b1;
                                if (t == 6'd63 && comp_sync) at_limit <= 1'b1;
                                round <= 1'b1;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                if (!comp_sync) t[bit_index] <= 1'b0;
                                if (bit_index == 3'd0) begin
                                    final_trial <= 1'b1;
                                    // At code 0 round stays low for the last strobe, so at_limit compares
                                    // with the base level, half a step below the final balance point.
                                    if (t[5:1] != 5'd0 || comp_sync) round <= 1'b1;
                                end else begin
                                    t[bit_index - 3'd1] <= 1'b1;
                                    bit_index <= bit_index - 3'd1;
                                end
                                state <= WAIT;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // odd half cycles from a falling-edge copy
    always_ff @(negedge search_clk or negedge reset_n) begin
        if (!reset_n) strobe_neg <= 1'b0;
        else        strobe_neg <= strobe_pos;
    end

    assign strobe = delay[0] ? strobe_neg : strobe_pos;

endmodule
