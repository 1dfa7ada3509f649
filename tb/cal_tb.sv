`timescale 1ns / 1ps
// Calibration, lock detection and sequencer testbench of naiphase_ctrl around the behavioural
// DCO. Each case is a task, prints PASS or FAIL on one line, and the run ends with a DONE line.
module cal_tb;

    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, TRIM = 3'd2, BAND = 3'd3, FINE = 3'd4,
                           STATUS = 3'd5, GAIN = 3'd6;
    localparam logic [3:0] S_WAIT = 4'd0, S_RING = 4'd1, S_SEARCH = 4'd2, S_NORM = 4'd3,
                           S_RESTART = 4'd4, S_DISCARD = 4'd5, S_ALIGN = 4'd6, S_TRACK = 4'd7,
                           S_HOLD = 4'd8, S_DOWN = 4'd9, S_FAIL = 4'd10;
    // band 16 at fine 64 sits 5.4% above 4 GHz, as the reset presets do on the ring
    localparam real RATIO_16 = 16.86;
    // start-up budget of 3 us from reset release
    localparam int LOCK_LIMIT = 750;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] s;
    logic [4:0] count;
    logic [4:0] band;
    logic [6:0] fine;
    logic [3:0] trim;
    logic       dco_en, locked, tracking;

    always #2 clk = ~clk;

    naiphase_ctrl dut (
        .clk, .rst_n, .s, .count, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .trim, .dco_en, .locked, .tracking
    );

    dco_model dco (.clk, .band, .fine, .trim, .dco_en, .s, .count);

    int failures = 0;
    int cases = 0;
    int cycle = 0;

    always @(posedge clk) cycle <= cycle + 1;

    // gear shift, checked on every tracking cycle of every case
    int gear_errors = 0, lock_readings = 0, wide_readings = 0;
    always @(negedge clk) begin
        #0.6;
        if (dut.tracking && dut.locked) begin
            if (dut.error_half == 1 || dut.error_half == -1)
                lock_readings = lock_readings + 1;
            else
                wide_readings = wide_readings + 1;
        end
        if (dut.tracking) begin
            if (dut.filter.kp_used !== ((dut.locked && (dut.error_half == 1 || dut.error_half == -1))
                                        ? dut.filter.kp_lock : dut.filter.kp))
                gear_errors = gear_errors + 1;
        end
    end

    // register access
    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [2:0] addr, output logic [7:0] data);
        @(negedge clk);
        reg_addr = addr;
        #0.1;
        data = reg_rdata;
    endtask

    task automatic report(input string name, input bit pass, input string detail);
        cases = cases + 1;
        if (!pass)
            failures = failures + 1;
        $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
        $fflush();
    endtask

    // reset with a DCO on the calibration law
    task automatic power_up(input int n, input real ratio_16, input real gain_true, input int wrap_chance);
        rst_n = 1'b0;
        reg_we = 1'b0;
        dco.configure_curve(ratio_16, gain_true, wrap_chance);
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        if (n != 16)
            write(DIV, 8'(n));
    endtask

    // band whose fine-64 ratio lies nearest the target, as the search must choose
    function automatic int nearest_band(input int n);
        int best = 0;
        real best_distance = 1.0e9;
        for (int b = 0; b < 32; b++) begin
            real distance;
            distance = dco.ratio_at(b, 64, int'(trim)) - n;
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = b;
            end
        end
        return best;
    endfunction

    // lock code the DCO needs in a band
    function automatic real needed_code(input int n, input int b);
        real per_code;
        per_code = dco.ratio_at(b, 65, int'(trim)) - dco.ratio_at(b, 64, int'(trim));
        return 64.0 + (n - dco.ratio_at(b, 64, int'(trim))) / per_code;
    endfunction

    function automatic int expected_gain(input int b);
        return int'((dco.ratio_at(b, 96, int'(trim)) - dco.ratio_at(b, 32, int'(trim))) / 64.0 * 8192.0);
    endfunction

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!locked && !dut.cal_fail && cycles < limit) begin
            @(posedge clk);
            #0.5;
            cycles++;
        end
    endtask

    task automatic wait_state(input logic [3:0] target, input int limit, output bit reached);
        int waited = 0;
        while (dut.control.state != target && waited < limit) begin
            @(posedge clk);
            #0.5;
            waited++;
        end
        reached = dut.control.state == target;
    endtask

    // reads on the 3/4 boundary over a window
    task automatic boundary(input int cycles, output bit pass, output string detail);
        int threes = 0, fours = 0, others = 0;
        repeat (cycles) begin
            @(posedge clk);
            #1.5;
            if (dco.fraction == 3) threes++;
            else if (dco.fraction == 4) fours++;
            else others++;
        end
        pass = others == 0 && threes >= cycles / 5 && fours >= cycles / 5;
        detail = $sformatf("reads of 3/4/other %0d/%0d/%0d", threes, fours, others);
    endtask

    // lock from reset in run, with the checks every calibration case shares
    task automatic calibrate(input int n, input real ratio_16, input int wrap_chance,
                             output bit pass, output string detail);
        int cycles, expected, gain_expected;
        bit on_boundary;
        string reads;
        logic [7:0] gain_read;
        real code;
        power_up(n, ratio_16, 82.0, wrap_chance);
        wait_lock(3000, cycles);
        expected = nearest_band(n);
        gain_expected = expected_gain(int'(band));
        code = needed_code(n, int'(band));
        read(GAIN, gain_read);
        boundary(200, on_boundary, reads);
        pass = locked && cycles <= LOCK_LIMIT && band == 5'(expected) && !dut.cal_fail &&
               int'(gain_read) >= gain_expected - 2 && int'(gain_read) <= gain_expected + 2 &&
               code >= 43.0 && code <= 85.0 && on_boundary && !dut.registers.lost;
        detail = $sformatf("locked %0d cycles after release, band %0d (nearest %0d), lock code %.1f, GAIN %0d (DCO %0d), %s",
                           cycles, band, expected, code, gain_read, gain_expected, reads);
    endtask

    // cases

    // calibration from reset locks in the band nearest fine 64
    task automatic case_calibrate(input int n);
        bit pass;
        string detail;
        calibrate(n, RATIO_16, 0, pass, detail);
        report($sformatf("calibrate_n%0d", n), pass, detail);
    endtask

    // calibration with half the reads near the wrap one cycle off
    task automatic case_calibrate_wrap_reads();
        bit pass;
        string detail;
        calibrate(16, RATIO_16, 20, pass, detail);
        report("calibrate_wrap_reads", pass, $sformatf("%0d reads one cycle off, %s", dco.wrap_errors, detail));
    endtask

    // a DCO whose band 0 lies above 3.5 GHz fails the band search at N = 14
    task automatic case_band0_above_3g5();
        int cycles, held_band, held_fine;
        bit pass;
        power_up(14, 20.5, 82.0, 0);
        wait_lock(3000, cycles);
        held_band = int'(band);
        held_fine = int'(fine);
        pass = dut.cal_fail && !locked && dut.status_state == 3'd7 && dco.ratio_at(0, 64, 8) * 250.0 > 3500.0;
        repeat (200) begin
            @(posedge clk);
            pass = pass && int'(band) == held_band && int'(fine) == held_fine && dut.cal_fail;
        end
        report("band0_above_3g5", pass, $sformatf("band 0 at %.0f MHz, cal_fail after %0d cycles, codes held at band %0d fine %0d",
                                                 dco.ratio_at(0, 64, 8) * 250.0, cycles, held_band, held_fine));
    endtask

    // a DCO whose frequency falls with fine code fails the normalisation
    task automatic case_negative_gain();
        int cycles;
        logic [7:0] gain_read;
        bit pass;
        power_up(16, RATIO_16, -82.0, 0);
        wait_lock(3000, cycles);
        read(GAIN, gain_read);
        pass = dut.cal_fail && !locked && gain_read == 8'd82 && dut.control.state == S_FAIL;
        repeat (100) @(posedge clk);
        pass = pass && dut.cal_fail && !locked;
        report("negative_gain", pass, $sformatf("cal_fail after %0d cycles, GAIN left at %0d", cycles, gain_read));
    endtask

    // mode 3 from the reset presets cannot reach N = 14 or 16 and times out
    task automatic case_mode3_presets(input int n);
        int cycles, start_cycle, fail_cycle, held;
        bit pass;
        power_up(n, RATIO_16, 82.0, 0);
        write(CTRL, 8'h07);
        while (!tracking) begin
            @(posedge clk);
            #0.5;
        end
        start_cycle = cycle;
        wait_lock(3000, cycles);
        fail_cycle = cycle;
        held = int'(fine);
        pass = dut.cal_fail && !locked && fail_cycle - start_cycle == 512 && band == 5'd16 &&
               (held == 0 || held == 1);
        repeat (100) begin
            @(posedge clk);
            pass = pass && int'(fine) == held && dut.cal_fail;
        end
        report($sformatf("mode3_presets_n%0d", n), pass,
               $sformatf("cal_fail %0d cycles after tracking began, fine held at %0d", fail_cycle - start_cycle, held));
    endtask

    // a TRIM write after lock restarts from the bias wait and locks again
    task automatic case_trim_after_lock();
        int cycles;
        bit pass, seen_wait, seen_search;
        string detail;
        calibrate(16, RATIO_16, 0, pass, detail);
        write(TRIM, 8'd9);
        #0.5;
        seen_wait = dut.control.state == S_WAIT || dut.control.state == S_RING;
        @(posedge clk);
        #0.5;
        seen_wait = seen_wait || dut.control.state == S_WAIT;
        seen_search = 1'b0;
        cycles = 0;
        while (!locked && !dut.cal_fail && cycles < 3000) begin
            @(posedge clk);
            #0.5;
            cycles++;
            if (dut.control.state == S_SEARCH) seen_search = 1'b1;
        end
        pass = pass && seen_wait && seen_search && locked && band == 5'(nearest_band(16)) &&
               needed_code(16, int'(band)) >= 43.0 && needed_code(16, int'(band)) <= 85.0;
        report("trim_after_lock", pass, $sformatf("bias wait %0d, band search %0d, locked again after %0d cycles in band %0d, lock code %.1f",
                                                  seen_wait, seen_search, cycles, band, needed_code(16, int'(band))));
    endtask

    // a DIV change in hold calibrates from the band search on the return to run
    task automatic case_div_change_in_hold();
        int cycles, held;
        bit pass, reached, still;
        string detail;
        logic [3:0] first;
        calibrate(16, RATIO_16, 0, pass, detail);
        write(CTRL, 8'h05);
        // The loop launches its last code on the edge that enters HOLD, so read it one edge later.
        do @(posedge clk); while (dut.control.state != S_HOLD);
        @(posedge clk);
        held = int'(fine);
        write(DIV, 8'd19);
        still = 1'b1;
        repeat (100) begin
            @(posedge clk);
            still = still && dut.control.state == S_HOLD && int'(fine) == held;
        end
        write(CTRL, 8'h04);
        @(posedge clk);
        #0.5;
        first = dut.control.state;
        wait_lock(3000, cycles);
        pass = pass && still && first == S_SEARCH && locked && band == 5'(nearest_band(19));
        report("div_change_in_hold", pass, $sformatf("held %0d in hold, first state on return %0d, locked at N = 19 after %0d cycles in band %0d (nearest %0d)",
                                                     still, first, cycles, band, nearest_band(19)));
    endtask

    // a reset during normalisation returns every output to its reset value
    task automatic case_reset_during_norm();
        int cycles;
        bit pass, reached, good;
        string detail;
        logic [7:0] value;
        power_up(16, RATIO_16, 82.0, 0);
        wait_state(S_NORM, 1000, reached);
        repeat (20) @(posedge clk);
        #1.3 rst_n = 1'b0;
        #0.1;
        pass = reached && band === 5'd16 && fine === 7'd64 && trim === 4'd8 && dco_en === 1'b1 &&
               locked === 1'b0 && tracking === 1'b0;
        for (int address = 0; address < 7; address++) begin
            reg_addr = 3'(address);
            #0.1;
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
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        wait_lock(3000, cycles);
        read(STATUS, value);
        pass = pass && locked && band == 5'(nearest_band(16));
        report("reset_during_norm", pass, $sformatf("reset values in normalisation %0d, locked %0d cycles after release, STATUS 0x%02h",
                                                     reached, cycles, value));
    endtask

    // DIV rewritten with its own value keeps lock
    task automatic case_div_same_value();
        bit pass, kept;
        string detail;
        calibrate(16, RATIO_16, 0, pass, detail);
        write(DIV, 8'd16);
        kept = 1'b1;
        repeat (300) begin
            @(posedge clk);
            kept = kept && locked && dut.control.state == S_TRACK;
        end
        report("div_same_value", pass && kept, $sformatf("lock kept for 300 cycles %0d", kept));
    endtask

    // DIV values outside 14 to 19 are refused and only set cfg_error
    logic [7:0] saved [0:6];
    int         refused_values [0:3] = '{0, 13, 20, 31};

    task automatic case_div_refused();
        bit pass, good;
        string detail, values;
        logic [7:0] value;
        int refused, bad;
        refused = 0;
        calibrate(16, RATIO_16, 0, pass, detail);
        values = "";
        for (int i = 0; i < 7; i++) begin
            read(3'(i), value);
            saved[i] = value;
        end
        for (int k = 0; k < 4; k++) begin
            bad = refused_values[k];
            write(DIV, 8'(bad));
            repeat (20) @(posedge clk);
            #0.5;
            good = dut.registers.cfg_error && locked && !dut.registers.lost && dut.n == 5'd16 &&
                   dut.control.state == S_TRACK;
            for (int i = 0; i < 7; i++) begin
                read(3'(i), value);
                if (i != 4 && i != 5 && value != saved[i])
                    good = 1'b0;
            end
            write(STATUS, 8'h00);
            repeat (2) @(posedge clk);
            #0.5;
            good = good && !dut.registers.cfg_error && locked;
            if (good)
                refused = refused + 1;
            values = $sformatf("%s %0d:%0d", values, bad, good);
        end
        report("div_refused", pass && refused == 4, $sformatf("refused and flagged (value:ok)%s, lock kept", values));
    endtask

    // GAIN written 0 and 255 gives bounded gains in both gear settings
    task automatic case_gain_bounds();
        bit pass;
        logic [7:0] value;
        int kp_low, lock_low, kp_high, lock_high;
        power_up(16, RATIO_16, 82.0, 0);
        write(GAIN, 8'd0);
        repeat (12) @(posedge clk);
        read(GAIN, value);
        kp_low = int'(dut.filter.kp);
        lock_low = int'(dut.filter.kp_lock);
        pass = value == 8'd41;
        write(GAIN, 8'd255);
        repeat (12) @(posedge clk);
        read(GAIN, value);
        kp_high = int'(dut.filter.kp);
        lock_high = int'(dut.filter.kp_lock);
        pass = pass && value == 8'd164 && kp_low == 410 && kp_high == 102 &&
               lock_low == (410 * 13 + 32) / 64 && lock_high == (102 * 13 + 32) / 64;
        report("gain_bounds", pass, $sformatf("kp %0d and %0d/256, lock-state kp %0d and %0d/256", kp_low, kp_high,
                                              lock_low, lock_high));
    endtask

    // hold and power-down after lock: code within 8 LSB afterwards and no loss
    task automatic case_pause(input bit down, input int length);
        int held, lowest, highest, cycles;
        bit pass, searched, on_boundary;
        string detail, reads;
        calibrate(16, RATIO_16, 0, pass, detail);
        write(CTRL, down ? 8'h06 : 8'h05);
        do @(posedge clk); while (dut.control.state != (down ? S_DOWN : S_HOLD));
        @(posedge clk);
        held = int'(fine);
        repeat (length) @(posedge clk);
        pass = pass && (down ? !dco_en : int'(fine) == held) && !tracking;
        write(CTRL, 8'h04);
        lowest = held;
        highest = held;
        searched = 1'b0;
        repeat (800) begin
            @(posedge clk);
            #0.5;
            if (dut.control.state == S_SEARCH) searched = 1'b1;
            if (tracking) begin
                if (int'(fine) < lowest) lowest = int'(fine);
                if (int'(fine) > highest) highest = int'(fine);
            end
        end
        boundary(200, on_boundary, reads);
        pass = pass && !searched && locked && !dut.registers.lost && highest - held <= 8 &&
               held - lowest <= 8 && on_boundary;
        report(down ? "power_down_1000" : "hold_10000", pass,
               $sformatf("held %0d, after %0d..%0d, locked %0d, lost %0d, band search rerun %0d, %s",
                         held, lowest, highest, locked, dut.registers.lost, searched, reads));
    endtask

    // a band at the edge: target 0.1% below band 7 at N = 14, then 1.5% of drift while locked
    task automatic case_band_edge_drift();
        int cycles, lowest, highest, lock_band;
        bit pass, on_boundary, kept;
        string detail, reads;
        real ratio_16, code;
        // band 7 at fine 64 is 0.1% above 14
        ratio_16 = 14.0 * 1.001 * 55.0 / 46.0;
        power_up(14, ratio_16, 82.0, 0);
        wait_lock(3000, cycles);
        lock_band = int'(band);
        code = needed_code(14, lock_band);
        pass = locked && lock_band == 7;
        lowest = 127;
        highest = 0;
        kept = 1'b1;
        for (int i = 0; i < 4000; i++) begin
            @(posedge clk);
            dco.offset = -0.015 * 14.0 * (i + 1) / 4000.0;
            #0.5;
            kept = kept && locked;
            if (int'(fine) < lowest) lowest = int'(fine);
            if (int'(fine) > highest) highest = int'(fine);
        end
        boundary(200, on_boundary, reads);
        pass = pass && kept && !dut.registers.lost && on_boundary;
        report("band_edge_drift", pass, $sformatf("band %0d, lock code %.1f, fine %0d..%0d over the -1.5%% ramp, lock kept %0d, %s",
                                                 lock_band, code, lowest, highest, kept, reads));
    endtask

    // a 6-code frequency step while locked keeps lock
    task automatic case_frequency_step();
        bit pass, kept;
        string detail;
        real per_code;
        calibrate(16, RATIO_16, 0, pass, detail);
        per_code = dco.ratio_at(int'(band), 65, 8) - dco.ratio_at(int'(band), 64, 8);
        @(negedge clk);
        dco.offset = 6.0 * per_code;
        kept = 1'b1;
        repeat (600) begin
            @(posedge clk);
            #0.5;
            kept = kept && locked;
        end
        report("frequency_step_6_codes", pass && kept && !dut.registers.lost,
               $sformatf("lock kept %0d, lost %0d", kept, dut.registers.lost));
    endtask

    // loss of lock with relock on calibrates again, with relock off it is only flagged
    task automatic case_loss(input bit relock);
        int cycles;
        bit pass, searched, lost_seen;
        string detail;
        logic [7:0] value;
        calibrate(16, RATIO_16, 0, pass, detail);
        if (!relock)
            write(CTRL, 8'h00);
        @(negedge clk);
        dco.offset = -0.06 * 16.0;
        searched = 1'b0;
        lost_seen = 1'b0;
        cycles = 0;
        repeat (1500) begin
            @(posedge clk);
            #0.5;
            if (dut.control.state == S_SEARCH) searched = 1'b1;
            if (dut.registers.lost) lost_seen = 1'b1;
        end
        read(STATUS, value);
        if (relock)
            pass = pass && searched && lost_seen && value[1] && locked && !dut.cal_fail &&
                   band == 5'(nearest_band(16));
        else
            pass = pass && !searched && lost_seen && value[1] && !locked && tracking && !dut.cal_fail;
        write(STATUS, 8'h00);
        #0.5;
        pass = pass && !dut.registers.lost;
        report(relock ? "loss_relock" : "loss_no_relock", pass,
               $sformatf("lost flagged %0d, band search rerun %0d, locked %0d, band %0d, lost cleared by a STATUS write",
                         lost_seen, searched, locked, band));
    endtask

    // every mode change from every state
    // Origins are the sequencer state, the mode it runs in, whether lock is declared and
    // whether the DCO fails calibration.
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

    // drive a fresh start into the origin state, so that the next write is seen in it
    task automatic reach(input int index, output bit reached);
        int cycles;
        logic [3:0] state;
        state = 4'(origin_state[index]);
        reached = 1'b0;
        power_up(origin_failing[index] != 0 ? 14 : 16, origin_failing[index] != 0 ? 20.5 : RATIO_16, 82.0, 0);
        if (origin_mode[index] == 3) begin
            if (state != S_FAIL)
                write(BAND, 8'd13);
            write(CTRL, 8'h07);
        end
        if (state == S_HOLD || state == S_DOWN) begin
            wait_lock(3000, cycles);
            write(CTRL, state == S_HOLD ? 8'h05 : 8'h06);
        end
        if (origin_locked[index] != 0) begin
            wait_lock(3000, cycles);
            reached = locked && dut.control.state == state;
            return;
        end
        // one-cycle states are reached from the cycle before them
        for (int k = 0; k < 5000; k++) begin
            @(posedge clk);
            #0.5;
            case (state)
                S_RESTART: reached = origin_mode[index] == 3
                                     ? dut.control.state == S_WAIT && dut.control.wait_count == 7'd7
                                     : dut.control.state == S_NORM && dut.norm_done && dut.gain_ready;
                S_DISCARD: reached = dut.control.state == S_RESTART;
                S_ALIGN:   reached = dut.control.state == S_DISCARD;
                S_TRACK:   reached = dut.control.state == S_ALIGN;
                default:   reached = dut.control.state == state;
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
                @(negedge clk);
                reg_addr  = CTRL;
                reg_wdata = {5'd0, 1'b1, 2'(target)};
                reg_we    = 1'b1;
                @(posedge clk);
                #0.5;
                reg_we = 1'b0;
                seen = dut.control.state;
                @(posedge clk);
                #0.5;
                after = dut.control.state;
                expected = next_state(4'(origin_state[i]), target);

                // outcome
                settled = 1'b0;
                for (int waited = 0; waited < 3000 && !settled; waited++) begin
                    @(posedge clk);
                    #0.5;
                    case (target)
                        0: settled = origin_failing[i] != 0 ? dut.cal_fail : locked;
                        1: settled = dut.control.state == S_HOLD;
                        2: settled = dut.control.state == S_DOWN && !dco_en;
                        default: settled = tracking || dut.cal_fail;
                    endcase
                end
                good = reached && seen == 4'(origin_state[i]) && after == expected && settled &&
                       (^{reg_rdata, band, fine, trim, dco_en, locked, tracking}) !== 1'bx;
                combinations++;
                if (!good) begin
                    failed++;
                    $display("  %s to mode %0d: reached %0d, seen in %0d, then %0d (expected %0d), outcome %0d",
                             origin_name[i], target, reached, seen, after, expected, settled);
                end
            end
        end
        report("mode_changes", failed == 0, $sformatf("%0d changes from %0d origins, %0d failed", combinations,
                                                      origin_state.size(), failed));
    endtask

    // the gain set of every tracking cycle of the cases above
    task automatic case_gear_shift();
        report("gear_shift", gear_errors == 0 && lock_readings > 0 && wide_readings > 0,
               $sformatf("%0d tracking cycles with the wrong gain set, %0d readings in lock at plus or minus half a step, %0d wider",
                         gear_errors, lock_readings, wide_readings));
    endtask

    initial begin
        case_calibrate(14);
        case_calibrate(16);
        case_calibrate(19);
        case_calibrate_wrap_reads();
        case_band0_above_3g5();
        case_negative_gain();
        case_mode3_presets(14);
        case_mode3_presets(16);
        case_trim_after_lock();
        case_div_change_in_hold();
        case_reset_during_norm();
        case_div_same_value();
        case_div_refused();
        case_gain_bounds();
        case_pause(1'b0, 10000);
        case_pause(1'b1, 1000);
        case_band_edge_drift();
        case_frequency_step();
        case_loss(1'b1);
        case_loss(1'b0);
        case_mode_changes();
        case_gear_shift();
        $display("DONE cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule
