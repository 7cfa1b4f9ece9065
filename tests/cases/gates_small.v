// ---------------------------------------------------------------------------
// gates_small.v  small r2r_ctrl netlist for the generator's tests
// ---------------------------------------------------------------------------

module r2r_ctrl (clk,
    rst_n,
    gain,
    sel);
 input clk;
 input rst_n;
 input [1:0] gain;
 output [2:0] sel;

 wire _0_;
 wire \held[0] ;
 wire [1:0] stage;

 /* one register, a decode gate and buffers */
 sky130_fd_sc_hd__inv_1 _1_ (.A(gain[0]),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtp_1 \held[0]$_DFF_PN0_  (.D(_0_),
    .Q(\held[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__buf_1 output1 (.A(\held[0] ),
    .X(sel[0]));
 sky130_fd_sc_hd__buf_1 output2 (.A(gain[1]),
    .X(stage[1]));
 sky130_fd_sc_hd__buf_1 output3 (.A(stage[1]),
    .X(sel[1]));
 sky130_fd_sc_hd__inv_1 output4 (.A(\held[0] ),
    .Y(sel[2]));
 sky130_fd_sc_hd__buf_1 clkload0 (.A(clk),
    .X());
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_3 ();
endmodule
