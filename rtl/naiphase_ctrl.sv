// naiphase control logic, clocked by fref.
// The TDC read is captured on the falling edge and the band and fine codes leave on the next
// rising edge, so the loop has one reference cycle of latency. Band search, gain
// normalisation and lock detection are not part of this revision: both run modes track from
// the BAND, FINE and GAIN registers, and locked stays low.
module naiphase_ctrl #(
    parameter int BIAS_WAIT = 8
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
    logic       band_preset, fine_preset, stale;
    logic [4:0] band_value;
    logic [6:0] fine_value;
    logic [2:0] state;

    regs registers (
        .clk, .rst_n(reset_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .band_present(band), .fine_present(fine), .locked, .state,
        .mode, .relock, .n, .trim, .gain,
        .band_preset, .band_value, .fine_preset, .fine_value, .stale
    );

    // sequencer
    logic gain_ready, decode_restart, align, loop_run;

    sequencer #(.BIAS_WAIT(BIAS_WAIT)) control (
        .clk, .rst_n(reset_n),
        .mode, .stale, .preset(band_preset || fine_preset), .gain_ready,
        .state, .dco_en, .decode_restart, .align, .loop_run, .tracking
    );

    // loop
    logic [2:0]        fraction;
    logic signed [9:0] step;
    logic signed [9:0] error_half;
    logic [14:0]       loop_code;

    tdc_decode decode (
        .clk, .rst_n(reset_n), .s, .count, .n, .restart(decode_restart), .fraction, .step
    );

    phase_detector detector (
        .clk, .rst_n(reset_n), .n, .step, .fraction, .align, .run(loop_run), .error_half
    );

    loop_filter filter (
        .clk, .rst_n(reset_n), .gain, .error_half, .load(align), .run(loop_run),
        .load_code(fine), .code(loop_code), .gain_ready
    );

    fine_modulator modulator (
        .clk, .rst_n(reset_n), .code(loop_code), .run(loop_run),
        .preset(fine_preset), .preset_code(fine_value), .fine
    );

    // band code, preset only until band search exists
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            band <= 5'd16;
        else if (band_preset)
            band <= band_value;
    end

    assign locked = 1'b0;

    // relock has no effect until lock detection exists
    logic unused;
    assign unused = relock;

endmodule
