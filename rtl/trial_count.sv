// Phase count of one calibration trial, from the raw TDC reads.
// We sum the raw steps between successive reads (modulo 256, no correction), so the sum
// telescopes and a count one DCO cycle off in any inner read cancels. Only the two end reads
// can still be off, by 8 TDC steps each. The reads clear of the wrap are exact, and the span
// between the first and the last of them gives the step that judges the ends. EXTRA more
// reads after the count lengthen that span without entering the count, and total is valid
// with the read LENGTH + EXTRA after start.
module trial_count #(
    parameter int LENGTH = 8,
    parameter int EXTRA  = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  phase,
    output logic [13:0] total
);

    localparam int INDEX_BITS = $clog2(LENGTH + EXTRA + 1);

    logic [7:0]            phase_prev;
    logic [13:0]           sum, count_sum;
    logic [INDEX_BITS-1:0] index;
    logic                  have_clear;
    logic [INDEX_BITS-1:0] first_index, last_index;
    logic [13:0]           first_sum, last_sum;

    // this read
    logic [7:0]  step_raw;
    logic [13:0] sum_now, count_now;
    logic        clear;

    assign step_raw = phase - phase_prev;
    assign sum_now  = sum + {6'd0, step_raw};
    assign clear    = phase[2:1] == 2'b01 || phase[2:1] == 2'b10;

    // the count itself ends with read LENGTH
    assign count_now = index == INDEX_BITS'(LENGTH) ? sum_now : count_sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_prev  <= 8'd0;
            sum         <= 14'd0;
            count_sum   <= 14'd0;
            index       <= '0;
            have_clear  <= 1'b0;
            first_index <= '0;
            last_index  <= '0;
            first_sum   <= 14'd0;
            last_sum    <= 14'd0;
        end else if (start) begin
            phase_prev  <= phase;
            sum         <= 14'd0;
            index       <= INDEX_BITS'(1);
            have_clear  <= clear;
            first_index <= '0;
            last_index  <= '0;
            first_sum   <= 14'd0;
            last_sum    <= 14'd0;
        end else begin
            phase_prev <= phase;
            sum        <= sum_now;
            count_sum  <= count_now;
            index      <= index + 1'b1;
            if (clear) begin
                have_clear <= 1'b1;
                last_index <= index;
                last_sum   <= sum_now;
                if (!have_clear) begin
                    first_index <= index;
                    first_sum   <= sum_now;
                end
            end
        end
    end

    // span of exact reads, this read included
    logic [INDEX_BITS-1:0] span_first, span_last;
    logic [13:0]           span_first_sum, span_last_sum;
    logic                  exact;

    assign exact          = have_clear || clear;
    assign span_first     = have_clear ? first_index : index;
    assign span_first_sum = have_clear ? first_sum : sum_now;
    assign span_last      = clear ? index : last_index;
    assign span_last_sum  = clear ? sum_now : last_sum;

    // end reads
    // The raw count is the true one plus 8 (e_last - e_first), with each end error e one of
    // -1, 0 and 1. Against the exact span of d steps, E = count x d - span count x LENGTH is
    // 8 d (e_last - e_first) plus less than LENGTH + d from the quantisation of the four reads,
    // so it gives the end errors whenever 3 d > LENGTH. Fewer exact reads means that the
    // fraction sat near the wrap for most of the trial (the DCO within about fref/20 of a
    // multiple of fref), and the raw count is then taken as it is.
    localparam int WIDE = 24;
    logic [INDEX_BITS-1:0] span;
    logic signed [WIDE-1:0] spread, unit;
    logic signed [3:0]      ends;
    logic                   judged;

    assign span   = span_last - span_first;
    assign judged = exact && 3 * int'(span) > LENGTH;
    assign spread = signed'(WIDE'(count_now) * WIDE'(span))
                  - signed'(WIDE'(span_last_sum - span_first_sum) * WIDE'(LENGTH));
    assign unit   = signed'(WIDE'(span)) <<< 2;

    always_comb begin
        if (!judged)
            ends = 4'sd0;
        else if (spread >= 3 * unit)
            ends = 4'sd2;
        else if (spread >= unit)
            ends = 4'sd1;
        else if (spread > -unit)
            ends = 4'sd0;
        else if (spread > -3 * unit)
            ends = -4'sd1;
        else
            ends = -4'sd2;
    end

    assign total = count_now - (14'(ends) <<< 3);

endmodule
