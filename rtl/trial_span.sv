// End errors of a trial count that one span of its reads allows.
// The span runs from the first to the last read of one class, and its count T over d steps is
// set against the trial's raw count C over LENGTH steps. A read of 2 or less can carry a count
// one low and a read of 5 or more one high, so T can be off as well. Bit k of fits is set when
// an end error of k - 2 cycles, with some error of the span's reads that their fractions allow,
// explains C x d - T x LENGTH within the quantisation of the four reads.
module trial_span #(
    parameter int LENGTH     = 8,
    parameter int INDEX_BITS = 5
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  member,
    input  logic [INDEX_BITS-1:0] index,
    input  logic [13:0]           sum_now,
    input  logic [2:0]            fraction,
    input  logic [13:0]           count,
    output logic [4:0]            fits,
    output logic                  long_span,
    output logic signed [3:0]     nearest_error
);

    // LENGTH must be a power of two, so that a multiple of 8 LENGTH is found by a shift, and the
    // span must stay below 3 LENGTH, so that the quantisation stays below 4 LENGTH.
    localparam int SHIFT = $clog2(8 * LENGTH);
    localparam int WIDE  = 16 + INDEX_BITS;
    localparam int SMALL = SHIFT + 2;

    logic                  have;
    logic [INDEX_BITS-1:0] first_index, last_index;
    logic [13:0]           first_sum, last_sum;
    logic [2:0]            first_fraction, last_fraction;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            have           <= 1'b0;
            first_index    <= '0;
            last_index     <= '0;
            first_sum      <= 14'd0;
            last_sum       <= 14'd0;
            first_fraction <= 3'd0;
            last_fraction  <= 3'd0;
        end else if (start) begin
            have           <= member;
            first_index    <= '0;
            last_index     <= '0;
            first_sum      <= 14'd0;
            last_sum       <= 14'd0;
            first_fraction <= fraction;
            last_fraction  <= fraction;
        end else if (member) begin
            have          <= 1'b1;
            last_index    <= index;
            last_sum      <= sum_now;
            last_fraction <= fraction;
            if (!have) begin
                first_index    <= index;
                first_sum      <= sum_now;
                first_fraction <= fraction;
            end
        end
    end

    // span with this read included
    logic [INDEX_BITS-1:0] span_first, span_last, span;
    logic [13:0]           span_first_sum, span_last_sum;
    logic [2:0]            span_first_fraction, span_last_fraction;
    logic                  empty;

    assign empty               = !have && !member;
    assign span_first          = have ? first_index : index;
    assign span_first_sum      = have ? first_sum : sum_now;
    assign span_first_fraction = have ? first_fraction : fraction;
    assign span_last           = member ? index : last_index;
    assign span_last_sum       = member ? sum_now : last_sum;
    assign span_last_fraction  = member ? fraction : last_fraction;
    assign span                = span_last - span_first;

    // error of the span's own count, in cycles
    logic signed [2:0] slip_low, slip_high;

    assign slip_low  = (span_last_fraction <= 3'd2 ? -3'sd1 : 3'sd0)
                     - (span_first_fraction >= 3'd5 ? 3'sd1 : 3'sd0);
    assign slip_high = (span_last_fraction >= 3'd5 ? 3'sd1 : 3'sd0)
                     - (span_first_fraction <= 3'd2 ? -3'sd1 : 3'sd0);

    logic signed [WIDE-1:0]  spread, centred;
    logic signed [SMALL-1:0] bound;

    assign spread  = signed'(WIDE'(count) * WIDE'(span))
                   - signed'(WIDE'(span_last_sum - span_first_sum) * WIDE'(LENGTH));
    assign centred = spread + WIDE'(4 * LENGTH);
    assign bound   = signed'(SMALL'(span)) + SMALL'(LENGTH);

    // A span of d > LENGTH / 3 steps whose reads are exact gives the end error as the multiple
    // of 8 d nearest the spread, with a margin of 4 d against d + LENGTH. The DCO's phase noise
    // can push the spread outside the bound that fits uses, and the nearest multiple still holds
    // then.
    logic signed [WIDE-1:0] unit;

    assign long_span = !empty && 3 * int'(span) > LENGTH;
    assign unit      = signed'(WIDE'(span)) <<< 2;

    always_comb begin
        if (spread >= 3 * unit)
            nearest_error = 4'sd2;
        else if (spread >= unit)
            nearest_error = 4'sd1;
        else if (spread > -unit)
            nearest_error = 4'sd0;
        else if (spread > -3 * unit)
            nearest_error = -4'sd1;
        else
            nearest_error = -4'sd2;
    end

    // For each end error the span's error is the multiple of 8 LENGTH nearest the rest of the
    // spread, which the high bits of the centred rest give, and the low bits give what is left
    // for the quantisation. That stays below d + LENGTH, which is less than 4 LENGTH, so no
    // other multiple can fit.
    for (genvar k = 0; k < 5; k++) begin : candidate
        logic signed [WIDE-1:0]  rest, nearest;
        logic signed [SMALL-1:0] remainder;

        assign rest      = centred - (signed'(WIDE'(span)) <<< 3) * WIDE'(k - 2);
        assign nearest   = rest >>> SHIFT;
        assign remainder = signed'(SMALL'(rest[SHIFT-1:0])) - SMALL'(4 * LENGTH);
        assign fits[k]   = empty || (-nearest >= WIDE'(slip_low) && -nearest <= WIDE'(slip_high) &&
                                     remainder < bound && remainder > -bound);
    end

endmodule
