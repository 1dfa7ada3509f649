// Testbench of the naiphase model: reference source, register set-up, records and assertions.
// Every line it writes to +out=FILE is read strictly by bench/model_sim.py.
module model_tb;

    localparam real PI = 3.141592653589793;
    localparam real LOCK_LIMIT_S = 3e-6;
    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, TRIM = 3'd2, BAND = 3'd3, FINE = 3'd4,
                           GAIN = 3'd6;

    logic       fref = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       locked;
    logic [3:0] phase_p, phase_n;

    naiphase dut (
        .fref, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .locked, .phase_p, .phase_n
    );

    // run options
    string out_path, run_case;
    int    n, out;
    real   fref_hz, t_ref, sim_s, ref_jitter;
    real   pm_amp_s, pm_hz, step_s, step_at_s, sample_s, sample_from_s;
    int    entry_fraction;
    real   entry_eighths;
    int    step_delay_edges;
    bit    step_entry;
    real   release_s = -1.0;
    bit    entry_window = 1'b0;
    int    failures = 0;

    function automatic real plus_real(string name, real fallback);
        real given;
        if ($value$plusargs({name, "=%g"}, given))
            return given;
        return fallback;
    endfunction

    function automatic int plus_int(string name, int fallback);
        int given;
        if ($value$plusargs({name, "=%d"}, given))
            return given;
        return fallback;
    endfunction

    task automatic fail(string name, string detail);
        failures++;
        $fwrite(out, "A %s %.15e %s\n", name, $realtime, detail);
    endtask

    // supply step by hierarchical reference, as a testbench of the IP would write it
    initial begin
        real step_at, step_v;
        step_at = plus_real("vdd_step_at_s", 0.0);
        step_v  = plus_real("vdd_step_v", 0.0);
        if (step_at > 0.0) begin
            #(step_at);
            dut.vdd_offset_v = dut.vdd_offset_v + step_v;
        end
    end

    // reference, with white jitter, a sine of phase and a step
    model_params::noise ref_noise;
    int  ref_index = -1;
    real ref_x_in = 0.0;
    int  step_edge = -1;
    int  tracking_edge = -1;

    // With +entry_fraction the reference takes an offset during the bias wait of mode 3, so
    // that the reads of the entry into tracking land in the middle of that fraction, or at
    // +entry_eighths within it when a transistor run gives the position. The ring
    // runs at fixed codes then, so its phase a cycle ahead is known to well under a step.
    localparam real SAMPLER_DELAY_S = 24e-12;
    real entry_offset = 0.0;

    function automatic real offset_for(real t_sampler);
        real ahead, wanted;
        ahead  = dut.oscillator.phase_at($realtime) + (t_sampler - $realtime) /
                 dut.oscillator.period_s();
        wanted = entry_eighths / 8.0 - (ahead - $floor(ahead));
        wanted = wanted - $floor(wanted + 0.5);
        return wanted * dut.oscillator.period_s();
    endfunction

    initial begin
        real t_edge;
        ref_noise = new(3);
        for (int k = 0; ; k++) begin
            if (tracking_edge < 0 && dut.tracking)
                tracking_edge = k;
            if (step_edge < 0 && step_s != 0.0 &&
                ((step_entry && tracking_edge >= 0 && k >= tracking_edge + step_delay_edges) ||
                 (!step_entry && step_at_s > 0.0 && (k + 0.5) * t_ref >= step_at_s)))
                step_edge = k;
            ref_x_in = pm_amp_s * $sin(2.0 * PI * pm_hz * k * t_ref)
                     + (step_edge >= 0 ? step_s : 0.0);
            if (entry_fraction >= 0 && entry_window && dut.oscillator.running)
                entry_offset = offset_for((k + 0.5) * t_ref + ref_x_in + SAMPLER_DELAY_S);
            t_edge = (k + 0.5) * t_ref + ref_x_in + entry_offset + ref_jitter * ref_noise.normal();
            #(t_edge - $realtime);
            ref_index = k;
            fref = 1'b1;
            #(0.5 * t_ref);
            fref = 1'b0;
        end
    end

    // register access
    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge fref);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge fref);
        reg_we    = 1'b0;
    endtask

    // Preset codes for mode 3: the band whose target lies nearest fine 64, and GAIN from the
    // step between fine 32 and 96 in units of fref / 8192, as the loop bench takes them.
    int band_preset, fine_preset, gain_preset;

    task automatic presets(input real target, input int trim_code);
        real best = 1e9, low, high, middle;
        for (int b = 0; b < 32; b++) begin
            low  = 0.0;
            high = 127.0;
            if (dut.oscillator.code_hz(b, low, trim_code) > target ||
                dut.oscillator.code_hz(b, high, trim_code) < target)
                continue;
            repeat (50) begin
                middle = 0.5 * (low + high);
                if (dut.oscillator.code_hz(b, middle, trim_code) < target)
                    low = middle;
                else
                    high = middle;
            end
            if ((middle > 64.0 ? middle - 64.0 : 64.0 - middle) < best) begin
                best        = middle > 64.0 ? middle - 64.0 : 64.0 - middle;
                band_preset = b;
                fine_preset = int'(middle);
            end
        end
        if (best > 100.0)
            $fatal(1, "model_tb: no band reaches %g Hz", target);
        gain_preset = int'((dut.oscillator.code_hz(band_preset, 96.0, trim_code) -
                            dut.oscillator.code_hz(band_preset, 32.0, trim_code)) / 64.0 *
                           8192.0 / fref_hz);
    endtask

    // set-up and run
    initial begin
        int trim_code;

        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: no +out=FILE");
        if (!$value$plusargs("case=%s", run_case))
            run_case = "mode3";
        if (!$value$plusargs("n=%d", n))
            n = 16;
        fref_hz    = model_params::value("fref_hz");
        ref_jitter = model_params::value("ref_jitter_s");
        trim_code  = int'(model_params::value("trim"));
        t_ref      = 1.0 / fref_hz;
        sim_s         = plus_real("sim_s", 3e-6);
        pm_amp_s      = plus_real("ref_pm_s", 0.0);
        pm_hz         = plus_real("ref_pm_hz", 0.0);
        step_s        = plus_real("ref_step_s", 0.0);
        step_at_s     = plus_real("ref_step_at_s", 0.0);
        step_entry    = step_s != 0.0 && step_at_s == 0.0;
        sample_s      = plus_real("sample_s", 0.0);
        sample_from_s = plus_real("sample_from_s", 0.0);
        if (!$value$plusargs("entry_fraction=%d", entry_fraction))
            entry_fraction = -1;
        if (entry_fraction > 7)
            $fatal(1, "model_tb: entry fraction %0d is outside 0 to 7", entry_fraction);
        entry_eighths = plus_real("entry_eighths", entry_fraction + 0.5);
        if (entry_fraction >= 0 && (entry_eighths <= entry_fraction ||
                                    entry_eighths >= entry_fraction + 1))
            $fatal(1, "model_tb: entry position %g eighths is outside fraction %0d",
                   entry_eighths, entry_fraction);
        step_delay_edges = plus_int("ref_step_delay_edges", 0);
        if (step_delay_edges < 0)
            $fatal(1, "model_tb: step delay of %0d edges", step_delay_edges);
        if (entry_fraction >= 0 && run_case != "mode3")
            $fatal(1, "model_tb: +entry_fraction needs case mode3");
        if (n < 14 || n > 19)
            $fatal(1, "model_tb: N = %0d is outside 14 to 19", n);
        if (run_case != "mode3" && run_case != "run")
            $fatal(1, "model_tb: unknown case %s (mode3 or run)", run_case);

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_tb: can't write %s", out_path);
        $fwrite(out, "naiphase_model 2\n");
        foreach (model_params::values[name])
            $fwrite(out, "param %s %.15e\n", name, model_params::values[name]);
        $fwrite(out, "option case %s\n", run_case);
        $fwrite(out, "option n %0d\n", n);
        $fwrite(out, "option seed %0d\n", model_params::seed());
        $fwrite(out, "option sim_s %.15e\n", sim_s);
        $fwrite(out, "option ref_pm_s %.15e\n", pm_amp_s);
        $fwrite(out, "option ref_pm_hz %.15e\n", pm_hz);
        $fwrite(out, "option ref_step_s %.15e\n", step_s);
        $fwrite(out, "option ref_step_at_s %.15e\n", step_at_s);
        $fwrite(out, "option sample_s %.15e\n", sample_s);
        $fwrite(out, "option entry_fraction %0d\n", entry_fraction);
        $fwrite(out, "option entry_eighths %.15e\n", entry_eighths);
        $fwrite(out, "option ref_step_delay_edges %0d\n", step_delay_edges);
        $fwrite(out, "option temp_c %.15e\n", dut.temp_c);
        $fwrite(out, "option vdd_offset_v %.15e\n", dut.vdd_offset_v);
        $fwrite(out, "option vdd_sine_v %.15e\n", dut.vdd_sine_v);
        $fwrite(out, "option vdd_sine_hz %.15e\n", dut.vdd_sine_hz);
        $fwrite(out, "option dco_offset_hz %.15e\n", dut.dco_offset_hz);
        $fwrite(out, "option vdd_step_v %.15e\n", plus_real("vdd_step_v", 0.0));
        $fwrite(out, "option vdd_step_at_s %.15e\n", plus_real("vdd_step_at_s", 0.0));
        $fwrite(out, "option band_preset %0d\n", plus_int("band_preset", -1));
        $fwrite(out, "option fine_preset %0d\n", plus_int("fine_preset", -1));
        $fwrite(out, "option gain_preset %0d\n", plus_int("gain_preset", -1));

        // reset, released between reference edges
        repeat (4) @(negedge fref);
        rst_n = 1'b1;
        release_s = $realtime;
        $fwrite(out, "release %.15e\n", release_s);

        // The logic leaves reset on the second rising edge after rst_n, so writes wait for it.
        repeat (3) @(posedge fref);

        write(DIV, 8'(n));
        write(TRIM, 8'(trim_code));
        if (run_case == "mode3") begin
            presets(n * fref_hz, trim_code);

            // presets given by the caller, for a comparison with another run of the same codes
            band_preset = plus_int("band_preset", band_preset);
            fine_preset = plus_int("fine_preset", fine_preset);
            gain_preset = plus_int("gain_preset", gain_preset);
            $fwrite(out, "presets %0d %0d %0d\n", band_preset, fine_preset, gain_preset);
            write(GAIN, 8'(gain_preset));
            write(BAND, 8'(band_preset));
            write(FINE, 8'(fine_preset));

            // Mode 3 is entered from a ring that already runs, so wait for it.
            wait (dut.oscillator.running);
            write(CTRL, 8'h07);
            wait (dut.control.control.state == 4'd0);
            entry_window = 1'b1;
            wait (dut.control.control.state != 4'd0);
            entry_window = 1'b0;
        end else begin
            write(CTRL, 8'h04);
        end

        #(sim_s - $realtime);
        if (align_fraction >= 0)
            $fwrite(out, "entry %0d\n", align_fraction);
        if (step_edge >= 0)
            $fwrite(out, "step %0d\n", step_edge);
        $fwrite(out, "end %.15e %0d\n", $realtime, failures);
        $fclose(out);
        $finish;
    end

    // one record at every sampler clock edge
    int  edges4 = 0;
    bit  locked_before = 1'b0;

    always @(posedge phase_n[0])
        edges4++;

    // A sampler clock within 2 fs of a phase edge can see either level, because the edges sit
    // on the 1 fs time grid, so the decode check skips the steps of such a read.
    localparam real MARGINAL_S = 2e-15;
    longint steps_now = 0, steps_before = 0;
    bit     marginal_now = 1'b0, marginal_before = 1'b0;

    always @(posedge dut.converter.sclk) begin
        real eighths;
        eighths         = 8.0 * dut.oscillator.phase_at($realtime);
        steps_before    = steps_now;
        steps_now       = longint'($floor(eighths));
        marginal_before = marginal_now;
        marginal_now    = (eighths - $floor(eighths + 0.5) < 0.0 ? $floor(eighths + 0.5) - eighths
                           : eighths - $floor(eighths + 0.5)) * dut.oscillator.period_s() / 8.0
                          < MARGINAL_S;
        if (out != 0) begin
            $fwrite(out, "R %0d %.15e %.6e %.10f %.6e %0d %0d %0d %0d %0d %0d %0d\n", ref_index,
                    $realtime, ref_x_in, dut.oscillator.phase_at($realtime),
                    dut.oscillator.period_s(), dut.band, dut.fine, dut.trim,
                    dut.tracking, locked, edges4, dut.control.filter.lock_ratio);

            // exactly N phase-4 edges a reference cycle in lock
            if (locked && locked_before && edges4 != n)
                fail("lock_edges", $sformatf("%0d phase-4 edges in a reference cycle", edges4));
            locked_before = locked;
            edges4 = 0;
        end
    end

    // fraction of the first align read
    int align_fraction = -1;

    always @(posedge dut.clk)
        if (dut.control.align && align_fraction < 0)
            align_fraction = int'(dut.control.fraction);

    // phase samples for the supply-induced jitter
    initial begin
        wait (out != 0);
        if (sample_s > 0.0) begin
            #(sample_from_s);
            forever begin
                $fwrite(out, "P %.15e %.10f\n", $realtime, dut.oscillator.phase_at($realtime));
                #(sample_s);
            end
        end
    end

    // codes and outputs, checked where the logic captures
    always @(negedge dut.clk) begin
        if (release_s >= 0.0) begin
            if ($isunknown({reg_rdata, locked, phase_p, phase_n, dut.band, dut.fine, dut.trim}))
                fail("unknown_output", "unknown bit on an output or a code");
            if (dut.oscillator.running &&
                !(dut.s inside {4'b1110, 4'b1100, 4'b1000, 4'b0000,
                                4'b0001, 4'b0011, 4'b0111, 4'b1111}))
                fail("thermometer", $sformatf("s3..s0 = %b is not a thermometer code", dut.s));
            if (locked && (dut.fine == 7'd0 || dut.fine == 7'd127))
                fail("fine_rail", $sformatf("fine code %0d at a rail in lock", dut.fine));
        end
    end

    // The logic's decoded step must be the model's own phase step, wrong counts corrected.
    always @(negedge dut.clk) begin
        #(0.5e-9);
        if (dut.tracking && !marginal_now && !marginal_before &&
            longint'(dut.control.decode.step) != steps_now - steps_before)
            fail("decode_step", $sformatf("decoded step %0d, DCO moved %0d TDC steps",
                                          dut.control.decode.step, steps_now - steps_before));
    end

    // lock within 3 us of reset release
    initial begin
        wait (release_s >= 0.0);
        if (sim_s - release_s >= LOCK_LIMIT_S) begin
            fork
                begin
                    wait (locked);
                    $fwrite(out, "locked %.15e\n", $realtime);
                end
                begin
                    #(LOCK_LIMIT_S);
                end
            join_any
            if (!locked)
                fail("lock_3us", "locked not asserted within 3 us of reset release");
        end
    end

endmodule
