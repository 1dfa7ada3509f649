// Register file
module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic [4:0] band_present,
    input  logic [6:0] fine_present,
    input  logic       locked,
    input  logic       loss,
    input  logic       cal_fail,
    input  logic [2:0] state,
    input  logic       gain_write,
    input  logic [7:0] gain_measured,

    output logic [1:0] mode,
    output logic       relock,
    output logic [4:0] n,
    output logic [3:0] trim,
    output logic [7:0] gain,
    output logic       band_preset,
    output logic [4:0] band_value,
    output logic       fine_preset,
    output logic [6:0] fine_value,
    output logic       div_changed,
    output logic       trim_changed,
    output logic       retry
);

    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, TRIM = 3'd2, BAND = 3'd3, FINE = 3'd4,
                           STATUS = 3'd5, GAIN = 3'd6;
    localparam logic [7:0] GAIN_LOW = 8'd41, GAIN_HIGH = 8'd164;

    logic cfg_error;
    logic lost;

    // write decode
    logic write_ctrl, write_div, write_trim, write_status, write_gain;
    logic div_legal;
    logic [7:0] gain_clamped;

    assign write_ctrl   = we && addr == CTRL;
    assign write_div    = we && addr == DIV;
    assign write_trim   = we && addr == TRIM;
    assign write_status = we && addr == STATUS;
    assign write_gain   = we && addr == GAIN;
    assign div_legal    = wdata >= 8'd14 && wdata <= 8'd19;

    always_comb begin
        if (wdata < GAIN_LOW)
            gain_clamped = GAIN_LOW;
        else if (wdata > GAIN_HIGH)
            gain_clamped = GAIN_HIGH;
        else
            gain_clamped = wdata;
    end

    // BAND and FINE are presets of codes held elsewhere
    assign band_value  = wdata[4:0];
    assign fine_value  = wdata[6:0];
    assign band_preset = we && addr == BAND && band_value != band_present;
    assign fine_preset = we && addr == FINE && fine_value != fine_present;

    assign div_changed  = write_div && div_legal && wdata[4:0] != n;
    assign trim_changed = write_trim && wdata[3:0] != trim;

    // Any write that changes a setting, and any STATUS write, ends a failed calibration.
    assign retry = write_status || div_changed || trim_changed || band_preset || fine_preset ||
                   (write_gain && gain_clamped != gain);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode      <= 2'd0;
            relock    <= 1'b1;
            n         <= 5'd16;
            trim      <= 4'd8;
            gain      <= 8'd82;
            cfg_error <= 1'b0;
            lost      <= 1'b0;
        end else begin
            if (write_ctrl) begin
                mode   <= wdata[1:0];
                relock <= wdata[2];
            end
            if (write_div) begin
                if (div_legal)
                    n <= wdata[4:0];
                else
                    cfg_error <= 1'b1;
            end else if (write_status) begin
                cfg_error <= 1'b0;
            end
            if (write_trim)
                trim <= wdata[3:0];

            // a register write takes priority over the measured step
            if (write_gain)
                gain <= gain_clamped;
            else if (gain_write)
                gain <= gain_measured;

            // lost is sticky until STATUS is written
            if (loss)
                lost <= 1'b1;
            else if (write_status)
                lost <= 1'b0;
        end
    end

    // read
    always_comb begin
        case (addr)
            CTRL:    rdata = {5'd0, relock, mode};
            DIV:     rdata = {3'd0, n};
            TRIM:    rdata = {4'd0, trim};
            BAND:    rdata = {3'd0, band_present};
            FINE:    rdata = {1'b0, fine_present};
            STATUS:  rdata = {1'b0, state, cfg_error, cal_fail, lost, locked};
            GAIN:    rdata = gain;
            default: rdata = 8'd0;
        endcase
    end

endmodule
