// Reference phase against DCO phase, in half TDC steps about the 3/4 fraction boundary.
// The difference of the two accumulators is kept rather than the accumulators themselves: it
// advances by 8N less the measured DCO step every cycle and saturates instead of wrapping.
// Alignment loads the whole-cycle part of the measured phase only, so the first error is
// 7 - 2 * fraction and the loop always pulls to the 3/4 boundary.
// The step is known only late in the half cycle, so the error is formed from the raw step for
// each of the decoder's five corrections and picked by the correction. The filter gets the
// reading in the form offset - 2 * read, with the offset from registers only, which lets it
// multiply ahead of the read.
module phase_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         n,
    input  logic [7:0]         step_raw,
    input  logic [4:0]         correction,
    input  logic [2:0]         fraction,
    input  logic               align,
    input  logic               run,
    output logic signed [9:0]  error_half,
    output logic [7:0]         error_read,
    output logic signed [12:0] error_offset,
    output logic [4:0]         error_correction
);

    localparam logic signed [16:0] PHASE_MAX  = 17'sd16383;
    localparam logic signed [16:0] HALF_HIGH  = 17'sd252;    // 2 * 252 + 7 = 511
    localparam logic signed [16:0] HALF_LOW   = -17'sd259;   // 2 * -259 + 7 = -511
    localparam logic signed [16:0] OFFSET_MAX = 17'sd1023;

    logic signed [15:0] phase_error;
    logic signed [16:0] reference;

    assign reference = 17'(phase_error) + 17'(signed'({9'd0, n, 3'b000}));

    // error for each correction
    logic [4:0][15:0] next_candidate;
    logic [4:0][9:0]  half_candidate;

    for (genvar k = 0; k < 5; k++) begin : candidate
        localparam logic signed [16:0] SHIFT = k == 1 ? -17'sd8 : k == 2 ? 17'sd8 :
                                               k == 3 ? -17'sd16 : k == 4 ? 17'sd16 : 17'sd0;
        logic signed [16:0] advance;

        assign advance = reference - SHIFT - 17'(signed'({1'b0, step_raw}));

        assign next_candidate[k] = advance > PHASE_MAX ? 16'(PHASE_MAX) :
                                   advance < -PHASE_MAX ? 16'(-PHASE_MAX) : 16'(advance);

        // lock offset of 3.5 steps
        assign half_candidate[k] = advance > HALF_HIGH ? 10'sd511 :
                                   advance < HALF_LOW ? -10'sd511 : 10'(advance * 17'sd2 + 17'sd7);
    end

    logic signed [15:0] error_next;
    logic signed [15:0] next_picked;
    logic signed [9:0]  half_picked;

    always_comb begin
        next_picked = 16'sd0;
        half_picked = 10'sd0;
        for (int k = 0; k < 5; k++) begin
            next_picked = next_picked | (correction[k] ? signed'(next_candidate[k]) : 16'sd0);
            half_picked = half_picked | (correction[k] ? signed'(half_candidate[k]) : 10'sd0);
        end
    end

    assign error_next = align ? -16'(signed'({1'b0, fraction})) : next_picked;
    assign error_half = align ? 10'sd7 - 10'(signed'({1'b0, fraction, 1'b0})) : half_picked;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase_error <= 16'sd0;
        else if (run)
            phase_error <= error_next;
    end

    // reading for the filter
    // A linear reading is 2 * (reference - correction - step_raw) + 7. The offset is clamped
    // where the reading saturates for every raw step, and the filter then uses the saturated
    // value instead.
    assign error_read       = align ? {5'd0, fraction} : step_raw;
    assign error_correction = align ? 5'b00001 : correction;
    assign error_offset     = align ? 13'sd7 :
                              reference > OFFSET_MAX ? 13'(OFFSET_MAX * 17'sd2 + 17'sd7) :
                              reference < -OFFSET_MAX ? 13'(-OFFSET_MAX * 17'sd2 + 17'sd7) :
                              13'(reference * 17'sd2 + 17'sd7);

endmodule
