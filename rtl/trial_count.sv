// Phase count of one calibration trial, from the raw TDC reads.
// We sum the raw steps between successive reads (modulo 256, no correction), so the sum
// telescopes and only the two end reads can leave the count a DCO cycle off. As in the decoder,
// only reads of 3 and 4 are exact, and the ends are judged against two spans (trial_span), one
// over the reads of 3 and 4 and one over the reads of 2 to 5. EXTRA more reads after the count
// lengthen the spans without entering the count, and total is valid with the read
// LENGTH + EXTRA after start.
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
    logic [2:0]            first_fraction, count_fraction;

    // this read
    logic [7:0]  step_raw;
    logic [13:0] sum_now, count_now;
    logic [2:0]  fraction, end_fraction;
    logic        count_end;

    assign fraction     = phase[2:0];
    assign step_raw     = phase - phase_prev;
    assign sum_now      = sum + {6'd0, step_raw};
    assign count_end    = index == INDEX_BITS'(LENGTH);
    assign count_now    = count_end ? sum_now : count_sum;
    assign end_fraction = count_end ? fraction : count_fraction;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_prev     <= 8'd0;
            sum            <= 14'd0;
            count_sum      <= 14'd0;
            index          <= '0;
            first_fraction <= 3'd0;
            count_fraction <= 3'd0;
        end else if (start) begin
            phase_prev     <= phase;
            sum            <= 14'd0;
            index          <= INDEX_BITS'(1);
            first_fraction <= fraction;
        end else begin
            phase_prev     <= phase;
            sum            <= sum_now;
            count_sum      <= count_now;
            count_fraction <= end_fraction;
            index          <= index + 1'b1;
        end
    end

    // spans
    logic [4:0]        fits_exact, fits_near;
    logic              exact, near, exact_long;
    logic signed [3:0] exact_error;

    assign exact = fraction == 3'd3 || fraction == 3'd4;
    assign near  = fraction[2:1] == 2'b01 || fraction[2:1] == 2'b10;

    trial_span #(.LENGTH(LENGTH), .INDEX_BITS(INDEX_BITS)) exact_span (
        .clk, .rst_n, .start, .member(exact), .index, .sum_now, .fraction, .count(count_now),
        .fits(fits_exact), .long_span(exact_long), .nearest_error(exact_error)
    );

    // The near span's own reads can be off, so its nearest multiple is left open.
    /* verilator lint_off PINCONNECTEMPTY */
    trial_span #(.LENGTH(LENGTH), .INDEX_BITS(INDEX_BITS)) near_span (
        .clk, .rst_n, .start, .member(near), .index, .sum_now, .fraction, .count(count_now),
        .fits(fits_near), .long_span(), .nearest_error()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // end reads
    // The raw count is the true one plus 8 (e_last - e_first), with e_first and e_last each
    // limited by the fraction of its read. A long span of reads of 3 and 4 decides alone, as
    // the nearest multiple. Otherwise a correction is taken only when exactly one end error fits
    // both spans. Fewer means that the reads broke the model, more that the spans were too
    // short, and in both cases the raw count is taken as it is. That happens mostly when the
    // fraction sits near the wrap for most of the trial (the DCO within about fref/20 of a
    // multiple of fref), or when the reads alternate between two fractions 4 apart and miss 3
    // and 4 (near an odd multiple of fref/2).
    logic signed [2:0] ends_low, ends_high;
    logic [4:0]        fits;
    logic signed [3:0] ends;
    logic              judged;

    assign ends_low  = (end_fraction <= 3'd2 ? -3'sd1 : 3'sd0)
                     - (first_fraction >= 3'd5 ? 3'sd1 : 3'sd0);
    assign ends_high = (end_fraction >= 3'd5 ? 3'sd1 : 3'sd0)
                     - (first_fraction <= 3'd2 ? -3'sd1 : 3'sd0);

    always_comb begin
        for (int k = 0; k < 5; k++)
            fits[k] = fits_exact[k] && fits_near[k] && k - 2 >= int'(ends_low) && k - 2 <= int'(ends_high);
    end

    always_comb begin
        int fitting;
        fitting = 0;
        ends    = 4'sd0;
        for (int k = 0; k < 5; k++)
            if (fits[k]) begin
                fitting = fitting + 1;
                ends    = 4'(k - 2);
            end
        judged = exact_long || fitting == 1;
        if (exact_long)
            ends = exact_error;
        else if (!judged)
            ends = 4'sd0;
    end

    assign total = count_now - (14'(ends) <<< 3);

endmodule
