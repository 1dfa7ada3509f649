// Reference phase against DCO phase, in half TDC steps about the 3/4 fraction boundary.
// The difference of the two accumulators is kept rather than the accumulators themselves: it
// advances by 8N less the measured DCO step every cycle and saturates instead of wrapping.
// Alignment loads the whole-cycle part of the measured phase only, so the first error is
// 7 - 2 * fraction and the loop always pulls to the 3/4 boundary.
module phase_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        n,
    input  logic signed [9:0] step,
    input  logic [2:0]        fraction,
    input  logic              align,
    input  logic              run,
    output logic signed [9:0] error_half
);

    localparam logic signed [16:0] PHASE_MAX = 17'sd16383;
    localparam logic signed [17:0] HALF_MAX  = 18'sd511;

    logic signed [15:0] phase_error;
    logic signed [16:0] advance;
    logic signed [15:0] error_next;
    logic signed [17:0] half;

    // accumulate and saturate
    assign advance = 17'(phase_error) + 17'(signed'({9'd0, n, 3'b000})) - 17'(step);

    always_comb begin
        if (align)
            error_next = -16'(signed'({1'b0, fraction}));
        else if (advance > PHASE_MAX)
            error_next = 16'(PHASE_MAX);
        else if (advance < -PHASE_MAX)
            error_next = 16'(-PHASE_MAX);
        else
            error_next = 16'(advance);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase_error <= 16'sd0;
        else if (run)
            phase_error <= error_next;
    end

    // lock offset of 3.5 steps
    assign half = 18'(error_next) * 18'sd2 + 18'sd7;

    always_comb begin
        if (half > HALF_MAX)
            error_half = 10'(HALF_MAX);
        else if (half < -HALF_MAX)
            error_half = 10'(-HALF_MAX);
        else
            error_half = 10'(half);
    end

endmodule
