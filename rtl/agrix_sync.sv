`timescale 1ns / 1ps
// agrix_sync: two-flip-flop synchroniser for WIDTH independent level inputs.
// Each bit is synchronised on its own; a bus whose bits change together can show
// a mixed code for one clock, which the user (agrix_ctrl) filters out.
// Reset (asynchronous, active low) clears both stages to RESET_VALUE.
module agrix_sync #(
    parameter int          WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,   // asynchronous to clk
    output logic [WIDTH-1:0] q    // synchronised, two clocks late
);
    // Two stages: the first may go metastable, the second gives it a full clock
    // (20 ns at 50 MHz) to resolve, ample for the kit's flip-flops.
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
