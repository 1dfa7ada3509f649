`timescale 1ns / 1ps
// Calibration trial counts from raw reads with the retimer's window wider than two TDC steps
module trial_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [7:0]  phase = 8'd0;
    logic [13:0] total_search, total_norm;

    always #2 clk = ~clk;

    // the band search's and the normalisation's counters
    trial_count #(.LENGTH(8), .EXTRA(8)) search (.clk, .rst_n, .start, .phase, .total(total_search));
    trial_count #(.LENGTH(32)) norm (.clk, .rst_n, .start, .phase, .total(total_norm));

    int failures = 0;
    int cases = 0;

    task automatic report(input string name, input bit pass, input string detail);
        cases++;
        if (!pass)
            failures++;
        $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
    endtask

    // One trial of reads at step steps a cycle from a first read at start_phase (both in TDC
    // steps). errors[k] is the count error of read k in DCO cycles. The count is checked after
    // the trial's last read, and judged tells whether the block took the ends from its spans.
    int  errors[33];
    int  true_count, read_count;
    bit  judged;

    task automatic trial(input bit long_trial, input real step, input real start_phase);
        int  length, reads;
        real position;
        longint whole, first;
        length = long_trial ? 32 : 8;
        reads  = long_trial ? 33 : 17;
        for (int k = 0; k < reads; k++) begin
            position = start_phase + step * k;
            whole = longint'($floor(position));
            if (k == 0)
                first = whole;
            if (k == length)
                true_count = int'(whole - first);
            @(negedge clk);
            start = k == 0;
            phase = 8'(whole + 8 * errors[k]);
            if (k == reads - 1) begin
                #1;
                read_count = long_trial ? int'(total_norm) : int'(total_search);
                judged     = long_trial ? norm.judged : search.judged;
            end
        end
        @(negedge clk);
        start = 1'b0;
    endtask

    function automatic real fraction_of(input real position);
        return position - 8.0 * $floor(position / 8.0);
    endfunction

    // One read near the wrap carries a count one off, as the retimer's window of 62.5 ps does
    // from about 4.1 GHz on, and every other read is right.
    task automatic single_error(input string name, input bit long_trial, input real step,
                                input real start_phase, input int wrong_read, input int error);
        string side;
        side = error > 0 ? "high" : "low";
        for (int k = 0; k < 33; k++)
            errors[k] = 0;
        errors[wrong_read] = error;
        trial(long_trial, step, start_phase);
        report(name, read_count == true_count,
               $sformatf("%.2f GHz, read %0d at fraction %.2f one %s: count %0d, true %0d",
                         step * 0.25 / 8.0, wrong_read,
                         fraction_of(start_phase + step * wrong_read), side, read_count,
                         true_count));
    endtask

    // Random trials from 3.0 to 5.5 GHz with the retimer's window at 62.5 ps, which is
    // step / 64 TDC steps at 250 MHz. Every read inside the window is one off with even odds.
    // A count that the block judges must be right, and counts kept raw are only reported.
    task automatic sweep(input string name, input bit long_trial, input int count, input int seed);
        int  judged_wrong, raw, raw_wrong;
        real step, start_phase, window, position;
        judged_wrong = 0;
        raw = 0;
        raw_wrong = 0;
        for (int t = 0; t < count; t++) begin
            step        = 96.0 + 80.0 * real'($unsigned($random(seed)) % 100000) / 100000.0;
            start_phase = 8.0 * real'($unsigned($random(seed)) % 100000) / 100000.0;
            window      = step / 64.0;
            for (int k = 0; k < 33; k++) begin
                position  = fraction_of(start_phase + step * k);
                errors[k] = 0;
                if ($unsigned($random(seed)) % 2 == 1) begin
                    if (position < window)
                        errors[k] = -1;
                    else if (position > 8.0 - window)
                        errors[k] = 1;
                end
            end
            trial(long_trial, step, start_phase);
            if (judged && read_count != true_count) begin
                judged_wrong++;
                if (judged_wrong <= 5)
                    $display("  %.3f steps a cycle from %.3f: count %0d, true %0d", step,
                             start_phase, read_count, true_count);
            end
            if (!judged) begin
                raw++;
                if (read_count != true_count)
                    raw_wrong++;
            end
        end
        report(name, judged_wrong == 0,
               $sformatf("%0d trials, %0d judged counts wrong, %0d kept raw of which %0d wrong",
                         count, judged_wrong, raw, raw_wrong));
    endtask

    initial begin
        #1 rst_n = 1'b1;
        repeat (2) @(negedge clk);

        single_error("start_two_low_search", 1'b0, 137.8, 2.05, 0, -1);
        single_error("extra_five_high_search", 1'b0, 138.1, 6.45, 15, 1);
        single_error("start_two_low_norm", 1'b1, 137.8, 2.05, 0, -1);
        single_error("end_five_high_norm", 1'b1, 138.1, 2.75, 32, 1);
        sweep("window_sweep_search", 1'b0, 2000, 11);
        sweep("window_sweep_norm", 1'b1, 2000, 12);

        $display("DONE cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule
