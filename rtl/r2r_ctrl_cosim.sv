// ---------------------------------------------------------------------------
// r2r_ctrl_cosim.sv  r2r_ctrl shell for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// pins is {clk, rst_n, gain[1], gain[0]}, the first d_cosim node being bit 3
module r2r_ctrl_cosim (
    input  logic [3:0] pins,
    output logic [2:0] drive
);

    logic [2:0] sel;

    r2r_ctrl core (
        .clk   (pins[3]),
        .rst_n (pins[2]),
        .gain  (pins[1:0]),
        .sel   (sel)
    );

    // Output polarity
    // drive is {sel[2], sel[1], ~sel[0]}. d_cosim holds every output at 0
    // until the first time step, so sel[0] leaves inverted and the cell turns
    // it upright. The operating point and any AC or noise analysis then see
    // the gain 1 switch closed.
    assign drive = {sel[2:1], ~sel[0]};

endmodule
