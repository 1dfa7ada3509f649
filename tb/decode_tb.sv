`timescale 1ns / 1ps
// Thermometer decode of every SAFF code, and the wrap correction on read sequences
module decode_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] s = 4'b0000;
    logic [4:0] count = 5'd0;
    logic       restart = 1'b0;
    logic [2:0] fraction;
    logic signed [9:0] step;

    always #2 clk = ~clk;

    tdc_decode dut (
        .clk, .rst_n, .s, .count, .n(5'd16), .restart, .measure(1'b0), .fraction, .step
    );

    // s0 s1 s2 s3 of the eight clean codes, as the TDC gives them
    function automatic logic [3:0] clean(input int f);
        case (f)
            0: return 4'b0111;
            1: return 4'b0011;
            2: return 4'b0001;
            3: return 4'b0000;
            4: return 4'b1000;
            5: return 4'b1100;
            6: return 4'b1110;
            default: return 4'b1111;
        endcase
    endfunction

    int failures = 0;
    int cases = 0;

    task automatic report(input string name, input int wrong, input string detail);
        cases++;
        if (wrong != 0)
            failures++;
        $display("%s %s: %s", wrong == 0 ? "PASS" : "FAIL", name, detail);
    endtask

    // One read of a true phase in TDC steps, with its count off by count_error cycles. The
    // decoded step is checked against the true step unless expected is left at -1.
    int phase_prev = 0;

    int wrong = 0;

    task automatic read(input int phase, input int count_error, input bit first);
        logic [3:0] code;
        code  = clean(phase % 8);
        s     = {code[0], code[1], code[2], code[3]};
        count = 5'((phase / 8 + count_error) % 32);
        restart = first;
        @(negedge clk);
        #0.5;
        if (!first && step != 10'(phase - phase_prev)) begin
            $display("  read at %0d (count %+0d): decoded %0d, true %0d", phase, count_error,
                     step, phase - phase_prev);
            wrong++;
        end
        phase_prev = phase;
        @(posedge clk);
        #0.1;
        restart = 1'b0;
    endtask

    // Lock on the 3/4 boundary at N = 16 (reads 3 and 4 in turn), then a reference step of
    // jump steps, then reads that stay where the step put them. Every read near the wrap
    // after the step carries the count error of its side when errors is set.
    task automatic step_from_lock(input string name, input int jump, input bit errors);
        int phase, side;
        wrong = 0;
        phase = 8 * 40 + 4;
        read(phase, 0, 1'b1);
        for (int k = 0; k < 16; k++) begin
            phase = phase + 128 + (k % 2 == 0 ? -1 : 1);
            read(phase, 0, 1'b0);
        end
        for (int k = 0; k < 12; k++) begin
            phase = phase + 128 + (k == 0 ? jump : 0);
            side = phase % 8 >= 6 ? 1 : phase % 8 <= 1 ? -1 : 0;
            read(phase, errors && (k % 3 != 2) ? side : 0, 1'b0);
        end
        report(name, wrong, $sformatf("%0d wrong steps", wrong));
    endtask

    // Acquisition across the wrap with the DCO 2 steps a cycle fast, every read near the wrap
    // one cycle off on its side of it
    task automatic drift_across_wrap(input string name, input int offset);
        int phase, side;
        wrong = 0;
        phase = 8 * 40 + 3;
        read(phase, 0, 1'b1);
        for (int k = 0; k < 24; k++) begin
            phase = phase + 128 + offset;
            side = phase % 8 >= 6 ? 1 : phase % 8 <= 1 ? -1 : 0;
            read(phase, k % 2 == 0 ? side : 0, 1'b0);
        end
        report(name, wrong, $sformatf("%0d wrong steps", wrong));
    endtask

    // Lock noise that walks the phase by at most one step a cycle between fractions 3 and 4 of
    // the next cycle, after a run on the 3/4 boundary. The retimer window here spans three
    // steps each side of the wrap, as 62.5 ps does near 4.75 GHz, so reads 5 to 7 carry a
    // count one high and reads 0 to 2 one low, each with even odds.
    task automatic dwell_at_wrap(input string name, input int seed);
        int phase, position, side, draw;
        wrong = 0;
        position = 4;
        phase = 8 * 40 + position;
        read(phase, 0, 1'b1);
        for (int k = 0; k < 400; k++) begin
            if (k >= 12) begin
                draw = $random(seed);
                position = position + (draw[1:0] == 2'd0 ? -1 : draw[1:0] == 2'd1 ? 1 : 0);
                position = position < 3 ? 3 : position > 12 ? 12 : position;
            end else begin
                position = k % 2 == 0 ? 3 : 4;
            end
            phase = 8 * 40 + 128 * (k + 1) + position;
            side = phase % 8 >= 5 ? 1 : phase % 8 <= 2 ? -1 : 0;
            draw = $random(seed);
            read(phase, draw[0] ? side : 0, 1'b0);
        end
        report(name, wrong, $sformatf("%0d wrong steps in 400", wrong));
    endtask

    // A restart read of 0 with its count one low, then a right read of 5 five steps on, which
    // both explain the first step, and the phase staying at 5 until it falls back to 4
    task automatic restart_low_then_five(input string name);
        int phase;
        wrong = 0;
        phase = 8 * 40;
        read(phase, -1, 1'b1);
        phase = phase + 133;
        read(phase, 0, 1'b0);
        for (int k = 0; k < 6; k++) begin
            phase = phase + 128;
            read(phase, 0, 1'b0);
        end
        for (int k = 0; k < 6; k++) begin
            phase = phase + (k == 0 ? 127 : 128);
            read(phase, 0, 1'b0);
        end
        report(name, wrong, $sformatf("%0d wrong steps", wrong));
    endtask

    initial begin
        #1 rst_n = 1'b1;
        for (int code = 0; code < 16; code++) begin
            int ones, expected;
            logic [3:0] bits;
            bits = 4'(code);               // s3 s2 s1 s0
            ones = bits[0] + bits[1] + bits[2] + bits[3];
            expected = bits[0] ? 3 + ones : 3 - ones;
            for (int f = 0; f < 8; f++)
                if (clean(f) == {bits[0], bits[1], bits[2], bits[3]} && expected != f) begin
                    $display("  clean code of fraction %0d decodes as %0d", f, expected);
                    wrong++;
                end
            s = bits;
            @(negedge clk);
            #0.5;
            if (fraction !== 3'(expected)) begin
                $display("  s3..s0 = %b gives %0d, expected %0d", bits, fraction, expected);
                wrong++;
            end
        end
        report("decode", wrong, $sformatf("16 codes, %0d wrong", wrong));

        // 150 ps at 4 GHz is 4.8 steps, read as 5 from a 3 and 4 from a 4
        step_from_lock("step_late_counts_right", 5, 1'b0);
        step_from_lock("step_late_counts_off", 5, 1'b1);
        step_from_lock("step_early_counts_right", -5, 1'b0);
        step_from_lock("step_early_counts_off", -5, 1'b1);
        step_from_lock("step_late_n19_counts_off", 6, 1'b1);
        step_from_lock("step_early_n19_counts_off", -6, 1'b1);
        drift_across_wrap("drift_up_across_wrap", 2);
        drift_across_wrap("drift_down_across_wrap", -2);
        dwell_at_wrap("dwell_at_wrap", 7);
        restart_low_then_five("restart_low_then_five");
        $display("DONE cases=%0d failures=%0d", cases, failures);
        $finish;
    end

endmodule
