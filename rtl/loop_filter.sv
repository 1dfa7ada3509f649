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
// The filter also runs the sums of the fine modulator. The reading is known only late in the
// half cycle, so the update is worked out for each of the nine readings it can take (five
// linear ones, one per decoder correction, the two saturated ones and the two lock-state ones)
// and the reading picks one.
module loop_filter #(
    parameter int LOCK_GAIN = 13,
    parameter int SIGN_TARGET = 22,
    parameter int REACQUIRE = 48
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        gain,
    input  logic signed [9:0]  error_half,
    input  logic [7:0]         error_read,
    input  logic signed [12:0] error_offset,
    input  logic [4:0]         error_correction,
    input  logic              load,
    input  logic              run,
    input  logic [6:0]        load_code,
    input  logic              locked,
    input  logic [7:0]        residue,
    output logic [6:0]        fine_next,
    output logic [7:0]        residue_next,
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
    logic signed [13:0] kp_step;    // -16 kp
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
            kp_step   <= -14'sd16 * 14'(KP_DESIGN);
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
                kp      <= quotient | {8'd0, fits};
                kp_step <= -14'(signed'({1'b0, quotient | {8'd0, fits}, 4'b0000}));
                busy <= 1'b0;
            end
            bit_index <= bit_index - 4'd1;
        end
    end

    assign gain_ready = !busy && gain == gain_used;

    // gear shift
    logic [6:0]  reacquire_left;
    logic [8:0]  kp_lock;
    // kp_used is not needed by the datapath below, which works out both gains ahead, but the
    // testbenches' gear-shift monitors check it.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0]  kp_used;
    logic        lock_reading;

    assign lock_reading = locked && (error_half == 10'sd1 || error_half == -10'sd1);
    assign kp_used      = lock_reading ? kp_lock : kp;

    // lock-state ratio from the sign changes
    // Every 128 lock-state readings the count of sign changes is compared with SIGN_TARGET. Too
    // few changes mean the noise outruns the loop, so the ratio rises by an eighth, and too
    // many mean the loop chases its own dither, so it falls. The dead band of 3 keeps the ratio
    // still on the count's own spread.
    /* verilator lint_on UNUSEDSIGNAL */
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
    // 1/256 LSB. Until lock is declared the integral gain is kp / 16, twice its value in lock.
    // The larger step drains the charge that a pull-in leaves in the integrator in half the
    // cycles, and the loop in lock keeps kp / 32 on both gain sets.
    localparam logic signed [22:0] CODE_MAX = 23'sd32767;
    localparam logic signed [22:0] INTEGRATOR_MAX = 23'sd131071;

    logic [16:0]        integrator;
    logic signed [22:0] base;

    assign base = load ? 23'(signed'({1'b0, load_code, 10'h000})) : 23'(signed'({1'b0, integrator}));

    // 2 kp times the read, in carry-save form
    // Rows 0 to 7 are the partial products and every 3:2 step appends its sum and carry, so
    // rows 18 and 19 are left after four levels.
    logic [17:0] rows [20];

    always_comb begin
        for (int i = 0; i < 8; i++)
            rows[i] = error_read[i] ? 18'(kp) << (i + 1) : 18'd0;
        for (int i = 0; i < 6; i++) begin
            rows[8 + 2 * i] = rows[3 * i] ^ rows[3 * i + 1] ^ rows[3 * i + 2];
            rows[9 + 2 * i] = ((rows[3 * i] & rows[3 * i + 1]) | (rows[3 * i] & rows[3 * i + 2]) |
                               (rows[3 * i + 1] & rows[3 * i + 2])) << 1;
        end
    end

    // register-only part of a linear reading's proportional term
    logic signed [22:0] offset_product;
    logic signed [22:0] kp_signed, kp_lock_signed;

    assign kp_signed      = 23'(signed'({1'b0, kp}));
    assign kp_lock_signed = 23'(signed'({1'b0, kp_lock}));
    // unsigned product, and the offset's sign bit as its own term, to keep the multiplier 9 x 12
    assign offset_product = 23'(kp * error_offset[11:0]) - (error_offset[12] ? kp_signed <<< 12 : 23'sd0);

    // candidates
    // A linear reading is multiplied by kp, so its integral step is nonzero once the reading
    // times kp reaches 4 (rising) or 5 (falling) in lock, and 2 or 3 before it. The reading is
    // odd, and kp is 66 or more in practice, but the rule holds for any kp.
    function automatic logic reaches(input logic signed [9:0] reading, input logic [8:0] factor,
                                     input int limit);
        logic [9:0] magnitude;

        magnitude = reading < 0 ? 10'(-reading) : 10'(reading);
        return 32'(factor) >= 32'(limit) || (magnitude >= 10'd3 && 32'(factor) * 3 >= 32'(limit)) ||
               (magnitude >= 10'd5 && factor != 9'd0);
    endfunction

    logic linear_rising, linear_falling;

    assign linear_rising  = error_half > 10'sd0 && reaches(error_half, kp, locked ? 4 : 2);
    assign linear_falling = error_half < 10'sd0 && reaches(error_half, kp, locked ? 5 : 3);

    // Each candidate needs three sums of its proportional term p: the code (base / 4 + p), the
    // code plus the residue, and base plus the integral step, which is one sum because
    // base + floor((p + 4) / 8) = floor((8 base + p + 4) / 8) (and likewise with 4 and 2).
    logic [8:0][22:0] code_total, modulated_total, integrated_total;
    logic [8:0]       rising, falling;

    // linear readings
    // The registered offsets and the negated read rows (-S - C = ~S + ~C + 2) are compressed
    // once, and each candidate adds its correction term in one more 3:2 step, so the low bits
    // that the five candidates share come from the same gates.
    function automatic logic [45:0] compress(input logic [22:0] a, input logic [22:0] b,
                                             input logic [22:0] c);
        return {(a & b | a & c | b & c) << 1, a ^ b ^ c};
    endfunction

    logic [22:0]        read_sum_inverted, read_carry_inverted;
    logic signed [22:0] code_offset, modulated_offset, integrated_offset;
    logic [45:0]        code_rows, modulated_rows, integrated_rows;

    assign read_sum_inverted   = ~23'(rows[18]);
    assign read_carry_inverted = ~23'(rows[19]);
    assign code_offset         = (base >>> 2) + offset_product + 23'sd2;
    assign modulated_offset    = code_offset + 23'(residue);
    assign integrated_offset   = (locked ? base * 23'sd8 + 23'sd4 : base * 23'sd4 + 23'sd2) +
                                 offset_product + 23'sd2;
    assign code_rows           = compress(code_offset, read_sum_inverted, read_carry_inverted);
    assign modulated_rows      = compress(modulated_offset, read_sum_inverted, read_carry_inverted);
    assign integrated_rows     = compress(integrated_offset, read_sum_inverted, read_carry_inverted);

    for (genvar k = 0; k < 5; k++) begin : linear
        // kp times minus twice the decoder's correction of the step
        // The terms come from kp_step, a register of its own that is loaded with kp, because
        // terms formed from kp itself next to the offset's product left ABC's SAT sweeping
        // minutes of work in synthesis.
        logic signed [22:0] term;
        logic [45:0]        code_split, modulated_split, integrated_split;
        logic [22:0]        integrated_sum;

        assign term = k == 1 ? -23'(kp_step) : k == 2 ? 23'(kp_step) :
                      k == 3 ? -(23'(kp_step) <<< 1) : k == 4 ? 23'(kp_step) <<< 1 : 23'sd0;

        assign code_split       = compress(code_rows[22:0], code_rows[45:23], term);
        assign modulated_split  = compress(modulated_rows[22:0], modulated_rows[45:23], term);
        assign integrated_split = compress(integrated_rows[22:0], integrated_rows[45:23], term);

        assign code_total[k]      = code_split[22:0] + code_split[45:23];
        assign modulated_total[k] = modulated_split[22:0] + modulated_split[45:23];
        assign integrated_sum     = integrated_split[22:0] + integrated_split[45:23];
        assign integrated_total[k] = locked ? 23'(signed'(integrated_sum) >>> 3)
                                            : 23'(signed'(integrated_sum) >>> 2);
        assign rising[k]  = linear_rising;
        assign falling[k] = linear_falling;
    end

    // saturated and lock-state readings, from registers only
    for (genvar j = 5; j < 9; j++) begin : fixed
        logic signed [22:0] proportional, integral_step;

        assign proportional = j == 5 ? (kp_signed <<< 9) - kp_signed :
                              j == 6 ? kp_signed - (kp_signed <<< 9) :
                              j == 7 ? kp_lock_signed : -kp_lock_signed;

        assign integral_step       = locked ? (proportional + 23'sd4) >>> 3 : (proportional + 23'sd2) >>> 2;
        assign code_total[j]       = (base >>> 2) + proportional;
        assign modulated_total[j]  = (base >>> 2) + 23'(residue) + proportional;
        assign integrated_total[j] = base + integral_step;
        assign rising[j]           = integral_step > 23'sd0;
        assign falling[j]          = integral_step < 23'sd0;
    end

    logic [8:0]       pick;
    logic [8:0][16:0] integrator_candidate;
    logic [8:0][6:0]  fine_candidate;
    logic [8:0][7:0]  residue_candidate;

    for (genvar j = 0; j < 9; j++) begin : candidate
        logic signed [22:0] sum, stepped;
        logic               high, low, frozen;

        assign sum  = signed'(code_total[j]);
        assign high = sum > CODE_MAX;
        assign low  = sum < 23'sd0;

        // Hold the integrator while the output sits at a rail and the error pushes further out.
        assign frozen  = (high && rising[j]) || (low && falling[j]);
        assign stepped = frozen ? base : signed'(integrated_total[j]);

        assign integrator_candidate[j] = stepped > INTEGRATOR_MAX ? 17'(INTEGRATOR_MAX) :
                                         stepped < 23'sd0 ? 17'd0 : stepped[16:0];

        // modulator: the code plus the residue carries into the fine code
        logic [15:0] code_sum;

        assign code_sum = high ? 16'(CODE_MAX) + 16'(residue) : low ? 16'(residue) :
                          modulated_total[j][15:0];

        assign fine_candidate[j]    = code_sum[15] ? 7'd127 : code_sum[14:8];
        assign residue_candidate[j] = code_sum[7:0];
    end

    assign pick[5]   = error_half == 10'sd511;
    assign pick[6]   = error_half == -10'sd511;
    assign pick[7]   = lock_reading && error_half == 10'sd1;
    assign pick[8]   = lock_reading && error_half == -10'sd1;
    assign pick[4:0] = pick[8:5] == 4'b0000 ? error_correction : 5'b00000;

    logic [16:0] integrator_next;

    always_comb begin
        integrator_next = 17'd0;
        fine_next       = 7'd0;
        residue_next    = 8'd0;
        for (int j = 0; j < 9; j++) begin
            integrator_next = integrator_next | (pick[j] ? integrator_candidate[j] : 17'd0);
            fine_next       = fine_next | (pick[j] ? fine_candidate[j] : 7'd0);
            residue_next    = residue_next | (pick[j] ? residue_candidate[j] : 8'd0);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= {7'd64, 10'h000};
        else if (run)
            integrator <= integrator_next;
    end

endmodule
