// First-order sigma-delta from the 8 fraction bits of the loop code to the 7-bit fine DAC.
// The code plus the residue is summed by the loop filter for each of its candidate updates,
// so only the registers and the preset are kept here.
module fine_modulator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] fine_next,
    input  logic [7:0] residue_next,
    input  logic       run,
    input  logic       preset,
    input  logic [6:0] preset_code,
    output logic [7:0] residue,
    output logic [6:0] fine
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 8'd0;
            fine    <= 7'd64;
        end else if (preset) begin
            residue <= 8'd0;
            fine    <= preset_code;
        end else if (run) begin
            residue <= residue_next;
            fine    <= fine_next;
        end
    end

endmodule
