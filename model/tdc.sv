// TDC and counter: reference path, four samplers, phase-0 counter, retimer and count register.
// Sampler k reads phase k against phase k + 4, which as logic is phase[k] itself, so s[3:0]
// is the thermometer code as the transistors give it. The retimer catches the first phase-4
// edge after the sampler clock, and within retimer_window_s of that edge it may take either
// edge, so a read near the fraction's wrap can carry a count one DCO cycle off.
module tdc (
    input  logic       fref,
    input  logic [7:0] phase,
    input  real        vdd_offset_v,
    input  real        vdd_sine_v,
    input  real        vdd_sine_hz,
    output logic       clk,
    output logic [3:0] s,
    output logic [4:0] count
);

    localparam real PI = 3.141592653589793;

    // Interface delays from the tt transistor runs of the TDC and pushing benches. Only the
    // supply dependence of the sampler clock is a parameter, because the rest sits well inside
    // the half cycle before the logic captures.
    localparam real SCLK_DELAY_S = 24e-12;
    localparam real CLK_DELAY_S  = 36e-12;
    localparam real SAFF_DELAY_S = 40e-12;
    localparam real FLOP_DELAY_S = 20e-12;

    real delay_per_v, window;
    model_params::noise decision;

    initial begin
        delay_per_v = model_params::value("tdc_delay_s_per_v");
        window      = model_params::value("retimer_window_s");
        decision    = new(2);
        s     = 4'b0000;
        count = 5'd0;
    end

    function automatic real supply_excess(real t);
        return vdd_offset_v + vdd_sine_v * $sin(2.0 * PI * vdd_sine_hz * t);
    endfunction

    // logic clock
    initial clk = 1'b0;

    always @(posedge fref) begin
        #(CLK_DELAY_S);
        clk = 1'b1;
    end

    always @(negedge fref) begin
        #(CLK_DELAY_S);
        clk = 1'b0;
    end

    // sampler clock, with the buffer chain's supply dependence
    logic sclk = 1'b0;
    real  sclk_time = -1.0;

    always @(posedge fref) begin
        #(SCLK_DELAY_S + delay_per_v * supply_excess($realtime));
        sclk = 1'b1;
    end

    always @(negedge fref) begin
        #(SCLK_DELAY_S);
        sclk = 1'b0;
    end

    // samplers
    logic [3:0] sampled;

    always @(posedge sclk) begin
        sampled = phase[3:0];
        #(SAFF_DELAY_S);
        s = sampled;
    end

    // divide-by-2 and counter
    logic [4:0] counter = 5'd0;

    always @(posedge phase[0])
        counter = counter + 5'd1;

    // retimer and count register
    typedef enum logic [1:0] {IDLE, PENDING, CAPTURED} retime_state_t;
    retime_state_t retime = IDLE;
    real           edge4_time = -1.0;
    logic [4:0]    held;

    // An edge that fell just before the sampler clock can still take it.
    always @(posedge sclk) begin
        sclk_time = $realtime;
        if (edge4_time >= 0.0 && sclk_time - edge4_time < window && decision.uniform() < 0.5)
            retime = CAPTURED;
        else
            retime = PENDING;
    end

    // The first flop takes fref on the capturing edge and the second raises ckr one edge later.
    always @(posedge phase[4]) begin
        edge4_time = $realtime;
        case (retime)
            CAPTURED: begin
                retime = IDLE;
                held   = counter;
                #(2.0 * FLOP_DELAY_S);
                count = held;
            end
            PENDING: begin
                if (!(edge4_time - sclk_time < window && decision.uniform() < 0.5))
                    retime = CAPTURED;
            end
            default: ;
        endcase
    end

endmodule
