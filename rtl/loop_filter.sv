// Proportional-integral filter from the phase error to the fine code, with 8 fraction bits.
// Both gains are normalised by the measured DCO step: kp = 0.8 * 82 / GAIN fine LSB per half
// step (1.6 per TDC step at GAIN = 82), and the integral gain is kp / 16 until lock is declared
// and kp / 32 after it. kp is worked out by a shift-and-subtract divider, one quotient bit a
// cycle, whenever GAIN changes. Once lock is declared, a reading of plus or minus half a step
// uses the lock-state gains, a ratio in 64ths of the acquisition gains, and any larger reading
// the acquisition gains. The ratio starts at LOCK_GAIN and is then set from the rate at which
// the sign of the lock-state readings changes, which holds the loop gain of the bang-bang
// detector against the noise at the samplers. For REACQUIRE cycles after a larger reading the
// lock-state gains equal the acquisition gains, so that a disturbance in lock drains at full rate.
module loop_filter #(
    parameter int LOCK_GAIN = 13,
    parameter int SIGN_TARGET = 22,
    parameter int REACQUIRE = 48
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
    logic [6:0]  reacquire_left;
    logic [8:0]  kp_lock;
    logic [8:0]  kp_used;
    logic        lock_reading;

    assign lock_reading = locked && (error_half == 10'sd1 || error_half == -10'sd1);
    assign kp_used      = lock_reading ? kp_lock : kp;

    // lock-state ratio from the sign changes
    // Every 128 lock-state readings the count of sign changes is compared with SIGN_TARGET. Too
    // few changes mean the noise outruns the loop, so the ratio rises by an eighth, and too
    // many mean the loop chases its own dither, so it falls. The dead band of 3 keeps the ratio
    // still on the count's own spread.
    localparam logic [6:0] RATIO_START = 7'(LOCK_GAIN), RATIO_MAX = 7'd64;
    localparam logic [6:0] FLOOR_MAX = RATIO_START + 7'd4;
    localparam logic [7:0] TARGET = 8'(SIGN_TARGET), DEAD_BAND = 8'd3, SELF_DITHER = 8'd30;

    logic [6:0] lock_ratio;
    logic [6:0] ratio_floor;
    logic [6:0] reading_count;
    logic [7:0] sign_changes;
    logic [3:0] run_length;
    logic       sign_prev;
    logic       sign_now;
    logic       window_end;
    logic [6:0] ratio_step;
    logic [7:0] changes_total;
    logic [7:0] ratio_up;
    logic [7:0] ratio_down;
    logic [6:0] ratio_raised;
    logic       dithering;
    logic       self_dither;
    logic       lift_floor;
    logic [6:0] floor_lifted;

    assign sign_now      = error_half[9];
    assign window_end    = reading_count == 7'd127;
    assign changes_total = sign_changes + {7'd0, sign_now != sign_prev};
    assign ratio_step    = lock_ratio >= 7'd16 ? lock_ratio >> 3 : 7'd2;
    assign ratio_up      = {1'b0, lock_ratio} + {1'b0, ratio_step};
    assign ratio_down    = {1'b0, lock_ratio} - {1'b0, ratio_step};
    assign ratio_raised  = ratio_up > {1'b0, RATIO_MAX} ? RATIO_MAX : ratio_up[6:0];

    // floor lift
    // Without noise the loop dithers on its own, the sign changes keep the ratio at its floor,
    // and at the floor the dither can beat with the modulator into runs of 9 equal readings. So
    // while the changes run at SELF_DITHER or more in 128 readings (over the last window, or
    // over the present one from its 32nd reading on), a run of 7 lifts the floor by 2, up to
    // FLOOR_MAX, until the next loss of lock. The cap keeps the lift from pumping the ratio up
    // where noise makes such runs common.
    assign dithering    = reading_count >= 7'd32 &&
                          {sign_changes, 2'b00} >= {3'd0, reading_count} - {7'd0, reading_count[6:4]};
    assign lift_floor   = (self_dither || dithering) && sign_now == sign_prev &&
                          run_length == 4'd6 && ratio_floor < FLOOR_MAX;
    assign floor_lifted = ratio_floor + 7'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_ratio    <= RATIO_START;
            ratio_floor   <= RATIO_START;
            reading_count <= 7'd0;
            sign_changes  <= 8'd0;
            run_length    <= 4'd0;
            sign_prev     <= 1'b0;
            self_dither   <= 1'b0;
        end else if (!locked) begin
            lock_ratio    <= RATIO_START;
            ratio_floor   <= RATIO_START;
            reading_count <= 7'd0;
            sign_changes  <= 8'd0;
            run_length    <= 4'd0;
            self_dither   <= 1'b0;
        end else if (run && lock_reading) begin
            sign_prev     <= sign_now;
            reading_count <= reading_count + 7'd1;
            sign_changes  <= window_end ? 8'd0 : changes_total;
            if (sign_now != sign_prev)
                run_length <= 4'd1;
            else if (run_length != 4'd15)
                run_length <= run_length + 4'd1;
            if (window_end)
                self_dither <= changes_total >= SELF_DITHER;

            if (lift_floor) begin
                ratio_floor <= floor_lifted;
                if (lock_ratio < floor_lifted)
                    lock_ratio <= floor_lifted;
            end else if (window_end) begin
                if (changes_total + DEAD_BAND < TARGET)
                    lock_ratio <= ratio_raised;
                else if (changes_total > TARGET + DEAD_BAND)
                    lock_ratio <= ratio_down < {1'b0, ratio_floor} ? ratio_floor : ratio_down[6:0];
            end
        end
    end

    // re-acquisition window
    // A reading beyond half a step in lock means a disturbance, and its pull-in leaves charge in
    // the integrator that the lock-state gains would drain only slowly. For REACQUIRE cycles
    // after such a reading the lock-state gains therefore equal the acquisition gains.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reacquire_left <= 7'd0;
        else if (!locked)
            reacquire_left <= 7'd0;
        else if (run) begin
            if (!lock_reading)
                reacquire_left <= 7'(REACQUIRE);
            else if (reacquire_left != 7'd0)
                reacquire_left <= reacquire_left - 7'd1;
        end
    end

    assign kp_lock = reacquire_left != 7'd0 ? kp
                                             : 9'(({7'd0, kp} * {9'd0, lock_ratio} + 16'd32) >> 6);

    // proportional and integral paths
    // The integrator carries two fraction bits more than the code, so that the lock-state
    // integral gain, down to kp/160 at the floor of the ratio, is not rounded to a whole
    // 1/256 LSB.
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
    // Until lock is declared the integral gain is kp / 16, twice its value in lock. The larger
    // step drains the charge that a pull-in leaves in the integrator in half the cycles, and the
    // loop in lock keeps kp / 32 on both gain sets.
    assign integral_step = locked ? 17'((proportional + 20'sd4) >>> 3)
                                  : 17'((proportional + 20'sd2) >>> 2);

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
