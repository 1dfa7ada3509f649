// Co-simulation wrapper of naiphase_ctrl for the transistor loop deck (bench side only).
// d_cosim gets one input and one output vector because vlnggen reorders ports. The wrapper
// holds reset for the first two rising edges of its clock, then writes DIV, GAIN, TRIM, BAND,
// FINE and CTRL (mode 3) on successive cycles. Its clock is clk or boot: the deck drives boot
// with a burst of edges before the first reference edge, so the reset, the writes and the bias
// wait take no reference cycles.
module loop_cosim #(
    parameter int N    = 16,
    parameter int BAND = 16,
    parameter int FINE = 64,
    parameter int GAIN = 82,
    parameter int TRIM = 8
) (
    input  logic [10:0] din,
    output logic [18:0] dout
);

    // The writes start on cycle 3 and tracking rises on edge 20 of the logic's clock.
    localparam logic [7:0] FIRST_WRITE = 8'd3;
    localparam logic [7:0] PRESETS_TAKEN = 8'd9;
    localparam logic [7:0] MODE_PRESET_RELOCK = 8'h07;

    logic       clk;
    logic [3:0] s;
    logic [4:0] count;
    logic       boot;
    assign clk   = din[0] | boot;
    assign s     = din[4:1];
    assign count = din[9:5];
    assign boot  = din[10];

    // cycle count and reset
    logic [7:0] cycle;
    logic       rst_n;

    // There is no reset input to hang the counter on, so it starts from an initial value.
    initial cycle = 8'd0;

    always @(posedge clk) begin
        if (cycle != 8'hff)
            cycle <= cycle + 8'd1;
    end

    assign rst_n = cycle >= 8'd2;

    // register writes
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;

    always_comb begin
        reg_we    = 1'b1;
        reg_addr  = 3'd0;
        reg_wdata = 8'd0;
        case (cycle - FIRST_WRITE)
            8'd0: begin reg_addr = 3'd1; reg_wdata = 8'(N);    end
            8'd1: begin reg_addr = 3'd6; reg_wdata = 8'(GAIN); end
            8'd2: begin reg_addr = 3'd2; reg_wdata = 8'(TRIM); end
            8'd3: begin reg_addr = 3'd3; reg_wdata = 8'(BAND); end
            8'd4: begin reg_addr = 3'd4; reg_wdata = 8'(FINE); end
            8'd5: begin reg_addr = 3'd0; reg_wdata = MODE_PRESET_RELOCK; end
            default: reg_we = 1'b0;
        endcase
    end

    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [6:0] fine;
    logic [3:0] trim;
    logic       dco_en, locked, tracking;

    naiphase_ctrl #(.BIAS_WAIT(8)) ctrl (
        .clk, .rst_n, .s, .count,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .trim, .dco_en, .locked, .tracking
    );

    // d_cosim starts every output at zero, also in the operating point, so the vector leaves
    // XORed with the preset codes and the deck inverts those bits again at its ports. Until the
    // presets are written it carries them instead of the reset codes. The deck therefore sits at
    // the preset codes from its operating point on, and Verilator, which applies no reset
    // before the first clock edge, never shows its power-up values.
    localparam logic [18:0] START = {3'b001, 4'(TRIM), 7'(FINE), 5'(BAND)};
    logic presetting;
    assign presetting = cycle < PRESETS_TAKEN;
    assign dout = (presetting ? START : {tracking, locked, dco_en, trim, fine, band}) ^ START;

    logic unused;
    assign unused = ^reg_rdata;

endmodule
