// Clock gate of the kit, a latch on the enable and an AND with the clock.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    sky130_fd_sc_hd__dlclkp_1 latch_and (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
