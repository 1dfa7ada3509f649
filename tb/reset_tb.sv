`timescale 1ns / 1ps
// Reset test of naiphase_ctrl in Icarus: every output must be known, with no X or Z bit, from
// the assertion of reset on, including while the TDC inputs are still unknown, and a reset in
// any sequencer state must return every output to its reset value.
module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] s;
    logic [4:0] count;
    logic [3:0] dco_s;
    logic [4:0] dco_count;
    logic       inputs_known = 1'b0;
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

    dco_model dco (.clk, .band, .fine, .trim, .dco_en, .s(dco_s), .count(dco_count));

    assign s     = inputs_known ? dco_s : 4'bxxxx;
    assign count = inputs_known ? dco_count : 5'bxxxxx;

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
        logic [7:0] expected;
        if (band !== 5'd16 || fine !== 7'd64 || trim !== 4'd8 || dco_en !== 1'b1 ||
            locked !== 1'b0 || tracking !== 1'b0) begin
            $display("  outputs %s are not the reset values: band %0d fine %0d trim %0d", when,
                     band, fine, trim);
            wrong++;
        end
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #0.1;
            case (address)
                0: expected = 8'h04;
                1: expected = 8'd16;
                2: expected = 8'd8;
                3: expected = 8'd16;
                4: expected = 8'd64;
                6: expected = 8'd82;
                default: expected = 8'd0;
            endcase
            if (reg_rdata !== expected) begin
                $display("  register %0d %s reads 0x%02h, not 0x%02h", address, when, reg_rdata, expected);
                wrong++;
            end
        end
        reg_addr = 3'd0;
    endtask

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = 3'd0;
    endtask

    // Run from a release until the sequencer sits in a state, then assert reset away from any
    // clock edge. HOLD and DOWN are reached after lock, FAIL with a DCO whose band 0 is above
    // the target.
    localparam logic [3:0] S_WAIT = 4'd0, S_RING = 4'd1, S_SEARCH = 4'd2, S_NORM = 4'd3,
                           S_RESTART = 4'd4, S_DISCARD = 4'd5, S_ALIGN = 4'd6, S_TRACK = 4'd7,
                           S_HOLD = 4'd8, S_DOWN = 4'd9, S_FAIL = 4'd10;
    int visited = 0;

    task automatic reset_in(input logic [3:0] state, input string name);
        int waited = 0;
        dco.configure_curve(state == S_FAIL ? 20.5 : 16.86, 82.0, 0);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        if (state == S_FAIL)
            write(3'd1, 8'd14);
        if (state == S_HOLD || state == S_DOWN) begin
            while (!locked && waited < 3000) begin
                @(posedge clk);
                waited++;
            end
            write(3'd0, state == S_HOLD ? 8'h05 : 8'h06);
        end
        waited = 0;
        while (dut.control.state != state && waited < 3000) begin
            @(posedge clk);
            #0.5 check_known($sformatf("before %s", name));
            waited++;
        end
        if (dut.control.state == state)
            visited++;
        else
            $display("  state %s not reached", name);
        if (state == S_TRACK) begin
            while (!locked && waited < 3000) begin
                @(posedge clk);
                waited++;
            end
        end
        #1.1 rst_n = 1'b0;
        #0.1;
        check_known($sformatf("after a reset in %s", name));
        expect_presets($sformatf("after a reset in %s", name));
        repeat (2) @(posedge clk);
        #0.5 check_known($sformatf("in reset from %s", name));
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
        inputs_known = 1'b1;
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

        // a reset in every sequencer state
        reset_in(S_WAIT, "WAIT");
        reset_in(S_RING, "RING");
        reset_in(S_SEARCH, "SEARCH");
        reset_in(S_NORM, "NORM");
        reset_in(S_RESTART, "RESTART");
        reset_in(S_DISCARD, "DISCARD");
        reset_in(S_ALIGN, "ALIGN");
        reset_in(S_TRACK, "TRACK");
        reset_in(S_HOLD, "HOLD");
        reset_in(S_DOWN, "DOWN");
        reset_in(S_FAIL, "FAIL");
        if (visited != 11)
            wrong++;

        $display("%s reset: %0d checks, %0d unknown output bits, %0d wrong reset values, %0d of 11 states reset",
                 unknown_bits == 0 && wrong == 0 ? "PASS" : "FAIL", checks, unknown_bits, wrong, visited);
        $display("DONE cases=1 failures=%0d", unknown_bits == 0 && wrong == 0 ? 0 : 1);
        $finish;
    end

endmodule
