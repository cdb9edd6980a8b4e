// Routed sequencer converting back to back, for the switching activity of the power analysis
`timescale 1ns / 1ps

module newt_power_tb;

  localparam real PERIOD      = 62.5;
  localparam int  CONVERSIONS = 64;
  localparam real AMPLITUDE   = 480.0;  // LSB
  localparam real FREQUENCY   = 13.7e-6; // per ns
  localparam real CAL_STEP    = 0.25;   // LSB

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  // ideal array and comparator
  // The input is a slow sine over most of the range, held when samp falls. The comparator
  // decides 10 ns after latch rises and holds its decision, as the SR latch does.
  real vin_lsb = 0.0;
  real held = 0.0;

  function automatic real input_lsb(input realtime at);
    return AMPLITUDE * $sin(2.0 * 3.14159265358979 * FREQUENCY * at);
  endfunction

  function automatic real bottom_lsb();
    return real'({dac, sub}) + CAL_STEP * (real'(cal) - 32.0);
  endfunction

  always @(negedge samp) begin
    vin_lsb = input_lsb($realtime);
    held = vin_lsb - 512.0;
  end

  always @(posedge latch) comp <= #10 (held + bottom_lsb() > 0.0);

  // host writes, on the rising edge as the logic testbench does
  task automatic write_term(input int sel, input logic [7:0] value);
    @(posedge clk);
    term_sel   <= 2'(sel);
    term_wdata <= value;
    term_we    <= 1'b1;
    @(posedge clk);
    term_we    <= 1'b0;
  endtask

  // codes against the held input, to show that the netlist converts
  bit  recording = 1'b0;
  int  codes = 0;
  real worst_error = 0.0;

  always @(posedge data_valid) if (recording) begin
    real error;
    #1;
    error = real'(data) - (511.0 + vin_lsb);
    if (error < 0.0) error = -error;
    if ($isunknown(data)) error = 1.0e9;
    if (error > worst_error) worst_error = error;
    codes++;
  end

  initial begin
    string vcd;
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "newt_power.vcd";

    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // the fixed terms of the wake bench, in quarter LSB
    write_term(0, 8'sd3);
    write_term(1, -8'sd2);
    write_term(2, 8'sd5);
    write_term(3, -8'sd6);

    // let the conversion under way finish, then record whole conversions
    repeat (2) @(posedge data_valid);
    @(negedge clk);
    recording = 1'b1;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (CONVERSIONS * 16) @(negedge clk);
    $dumpoff;
    recording = 1'b0;

    $display("window_ns = %0.1f", CONVERSIONS * 16 * PERIOD);
    $display("codes = %0d", codes);
    $display("worst_code_error_lsb = %0.2f", worst_error);
    $finish;
  end

endmodule
