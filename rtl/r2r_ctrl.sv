// ---------------------------------------------------------------------------
// r2r_ctrl.sv  gain decode with make-before-break select
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module r2r_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    output logic [2:0] sel
);

    logic [2:0] target;
    logic [2:0] previous;

    // Gain decode
    always_comb begin
        case (gain)
            2'b01:   target = 3'b010;
            2'b10:   target = 3'b100;
            default: target = 3'b001;
        endcase
    end

    // Select registers
    // Each edge sets sel to the OR of the last two sampled selections, so a
    // new switch closes one edge before the old one opens, and a change in the
    // overlap keeps the switch that closed last.
    // A gain change takes two rising clk edges, and clk must not stop between
    // them, because two feedback switches would then stay closed.
    // Reset goes straight to gain 1 and skips the overlap.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= 3'b001;
            sel      <= 3'b001;
        end else begin
            previous <= target;
            sel      <= target | previous;
        end
    end

endmodule
