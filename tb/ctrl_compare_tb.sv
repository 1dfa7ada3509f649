`timescale 1ns / 1ps
// naiphase_ctrl against naiphase_ctrl_reference (an earlier revision under other module names),
// both on the same random stimulus, with every output compared before every clock edge. The
// behavioural DCO follows the reference's codes, and the reads are replaced by random ones at
// a rate chosen per scenario. The run ends with one DONE line.
module ctrl_compare_tb;

    parameter int SEED = 1;
    parameter int SCENARIOS = 100;
    parameter int CYCLES = 5000;

    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, GAIN = 3'd6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [3:0] s, model_s, random_s = 4'd0;
    logic [4:0] count, model_count, random_count = 5'd0;
    logic       random_read = 1'b0;

    always #2 clk = ~clk;

    // designs
    logic [7:0] rdata, rdata_reference;
    logic [4:0] band, band_reference;
    logic [6:0] fine, fine_reference;
    logic [3:0] trim, trim_reference;
    logic       dco_en, dco_en_reference, locked, locked_reference, tracking, tracking_reference;

    naiphase_ctrl dut (
        .clk, .rst_n, .s, .count, .reg_addr, .reg_wdata, .reg_we, .reg_rdata(rdata),
        .band, .fine, .trim, .dco_en, .locked, .tracking
    );

    naiphase_ctrl_reference reference (
        .clk, .rst_n, .s, .count, .reg_addr, .reg_wdata, .reg_we, .reg_rdata(rdata_reference),
        .band(band_reference), .fine(fine_reference), .trim(trim_reference),
        .dco_en(dco_en_reference), .locked(locked_reference), .tracking(tracking_reference)
    );

    dco_model dco (
        .clk, .band(band_reference), .fine(fine_reference), .trim(trim_reference),
        .dco_en(dco_en_reference), .s(model_s), .count(model_count)
    );

    assign s     = random_read ? random_s : model_s;
    assign count = random_read ? random_count : model_count;

    // comparison before every edge
    longint compared = 0, mismatches = 0;

    task automatic compare();
        compared = compared + 1;
        if ({rdata, band, fine, trim, dco_en, locked, tracking} !==
            {rdata_reference, band_reference, fine_reference, trim_reference, dco_en_reference,
             locked_reference, tracking_reference}) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
                $display("MISMATCH at %0t: rdata %0d/%0d band %0d/%0d fine %0d/%0d trim %0d/%0d en %0b/%0b locked %0b/%0b tracking %0b/%0b",
                         $time, rdata, rdata_reference, band, band_reference, fine, fine_reference,
                         trim, trim_reference, dco_en, dco_en_reference, locked, locked_reference,
                         tracking, tracking_reference);
        end
    endtask

    always begin
        @(posedge clk);
        #1.9;
        compare();
        #2.0;
        compare();
    end

    // coverage of the loop's candidate updates and of the sequencer's states
    longint tracking_cycles = 0, locked_cycles = 0, calibrating_cycles = 0;
    longint picks[9] = '{default: 0};

    always @(posedge clk) begin
        if (dut.tracking)
            tracking_cycles = tracking_cycles + 1;
        if (dut.locked)
            locked_cycles = locked_cycles + 1;
        if (dut.searching || dut.normalising)
            calibrating_cycles = calibrating_cycles + 1;
        if (dut.loop_run)
            for (int j = 0; j < 9; j++)
                if (dut.filter.pick[j])
                    picks[j] = picks[j] + 1;
    end

    // random values
    function automatic int uniform(input int low, input int high);
        return low + int'($urandom % 32'(high - low + 1));
    endfunction

    function automatic real uniform_real(input real low, input real high);
        return low + (high - low) * real'($urandom % 32'd1000000) / 1.0e6;
    endfunction

    // Reads: the model's on most edges, random ones at the scenario's rate, changed just after
    // the rising edge as the TDC does.
    int read_percent_x10 = 0;

    always @(posedge clk) begin
        #0.2;
        random_read  = uniform(0, 999) < read_percent_x10;
        random_s     = 4'(uniform(0, 15));
        random_count = 5'(uniform(0, 31));
    end

    // scenarios
    int write_percent_x10;
    logic [7:0] data;

    initial begin
        void'($urandom(SEED));
        for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
            int n;
            n = uniform(14, 19);
            if (uniform(0, 1) == 1)
                dco.configure(uniform_real(10.0, 118.0), n, uniform_real(50.0, 150.0),
                              uniform_real(0.0, 100.0), uniform(0, 40));
            else
                dco.configure_curve(uniform_real(15.0, 19.0), uniform_real(50.0, 150.0),
                                    uniform(0, 40));
            case (uniform(0, 4))
                0, 1:    read_percent_x10 = 0;
                2:       read_percent_x10 = 10;
                3:       read_percent_x10 = 100;
                default: read_percent_x10 = 500;
            endcase
            case (uniform(0, 2))
                0:       write_percent_x10 = 1;
                1:       write_percent_x10 = 5;
                default: write_percent_x10 = 30;
            endcase

            @(negedge clk);
            rst_n  = 1'b0;
            reg_we = 1'b0;
            repeat (uniform(1, 3)) @(negedge clk);
            rst_n = 1'b1;

            // usual set-up, then random bus traffic and the odd reset
            for (int cycle = 0; cycle < CYCLES; cycle++) begin
                @(negedge clk);
                reg_we   = 1'b0;
                reg_addr = 3'(uniform(0, 7));
                if (cycle == 4) begin
                    reg_addr  = DIV;
                    reg_wdata = 8'(n);
                    reg_we    = 1'b1;
                end else if (cycle == 6 && uniform(0, 1) == 1) begin
                    reg_addr  = GAIN;
                    reg_wdata = 8'(uniform(0, 255));
                    reg_we    = 1'b1;
                end else if (cycle == 8) begin
                    reg_addr  = CTRL;
                    reg_wdata = 8'(uniform(4, 7));
                    reg_we    = 1'b1;
                end else if (uniform(0, 999) < write_percent_x10) begin
                    data      = 8'(uniform(0, 255));
                    reg_wdata = reg_addr == CTRL && uniform(0, 1) == 1 ? 8'(uniform(4, 7)) : data;
                    reg_we    = 1'b1;
                end
                if (uniform(0, 9999) == 0)
                    rst_n = 1'b0;
                else
                    rst_n = 1'b1;
                if (uniform(0, 1999) == 0)
                    dco.shift(uniform_real(-1.0, 1.0));
            end
        end
        $display("COVERAGE tracking=%0d locked=%0d calibrating=%0d", tracking_cycles,
                 locked_cycles, calibrating_cycles);
        $display("COVERAGE picks linear=%0d/%0d/%0d/%0d/%0d saturated=%0d/%0d lock=%0d/%0d",
                 picks[0], picks[1], picks[2], picks[3], picks[4], picks[5], picks[6], picks[7],
                 picks[8]);
        $display("DONE seed=%0d scenarios=%0d cycles=%0d compared=%0d mismatches=%0d", SEED,
                 SCENARIOS, CYCLES, compared, mismatches);
        $finish;
    end

endmodule
