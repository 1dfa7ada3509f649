// naiphase with the analog blocks as real-number models around the tracking logic.
// The operating conditions are real variables of this module (temp_c, vdd_offset_v,
// vdd_sine_v, vdd_sine_hz, dco_offset_hz). They start from the parameter file's temp_c, no
// offset and no sine, take plusargs of the same names at time 0, and a testbench can write
// them by hierarchical reference at any later time.
module naiphase (
    input  logic       fref,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic [3:0] phase_p,
    output logic [3:0] phase_n
);

    // conditions
    real temp_c        = 25.0;
    real vdd_offset_v  = 0.0;
    real vdd_sine_v    = 0.0;
    real vdd_sine_hz   = 100e6;
    real dco_offset_hz = 0.0;

    initial begin
        real given;
        temp_c = model_params::value("temp_c");
        if ($value$plusargs("temp_c=%g", given))        temp_c = given;
        if ($value$plusargs("vdd_offset_v=%g", given))  vdd_offset_v = given;
        if ($value$plusargs("vdd_sine_v=%g", given))    vdd_sine_v = given;
        if ($value$plusargs("vdd_sine_hz=%g", given))   vdd_sine_hz = given;
        if ($value$plusargs("dco_offset_hz=%g", given)) dco_offset_hz = given;
    end

    logic [7:0] phase;
    logic       clk;
    logic [3:0] s;
    logic [4:0] count;
    logic [4:0] band;
    logic [6:0] fine;
    logic [3:0] trim;
    logic       dco_en;
    logic       tracking;

    dco oscillator (
        .band, .fine, .trim, .dco_en,
        .temp_c, .vdd_offset_v, .vdd_sine_v, .vdd_sine_hz, .dco_offset_hz,
        .phase
    );

    tdc converter (
        .fref, .phase, .vdd_offset_v, .vdd_sine_v, .vdd_sine_hz,
        .clk, .s, .count
    );

    naiphase_ctrl control (
        .clk, .rst_n, .s, .count, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .trim, .dco_en, .locked, .tracking
    );

    assign phase_p = phase[3:0];
    assign phase_n = phase[7:4];

endmodule
