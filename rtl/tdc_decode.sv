// TDC decode: thermometer to fraction, count unwrap and wrap correction.
// The read is captured on the falling edge of clk and its DCO phase step is ready by the next
// rising edge. A read within three steps of the wrap can carry a count one DCO cycle off, high
// on the 5 to 7 side and low on the 0 to 2 side, so a step that ends on such a read is checked
// against a running average of recent steps and corrected. Reads of 3 and 4 are exact and set
// the stored phase directly. The phase detector takes the raw step and the choice of correction
// apart, so that it can form its error for every correction while the choice is being made.
module tdc_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        s,
    input  logic [4:0]        count,
    input  logic [4:0]        n,
    input  logic              restart,
    input  logic              measure,
    output logic [2:0]        fraction,
    output logic signed [9:0] step,
    output logic [7:0]        step_raw,
    output logic [4:0]        correction,
    output logic [7:0]        phase
);

    // two TDC steps either side in half steps, and four for the first step after a restart
    localparam logic signed [11:0] WINDOW_TRACK = 12'sd4, WINDOW_FIRST = 12'sd8;

    // thermometer to fraction
    // s0 picks the half and the count of ones the position in it, so a bubble still lands on
    // one of the eight codes. The decode sits ahead of the capture flops, where the samplers'
    // outputs have about a nanosecond to spare, and keeps it out of the loop's half cycle.
    logic [2:0] ones, fraction_in;

    assign ones        = {2'b00, s[0]} + {2'b00, s[1]} + {2'b00, s[2]} + {2'b00, s[3]};
    assign fraction_in = s[0] ? 3'd3 + ones : 3'd3 - ones;

    // capture half a cycle after fref
    logic [4:0] count_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fraction <= 3'd3;    // as s = 0000
            count_q  <= 5'd0;
        end else begin
            fraction <= fraction_in;
            count_q  <= count;
        end
    end

    // count unwrap
    logic [7:0]         phase_raw;
    logic [7:0]         phase_prev;
    logic               near_wrap, near_wrap_prev;
    logic               have_step;
    logic               seeded;      // average taken from a step with both reads clear of the wrap
    logic signed [11:0] average;     // recent steps, one fraction bit
    logic signed [11:0] change;

    assign phase_raw = {count_q, fraction};
    assign step_raw  = phase_raw - phase_prev;
    assign phase     = phase_raw;
    assign near_wrap = fraction != 3'd3 && fraction != 3'd4;

    // The average moves half-way to each step, but by at most one TDC step a cycle, so that a
    // reference step (a jump of the read, not of the DCO's rate) barely moves it.
    logic signed [11:0] pull_raw, pull;

    assign pull_raw = (12'(step) <<< 1) - average;
    assign pull     = pull_raw > 12'sd4 ? 12'sd4 : pull_raw < -12'sd4 ? -12'sd4 : pull_raw;

    // The stored phase keeps the fraction of the last read, corrections being whole cycles.
    assign near_wrap_prev = phase_prev[2:0] != 3'd3 && phase_prev[2:0] != 3'd4;

    // The first step after a restart has no average to go by, so near the wrap it takes the
    // value nearest 8N. That is right while the DCO is within about 3 TDC steps a cycle of its
    // target, and the step only seeds the average. While calibration counts, the DCO can be
    // anywhere in its range, so the first step is taken as read instead.
    logic signed [11:0] window;
    logic               judged;

    always_comb begin
        judged = 1'b1;
        if (have_step) begin
            change = signed'({3'b000, step_raw, 1'b0}) - average;
            window = WINDOW_TRACK;
        end else begin
            change = signed'({3'b000, step_raw, 1'b0}) - signed'({3'b000, n, 4'b0000});
            window = WINDOW_FIRST;
            judged = !measure;
        end
    end

    // wrap correction
    // Near the wrap only one error is possible on each side: a read with fraction 5 to 7 can
    // carry a count one high (the retimer missed its edge), one with fraction 0 to 2 a count one
    // low (it took the edge before). The retimer's window is fixed in time, so in steps it grows
    // with the DCO frequency, and 62.5 ps is 2.4 steps at 4.75 GHz. Reads of 2 and 5 are
    // therefore judged too. A step is taken as one cycle off when it lies within two
    // TDC steps inside or 5.5 steps outside the average plus or minus 8, and a read on the
    // matching side, the new one or the one before, can explain it. The outer 5.5 steps cover
    // a jump of up to 5.7 steps read one off. Two cycles off is corrected within two steps of
    // plus or minus 16, for reads on opposite sides of the wrap, or for a read one off on top
    // of a stored phase that was taken the other way. The stored phase is the new read with its
    // own correction, so the steps stay continuous: a stored phase one cycle off, which two
    // wrong reads after a restart can leave, never reaches the phase detector, whose error
    // only sees steps.
    localparam logic signed [11:0] ONE = 12'sd16, TWO = 12'sd32, OUTER = 12'sd27;
    logic new_high, new_low, prev_high, prev_low, edge_high, edge_low, from_boundary;
    logic one_late, one_early, two_late, two_early;
    logic signed [11:0] late_inner, early_inner;

    assign new_high  = judged && fraction >= 3'd5;
    assign new_low   = judged && fraction <= 3'd2;
    assign prev_high = judged && phase_prev[2:0] >= 3'd5;
    assign prev_low  = judged && phase_prev[2:0] <= 3'd2;

    // In lock the reads sit on the 3/4 boundary, and a reference step of more than half a DCO
    // cycle (150 ps is 4.2 to 5.7 steps over N = 14 to 19) lands past the wrap, where the read
    // that is one cycle off lies only 2 to 4 steps from the average. So after 7 reads of 3 or
    // 4 in a row, a read at 6 or 7 reached by a move forward is taken as a count one high after
    // a move back, and a read at 0 or 1 reached by a move back as a count one low after a move
    // forward. A real move of 2 to 4 steps toward the wrap is then taken one cycle off until
    // the next clean read. During acquisition the reads cross the boundary without stopping,
    // so the run of 7 keeps the rule out of it. The run is kept over a restart, because a ring
    // that runs at fixed codes next to its target reads the same fraction before the entry.
    logic [2:0] boundary_run;

    // A move of one step from 4 to 5 or from 3 to 2 is lock noise, so reads of 5 and 2 keep the
    // normal window.
    assign edge_high     = new_high && fraction[2:1] == 2'b11;
    assign edge_low      = new_low && fraction[2:1] == 2'b00;
    assign from_boundary = have_step && boundary_run == 3'd7;
    assign late_inner    = from_boundary && edge_high ? 12'sd1 : ONE - window;
    assign early_inner   = from_boundary && edge_low ? 12'sd1 : ONE - window;

    assign one_late  = (new_high || prev_low) && change >= late_inner && change <= OUTER;
    assign one_early = (new_low || prev_high) && change <= -early_inner && change >= -OUTER;
    assign two_late  = new_high && (prev_low || have_step) &&
                       change >= TWO - window && change <= TWO + window;
    assign two_early = new_low && (prev_high || have_step) &&
                       change <= -TWO + window && change >= -TWO - window;

    // The stored phase is the new read with its own correction only, so that a correction of
    // the raw read before it does not carry into the next step. When both reads can explain a
    // step one off, a new read of 2 or 5 leaves it to the read before, which sits nearer the
    // wrap or as near.
    logic [7:0] phase_fixed;
    logic       fix_high, fix_low;

    assign fix_high = edge_high || (new_high && !prev_low);
    assign fix_low  = edge_low || (new_low && !prev_high);

    // same order as the step below
    always_comb begin
        phase_fixed = phase_raw;
        if (one_late) begin
            if (fix_high)
                phase_fixed = phase_raw - 8'd8;
        end else if (one_early) begin
            if (fix_low)
                phase_fixed = phase_raw + 8'd8;
        end else if (two_late) begin
            phase_fixed = phase_raw - 8'd8;
        end else if (two_early) begin
            phase_fixed = phase_raw + 8'd8;
        end
    end

    // one-hot: none, -8, +8, -16, +16 on the raw step
    assign correction[1] = one_late;
    assign correction[2] = !one_late && one_early;
    assign correction[3] = !one_late && !one_early && two_late;
    assign correction[4] = !one_late && !one_early && !two_late && two_early;
    assign correction[0] = correction[4:1] == 4'b0000;

    always_comb begin
        step = signed'({2'b00, step_raw});
        if (one_late)
            step = step - 10'sd8;
        else if (one_early)
            step = step + 10'sd8;
        else if (two_late)
            step = step - 10'sd16;
        else if (two_early)
            step = step + 10'sd16;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_prev     <= 8'd0;
            boundary_run   <= 3'd0;
            average        <= 12'sd0;
            have_step      <= 1'b0;
            seeded         <= 1'b0;
        end else if (restart) begin
            phase_prev     <= phase_raw;
            have_step      <= 1'b0;
            seeded         <= 1'b0;
        end else begin
            phase_prev     <= phase_fixed;
            have_step      <= 1'b1;
            if (fraction != 3'd3 && fraction != 3'd4)
                boundary_run <= 3'd0;
            else if (boundary_run != 3'd7)
                boundary_run <= boundary_run + 3'd1;

            // The first exact step after a restart replaces whatever seeded the average.
            if (!seeded && !near_wrap && !near_wrap_prev) begin
                average <= 12'(step) <<< 1;
                seeded  <= 1'b1;
            end else if (!have_step) begin
                average <= 12'(step) <<< 1;
            end else begin
                average <= average + (pull >>> 1);
            end
        end
    end

endmodule
