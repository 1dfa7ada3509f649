`timescale 1ns / 1ps
// Reset test of naiphase_ctrl in Icarus: every output must be known, with no X or Z bit, from
// the assertion of reset on, including while the TDC inputs are still unknown.
module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] s = 4'bxxxx;
    logic [4:0] count = 5'bxxxxx;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [6:0] fine;
    logic [3:0] trim;
    logic       dco_en, locked, tracking;

    always #2 clk = ~clk;

    naiphase_ctrl dut (
        .clk, .rst_n, .s, .count, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .trim, .dco_en, .locked, .tracking
    );

    wire [41:0] outputs = {reg_rdata, band, fine, trim, dco_en, locked, tracking};

    int unknown_bits = 0;
    int checks = 0;
    int wrong = 0;

    task automatic check_known(input string when);
        int bits = 0;
        for (int i = 0; i < 42; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        checks++;
        if (bits != 0) begin
            $display("  %0d unknown output bits %s: %b", bits, when, outputs);
            unknown_bits = unknown_bits + bits;
        end
    endtask

    task automatic expect_presets(input string when);
        if (band !== 5'd16 || fine !== 7'd64 || trim !== 4'd8 || locked !== 1'b0 ||
            tracking !== 1'b0) begin
            $display("  outputs %s are not the reset values: band %0d fine %0d trim %0d", when,
                     band, fine, trim);
            wrong++;
        end
    endtask

    // read every register address
    task automatic read_all(input string when);
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            check_known($sformatf("%s, address %0d", when, address));
        end
        reg_addr = 3'd0;
    endtask

    initial begin
        // reset asserted without a clock edge
        #0.5 rst_n = 1'b0;
        #0.1;
        read_all("right after reset asserts");
        expect_presets("in reset");

        // reset held with the TDC inputs unknown
        repeat (4) begin
            @(posedge clk);
            #0.5 check_known("in reset");
        end

        // release on a falling edge, then known inputs
        @(negedge clk);
        rst_n = 1'b1;
        s = 4'b0000;
        count = 5'd0;
        repeat (60) begin
            @(posedge clk);
            #0.5 check_known("after release");
        end
        read_all("after release");

        // assert again in the middle of tracking, away from any clock edge
        @(posedge clk);
        #1 rst_n = 1'b0;
        #0.1;
        check_known("after a second reset");
        expect_presets("after a second reset");

        $display("%s reset: %0d checks, %0d unknown output bits, %0d wrong reset values",
                 unknown_bits == 0 && wrong == 0 ? "PASS" : "FAIL", checks, unknown_bits, wrong);
        $display("DONE cases=1 failures=%0d", unknown_bits == 0 && wrong == 0 ? 0 : 1);
        $finish;
    end

endmodule
