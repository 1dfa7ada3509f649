`timescale 1ns / 1ps
// Thermometer decode of every SAFF code, clean and with bubbles
module decode_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] s = 4'b0000;
    logic [2:0] fraction;
    logic signed [9:0] step;

    always #2 clk = ~clk;

    tdc_decode dut (
        .clk, .rst_n, .s, .count(5'd0), .n(5'd16), .restart(1'b0), .measure(1'b0), .fraction, .step
    );

    // s0 s1 s2 s3 of the eight clean codes, as the TDC gives them
    function automatic logic [3:0] clean(input int f);
        case (f)
            0: return 4'b0111;
            1: return 4'b0011;
            2: return 4'b0001;
            3: return 4'b0000;
            4: return 4'b1000;
            5: return 4'b1100;
            6: return 4'b1110;
            default: return 4'b1111;
        endcase
    endfunction

    int failures = 0;

    initial begin
        #1 rst_n = 1'b1;
        for (int code = 0; code < 16; code++) begin
            int ones, expected;
            logic [3:0] bits;
            bits = 4'(code);               // s3 s2 s1 s0
            ones = bits[0] + bits[1] + bits[2] + bits[3];
            expected = bits[0] ? 3 + ones : 3 - ones;
            for (int f = 0; f < 8; f++)
                if (clean(f) == {bits[0], bits[1], bits[2], bits[3]} && expected != f) begin
                    $display("  clean code of fraction %0d decodes as %0d", f, expected);
                    failures++;
                end
            s = bits;
            @(negedge clk);
            #0.5;
            if (fraction !== 3'(expected)) begin
                $display("  s3..s0 = %b gives %0d, expected %0d", bits, fraction, expected);
                failures++;
            end
        end
        $display("%s decode: 16 codes, %0d wrong", failures == 0 ? "PASS" : "FAIL", failures);
        $display("DONE cases=1 failures=%0d", failures == 0 ? 0 : 1);
        $finish;
    end

endmodule
