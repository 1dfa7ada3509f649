`timescale 1ns / 1ps
// Activity of naiphase_ctrl in lock at N = 16, for the power of the routed block. The logic
// tracks the behavioural DCO from entry fraction 3, the DCO's phase takes a white FM step
// every reference cycle, and every net of dut is dumped over a window after lock. It touches
// nothing but ports, so it runs on the RTL and on the routed netlist alike.
module lock_power_tb;

    localparam int SETTLE = 1000;
    localparam int WINDOW = 2000;
    localparam int ALIGN_AHEAD = 13;
    localparam logic [2:0] CTRL = 3'd0;

    // Phase step of the bias lines' white FM over one reference cycle, in DCO cycles:
    // sqrt(S_f * T / 2) for S_f = 7.4e5 Hz^2/Hz, the noise budget's line_fm_white_hz2_per_hz at tt.
    localparam real FM_STEP = 0.0385;
    localparam int  SEED = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] s;
    logic [4:0] count;
    logic [4:0] band;
    logic [6:0] fine;
    logic [3:0] trim;
    logic       dco_en, locked, tracking;

    always #2 clk = ~clk;

    naiphase_ctrl dut (
        .clk, .rst_n, .s, .count, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .trim, .dco_en, .locked, .tracking
    );

    dco_model dco (.clk, .band, .fine, .trim, .dco_en, .s, .count);

    // FM noise
    int seed = SEED;
    bit noisy = 1'b0;
    always @(posedge clk) begin
        #2;
        if (noisy)
            dco.shift(FM_STEP * $dist_normal(seed, 0, 1000) / 1000.0);
    end

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    initial begin
        string vcd;
        int lock_edges;
        if (!$value$plusargs("vcd=%s", vcd))
            vcd = "lock_power.vcd";

        // reset, then mode 3 at the design gain
        dco.configure(70.3, 16, 82.0, 100.0, 0);
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        dco.place(ALIGN_AHEAD, 100.0 + 3.5 / 8.0);
        write(CTRL, 8'h07);
        noisy = 1'b1;

        repeat (SETTLE) @(posedge clk);
        if (!locked || !tracking) begin
            $display("FAIL lock: locked %b, tracking %b after %0d cycles", locked, tracking, SETTLE);
            $finish;
        end

        // window
        $dumpfile(vcd);
        $dumpvars(0, dut);
        lock_edges = 0;
        repeat (WINDOW) begin
            @(posedge clk);
            lock_edges += locked;
        end
        $dumpflush;
        if (lock_edges != WINDOW)
            $display("FAIL lock: locked on %0d of %0d cycles of the window", lock_edges, WINDOW);
        else
            $display("PASS lock: %0d cycles dumped in lock, fine %0d at the end", WINDOW, fine);
        $finish;
    end

endmodule
