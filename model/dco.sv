// Ring DCO as a phase integrator, with pushing, drift, the ring's white period jitter and the
// bias lines' frequency noise.
// The phase theta is in cycles with the rising edges of phase 4 on the integers, and the ring
// steps one eighth of a cycle at a time, toggling one phase pair per step. Each step takes its
// length from the trapezoidal mean of the frequency at its two ends.
module dco (
    input  logic [4:0] band,
    input  logic [6:0] fine,
    input  logic [3:0] trim,
    input  logic       dco_en,
    input  real        temp_c,
    input  real        vdd_offset_v,
    input  real        vdd_sine_v,
    input  real        vdd_sine_hz,
    input  real        dco_offset_hz,
    output logic [7:0] phase
);

    localparam real PI = 3.141592653589793;

    // The pushing is measured at DC and at 100 MHz only. Between them we use a shelf with one
    // pole at 10 MHz, whose high-frequency gain is solved so that |H(100 MHz)| is the measured one.
    localparam real PUSHING_POLE_HZ = 10e6;
    localparam real PUSHING_SINE_HZ = 100e6;

    // parameters
    real trim_ref, trim_step, temp_ref, temp_coeff;
    real kvdd_dc, kvdd_hf, pole_tau;
    real step_jitter_rms, ring_start, dac_tau;
    real line_rms, line_tau;
    real curve[32][3];

    // state
    real theta;          // cycles
    real t_last;         // time of the last step, theta exact there
    real t_next;         // time of the step in progress
    real f_last;         // frequency at t_last
    real supply_slow;    // supply excess through the pushing pole, at t_last
    real line_hz;        // bias lines' frequency deviation, at t_last
    int  eighth;         // theta modulo 1, in eighths
    bit  running;

    model_params::noise rng;
    model_params::noise line_rng;

    // codes, each kept with the time it was launched
    real         code_time[$];
    logic [15:0] code_word[$];

    always @(band, fine, trim) begin
        code_time.push_back($realtime);
        code_word.push_back({trim, band, fine});
    end

    // The frequency follows every code change through one pole of dac_tau_s from its launch, as
    // the fine DAC's output nodes settle. Band and trim changes take the same pole, although no
    // measurement covers them. The oldest code kept counts as settled.
    function automatic real settled(real age);
        if (age < 0.0)
            return 0.0;
        if (dac_tau <= 0.0)
            return 1.0;
        return 1.0 - $exp(-age / dac_tau);
    endfunction

    function automatic real word_hz(logic [15:0] word);
        return code_hz(int'(word[11:7]), real'(word[6:0]), int'(word[15:12]));
    endfunction

    function automatic real codes_hz(real t);
        real f, f_old, f_new;
        if (code_time.size() == 0 || code_time[0] > t)
            return word_hz({trim, band, fine});
        f_old = word_hz(code_word[0]);
        f     = f_old;
        for (int i = 1; i < code_time.size() && code_time[i] <= t; i++) begin
            f_new = word_hz(code_word[i]);
            f     = f + (f_new - f_old) * settled(t - code_time[i]);
            f_old = f_new;
        end
        return f;
    endfunction

    // Drop codes that no later step can see. After 25 time constants a change is within 1.4e-11
    // of its end, so the code before it is dropped too.
    localparam real SETTLED_TAUS = 25.0;

    function automatic void prune(real t);
        while (code_time.size() >= 2 && code_time[1] <= t - SETTLED_TAUS * dac_tau) begin
            void'(code_time.pop_front());
            void'(code_word.pop_front());
        end
    endfunction

    // band curve, quadratic through fine codes 0, 64 and 127
    function automatic real curve_hz(int band_code, real fine_code);
        real f0 = curve[band_code][0], f64 = curve[band_code][1], f127 = curve[band_code][2];
        return f0 * (fine_code - 64.0) * (fine_code - 127.0) / (64.0 * 127.0)
             - f64 * fine_code * (fine_code - 127.0) / (64.0 * 63.0)
             + f127 * fine_code * (fine_code - 64.0) / (127.0 * 63.0);
    endfunction

    // frequency at fixed codes and trim, at the conditions of the measurement
    function automatic real code_hz(int band_code, real fine_code, int trim_code);
        return curve_hz(band_code, fine_code) * (1.0 + trim_step * (trim_code - trim_ref));
    endfunction

    function automatic real supply_excess(real t);
        return vdd_offset_v + vdd_sine_v * $sin(2.0 * PI * vdd_sine_hz * t);
    endfunction

    // The lines' noise is white FM through one pole, so it is an Ornstein-Uhlenbeck process,
    // which steps exactly over any interval.
    function automatic real line_after(real deviation, real dt);
        real decay = $exp(-dt / line_tau);
        return deviation * decay + line_rms * $sqrt(1.0 - decay * decay) * line_rng.normal();
    endfunction

    function automatic real slow_after(real slow, real t0, real t1);
        return slow + (supply_excess(0.5 * (t0 + t1)) - slow) * (1.0 - $exp(-(t1 - t0) / pole_tau));
    endfunction

    // f = f_code (1 + tc (T - T_meas)) + Kdc v_slow + Khf (v - v_slow) + offset
    function automatic real frequency(real t, real slow);
        return codes_hz(t) * (1.0 + temp_coeff * (temp_c - temp_ref))
             + kvdd_dc * slow + kvdd_hf * (supply_excess(t) - slow) + dco_offset_hz;
    endfunction

    // phase outputs for theta on an eighth, phase k rising at (k + 4) / 8
    function automatic logic [7:0] pattern(int position);
        logic [7:0] level;
        for (int k = 0; k < 8; k++)
            level[k] = ((position - k - 4 + 16) % 8) < 4;
        return level;
    endfunction

    // theta and period for the testbench
    function automatic real phase_at(real t);
        if (!running || t_next <= t_last)
            return theta;
        return theta + 0.125 * (t - t_last) / (t_next - t_last);
    endfunction

    function automatic real period_s();
        return running ? 8.0 * (t_next - t_last) : 0.0;
    endfunction

    // parameters and the pushing shelf
    task automatic setup();
        real ratio, k100, line_white, line_corner;
        for (int b = 0; b < 32; b++) begin
            curve[b][0] = model_params::value($sformatf("f_b%02d_fine0_hz", b));
            curve[b][1] = model_params::value($sformatf("f_b%02d_fine64_hz", b));
            curve[b][2] = model_params::value($sformatf("f_b%02d_fine127_hz", b));
        end
        trim_ref   = model_params::value("trim");
        trim_step  = model_params::value("trim_step_frac");
        temp_ref   = model_params::value("temp_c");
        temp_coeff = model_params::value("temp_coeff_frac_per_k");
        kvdd_dc    = model_params::value("kvdd_dc_hz_per_v");
        k100       = model_params::value("kvdd_100m_hz_per_v");
        line_white  = model_params::value("line_fm_white_hz2_per_hz");
        line_corner = model_params::value("line_fm_corner_hz");
        ring_start = model_params::value("ring_start_s");
        dac_tau    = model_params::value("dac_tau_s");
        if (dac_tau < 0.0)
            $fatal(1, "dco: dac_tau_s %g is negative", dac_tau);

        // Each eighth takes an eighth of the cycle's variance, so a cycle keeps the whole of it.
        if (model_params::value("dco_jitter_ring_s") < 0.0)
            $fatal(1, "dco: dco_jitter_ring_s %g is negative", model_params::value("dco_jitter_ring_s"));
        step_jitter_rms = model_params::value("dco_jitter_ring_s") / $sqrt(8.0);

        // one-sided W / (1 + (f / fc)^2) has variance W pi fc / 2 and correlation time 1 / (2 pi fc)
        if (line_white < 0.0 || !(line_corner > 0.0))
            $fatal(1, "dco: line_fm_white_hz2_per_hz %g must not be negative and line_fm_corner_hz %g must be positive",
                   line_white, line_corner);
        line_rms = $sqrt(line_white * PI * line_corner / 2.0);
        line_tau = 1.0 / (2.0 * PI * line_corner);

        pole_tau = 1.0 / (2.0 * PI * PUSHING_POLE_HZ);
        ratio    = PUSHING_SINE_HZ / PUSHING_POLE_HZ;
        if (k100 * k100 * (1.0 + ratio * ratio) < kvdd_dc * kvdd_dc)
            $fatal(1, "dco: kvdd_100m_hz_per_v %g is too small for the shelf against %g at DC",
                   k100, kvdd_dc);
        kvdd_hf = $sqrt(k100 * k100 * (1.0 + ratio * ratio) - kvdd_dc * kvdd_dc) / ratio;
        if (k100 < 0.0)
            kvdd_hf = -kvdd_hf;
    endtask

    // ring
    initial begin
        real dt, f_end, slow_end, line_end;
        setup();
        rng      = new(1);
        line_rng = new(4);
        line_hz  = 0.0;
        theta   = 0.0;
        eighth  = 0;
        running = 1'b0;
        t_last  = 0.0;
        t_next  = 0.0;
        supply_slow = 0.0;
        phase   = pattern(0);

        forever begin
            if (!dco_en) begin
                running = 1'b0;
                wait (dco_en);
            end

            // A ring that starts comes up at an arbitrary eighth.
            if (!running) begin
                #(ring_start);
                if (!dco_en)
                    continue;
                eighth      = int'(rng.uniform() * 8.0) % 8;
                theta       = $floor(theta) + 1.0 + eighth / 8.0;
                phase       = pattern(eighth);
                t_last      = $realtime;
                supply_slow = supply_excess(t_last);
                line_hz     = line_rms * line_rng.normal();
                f_last      = frequency(t_last, supply_slow) + line_hz;
                running     = 1'b1;
            end

            // one eighth, the line noise stepped over its first estimate of the length
            dt       = 0.125 / f_last;
            slow_end = slow_after(supply_slow, t_last, t_last + dt);
            line_end = line_after(line_hz, dt);
            f_end    = frequency(t_last + dt, slow_end) + line_end;
            dt       = 0.25 / (f_last + f_end) + step_jitter_rms * rng.normal();
            if (!(dt > 0.0))
                $fatal(1, "dco: step of %g s at %g s (frequency %g Hz)", dt, $realtime, f_last);
            t_next = t_last + dt;

            #(t_next - $realtime);

            supply_slow = slow_after(supply_slow, t_last, t_next);
            t_last  = t_next;
            line_hz = line_end;
            f_last  = frequency(t_last, supply_slow) + line_hz;
            theta  = theta + 0.125;
            eighth = (eighth + 1) % 8;
            phase  = pattern(eighth);
            prune(t_last);
        end
    end

endmodule
