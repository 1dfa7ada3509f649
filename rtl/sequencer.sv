// Sequencer for preset-code operation, hold and power-down.
// Entering tracking always goes through the same steps: the decoder restarts from a fresh
// read, the first increment is thrown away, and the next cycle aligns the phase detector and
// loads the integrator with the present fine code. The bias wait is added when the ring has
// just been enabled or the run configuration changed.
module sequencer #(
    parameter int BIAS_WAIT = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       stale,
    input  logic       preset,
    input  logic       gain_ready,
    output logic [2:0] state,
    output logic       dco_en,
    output logic       decode_restart,
    output logic       align,
    output logic       loop_run,
    output logic       tracking
);

    localparam logic [2:0] WAIT = 3'd0, RESTART = 3'd1, DISCARD = 3'd2, ALIGN = 3'd3,
                           TRACK = 3'd4, HOLD = 3'd5, DOWN = 3'd6;
    localparam logic [1:0] MODE_RUN = 2'd0, MODE_HOLD = 2'd1, MODE_DOWN = 2'd2;
    localparam int WAIT_BITS = $clog2(BIAS_WAIT + 1);
    localparam logic [WAIT_BITS-1:0] WAIT_LAST = WAIT_BITS'(BIAS_WAIT - 1);

    logic [1:0]           mode_prev;
    logic [WAIT_BITS-1:0] wait_count;
    logic                 mode_changed;
    logic                 reconfigure;

    // Mode 0 runs from the present codes as mode 3 does, and a change between the two is a new
    // entry. A DIV or TRIM change restarts it in mode 0 only, because mode 3 never calibrates.
    assign mode_changed = mode != mode_prev;
    assign reconfigure  = mode_changed || (stale && mode == MODE_RUN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            mode_prev  <= MODE_RUN;
            wait_count <= '0;
        end else begin
            mode_prev <= mode;

            if (mode == MODE_DOWN) begin
                state <= DOWN;
            end else begin
                case (state)
                    DOWN: begin
                        state      <= WAIT;
                        wait_count <= '0;
                    end

                    WAIT: begin
                        if (reconfigure) begin
                            wait_count <= '0;
                        end else if (wait_count != WAIT_LAST) begin
                            wait_count <= wait_count + 1'b1;
                        end else if (gain_ready) begin
                            state <= mode == MODE_HOLD ? HOLD : RESTART;
                        end
                    end

                    HOLD: begin
                        if (mode != MODE_HOLD)
                            state <= RESTART;
                    end

                    default: begin
                        if (mode == MODE_HOLD) begin
                            state <= HOLD;
                        end else if (reconfigure) begin
                            state      <= WAIT;
                            wait_count <= '0;
                        end else if (preset) begin
                            state <= RESTART;
                        end else begin
                            case (state)
                                RESTART: state <= DISCARD;
                                DISCARD: state <= ALIGN;
                                default: state <= TRACK;
                            endcase
                        end
                    end
                endcase
            end
        end
    end

    assign dco_en         = state != DOWN;
    assign decode_restart = state == RESTART;
    assign align          = state == ALIGN;
    assign loop_run       = state == ALIGN || state == TRACK;
    assign tracking       = state == TRACK;

endmodule
