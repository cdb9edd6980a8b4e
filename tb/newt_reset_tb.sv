// Reset test of the NEWT sequencer: every output must be known after reset
`timescale 1ns / 1ps

module newt_reset_tb;

  localparam real PERIOD = 62.5;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       cal_start = 1'b0;
  logic       comp = 1'b0;
  logic [1:0] term_sel = '0;
  logic [7:0] term_wdata = '0;
  logic       term_we = 1'b0;
  logic [7:0] term_rdata;
  logic       samp, latch, rst_top, pd_a;
  logic [5:0] dac;
  logic [3:0] sub;
  logic [5:0] cal;
  logic [9:0] data;
  logic       data_valid, cal_busy, terms_valid, cal_aborted, cal_saturated;

  newt_seq dut (.*);

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  int unknown;

  task automatic count_unknown(input string when);
    logic [62:0] outputs;
    outputs = {term_rdata, samp, latch, rst_top, pd_a, dac, sub, cal, data, data_valid, cal_busy,
               terms_valid, cal_aborted, cal_saturated};
    for (int k = 0; k < $bits(outputs); k++)
      if ($isunknown(outputs[k])) begin
        unknown++;
        $display("unknown output bit %0d %s", k, when);
      end
  endtask

  initial begin
    unknown = 0;

    // asserted with no clock edge yet
    #1 rst_n = 1'b0;
    #1 count_unknown("before any clock edge");

    // held over clock edges, then released
    #(4 * PERIOD);
    count_unknown("in reset");
    rst_n = 1'b1;
    #(40 * PERIOD);
    count_unknown("after release");

    // asserted in power-down with the clock stopped, released with the clock running
    pd = 1'b1;
    #(8 * PERIOD);
    clk_run = 1'b0;
    #100 rst_n = 1'b0;
    #1 count_unknown("in reset with the clock stopped");
    #100 clk_run = 1'b1;
    #(4 * PERIOD);
    rst_n = 1'b1;
    #(8 * PERIOD);
    count_unknown("after release in power-down");
    pd = 1'b0;
    #(40 * PERIOD);
    count_unknown("after pd release");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
