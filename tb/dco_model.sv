`timescale 1ns / 1ps
// Behavioural DCO with the TDC quantiser, for the logic testbenches.
// phase is in DCO cycles with the rising edges of phase 4 on the integers, so a read at fref
// gives fraction floor(8 * frac(phase)) and a count of phase-0 edges modulo 32. Near the wrap
// a read can carry a count one cycle off, as the retimer allows. Two band laws are modelled:
// a fixed step of 2% around band 16 for the loop cases, and for calibration a band current of
// 39 + band units with a fine step that scales with frequency, as the ring has.
module dco_model (
    input  logic       clk,
    input  logic [4:0] band,
    input  logic [6:0] fine,
    input  logic [3:0] trim,
    input  logic       dco_en,
    output logic [3:0] s,
    output logic [4:0] count
);

    real    ratio_base;      // DCO over fref at band 16, fine 64
    real    gain;            // step per fine LSB, fref / 8192
    real    band_step;       // relative step per band
    real    trim_step;       // relative step per trim code
    real    offset;          // ratio added on top, for frequency steps and drift
    bit     curve;           // band current law instead of the fixed band step
    real    phase;
    int     wrap_percent;    // chance of a one-cycle count error near the wrap
    logic [15:0] lfsr;

    int     edges;           // reference edges since configure
    int     fraction;        // of the last read
    longint steps;           // true DCO phase of the last read in TDC steps
    longint steps_prev;
    int     wrap_errors;
    logic   enabled;

    task automatic configure(input real lock_code, input int n, input real gain_true,
                             input real start_phase, input int wrap_chance);
        gain         = gain_true;
        band_step    = 0.02;
        trim_step    = 0.04;
        offset       = 0.0;
        curve        = 1'b0;
        ratio_base   = n - (lock_code - 64.0) * gain_true / 8192.0;
        phase        = start_phase;
        wrap_percent = wrap_chance;
        lfsr         = 16'hace1;
        edges        = 0;
        wrap_errors  = 0;
        steps        = 0;
        steps_prev   = 0;
        enabled      = 1'b1;
    endtask

    // Calibration law: ratio_base at band 16, fine 64 and trim 8, gain_true at a ratio of 16.
    task automatic configure_curve(input real ratio_16, input real gain_true, input int wrap_chance);
        configure(64.0, 16, gain_true, 100.0, wrap_chance);
        curve      = 1'b1;
        ratio_base = ratio_16;
    endtask

    // The codes are constant until tracking starts, so the phase of a read some edges ahead
    // can be chosen now.
    task automatic place(input int edges_ahead, input real target);
        phase = target - (edges_ahead - 1) * ratio();
    endtask

    task automatic shift(input real cycles);
        phase = phase + cycles;
    endtask

    function automatic real ratio_at(input int band_code, input int fine_code, input int trim_code);
        real coarse;
        coarse = ratio_base * (1.0 + trim_step * (trim_code - 8));
        if (curve) begin
            coarse = coarse * (39.0 + band_code) / 55.0;
            return coarse + (fine_code - 64.0) * gain / 8192.0 * coarse / 16.0 + offset;
        end
        return coarse * (1.0 + band_step * (band_code - 16)) + (fine_code - 64.0) * gain / 8192.0 + offset;
    endfunction

    function automatic real ratio();
        return ratio_at(int'(band), int'(fine), int'(trim));
    endfunction

    function automatic logic [3:0] thermometer(input int f);
        logic s0, s1, s2, s3;
        s0 = f >= 4;
        s1 = f == 0 || f >= 5;
        s2 = f <= 1 || f >= 6;
        s3 = f <= 2 || f == 7;
        return {s3, s2, s1, s0};
    endfunction

    initial begin
        configure(64.0, 16, 82.0, 0.0, 0);
        s     = 4'b0000;
        count = 5'd0;
    end

    // read at the reference edge, then run at the code launched on the same edge
    always @(posedge clk) begin
        longint whole;
        int     cycle_count;
        whole       = longint'($floor(phase));
        fraction    = int'($floor((phase - $floor(phase)) * 8.0));
        steps_prev  = steps;
        steps       = whole * 8 + longint'(fraction);
        cycle_count = int'(whole % 32) + 2;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        if (wrap_percent > 0 && int'({16'd0, lfsr}) % 100 < wrap_percent) begin
            if (fraction >= 6) begin
                cycle_count = cycle_count + 1;
                wrap_errors = wrap_errors + 1;
            end else if (fraction <= 1) begin
                cycle_count = cycle_count - 1;
                wrap_errors = wrap_errors + 1;
            end
        end
        s     = thermometer(fraction);
        count = 5'(cycle_count);
        edges = edges + 1;

        #1;
        if (dco_en) begin
            // a ring that restarts comes up at an arbitrary phase
            if (!enabled)
                phase = phase + 0.37;
            phase = phase + ratio();
        end
        enabled = dco_en;
    end

endmodule
