// NEWT clock gate: the kit's latch-based gate in synthesis, the same function in simulation
module newt_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // transparent while clk is low, so enable must settle before clk rises
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
