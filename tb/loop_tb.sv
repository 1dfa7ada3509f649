`timescale 1ns / 1ps
// Closed-loop testbench of naiphase_ctrl around the behavioural DCO. Each case prints PASS or
// FAIL on one line and the run ends with a DONE line that counts the failures.
module loop_tb;

    localparam int WINDOW = 200;
    localparam int MAX_RUN = 8;
    localparam int ALIGN_AHEAD = 13;   // edges from the CTRL write set-up to the align read
    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd3, FINE = 3'd4, GAIN = 3'd6;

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

    // per-cycle records
    int history[$];
    int fine_history[$];
    int step_mismatches = 0;
    int entry_fraction = -1;

    always @(posedge clk) begin
        if (dut.align)
            entry_fraction = int'(dut.fraction);
    end

    // decoded step against the model's own phase, for every read the phase detector uses
    always @(negedge clk) begin
        #0.5;
        if (dut.tracking && longint'(dut.step) != dco.steps - dco.steps_prev)
            step_mismatches = step_mismatches + 1;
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
    endtask

    // reset, then set up the model so that the align read lands on a chosen fraction
    task automatic start(input int n, input real lock_code, input real gain_true,
                         input int entry, input int wrap_chance);
        rst_n = 1'b0;
        reg_we = 1'b0;
        dco.configure(lock_code, n, gain_true, 100.0, wrap_chance);
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        entry_fraction = -1;
        step_mismatches = 0;
    endtask

    task automatic enter_mode3(input int entry);
        @(negedge clk);
        dco.place(ALIGN_AHEAD, 100.0 + (entry + 0.5) / 8.0);
        write(CTRL, 8'h07);
        step_mismatches = 0;
    endtask

    task automatic record(input int cycles);
        history.delete();
        fine_history.delete();
        repeat (cycles) begin
            @(posedge clk);
            #1.5;
            history.push_back(dco.fraction);
            fine_history.push_back(int'(fine));
        end
    endtask

    // The last WINDOW reads must sit on the 3/4 boundary and visit both sides.
    task automatic check_boundary(output bit pass, output string detail);
        int threes = 0, fours = 0, others = 0, run = 0, longest = 0, previous = -1;
        for (int i = history.size() - WINDOW; i < history.size(); i++) begin
            if (history[i] == 3) threes++;
            else if (history[i] == 4) fours++;
            else others++;
            run = history[i] == previous ? run + 1 : 1;
            if (run > longest) longest = run;
            previous = history[i];
        end
        detail = $sformatf("reads of 3/4/other %0d/%0d/%0d, longest run %0d", threes, fours,
                           others, longest);
        pass = others == 0 && threes >= WINDOW / 5 && fours >= WINDOW / 5 && longest <= MAX_RUN;
    endtask

    // first cycle from which every read stays on the boundary
    function automatic int settle_cycle(input int from);
        int settled = from;
        for (int i = from; i < history.size(); i++)
            if (history[i] != 3 && history[i] != 4)
                settled = i + 1;
        return settled - from;
    endfunction

    // cases

    // entry into tracking at N = 16 from one of the eight fractions
    task automatic case_entry(input int entry);
        string detail;
        bit pass, boundary;
        start(16, 70.3, 82.0, entry, 0);
        enter_mode3(entry);
        record(600);
        check_boundary(boundary, detail);
        pass = boundary && entry_fraction == entry && step_mismatches == 0;
        report($sformatf("entry_fraction_%0d", entry), pass,
               $sformatf("align read %0d, %s, step mismatches %0d", entry_fraction, detail,
                         step_mismatches));
    endtask

    // DIV written, lock at N = 14 or 19
    task automatic case_divider(input int n, input real lock_code);
        string detail;
        bit pass, boundary;
        logic [7:0] value;
        start(n, lock_code, 82.0, 2, 0);
        write(DIV, 8'(n));
        read(DIV, value);
        enter_mode3(2);
        record(600);
        check_boundary(boundary, detail);
        pass = boundary && value == 8'(n) && step_mismatches == 0;
        report($sformatf("divider_%0d", n), pass, $sformatf("DIV reads %0d, %s", value, detail));
    endtask

    // GAIN = 120 with a DCO of that gain
    task automatic case_gain_written();
        string detail;
        bit pass, boundary;
        logic [7:0] value;
        start(16, 40.6, 120.0, 5, 0);
        write(GAIN, 8'd120);
        read(GAIN, value);
        enter_mode3(5);
        record(600);
        check_boundary(boundary, detail);
        pass = boundary && value == 8'd120 && dut.filter.kp == 9'd140;
        report("gain_written", pass, $sformatf("GAIN reads %0d, kp %0d/256, %s", value,
                                               dut.filter.kp, detail));
    endtask

    // GAIN written 255 and 0 is clamped, and the loop still locks
    task automatic case_gain_zero();
        string detail;
        bit pass, boundary;
        logic [7:0] high, low;
        int high_kp;
        start(16, 70.3, 82.0, 1, 0);
        write(GAIN, 8'd255);
        read(GAIN, high);
        repeat (12) @(posedge clk);
        high_kp = int'(dut.filter.kp);
        write(GAIN, 8'd0);
        read(GAIN, low);
        enter_mode3(1);
        record(600);
        check_boundary(boundary, detail);
        pass = boundary && high == 8'd164 && high_kp == 102 && low == 8'd41 &&
               dut.filter.kp == 9'd410;
        report("gain_zero", pass, $sformatf("GAIN 255 reads %0d (kp %0d), GAIN 0 reads %0d (kp %0d), %s",
                                            high, high_kp, low, dut.filter.kp, detail));
    endtask

    // a 0.6 DCO cycle phase step after lock settles, first correction of the right sign
    task automatic case_phase_step(input real cycles, input string name);
        string detail;
        bit pass, boundary;
        int fine_before, settled, first_move;
        start(16, 70.3, 82.0, 6, 0);
        enter_mode3(6);
        record(400);
        fine_before = fine_history[fine_history.size() - 1];
        check_boundary(boundary, detail);
        pass = boundary;
        @(negedge clk);
        dco.shift(cycles);
        record(400);
        settled = settle_cycle(0);
        // A DCO that jumps ahead must be slowed down, and one that falls behind sped up.
        first_move = 0;
        for (int i = 0; i < 6; i++)
            first_move = first_move + fine_history[i] - fine_before;
        check_boundary(boundary, detail);
        pass = pass && boundary && settled <= 60 &&
               (cycles > 0.0 ? first_move < 0 : first_move > 0) && step_mismatches == 0;
        report(name, pass, $sformatf("settled after %0d cycles, fine moved %0d over 6 cycles, step mismatches %0d, %s",
                                     settled, first_move, step_mismatches, detail));
    endtask

    // half the reads near the wrap one cycle off during acquisition
    task automatic case_wrap_reads();
        string detail;
        bit pass, boundary;
        start(16, 76.0, 82.0, 0, 50);
        enter_mode3(0);
        record(800);
        check_boundary(boundary, detail);
        pass = boundary && step_mismatches == 0 && dco.wrap_errors > 0;
        report("wrap_reads", pass, $sformatf("%0d reads one cycle off, step mismatches %0d, %s",
                                            dco.wrap_errors, step_mismatches, detail));
    endtask

    // Entry offsets up to about 3 TDC steps a cycle, every N, DCO gain 0.8 to 1.2 times GAIN,
    // and 10 to 90% of the reads near the wrap one cycle off.
    task automatic case_wrap_sweep(input int variants);
        string detail;
        bit boundary;
        int failed = 0, errors = 0, mismatches = 0;
        for (int k = 0; k < variants; k++) begin
            real lock_code;
            lock_code = 34.0 + k * 7.31 - 60.0 * $floor(k * 7.31 / 60.0);
            start(14 + k % 6, lock_code, 82.0 * (0.8 + 0.1 * (k % 5)), k % 8, 10 + (k % 5) * 20);
            write(DIV, 8'(14 + k % 6));
            enter_mode3(k % 8);
            record(600);
            check_boundary(boundary, detail);
            errors = errors + dco.wrap_errors;
            mismatches = mismatches + step_mismatches;
            if (!boundary || step_mismatches != 0) begin
                failed++;
                $display("  variant %0d: %s, step mismatches %0d", k, detail, step_mismatches);
            end
        end
        report("wrap_sweep", failed == 0, $sformatf("%0d variants, %0d failed, %0d reads one cycle off, step mismatches %0d",
                                                   variants, failed, errors, mismatches));
    endtask

    // mode 1 holds the code, and tracking resumes within 8 LSB of it
    task automatic case_hold();
        string detail;
        bit pass, boundary;
        int held, lowest, highest;
        start(16, 70.3, 82.0, 3, 0);
        enter_mode3(3);
        record(400);
        write(CTRL, 8'h05);
        record(300);
        held = fine_history[0];
        pass = !tracking && fine_history[fine_history.size() - 1] == held;
        foreach (fine_history[i])
            pass = pass && fine_history[i] == held;
        write(CTRL, 8'h07);
        record(600);
        lowest = held;
        highest = held;
        foreach (fine_history[i]) begin
            if (fine_history[i] < lowest) lowest = fine_history[i];
            if (fine_history[i] > highest) highest = fine_history[i];
        end
        check_boundary(boundary, detail);
        pass = pass && boundary && highest - held <= 8 && held - lowest <= 8 &&
               step_mismatches == 0;
        report("hold", pass, $sformatf("held %0d, after hold %0d..%0d, %s", held, lowest,
                                       highest, detail));
    endtask

    // mode 2 drops dco_en, and tracking resumes within 8 LSB of the held code
    task automatic case_power_down();
        string detail;
        bit pass, boundary;
        int held, lowest, highest;
        start(16, 70.3, 82.0, 3, 0);
        enter_mode3(3);
        record(400);
        write(CTRL, 8'h06);
        record(200);
        held = fine_history[0];
        pass = !dco_en && !tracking;
        write(CTRL, 8'h07);
        record(600);
        lowest = held;
        highest = held;
        foreach (fine_history[i]) begin
            if (fine_history[i] < lowest) lowest = fine_history[i];
            if (fine_history[i] > highest) highest = fine_history[i];
        end
        check_boundary(boundary, detail);
        pass = pass && dco_en && boundary && highest - held <= 8 &&
               held - lowest <= 8;
        report("power_down", pass, $sformatf("held %0d, after power-down %0d..%0d, %s", held,
                                             lowest, highest, detail));
    endtask

    initial begin
        for (int entry = 0; entry < 8; entry++)
            case_entry(entry);
        case_divider(14, 40.2);
        case_divider(19, 95.7);
        case_gain_written();
        case_gain_zero();
        case_phase_step(0.6, "phase_step_150ps_late_ref");
        case_phase_step(-0.6, "phase_step_150ps_early_ref");
        case_wrap_reads();
        case_wrap_sweep(48);
        case_hold();
        case_power_down();
        $display("DONE cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule
