// Start-up, calibration, tracking, hold, power-down and failure.
// In run (mode 0) the sequencer waits for the bias and the ring, searches the band, measures
// the fine step and then enters tracking. Mode 3 enters tracking after the bias wait alone,
// from the present codes. Every entry into tracking goes through the same steps: the decoder
// restarts from a fresh read, the first step is thrown away, and the next cycle aligns the
// phase detector and loads the integrator with the present fine code.
module sequencer #(
    parameter int BIAS_WAIT  = 8,
    parameter int RING_START = 120
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       relock,
    input  logic       div_changed,
    input  logic       trim_changed,
    input  logic       retry,
    input  logic       preset,
    input  logic       gain_ready,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       norm_done,
    input  logic       norm_fail,
    input  logic       loss,
    input  logic       timeout,
    output logic [2:0] status_state,
    output logic       dco_en,
    output logic       decode_restart,
    output logic       align,
    output logic       loop_run,
    output logic       tracking,
    output logic       searching,
    output logic       search_start,
    output logic       normalising,
    output logic       norm_start,
    output logic       cal_fail
);

    localparam logic [3:0] WAIT = 4'd0, RING = 4'd1, SEARCH = 4'd2, NORM = 4'd3,
                           RESTART = 4'd4, DISCARD = 4'd5, ALIGN = 4'd6, TRACK = 4'd7,
                           HOLD = 4'd8, DOWN = 4'd9, FAIL = 4'd10;
    localparam logic [1:0] MODE_RUN = 2'd0, MODE_HOLD = 2'd1, MODE_DOWN = 2'd2, MODE_PRESET = 2'd3;
    localparam int LONGEST = BIAS_WAIT > RING_START ? BIAS_WAIT : RING_START;
    localparam int WAIT_BITS = $clog2(LONGEST + 1);
    localparam logic [WAIT_BITS-1:0] WAIT_LAST = WAIT_BITS'(BIAS_WAIT - 1);
    localparam logic [WAIT_BITS-1:0] RING_LAST = WAIT_BITS'(RING_START - 1);

    logic [3:0]           state;
    logic [1:0]           mode_prev;
    logic [WAIT_BITS-1:0] wait_count;
    logic                 calibrated;     // band and GAIN are valid for the present DIV and TRIM
    logic                 trim_pending;   // TRIM changed outside run, so the bias wait comes first
    logic                 mode_changed;
    logic                 run;

    assign mode_changed = mode != mode_prev;
    assign run          = mode == MODE_RUN;

    // entry into run from hold
    logic [3:0] resume;
    assign resume = trim_pending ? WAIT : calibrated ? RESTART : SEARCH;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT;
            mode_prev    <= MODE_RUN;
            wait_count   <= '0;
            calibrated   <= 1'b0;
            trim_pending <= 1'b0;
            search_start <= 1'b0;
            norm_start   <= 1'b0;
        end else begin
            mode_prev    <= mode;
            search_start <= 1'b0;
            norm_start   <= 1'b0;

            // stale calibration
            if (div_changed || trim_changed || mode == MODE_PRESET)
                calibrated <= 1'b0;
            if (trim_changed && !(run && state != HOLD && state != DOWN))
                trim_pending <= 1'b1;

            if (mode == MODE_DOWN) begin
                state <= DOWN;
            end else begin
                case (state)
                    DOWN: begin
                        state        <= WAIT;
                        wait_count   <= '0;
                        trim_pending <= 1'b0;
                    end

                    WAIT: begin
                        if (mode_changed || (run && trim_changed)) begin
                            wait_count <= '0;
                        end else if (wait_count != WAIT_LAST) begin
                            wait_count <= wait_count + 1'b1;
                        end else if (gain_ready) begin
                            wait_count   <= '0;
                            trim_pending <= 1'b0;
                            case (mode)
                                MODE_HOLD: state <= HOLD;
                                MODE_RUN:  state <= RING;
                                default:   state <= RESTART;
                            endcase
                        end
                    end

                    HOLD: begin
                        if (mode == MODE_PRESET) begin
                            state <= RESTART;
                        end else if (run) begin
                            state        <= resume;
                            wait_count   <= '0;
                            search_start <= resume == SEARCH;
                        end
                    end

                    FAIL: begin
                        if (mode == MODE_HOLD) begin
                            state <= HOLD;
                        end else if (mode_changed || (retry && !run) || trim_changed) begin
                            state      <= WAIT;
                            wait_count <= '0;
                        end else if (retry) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    default: begin
                        if (mode == MODE_HOLD) begin
                            state <= HOLD;
                        end else if (mode_changed || (run && trim_changed)) begin
                            state      <= WAIT;
                            wait_count <= '0;
                        end else if (run && div_changed && state != RING) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end else if (preset && state != RING && state != SEARCH && state != NORM) begin
                            state <= RESTART;
                        end else begin
                            case (state)
                                RING: begin
                                    if (wait_count != RING_LAST) begin
                                        wait_count <= wait_count + 1'b1;
                                    end else begin
                                        state        <= calibrated ? RESTART : SEARCH;
                                        search_start <= !calibrated;
                                    end
                                end

                                SEARCH: begin
                                    if (search_fail) begin
                                        state <= FAIL;
                                    end else if (search_done) begin
                                        state      <= NORM;
                                        norm_start <= 1'b1;
                                    end
                                end

                                NORM: begin
                                    if (norm_fail) begin
                                        state <= FAIL;
                                    end else if (norm_done && gain_ready) begin
                                        state      <= RESTART;
                                        calibrated <= 1'b1;
                                    end
                                end

                                RESTART: state <= DISCARD;
                                DISCARD: state <= ALIGN;
                                ALIGN:   state <= TRACK;

                                default: begin
                                    if (timeout) begin
                                        state <= FAIL;
                                    end else if (loss && relock) begin
                                        state        <= run ? SEARCH : RESTART;
                                        search_start <= run;
                                    end
                                end
                            endcase
                        end
                    end
                endcase
            end
        end
    end

    // STATUS state field
    always_comb begin
        case (state)
            WAIT, RING:             status_state = 3'd0;
            SEARCH:                 status_state = 3'd1;
            NORM:                   status_state = 3'd2;
            RESTART, DISCARD, ALIGN: status_state = 3'd3;
            TRACK:                  status_state = 3'd4;
            HOLD:                   status_state = 3'd5;
            DOWN:                   status_state = 3'd6;
            default:                status_state = 3'd7;
        endcase
    end

    assign dco_en         = state != DOWN;
    assign decode_restart = state == RESTART;
    assign align          = state == ALIGN;
    assign loop_run       = state == ALIGN || state == TRACK;
    assign tracking       = state == TRACK;
    assign searching      = state == SEARCH;
    assign normalising    = state == NORM;
    assign cal_fail       = state == FAIL;

endmodule
