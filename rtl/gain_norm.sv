// Normalisation of the fine DAC step.
// Two trials count the DCO phase over 32 reference cycles, at fine 32 and at fine 96, with the
// same settling as the band search. Their difference D is in TDC steps over 32 cycles for
// 64 fine LSB, so the step per LSB in units of fref/8192 is D/2 and no divider is needed. A
// step outside 41 to 164 (0.5 to 2 times the design value of 82), negative ones included,
// fails. Otherwise it is written to GAIN and the fine code returns to 64.
module gain_norm (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              enable,
    input  logic [7:0]        phase,
    output logic              fine_load,
    output logic [6:0]        fine,
    output logic              gain_write,
    output logic [7:0]        gain,
    output logic              done,
    output logic              fail
);

    // reads of cycles 1 to 33, each arriving a cycle later as a registered copy
    localparam logic [5:0] START_CYCLE = 6'd2, LAST_COUNT = 6'd34;
    localparam logic [6:0] FINE_LOW = 7'd32, FINE_HIGH = 7'd96, FINE_MID = 7'd64;
    localparam logic signed [14:0] GAIN_LOW = 15'sd41, GAIN_HIGH = 15'sd164;

    logic               active;
    logic               second;          // the trial at fine 96
    logic               finished;        // GAIN written, done on the next cycle
    logic [5:0]         cycle;
    logic signed [14:0] low_measure;

    // count of the trial
    logic [13:0] total;

    trial_count #(.LENGTH(32)) counter (
        .clk, .rst_n, .start(active && cycle == START_CYCLE), .phase, .total
    );

    // trial result
    logic signed [14:0] measure, difference, rounded;
    logic               trial_end, in_range;

    assign measure    = signed'({1'b0, total});
    assign trial_end  = active && cycle == LAST_COUNT;
    assign difference = measure - low_measure;
    assign rounded    = (difference + 15'sd1) >>> 1;
    assign in_range   = rounded >= GAIN_LOW && rounded <= GAIN_HIGH;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active      <= 1'b0;
            second      <= 1'b0;
            finished    <= 1'b0;
            cycle       <= 6'd0;
            low_measure <= 15'sd0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (!enable) begin
            active   <= 1'b0;
            finished <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else if (start) begin
            active   <= 1'b1;
            second   <= 1'b0;
            finished <= 1'b0;
            cycle    <= 6'd0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else if (finished) begin
            finished <= 1'b0;
            done     <= 1'b1;
        end else if (active) begin
            cycle <= cycle + 6'd1;

            if (trial_end) begin
                cycle <= 6'd0;
                if (!second) begin
                    second      <= 1'b1;
                    low_measure <= measure;
                end else begin
                    active <= 1'b0;
                    if (in_range)
                        finished <= 1'b1;
                    else
                        fail <= 1'b1;
                end
            end
        end
    end

    assign gain_write = trial_end && second && in_range;
    assign gain       = rounded[7:0];
    assign fine_load  = enable && (start || (trial_end && (!second || in_range)));
    assign fine       = start ? FINE_LOW : !second ? FINE_HIGH : FINE_MID;

endmodule
