// Self-checking logic bench: naiphase_ctrl inside the real-number model, loops closed.
// Run with +params=FILE and +cases=NAME,NAME,... Each case prints one PASS or FAIL line and the
// run ends with a DONE line.
module logic_model_tb;

    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, TRIM = 3'd2, BAND = 3'd3, FINE = 3'd4,
                           STATUS = 3'd5, GAIN = 3'd6;
    localparam logic [3:0] S_WAIT = 4'd0, S_RING = 4'd1, S_SEARCH = 4'd2, S_NORM = 4'd3,
                           S_RESTART = 4'd4, S_DISCARD = 4'd5, S_ALIGN = 4'd6, S_TRACK = 4'd7,
                           S_HOLD = 4'd8, S_DOWN = 4'd9, S_FAIL = 4'd10;
    localparam real NS = 1e-9;
    // start-up budget from reset release
    localparam real LOCK_LIMIT_S = 3e-6;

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

    real fref_hz, t_ref, temp_design;
    int  trim_design;
    int  failures = 0, cases = 0;

    // reference with the parameter file's white jitter
    model_params::noise ref_noise;

    initial begin
        real t_edge, jitter;
        fref_hz = model_params::value("fref_hz");
        jitter  = model_params::value("ref_jitter_s");
        t_ref   = 1.0 / fref_hz;
        ref_noise = new(3);
        for (int k = 0; ; k++) begin
            t_edge = (k + 0.5) * t_ref + jitter * ref_noise.normal();
            #(t_edge - $realtime);
            fref = 1'b1;
            #(0.5 * t_ref);
            fref = 1'b0;
        end
    end

    // phase-4 edges of every reference cycle in lock
    int edges4 = 0, bad_cycles = 0, locked_cycles = 0;
    bit locked_before = 1'b0;

    always @(posedge phase_n[0])
        edges4++;

    always @(posedge dut.converter.sclk) begin
        if (locked && locked_before) begin
            locked_cycles++;
            if (edges4 != int'(dut.control.n))
                bad_cycles++;
        end
        locked_before = locked;
        edges4 = 0;
    end

    // gear shift on every tracking cycle: lock-state gains exactly when lock is declared and
    // the reading is plus or minus one half step
    int gear_errors = 0, lock_readings = 0, wide_readings = 0;

    always @(negedge dut.clk) begin
        #(0.6 * NS);
        if (dut.tracking) begin
            if (dut.control.locked && (dut.control.error_half == 10'sd1 ||
                                       dut.control.error_half == -10'sd1))
                lock_readings++;
            else if (dut.control.locked)
                wide_readings++;
            if (dut.control.filter.kp_used !==
                ((dut.control.locked && (dut.control.error_half == 10'sd1 ||
                                         dut.control.error_half == -10'sd1))
                 ? dut.control.filter.kp_lock : dut.control.filter.kp))
                gear_errors++;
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

    task automatic read(input logic [2:0] addr, output logic [7:0] data);
        @(negedge fref);
        reg_addr = addr;
        #(0.1 * NS);
        data = reg_rdata;
    endtask

    // one logic cycle, sampled half a nanosecond after the rising edge
    task automatic cycle();
        @(posedge dut.clk);
        #(0.5 * NS);
    endtask

    // gear errors before the case, and a failed calibration inside it
    int    gear_start;
    string calibration_note = "";

    task automatic report(input string name, input bit pass, input string detail);
        int gear = gear_errors - gear_start;
        cases++;
        if (gear != 0)
            pass = 1'b0;
        if (!pass)
            failures++;
        $display("%s %s: %s, %0d tracking cycles with the wrong gain set%s", pass ? "PASS" : "FAIL",
                 name, detail, gear, calibration_note);
        calibration_note = "";
        $fflush();
    endtask

    // model DCO at the present conditions
    logic [4:0] n_logic;
    logic [3:0] trim_logic;
    assign n_logic    = dut.control.n;
    assign trim_logic = dut.trim;

    function automatic real dco_hz(input int band_code, input real fine_code);
        return dut.oscillator.code_hz(band_code, fine_code, int'(trim_logic)) *
               (1.0 + dut.oscillator.temp_coeff * (dut.temp_c - dut.oscillator.temp_ref)) +
               dut.oscillator.kvdd_dc * dut.vdd_offset_v + dut.dco_offset_hz;
    endfunction

    function automatic real target_hz();
        return real'(n_logic) * fref_hz;
    endfunction

    // a band whose fine-64 frequency lies within one count of 8 cycles of the nearest one
    function automatic bit nearest_band(input int band_code);
        real best = 1e12, distance;
        for (int b = 0; b < 32; b++) begin
            distance = dco_hz(b, 64.0) - target_hz();
            if (distance < 0.0) distance = -distance;
            if (distance < best) best = distance;
        end
        distance = dco_hz(band_code, 64.0) - target_hz();
        if (distance < 0.0) distance = -distance;
        return distance <= best + target_hz() / (64.0 * real'(n_logic));
    endfunction

    // DCO step per fine LSB between codes 32 and 96, in units of fref / 8192
    function automatic int model_gain(input int band_code);
        return int'((dco_hz(band_code, 96.0) - dco_hz(band_code, 32.0)) / 64.0 * 8192.0 / fref_hz);
    endfunction

    function automatic real hz_per_code(input int band_code);
        return (dco_hz(band_code, 96.0) - dco_hz(band_code, 32.0)) / 64.0;
    endfunction

    // reset with the conditions of the parameter file and a DCO offset
    real release_s;

    task automatic power_up(input int n, input real offset_hz);
        rst_n  = 1'b0;
        reg_we = 1'b0;
        dut.temp_c        = temp_design;
        dut.vdd_offset_v  = 0.0;
        dut.vdd_sine_v    = 0.0;
        dut.dco_offset_hz = offset_hz;
        repeat (3) @(posedge fref);
        @(negedge fref);
        rst_n = 1'b1;
        release_s = $realtime;
        repeat (2) @(posedge fref);
        if (n != 16)
            write(DIV, 8'(n));
        if (trim_design != 8)
            write(TRIM, 8'(trim_design));
    endtask

    task automatic wait_lock(input int limit, output int waited);
        waited = 0;
        while (!locked && !dut.control.cal_fail && waited < limit) begin
            cycle();
            waited++;
        end
    endtask

    task automatic wait_state(input logic [3:0] target, input int limit, output bit reached);
        int waited = 0;
        while (dut.control.control.state != target && waited < limit) begin
            cycle();
            waited++;
        end
        reached = dut.control.control.state == target;
    endtask

    // reads on the 3/4 boundary and the mean fine code over a window
    task automatic boundary(input int length, output bit pass, output real mean_fine,
                            output string detail);
        int threes = 0, fours = 0, others = 0;
        mean_fine = 0.0;
        repeat (length) begin
            @(posedge dut.clk);
            #(1.5 * NS);
            if (dut.control.fraction == 3'd3) threes++;
            else if (dut.control.fraction == 3'd4) fours++;
            else others++;
            mean_fine += real'(dut.fine) / length;
        end
        pass = others == 0 && threes >= length / 5 && fours >= length / 5;
        detail = $sformatf("reads of 3/4/other %0d/%0d/%0d", threes, fours, others);
    endtask

    // lock from reset in run, with the checks that every calibration shares
    task automatic calibrate(input int n, output bit pass, output string detail);
        int waited, gain_expected, bad_before;
        bit on_boundary;
        string reads;
        logic [7:0] gain_read;
        real lock_s, code;
        power_up(n, 0.0);
        wait_lock(2000, waited);
        lock_s = $realtime - release_s;
        gain_expected = model_gain(int'(dut.band));
        read(GAIN, gain_read);
        bad_before = bad_cycles;
        boundary(200, on_boundary, code, reads);
        pass = locked && lock_s <= LOCK_LIMIT_S && !dut.control.cal_fail &&
               nearest_band(int'(dut.band)) &&
               int'(gain_read) >= gain_expected - 2 && int'(gain_read) <= gain_expected + 2 &&
               code >= 43.0 && code <= 85.0 && on_boundary && !dut.control.registers.lost &&
               bad_cycles == bad_before;
        detail = $sformatf("locked %.3f us after release, band %0d, lock code %.1f, GAIN %0d (model %0d), %s, %0d of 200 cycles in lock without N phase-4 edges",
                           lock_s * 1e6, dut.band, code, gain_read, gain_expected, reads,
                           bad_cycles - bad_before);
        if (!pass)
            calibration_note = {calibration_note, "; calibration failed: ", detail};
    endtask

    // mode 3 presets from the model: the band nearest fine 64 for the target and its step
    int band_preset, fine_preset, gain_preset;

    task automatic presets();
        real best = 1e9, low, high, middle;
        for (int b = 0; b < 32; b++) begin
            low  = 0.0;
            high = 127.0;
            if (dco_hz(b, low) > target_hz() || dco_hz(b, high) < target_hz())
                continue;
            repeat (50) begin
                middle = 0.5 * (low + high);
                if (dco_hz(b, middle) < target_hz())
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
        gain_preset = model_gain(band_preset);
    endtask

    // cases

    // calibration from reset in run: lock within 3 us, codes in range, N edges a cycle in lock
    task automatic case_calibrate(input int n);
        bit pass;
        string detail;
        calibrate(n, pass, detail);
        calibration_note = "";
        report($sformatf("calibrate_n%0d", n), pass, detail);
    endtask

    // a DCO whose band 0 lies above 3.5 GHz fails the band search at N = 14
    task automatic case_band0_above_3g5();
        int waited, held_band, held_fine;
        bit pass;
        real band0_hz;
        power_up(14, 0.0);
        band0_hz = dco_hz(0, 0.0);
        wait_lock(2000, waited);
        held_band = int'(dut.band);
        held_fine = int'(dut.fine);
        pass = dut.control.cal_fail && !locked && dut.control.status_state == 3'd7 &&
               band0_hz > 3.5e9;
        repeat (200) begin
            cycle();
            pass = pass && int'(dut.band) == held_band && int'(dut.fine) == held_fine &&
                   dut.control.cal_fail && !locked;
        end
        report("band0_above_3g5", pass,
               $sformatf("band 0 at fine 0 %.3f GHz, cal_fail %0d cycles after release, codes held at band %0d fine %0d",
                         band0_hz * 1e-9, waited, held_band, held_fine));
    endtask

    // a DCO whose frequency falls with fine code fails the normalisation, GAIN untouched
    task automatic case_negative_gain();
        int waited;
        logic [7:0] gain_read;
        bit pass;
        power_up(16, 0.0);
        wait_lock(2000, waited);
        read(GAIN, gain_read);
        pass = dut.control.cal_fail && !locked && gain_read == 8'd82 &&
               dut.control.control.state == S_FAIL && model_gain(int'(dut.band)) < 0;
        repeat (100) begin
            cycle();
            pass = pass && dut.control.cal_fail && !locked;
        end
        report("negative_gain", pass,
               $sformatf("model step %0d, cal_fail %0d cycles after release, GAIN left at %0d",
                         model_gain(int'(dut.band)), waited, gain_read));
    endtask

    // mode 3 from the reset presets can't reach the target and fails by the timeout
    task automatic case_mode3_presets(input int n);
        int waited, held;
        bit pass;
        power_up(n, 0.0);
        write(CTRL, 8'h07);
        while (!dut.tracking)
            cycle();
        wait_lock(2000, waited);
        held = int'(dut.fine);
        pass = dut.control.cal_fail && !locked && waited == 512 && dut.band == 5'd16 &&
               (held == 0 || held == 1);
        repeat (100) begin
            cycle();
            pass = pass && int'(dut.fine) == held && dut.control.cal_fail;
        end
        report($sformatf("mode3_presets_n%0d", n), pass,
               $sformatf("cal_fail %0d cycles after tracking began, fine held at %0d", waited, held));
    endtask

    // mode 3 from presets written for the model's curve, as the loop deck runs it
    task automatic case_mode3_written();
        int waited;
        bit pass, on_boundary;
        string reads;
        real code;
        power_up(16, 0.0);
        presets();
        write(GAIN, 8'(gain_preset));
        write(BAND, 8'(band_preset));
        write(FINE, 8'(fine_preset));
        write(CTRL, 8'h07);
        while (!dut.tracking)
            cycle();
        wait_lock(600, waited);
        boundary(200, on_boundary, code, reads);
        pass = locked && waited < 512 && on_boundary && !dut.control.cal_fail;
        report("mode3_written_presets", pass,
               $sformatf("band %0d fine %0d GAIN %0d written, locked %0d cycles after tracking began, %s",
                         band_preset, fine_preset, gain_preset, waited, reads));
    endtask

    // target 0.1% below band 7 at fine 64 at N = 14, locked at -20 C and ramped to 110 C
    task automatic case_band_edge_drift();
        int waited, lowest, highest, lock_band, bad_before;
        bit pass, kept, on_boundary;
        string reads;
        real code, margin;
        power_up(14, 0.0);
        margin = dco_hz(7, 64.0) / target_hz() - 1.0;
        wait_lock(2000, waited);
        lock_band = int'(dut.band);
        boundary(200, on_boundary, code, reads);
        pass = locked && lock_band == 7 && on_boundary && temp_design == -20.0;
        lowest  = 127;
        highest = 0;
        kept    = 1'b1;
        bad_before = bad_cycles;
        for (int i = 0; i < 20000; i++) begin
            cycle();
            dut.temp_c = temp_design + (110.0 - temp_design) * (i + 1) / 20000.0;
            kept = kept && locked;
            if (int'(dut.fine) < lowest) lowest = int'(dut.fine);
            if (int'(dut.fine) > highest) highest = int'(dut.fine);
        end
        boundary(200, on_boundary, code, reads);
        pass = pass && kept && on_boundary && !dut.control.registers.lost &&
               bad_cycles == bad_before;
        report("band_edge_drift",
               pass, $sformatf("band 7 at fine 64 %.2f%% above the target at -20 C, band %0d chosen, fine %0d..%0d over the ramp to 110 C, lock kept %0d, %0d cycles without N edges, %s",
                               margin * 100.0, lock_band, lowest, highest, kept,
                               bad_cycles - bad_before, reads));
    endtask

    // a TRIM write after lock restarts from the bias wait, searches again and locks
    task automatic case_trim_after_lock();
        int waited;
        bit pass, seen_wait, seen_search, on_boundary;
        string detail, reads;
        real code;
        calibrate(16, pass, detail);
        write(TRIM, 8'(trim_design + 1));
        #(0.5 * NS);
        seen_wait = dut.control.control.state == S_WAIT || dut.control.control.state == S_RING;
        cycle();
        seen_wait = seen_wait || dut.control.control.state == S_WAIT;
        seen_search = 1'b0;
        waited = 0;
        while (!locked && !dut.control.cal_fail && waited < 2000) begin
            cycle();
            waited++;
            if (dut.control.control.state == S_SEARCH) seen_search = 1'b1;
        end
        boundary(200, on_boundary, code, reads);
        pass = pass && seen_wait && seen_search && locked && nearest_band(int'(dut.band)) &&
               code >= 43.0 && code <= 85.0 && on_boundary;
        report("trim_after_lock", pass,
               $sformatf("bias wait %0d, band search %0d, locked again after %0d cycles in band %0d, lock code %.1f, %s",
                         seen_wait, seen_search, waited, dut.band, code, reads));
    endtask

    // a DIV change in hold: codes held, the return to run starts at the band search
    task automatic case_div_change_in_hold();
        int waited, held;
        bit pass, still, on_boundary;
        string detail, reads;
        logic [3:0] first;
        real code;
        calibrate(16, pass, detail);
        write(CTRL, 8'h05);
        // the loop launches its last code on the edge that enters HOLD
        cycle();
        held = int'(dut.fine);
        write(DIV, 8'd19);
        still = 1'b1;
        repeat (100) begin
            cycle();
            still = still && dut.control.control.state == S_HOLD && int'(dut.fine) == held;
        end
        write(CTRL, 8'h04);
        cycle();
        first = dut.control.control.state;
        wait_lock(2000, waited);
        boundary(200, on_boundary, code, reads);
        pass = pass && still && first == S_SEARCH && locked && nearest_band(int'(dut.band)) &&
               on_boundary;
        report("div_change_in_hold", pass,
               $sformatf("held %0d in hold, first state on return %0d, locked at N = 19 after %0d cycles in band %0d, %s",
                         still, first, waited, dut.band, reads));
    endtask

    // a reset during normalisation returns every output and register to its reset value
    task automatic case_reset_during_norm();
        int waited;
        bit pass, reached, good, on_boundary;
        string reads;
        real code;
        power_up(16, 0.0);
        wait_state(S_NORM, 1000, reached);
        repeat (20) @(posedge dut.clk);
        #(1.3 * NS);
        rst_n = 1'b0;
        #(0.1 * NS);
        pass = reached && dut.band === 5'd16 && dut.fine === 7'd64 && dut.trim === 4'd8 &&
               dut.dco_en === 1'b1 && locked === 1'b0 && dut.tracking === 1'b0;
        for (int address = 0; address < 7; address++) begin
            reg_addr = 3'(address);
            #(0.1 * NS);
            case (address)
                0: good = reg_rdata === 8'h04;
                1: good = reg_rdata === 8'd16;
                2: good = reg_rdata === 8'd8;
                3: good = reg_rdata === 8'd16;
                4: good = reg_rdata === 8'd64;
                5: good = reg_rdata === 8'd0;
                default: good = reg_rdata === 8'd82;
            endcase
            pass = pass && good;
        end
        repeat (3) @(posedge fref);
        @(negedge fref);
        rst_n = 1'b1;
        release_s = $realtime;
        wait_lock(2000, waited);
        boundary(200, on_boundary, code, reads);
        pass = pass && locked && $realtime - release_s <= LOCK_LIMIT_S + 200 * t_ref &&
               nearest_band(int'(dut.band)) && on_boundary;
        report("reset_during_norm", pass,
               $sformatf("reset values in normalisation %0d, locked %0d cycles after release in band %0d, %s",
                         reached, waited, dut.band, reads));
    endtask

    // hold or power-down after lock: code within 8 LSB afterwards, no loss, no new search
    task automatic case_pause(input bit down, input int length);
        int held, lowest, highest;
        bit pass, calibrated, searched, paused, on_boundary;
        string detail, reads;
        real code;
        calibrate(16, calibrated, detail);
        write(CTRL, down ? 8'h06 : 8'h05);
        cycle();
        held = int'(dut.fine);
        repeat (length) @(posedge fref);
        paused = (down ? !dut.dco_en : int'(dut.fine) == held) && !dut.tracking;
        write(CTRL, 8'h04);
        lowest   = held;
        highest  = held;
        searched = 1'b0;
        repeat (800) begin
            cycle();
            if (dut.control.control.state == S_SEARCH) searched = 1'b1;
            if (dut.tracking) begin
                if (int'(dut.fine) < lowest) lowest = int'(dut.fine);
                if (int'(dut.fine) > highest) highest = int'(dut.fine);
            end
        end
        boundary(200, on_boundary, code, reads);
        pass = calibrated && paused && !searched && locked && !dut.control.registers.lost &&
               highest - held <= 8 && held - lowest <= 8 && on_boundary;
        report(down ? "power_down_1000" : "hold_10000", pass,
               $sformatf("calibration %0d, paused %0d, held %0d, after %0d..%0d, locked %0d, lost %0d, band search rerun %0d, %s",
                         calibrated, paused, held, lowest, highest, locked, dut.control.registers.lost,
                         searched, reads));
    endtask

    // DIV rewritten with its own value keeps lock
    task automatic case_div_same_value();
        bit pass, kept;
        string detail;
        calibrate(16, pass, detail);
        write(DIV, 8'd16);
        kept = 1'b1;
        repeat (300) begin
            cycle();
            kept = kept && locked && dut.control.control.state == S_TRACK;
        end
        report("div_same_value", pass && kept, $sformatf("lock kept for 300 cycles %0d", kept));
    endtask

    // DIV values outside 14 to 19 are refused, set cfg_error and change nothing else
    logic [7:0] saved [0:6];
    int         refused_values [0:3] = '{0, 13, 20, 31};

    task automatic case_div_refused();
        bit pass, good;
        string detail, values;
        logic [7:0] value;
        int refused, bad;
        refused = 0;
        calibrate(16, pass, detail);
        values = "";
        for (int i = 0; i < 7; i++) begin
            read(3'(i), value);
            saved[i] = value;
        end
        for (int k = 0; k < 4; k++) begin
            bad = refused_values[k];
            write(DIV, 8'(bad));
            repeat (20) cycle();
            good = dut.control.registers.cfg_error && locked && !dut.control.registers.lost &&
                   dut.control.n == 5'd16 && dut.control.control.state == S_TRACK;
            // FINE moves with the loop, and STATUS holds cfg_error itself
            for (int i = 0; i < 7; i++) begin
                read(3'(i), value);
                if (i != 4 && i != 5 && value != saved[i])
                    good = 1'b0;
            end
            write(STATUS, 8'h00);
            repeat (2) cycle();
            good = good && !dut.control.registers.cfg_error && locked;
            if (good)
                refused++;
            values = $sformatf("%s %0d:%0d", values, bad, good);
        end
        report("div_refused", pass && refused == 4,
               $sformatf("refused and flagged (value:ok)%s, lock kept", values));
    endtask

    // GAIN written 0 and 255 in mode 3: clamped, bounded gains, and the loop still locks
    // At 255 the filter runs at half the loop gain, so its reads are taken after 200 cycles
    // of settling in lock.
    task automatic case_gain_bounds();
        bit pass, on_boundary;
        string reads, detail;
        logic [7:0] value;
        int waited, kp[2], kp_lock[2];
        logic [7:0] written[2];
        real code;
        written[0] = 8'd0;
        written[1] = 8'd255;
        pass = 1'b1;
        detail = "";
        for (int k = 0; k < 2; k++) begin
            power_up(16, 0.0);
            presets();
            write(GAIN, written[k]);
            write(BAND, 8'(band_preset));
            write(FINE, 8'(fine_preset));
            write(CTRL, 8'h07);
            while (!dut.tracking)
                cycle();
            read(GAIN, value);
            kp[k]      = int'(dut.control.filter.kp);
            kp_lock[k] = int'(dut.control.filter.kp_lock);
            wait_lock(600, waited);
            if (k == 1)
                repeat (200) cycle();
            boundary(200, on_boundary, code, reads);
            pass = pass && value == (k == 0 ? 8'd41 : 8'd164) &&
                   kp[k] == (k == 0 ? 410 : 102) && kp_lock[k] > 0 && kp_lock[k] < kp[k] / 4 &&
                   locked && waited < 512 && on_boundary;
            detail = $sformatf("%s%sGAIN %0d reads %0d, kp %0d/256, lock-state kp %0d/256, locked after %0d cycles, %s",
                               detail, k == 0 ? "" : "; ", written[k], value, kp[k], kp_lock[k],
                               waited, reads);
        end
        report("gain_bounds", pass, detail);
    endtask

    // a frequency step while locked, of the DCO itself or through the DC pushing
    task automatic case_step(input string name, input bit supply, input real size);
        bit pass, kept;
        string detail;
        real step_hz;
        int bad_before;
        calibrate(16, pass, detail);
        @(negedge fref);
        if (supply) begin
            step_hz = dut.oscillator.kvdd_dc * size;
            dut.vdd_offset_v = size;
        end else begin
            step_hz = size * hz_per_code(int'(dut.band));
            dut.dco_offset_hz = step_hz;
        end
        kept = 1'b1;
        bad_before = bad_cycles;
        repeat (1000) begin
            cycle();
            kept = kept && locked;
        end
        pass = pass && kept && !dut.control.registers.lost;
        report(name, pass,
               $sformatf("step of %.1f MHz (%.1f fine codes), lock kept %0d, lost %0d, %0d locked cycles without N edges",
                         step_hz * 1e-6, step_hz / hz_per_code(int'(dut.band)), kept,
                         dut.control.registers.lost, bad_cycles - bad_before));
    endtask

    // DC supply steps after lock, from the plan's 15 MHz up to the 30 mV case, each from a
    // fresh calibration and held for 1000 cycles
    real supply_steps_v [0:9] = '{7.5e-3, 10e-3, 12.5e-3, 15e-3, 17.5e-3, 20e-3, 22.5e-3, 25e-3,
                                  27.5e-3, 30e-3};

    task automatic case_supply_step_sizes();
        bit pass, calibrated, kept, plan_kept;
        string detail, outcome;
        plan_kept = 1'b0;
        outcome   = "";
        for (int k = 0; k < 10; k++) begin
            calibrate(16, calibrated, detail);
            @(negedge fref);
            dut.vdd_offset_v = supply_steps_v[k];
            kept = 1'b1;
            repeat (1000) begin
                cycle();
                kept = kept && locked;
            end
            kept = kept && !dut.control.registers.lost;
            if (k == 0)
                plan_kept = kept;
            $display("  supply step %.1f mV, %.1f MHz (%.1f fine codes): calibration %0d, lock kept %0d",
                     supply_steps_v[k] * 1e3, dut.oscillator.kvdd_dc * supply_steps_v[k] * 1e-6,
                     dut.oscillator.kvdd_dc * supply_steps_v[k] / hz_per_code(int'(dut.band)),
                     calibrated, kept);
            outcome = $sformatf("%s%s%.1f:%0d", outcome, k == 0 ? "" : " ",
                                supply_steps_v[k] * 1e3, kept);
        end
        pass = plan_kept;
        calibration_note = "";
        report("supply_step_sizes", pass,
               $sformatf("lock kept (mV:kept) %s at %.1f GHz/V", outcome,
                         dut.oscillator.kvdd_dc * 1e-9));
    endtask

    // a 6% frequency step after lock: with relock on, recalibration into a new band, with
    // relock off the loss is only flagged
    task automatic case_loss(input bit relock);
        bit pass, calibrated, searched, lost_seen;
        string detail;
        logic [7:0] value;
        calibrate(16, calibrated, detail);
        pass = calibrated;
        if (!relock)
            write(CTRL, 8'h00);
        @(negedge fref);
        dut.dco_offset_hz = -0.06 * target_hz();
        searched  = 1'b0;
        lost_seen = 1'b0;
        repeat (1500) begin
            cycle();
            if (dut.control.control.state == S_SEARCH) searched = 1'b1;
            if (dut.control.registers.lost) lost_seen = 1'b1;
        end
        read(STATUS, value);
        if (relock)
            pass = pass && searched && lost_seen && value[1] && locked &&
                   !dut.control.cal_fail && nearest_band(int'(dut.band));
        else
            pass = pass && !searched && lost_seen && value[1] && dut.tracking &&
                   !dut.control.cal_fail;
        write(STATUS, 8'h00);
        #(0.5 * NS);
        pass = pass && !dut.control.registers.lost;
        report(relock ? "loss_relock" : "loss_no_relock", pass,
               $sformatf("calibration %0d, lost flagged %0d, band search rerun %0d, locked %0d, band %0d (nearest %0d), lost cleared by a STATUS write %0d",
                         calibrated, lost_seen, searched, locked, dut.band,
                         nearest_band(int'(dut.band)), !dut.control.registers.lost));
    endtask

    // every mode change from every state
    // An origin is a sequencer state, the mode it runs in, whether lock is declared and
    // whether the DCO fails calibration (offset by 0.8 GHz, so band 0 lies above 3.5 GHz).
    int    origin_state[$], origin_mode[$], origin_locked[$], origin_failing[$];
    string origin_name[$];

    task automatic add_origin(input logic [3:0] state, input int mode, input int is_locked,
                              input int failing, input string name);
        origin_state.push_back(int'(state));
        origin_mode.push_back(mode);
        origin_locked.push_back(is_locked);
        origin_failing.push_back(failing);
        origin_name.push_back(name);
    endtask

    // a fresh start driven into the origin state, so that the next write is seen in it
    task automatic reach(input int index, output bit reached);
        int waited;
        logic [3:0] state;
        state   = 4'(origin_state[index]);
        reached = 1'b0;
        if (origin_failing[index] != 0)
            power_up(14, 0.8e9);
        else
            power_up(16, 0.0);
        if (origin_mode[index] == 3) begin
            if (state != S_FAIL) begin
                presets();
                write(BAND, 8'(band_preset));
            end
            write(CTRL, 8'h07);
        end
        if (state == S_HOLD || state == S_DOWN) begin
            wait_lock(2000, waited);
            write(CTRL, state == S_HOLD ? 8'h05 : 8'h06);
        end
        if (origin_locked[index] != 0) begin
            wait_lock(2000, waited);
            reached = locked && dut.control.control.state == state;
            return;
        end
        // one-cycle states are reached from the cycle before them
        for (int k = 0; k < 5000; k++) begin
            cycle();
            case (state)
                S_RESTART: reached = origin_mode[index] == 3
                                     ? dut.control.control.state == S_WAIT &&
                                       dut.control.control.wait_count == 7'd7
                                     : dut.control.control.state == S_NORM &&
                                       dut.control.norm_done && dut.control.gain_ready;
                S_DISCARD: reached = dut.control.control.state == S_RESTART;
                S_ALIGN:   reached = dut.control.control.state == S_DISCARD;
                S_TRACK:   reached = dut.control.control.state == S_ALIGN;
                default:   reached = dut.control.control.state == state;
            endcase
            if (reached) break;
        end
    endtask

    function automatic logic [3:0] next_state(input logic [3:0] origin, input int target);
        if (target == 2) return S_DOWN;
        if (origin == S_DOWN) return S_WAIT;
        if (target == 1) return origin == S_WAIT ? S_WAIT : S_HOLD;
        if (origin == S_HOLD) return S_RESTART;
        return S_WAIT;
    endfunction

    task automatic case_mode_changes();
        int combinations = 0, failed = 0;
        add_origin(S_WAIT, 0, 0, 0, "wait");
        add_origin(S_RING, 0, 0, 0, "ring");
        add_origin(S_SEARCH, 0, 0, 0, "search");
        add_origin(S_NORM, 0, 0, 0, "norm");
        add_origin(S_RESTART, 0, 0, 0, "restart");
        add_origin(S_DISCARD, 0, 0, 0, "discard");
        add_origin(S_ALIGN, 0, 0, 0, "align");
        add_origin(S_TRACK, 0, 0, 0, "track");
        add_origin(S_TRACK, 0, 1, 0, "locked");
        add_origin(S_FAIL, 0, 0, 1, "fail");
        add_origin(S_HOLD, 1, 0, 0, "hold");
        add_origin(S_DOWN, 2, 0, 0, "down");
        add_origin(S_WAIT, 3, 0, 0, "wait_mode3");
        add_origin(S_RESTART, 3, 0, 0, "restart_mode3");
        add_origin(S_TRACK, 3, 0, 0, "track_mode3");
        add_origin(S_TRACK, 3, 1, 0, "locked_mode3");
        add_origin(S_FAIL, 3, 0, 0, "fail_mode3");
        for (int i = 0; i < origin_state.size(); i++) begin
            for (int target = 0; target < 4; target++) begin
                bit reached, good, settled;
                logic [3:0] seen, after, expected;
                if (target == origin_mode[i]) continue;
                reach(i, reached);
                @(negedge fref);
                reg_addr  = CTRL;
                reg_wdata = {5'd0, 1'b1, 2'(target)};
                reg_we    = 1'b1;
                cycle();
                reg_we = 1'b0;
                seen = dut.control.control.state;
                cycle();
                after    = dut.control.control.state;
                expected = next_state(4'(origin_state[i]), target);

                // outcome
                settled = 1'b0;
                for (int waited = 0; waited < 3000 && !settled; waited++) begin
                    cycle();
                    case (target)
                        0: settled = origin_failing[i] != 0 ? dut.control.cal_fail : locked;
                        1: settled = dut.control.control.state == S_HOLD;
                        2: settled = dut.control.control.state == S_DOWN && !dut.dco_en;
                        default: settled = dut.tracking || dut.control.cal_fail;
                    endcase
                end
                good = reached && seen == 4'(origin_state[i]) && after == expected && settled &&
                       !$isunknown({reg_rdata, dut.band, dut.fine, dut.trim, dut.dco_en, locked,
                                    dut.tracking});
                combinations++;
                if (!good) begin
                    failed++;
                    $display("  %s to mode %0d: reached %0d, seen in %0d, then %0d (expected %0d), outcome %0d",
                             origin_name[i], target, reached, seen, after, expected, settled);
                end
            end
        end
        report("mode_changes", failed == 0,
               $sformatf("%0d changes from %0d origins, %0d failed", combinations,
                         origin_state.size(), failed));
    endtask

    // both gain sets seen in lock over the cases of the run
    task automatic case_gear_shift();
        gear_start = 0;
        report("gear_shift", lock_readings > 0 && wide_readings > 0,
               $sformatf("%0d readings in lock at plus or minus half a step, %0d wider, over the run",
                         lock_readings, wide_readings));
    endtask

    // case list
    task automatic run_case(input string name);
        gear_start = gear_errors;
        case (name)
            "calibrate_n14":          case_calibrate(14);
            "calibrate_n16":          case_calibrate(16);
            "calibrate_n19":          case_calibrate(19);
            "band0_above_3g5":        case_band0_above_3g5();
            "negative_gain":          case_negative_gain();
            "mode3_presets_n14":      case_mode3_presets(14);
            "mode3_presets_n16":      case_mode3_presets(16);
            "mode3_written_presets":  case_mode3_written();
            "band_edge_drift":        case_band_edge_drift();
            "trim_after_lock":        case_trim_after_lock();
            "div_change_in_hold":     case_div_change_in_hold();
            "reset_during_norm":      case_reset_during_norm();
            "hold_10000":             case_pause(1'b0, 10000);
            "power_down_1000":        case_pause(1'b1, 1000);
            "div_same_value":         case_div_same_value();
            "div_refused":            case_div_refused();
            "gain_bounds":            case_gain_bounds();
            "frequency_step_6_codes": case_step("frequency_step_6_codes", 1'b0, 6.0);
            "supply_step_30mv":       case_step("supply_step_30mv", 1'b1, 30e-3);
            "supply_step_sizes":      case_supply_step_sizes();
            "loss_relock":            case_loss(1'b1);
            "loss_no_relock":         case_loss(1'b0);
            "mode_changes":           case_mode_changes();
            "gear_shift":             case_gear_shift();
            default: $fatal(1, "logic_model_tb: unknown case %s", name);
        endcase
    endtask

    initial begin
        string list;
        int    start;
        temp_design = model_params::value("temp_c");
        trim_design = int'(model_params::value("trim"));
        if (!$value$plusargs("cases=%s", list))
            $fatal(1, "logic_model_tb: no +cases=NAME,NAME,...");
        $display("params %s", model_params::source);
        start = 0;
        for (int i = 0; i <= list.len(); i++) begin
            if (i == list.len() || list.getc(i) == ",") begin
                if (i == start)
                    $fatal(1, "logic_model_tb: empty case name in %s", list);
                run_case(list.substr(start, i - 1));
                start = i + 1;
            end
        end
        $display("DONE cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule
