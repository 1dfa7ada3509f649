// First-order sigma-delta from the 8 fraction bits of the loop code to the 7-bit fine DAC
module fine_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] code,
    input  logic        run,
    input  logic        preset,
    input  logic [6:0]  preset_code,
    output logic [6:0]  fine
);

    logic [7:0] residue;
    logic [8:0] sum;
    logic [7:0] rounded;

    assign sum     = {1'b0, residue} + {1'b0, code[7:0]};
    assign rounded = {1'b0, code[14:8]} + {7'd0, sum[8]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 8'd0;
            fine    <= 7'd64;
        end else if (preset) begin
            residue <= 8'd0;
            fine    <= preset_code;
        end else if (run) begin
            residue <= sum[7:0];
            fine    <= rounded[7] ? 7'd127 : rounded[6:0];
        end
    end

endmodule
