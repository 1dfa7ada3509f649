// Lock and loss-of-lock detection, and the acquisition timeout.
// Lock is declared after 64 consecutive readings within 2 TDC steps of the 3/4 boundary. Once
// locked, 4 consecutive readings beyond 8 steps or 16 cycles with the fine code at a rail are a
// loss. Every counter restarts when the loop leaves tracking, and tracking that has not locked
// within 512 cycles of its start times out.
module lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic signed [9:0] error_half,
    input  logic [6:0]        fine,
    output logic              locked,
    output logic              loss,
    output logic              timeout
);

    localparam logic signed [9:0] NEAR = 10'sd3, FAR = 10'sd16;

    logic [5:0] near_count;
    logic [1:0] far_count;
    logic [3:0] rail_count;
    logic [8:0] acquire_count;
    logic       acquired;

    logic near, far, at_rail;

    assign near  = error_half >= -NEAR && error_half <= NEAR;
    assign far  = error_half > FAR || error_half < -FAR;
    assign at_rail = fine == 7'd0 || fine == 7'd127;

    assign loss    = run && locked && ((far && far_count == 2'd3) || (at_rail && rail_count == 4'd15));
    assign timeout = run && !acquired && acquire_count == 9'd511;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            near_count  <= 6'd0;
            far_count  <= 2'd0;
            rail_count    <= 4'd0;
            acquire_count <= 9'd0;
            acquired      <= 1'b0;
            locked        <= 1'b0;
        end else if (!run) begin
            near_count  <= 6'd0;
            far_count  <= 2'd0;
            rail_count    <= 4'd0;
            acquire_count <= 9'd0;
            acquired      <= 1'b0;
            locked        <= 1'b0;
        end else begin
            // lock
            near_count <= near && near_count != 6'd63 ? near_count + 6'd1 : near ? near_count : 6'd0;
            if (near && near_count == 6'd63 && !loss) begin
                locked   <= 1'b1;
                acquired <= 1'b1;
            end

            // loss
            far_count <= far && far_count != 2'd3 ? far_count + 2'd1 : far ? far_count : 2'd0;
            rail_count   <= at_rail && rail_count != 4'd15 ? rail_count + 4'd1 : at_rail ? rail_count : 4'd0;
            if (loss) begin
                locked       <= 1'b0;
                near_count <= 6'd0;
            end

            // timeout
            if (!acquired && acquire_count != 9'd511)
                acquire_count <= acquire_count + 9'd1;
        end
    end

endmodule
