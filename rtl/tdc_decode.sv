// TDC decode: thermometer to fraction, count unwrap and wrap correction.
// The read is captured on the falling edge of clk and its DCO phase step is ready by the next
// rising edge. A read within two steps of the wrap can carry a count one DCO cycle off, so a step
// that touches one is checked against a running average of recent steps and corrected. Reads
// away from the wrap are exact and set the stored phase directly.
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
    output logic [7:0]        phase
);

    // two TDC steps either side in half steps, and four for the first step after a restart
    localparam logic signed [11:0] WINDOW_TRACK = 12'sd4, WINDOW_FIRST = 12'sd8;

    logic [3:0] s_q;
    logic [4:0] count_q;

    // capture half a cycle after fref
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_q     <= 4'b0000;
            count_q <= 5'd0;
        end else begin
            s_q     <= s;
            count_q <= count;
        end
    end

    // thermometer to fraction
    // s0 picks the half and the count of ones the position in it, so a bubble still lands on
    // one of the eight codes.
    logic [2:0] ones;
    assign ones = {2'b00, s_q[0]} + {2'b00, s_q[1]} + {2'b00, s_q[2]} + {2'b00, s_q[3]};
    assign fraction = s_q[0] ? 3'd3 + ones : 3'd3 - ones;

    // count unwrap
    logic [7:0]         phase_raw;
    logic [7:0]         phase_prev;
    logic [7:0]         step_raw;
    logic               near_wrap, near_wrap_prev;
    logic               have_step;
    logic               seeded;      // average taken from a step with both reads clear of the wrap
    logic signed [11:0] average;     // recent steps, one fraction bit
    logic signed [11:0] change;

    assign phase_raw = {count_q, fraction};
    assign step_raw  = phase_raw - phase_prev;
    assign phase     = phase_raw;
    assign near_wrap = fraction[2:1] == 2'b11 || fraction[2:1] == 2'b00;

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
    // A step is taken as one cycle off when it lies within two TDC steps of the average plus or
    // minus 8, and as two cycles off (both reads wrong, on opposite sides of the wrap) within two
    // steps of plus or minus 16. The window stays clear of the 4.8-step jump that a 150 ps
    // reference step makes at 4 GHz, and the average moves only half-way to an odd step, so the
    // return from such a jump is never taken for a bad read either.
    localparam logic signed [11:0] ONE = 12'sd16, TWO = 12'sd32;
    logic one_late, one_early, two_late, two_early;

    logic suspect;
    assign suspect = judged && (near_wrap || near_wrap_prev);

    assign one_late  = suspect && change >= ONE - window && change <= ONE + window;
    assign one_early = suspect && change <= -ONE + window && change >= -ONE - window;
    assign two_late  = suspect && near_wrap && near_wrap_prev && change >= TWO - window && change <= TWO + window;
    assign two_early = suspect && near_wrap && near_wrap_prev && change <= -TWO + window && change >= -TWO - window;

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
            near_wrap_prev <= 1'b0;
            average        <= 12'sd0;
            have_step      <= 1'b0;
            seeded         <= 1'b0;
        end else if (restart) begin
            phase_prev     <= phase_raw;
            near_wrap_prev <= near_wrap;
            have_step      <= 1'b0;
            seeded         <= 1'b0;
        end else begin
            phase_prev     <= near_wrap ? phase_prev + step[7:0] : phase_raw;
            near_wrap_prev <= near_wrap;
            have_step      <= 1'b1;

            // The first exact step after a restart replaces whatever seeded the average.
            if (!seeded && !near_wrap && !near_wrap_prev) begin
                average <= 12'(step) <<< 1;
                seeded  <= 1'b1;
            end else if (!have_step) begin
                average <= 12'(step) <<< 1;
            end else begin
                average <= average + 12'(step) - (average >>> 1);
            end
        end
    end

endmodule
