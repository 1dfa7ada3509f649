// naiphase control logic, clocked by fref.
// The TDC read is captured on the falling edge and the band and fine codes leave on the next
// rising edge, so the loop has one reference cycle of latency. In run the sequencer calibrates
// the band and the fine step by counting before it enters tracking, and mode 3 tracks from the
// BAND, FINE and GAIN registers.
module naiphase_ctrl #(
    parameter int BIAS_WAIT  = 8,
    parameter int RING_START = 120,
    parameter int LOCK_GAIN  = 13,
    parameter int SIGN_TARGET = 22
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] s,
    input  logic [4:0] count,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [6:0] fine,
    output logic [3:0] trim,
    output logic       dco_en,
    output logic       locked,
    output logic       tracking
);

    // reset: asynchronous assert, synchronous release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // registers
    logic [1:0] mode;
    logic       relock;
    logic [4:0] n;
    logic [7:0] gain;
    logic       band_preset, fine_preset;
    logic [4:0] band_value;
    logic [6:0] fine_value;
    logic       div_changed, trim_changed, retry;
    logic [2:0] status_state;
    logic       loss, cal_fail;
    logic       gain_write;
    logic [7:0] gain_measured;

    regs registers (
        .clk, .rst_n(reset_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .band_present(band), .fine_present(fine), .locked, .loss, .cal_fail,
        .state(status_state), .gain_write, .gain_measured,
        .mode, .relock, .n, .trim, .gain,
        .band_preset, .band_value, .fine_preset, .fine_value,
        .div_changed, .trim_changed, .retry
    );

    // sequencer
    logic gain_ready, decode_restart, align, loop_run;
    logic searching, search_start, search_done, search_fail;
    logic normalising, norm_start, norm_done, norm_fail;
    logic timeout;

    sequencer #(.BIAS_WAIT(BIAS_WAIT), .RING_START(RING_START)) control (
        .clk, .rst_n(reset_n),
        .mode, .relock, .div_changed, .trim_changed, .retry,
        .preset(band_preset || fine_preset), .gain_ready,
        .search_done, .search_fail, .norm_done, .norm_fail, .loss, .timeout,
        .status_state, .dco_en, .decode_restart, .align, .loop_run, .tracking,
        .searching, .search_start, .normalising, .norm_start, .cal_fail
    );

    // loop
    logic [2:0]         fraction;
    // The corrected step is not needed by the loop, which takes the raw step and the
    // correction, but the testbenches compare it with the model's phase.
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [9:0]  step;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]         step_raw;
    logic [4:0]         correction;
    logic signed [9:0]  error_half;
    logic [7:0]         error_read;
    logic signed [12:0] error_offset;
    logic [4:0]         error_correction;
    logic [7:0]         read_phase;
    logic [7:0]         residue;
    logic [7:0]         residue_next;
    logic [6:0]         fine_next;

    tdc_decode decode (
        .clk, .rst_n(reset_n), .s, .count, .n,
        .restart(decode_restart),
        .measure(searching || normalising), .fraction, .step, .step_raw, .correction,
        .phase(read_phase)
    );

    phase_detector detector (
        .clk, .rst_n(reset_n), .n, .step_raw, .correction, .fraction, .align, .run(loop_run),
        .error_half, .error_read, .error_offset, .error_correction
    );

    loop_filter #(.LOCK_GAIN(LOCK_GAIN), .SIGN_TARGET(SIGN_TARGET)) filter (
        .clk, .rst_n(reset_n), .gain, .error_half, .error_read, .error_offset, .error_correction,
        .load(align), .run(loop_run), .load_code(fine), .locked, .residue, .fine_next,
        .residue_next, .gain_ready
    );

    // calibration's copy of the read
    // The trial counts and their comparisons would not fit in the half cycle after the capture,
    // so calibration reads a copy registered on the next rising edge and has a whole cycle. Its
    // windows start one cycle later to count the same reads.
    logic [7:0] trial_phase;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            trial_phase <= 8'd0;
        else
            trial_phase <= read_phase;
    end

    // calibration
    logic       search_load;
    logic [4:0] search_band;
    logic       norm_fine_load;
    logic [6:0] norm_fine;

    band_search search (
        .clk, .rst_n(reset_n), .start(search_start), .enable(searching), .n,
        .phase(trial_phase), .load(search_load), .band(search_band),
        .done(search_done), .fail(search_fail)
    );

    gain_norm normalise (
        .clk, .rst_n(reset_n), .start(norm_start), .enable(normalising),
        .phase(trial_phase), .fine_load(norm_fine_load), .fine(norm_fine),
        .gain_write, .gain(gain_measured), .done(norm_done), .fail(norm_fail)
    );

    lock_detect lock (
        .clk, .rst_n(reset_n), .run(tracking), .error_half, .fine, .locked, .loss, .timeout
    );

    // codes
    // Calibration owns the codes while it counts, so a BAND or FINE write is ignored then.
    logic       calibrating;
    logic       fine_load;
    logic [6:0] fine_load_code;

    assign calibrating    = searching || normalising;
    assign fine_load      = calibrating ? search_start || norm_fine_load : fine_preset;
    assign fine_load_code = normalising ? norm_fine : searching ? 7'd64 : fine_value;

    fine_modulator modulator (
        .clk, .rst_n(reset_n), .fine_next, .residue_next, .run(loop_run),
        .preset(fine_load), .preset_code(fine_load_code), .residue, .fine
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            band <= 5'd16;
        else if (calibrating ? search_load : band_preset)
            band <= calibrating ? search_band : band_value;
    end

endmodule
