// Band search by counting at fine code 64.
// Each trial launches a band and, once the DAC and the ring have settled, counts the DCO phase
// over the next 8 reference cycles, which gives 64 times the DCO to fref ratio in TDC steps
// against a target of 64N. Five trials of successive approximation find the highest band below
// the target, and one more trial of the neighbouring band keeps whichever of the two puts the
// target nearer fine 64. A target above band 31 or below band 0 fails.
module band_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              enable,
    input  logic [4:0]        n,
    input  logic [7:0]        phase,
    output logic              load,
    output logic [4:0]        band,
    output logic              done,
    output logic              fail
);

    // Codes leave on the edge that ends cycle 0 of a trial. The step across the next edge
    // spans the 1 ns of settling, so the count starts from the read of cycle 1 and ends with
    // the read of cycle 9. The reads of cycles 10 to 17 only judge the end reads, because 8
    // steps alone can leave too few reads clear of the wrap. phase is the registered copy, so
    // the read of cycle k arrives in cycle k + 1.
    localparam logic [4:0] START_CYCLE = 5'd2, LAST_READ = 5'd18;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000, TOP = 5'd31;

    logic               active;
    logic               neighbour;       // the last trial, of the neighbouring band
    logic               neighbour_high;  // that trial is of the band above the result
    logic [4:0]         trial;
    logic [4:0]         result;
    logic [4:0]         mask;
    logic [4:0]         cycle;
    logic signed [13:0] low_measure, high_measure;

    // count of the trial
    logic [13:0] total;

    trial_count #(.LENGTH(8), .EXTRA(8)) counter (
        .clk, .rst_n, .start(active && cycle == START_CYCLE), .phase, .total
    );

    // trial result
    logic signed [13:0] measure, target;
    logic               trial_end, kept;
    logic [4:0]         result_next;

    assign target      = signed'({3'd0, n, 6'd0});
    assign measure     = signed'(total);
    assign trial_end   = active && cycle == LAST_READ;
    assign kept        = measure < target;
    assign result_next = kept ? trial : result;

    // choice between the two bands either side of the target
    logic signed [13:0] low_final, high_final;
    logic               above_top, below_bottom, choose_high;

    assign low_final    = neighbour_high ? low_measure : measure;
    assign high_final   = neighbour_high ? measure : high_measure;
    assign above_top    = !neighbour && mask == 5'b00001 && kept && trial == TOP;
    assign below_bottom = neighbour && !neighbour_high && result == 5'd0 && measure > target;
    assign choose_high  = high_final - target < target - low_final;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active         <= 1'b0;
            neighbour      <= 1'b0;
            neighbour_high <= 1'b0;
            trial          <= FIRST_TRIAL;
            result         <= 5'd0;
            mask           <= FIRST_TRIAL;
            cycle          <= 5'd0;
            low_measure    <= 14'sd0;
            high_measure   <= 14'sd0;
            done           <= 1'b0;
            fail           <= 1'b0;
        end else if (!enable) begin
            active <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
        end else if (start) begin
            active    <= 1'b1;
            neighbour <= 1'b0;
            trial     <= FIRST_TRIAL;
            result    <= 5'd0;
            mask      <= FIRST_TRIAL;
            cycle     <= 5'd0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else if (active) begin
            cycle <= cycle + 5'd1;

            if (trial_end) begin
                cycle <= 5'd0;
                if (!neighbour) begin
                    // successive approximation
                    result <= result_next;
                    if (kept)
                        low_measure <= measure;
                    else
                        high_measure <= measure;

                    if (mask != 5'b00001) begin
                        mask  <= mask >> 1;
                        trial <= result_next | (mask >> 1);
                    end else if (above_top) begin
                        active <= 1'b0;
                        fail   <= 1'b1;
                    end else begin
                        neighbour      <= 1'b1;
                        neighbour_high <= kept;
                        trial          <= kept ? trial + 5'd1 : result_next;
                    end
                end else begin
                    // neighbour trial and the choice
                    active <= 1'b0;
                    if (below_bottom) begin
                        fail <= 1'b1;
                    end else begin
                        done <= 1'b1;
                    end
                end
            end
        end
    end

    // next band, on the edge after start or after a decision
    assign load = enable && (start || (trial_end && !above_top && !below_bottom));

    always_comb begin
        if (start)
            band = FIRST_TRIAL;
        else if (neighbour)
            band = choose_high ? result + 5'd1 : result;
        else if (mask != 5'b00001)
            band = result_next | (mask >> 1);
        else
            band = kept ? trial + 5'd1 : result_next;
    end

endmodule
