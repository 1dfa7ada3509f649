// Proportional-integral filter from the phase error to the fine code, with 8 fraction bits.
// Both gains are normalised by the measured DCO step: kp = 0.8 * 82 / GAIN fine LSB per half
// step (1.6 per TDC step at GAIN = 82) and the integral gain is kp / 32. kp is worked out by a
// shift-and-subtract divider, one quotient bit a cycle, whenever GAIN changes. Once lock is
// declared, a reading of plus or minus half a step uses the lock-state gains, LOCK_GAIN/64 of
// the acquisition gains, and any larger reading the acquisition gains.
module loop_filter #(
    parameter int LOCK_GAIN = 13
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        gain,
    input  logic signed [9:0] error_half,
    input  logic              load,
    input  logic              run,
    input  logic [6:0]        load_code,
    input  logic              locked,
    output logic [14:0]       code,
    output logic              gain_ready
);

    // 0.8 * 256 * 82, so that kp carries 8 fraction bits
    localparam logic [15:0] KP_NUMERATOR = 16'd16794;
    localparam logic [8:0]  KP_DESIGN    = 9'd205;
    localparam logic [7:0]  GAIN_DESIGN  = 8'd82;

    // gain divider
    logic [7:0]  gain_used;
    logic [15:0] remainder;
    logic [8:0]  quotient;
    logic [3:0]  bit_index;
    logic        busy;
    logic [8:0]  kp;
    logic [15:0] divisor_shifted;
    logic        fits;

    assign divisor_shifted = {8'd0, gain_used} << bit_index;
    assign fits = remainder >= divisor_shifted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_used <= GAIN_DESIGN;
            remainder <= 16'd0;
            quotient  <= 9'd0;
            bit_index <= 4'd0;
            busy      <= 1'b0;
            kp        <= KP_DESIGN;
        end else if (!busy) begin
            if (gain != gain_used) begin
                gain_used <= gain;
                remainder <= KP_NUMERATOR + {9'd0, gain[7:1]};
                quotient  <= 9'd0;
                bit_index <= 4'd8;
                busy      <= 1'b1;
            end
        end else begin
            if (fits) begin
                remainder           <= remainder - divisor_shifted;
                quotient[bit_index] <= 1'b1;
            end
            if (bit_index == 4'd0) begin
                kp   <= quotient | {8'd0, fits};
                busy <= 1'b0;
            end
            bit_index <= bit_index - 4'd1;
        end
    end

    assign gain_ready = !busy && gain == gain_used;

    // gear shift
    localparam logic [6:0] LOCK_RATIO = 7'(LOCK_GAIN);
    logic [8:0]  kp_lock;
    logic [8:0]  kp_used;
    logic        lock_reading;

    assign kp_lock         = 9'(({7'd0, kp} * {9'd0, LOCK_RATIO} + 16'd32) >> 6);
    assign lock_reading    = locked && (error_half == 10'sd1 || error_half == -10'sd1);
    assign kp_used         = lock_reading ? kp_lock : kp;

    // proportional and integral paths
    // The integrator carries two fraction bits more than the code, so that the lock-state
    // integral gain of about kp/160 is not rounded to a whole 1/256 LSB.
    localparam logic signed [20:0] CODE_MAX = 21'sd32767;
    localparam logic signed [22:0] INTEGRATOR_MAX = 23'sd131071;

    logic signed [19:0] proportional;
    logic signed [16:0] integral_step;
    logic [16:0]        integrator;
    logic signed [22:0] base;
    logic signed [20:0] sum;
    logic signed [22:0] integrator_next;
    logic               high, low, frozen;

    assign proportional  = 20'(error_half) * 20'(signed'({1'b0, kp_used}));
    assign integral_step = 17'((proportional + 20'sd4) >>> 3);

    assign base = load ? 23'(signed'({1'b0, load_code, 10'h000})) : 23'(signed'({1'b0, integrator}));
    assign sum  = 21'(base >>> 2) + 21'(proportional);
    assign high = sum > CODE_MAX;
    assign low  = sum < 21'sd0;

    // Hold the integrator while the output sits at a rail and the error pushes further out.
    assign frozen = (high && integral_step > 17'sd0) || (low && integral_step < 17'sd0);

    always_comb begin
        integrator_next = frozen ? base : base + 23'(integral_step);
        if (integrator_next > INTEGRATOR_MAX)
            integrator_next = INTEGRATOR_MAX;
        else if (integrator_next < 23'sd0)
            integrator_next = 23'sd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= {7'd64, 10'h000};
        else if (run)
            integrator <= integrator_next[16:0];
    end

    assign code = high ? 15'(CODE_MAX) : low ? 15'd0 : sum[14:0];

endmodule
