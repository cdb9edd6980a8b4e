// Routed sequencer in one activity (+activity=conversion, calibration or powerdown), for the power analysis
`timescale 1ns / 1ps

module newt_power_tb;

  localparam real PERIOD       = 62.5;
  localparam int  CONVERSIONS  = 64;
  localparam real AMPLITUDE    = 480.0;   // LSB
  localparam real FREQUENCY    = 13.7e-6; // per ns
  localparam real CAL_STEP     = 0.25;    // LSB
  localparam int  CAL_CLOCKS   = 700;
  localparam int  PARK_CLOCKS  = 16;
  localparam int  PD_CLOCKS    = 256;
  localparam int  WAKE_CLOCKS  = 40;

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

  // ideal comparator on an array with errors in bits 9 to 6
  // The top plates hold the input when samp falls and are reset to VREF while rst_top is high,
  // so the comparator sees the change of the bottom plates since then. It decides 10 ns after
  // latch rises and holds its decision, as the SR latch does.
  real bit_error [4] = '{0.0, 0.0, 0.0, 0.0};  // LSB, index 0 is bit 6
  real held = 0.0;
  real vin_lsb = 0.0;

  function automatic real input_lsb(input realtime at);
    return AMPLITUDE * $sin(2.0 * 3.14159265358979 * FREQUENCY * at);
  endfunction

  function automatic real bottom_lsb();
    real level;
    level = real'({dac, sub}) + CAL_STEP * (real'(cal) - 32.0);
    for (int k = 0; k < 4; k++) if (dac[k + 2]) level += bit_error[k];
    return level;
  endfunction

  always @(negedge samp) begin
    vin_lsb = input_lsb($realtime);
    held = vin_lsb - bottom_lsb();
  end

  always @(negedge rst_top) held = -bottom_lsb();

  // A small offset keeps every null off an exact tie, and cancels in each AB/BA pair.
  localparam real OFFSET = 0.1;  // LSB

  always @(posedge latch) comp <= #10 (held + bottom_lsb() + OFFSET > 0.0);

  // host writes, on the rising edge as the logic testbench does
  task automatic write_term(input int sel, input logic [7:0] value);
    @(posedge clk);
    term_sel   <= 2'(sel);
    term_wdata <= value;
    term_we    <= 1'b1;
    @(posedge clk);
    term_we    <= 1'b0;
  endtask

  // the fixed terms of the wake bench, in quarter LSB
  task automatic write_terms();
    write_term(0, 8'sd3);
    write_term(1, -8'sd2);
    write_term(2, 8'sd5);
    write_term(3, -8'sd6);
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

  string vcd;

  task automatic start_dump();
    $dumpfile(vcd);
    $dumpvars(0, dut);
  endtask

  // conversion: 64 whole conversions back to back
  task automatic run_conversion();
    write_terms();

    // let the conversion under way finish first
    repeat (2) @(posedge data_valid);
    @(negedge clk);
    recording = 1'b1;
    start_dump();
    repeat (CONVERSIONS * 16) @(negedge clk);
    $dumpoff;
    recording = 1'b0;

    $display("window_ns = %0.1f", CONVERSIONS * 16 * PERIOD);
    $display("codes = %0d", codes);
    $display("worst_code_error_lsb = %0.2f", worst_error);
  endtask

  // calibration: from cal_start to the commit, which must load the terms of the array errors
  task automatic run_calibration();
    logic signed [7:0] term [4];
    int clocks = 0;
    int term_errors = 0;

    bit_error = '{-0.5, 0.75, -1.25, 2.0};
    repeat (2) @(posedge data_valid);

    @(posedge clk);
    start_dump();
    cal_start <= 1'b1;
    @(posedge clk);
    cal_start <= 1'b0;
    while (!cal_busy && clocks < 4) begin
      @(posedge clk);
      clocks++;
    end
    while (cal_busy && clocks < CAL_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    $dumpoff;

    // read back on the falling edge, where the term port is stable
    for (int k = 0; k < 4; k++) begin
      term_sel <= 2'(k);
      @(negedge clk);
      #1 term[k] = term_rdata;
      if (real'(term[k]) != 4.0 * bit_error[k]) term_errors++;
    end

    $display("window_ns = %0.1f", clocks * PERIOD);
    $display("cal_clocks = %0d", clocks);
    $display("cal_committed = %0d", terms_valid === 1'b1 && cal_busy === 1'b0
                                    && cal_aborted === 1'b0 && cal_saturated === 1'b0);
    $display("terms_qlsb = %0d %0d %0d %0d", term[0], term[1], term[2], term[3]);
    $display("term_errors = %0d", term_errors);
  endtask

  // power-down with the clock running: no output may move once the sequencer has parked
  wire [42:0] outputs = {samp, latch, rst_top, pd_a, dac, sub, cal, data, data_valid, cal_busy,
                         terms_valid, cal_aborted, cal_saturated, term_rdata};
  int moves = 0;
  bit watching = 1'b0;

  always @(outputs) if (watching) moves++;

  task automatic run_powerdown();
    bit parked;

    write_terms();
    repeat (2) @(posedge data_valid);

    @(negedge clk);
    pd = 1'b1;
    repeat (PARK_CLOCKS) @(negedge clk);
    parked = samp === 1'b0 && latch === 1'b0 && rst_top === 1'b0 && pd_a === 1'b1
             && cal_busy === 1'b0 && !$isunknown(outputs);
    watching = 1'b1;
    start_dump();
    repeat (PD_CLOCKS) @(negedge clk);
    $dumpoff;
    watching = 1'b0;

    // it must wake and convert again
    pd = 1'b0;
    recording = 1'b1;
    repeat (WAKE_CLOCKS) @(negedge clk);
    recording = 1'b0;

    $display("window_ns = %0.1f", PD_CLOCKS * PERIOD);
    $display("pd_parked = %0d", parked);
    $display("pd_output_moves = %0d", moves);
    $display("codes = %0d", codes);
    $display("worst_code_error_lsb = %0.2f", worst_error);
  endtask

  initial begin
    string activity;
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "newt_power.vcd";
    if (!$value$plusargs("activity=%s", activity)) activity = "conversion";

    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    if (activity == "conversion")       run_conversion();
    else if (activity == "calibration") run_calibration();
    else if (activity == "powerdown")   run_powerdown();
    else $fatal(1, "unknown activity %s", activity);
    $display("activity = %s", activity);
    $finish;
  end

endmodule
