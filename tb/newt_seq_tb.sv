// Self-checking testbench of the NEWT sequencer around an ideal DAC stand-in
`timescale 1ns / 1ps

module newt_seq_tb;

  localparam real PERIOD = 62.5;
  localparam int  WATCHDOG_CYCLES = 20000;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       cal_start = 1'b0;
  logic       comp;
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

  // DAC stand-in: weights in LSB, input in LSB
  real vin_lsb = 0.0;
  real weight [6] = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0};  // bits 4..9
  real vdiff;

  always @* begin
    vdiff = vin_lsb - 512.0 + real'(sub) + (real'(cal) - 32.0) / 4.0;
    for (int k = 0; k < 6; k++) if (dac[k]) vdiff += 16.0 * weight[k];
  end

  assign comp = vdiff > 0.0;

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  task automatic write_term(input int sel, input logic [7:0] value);
    @(posedge clk);
    term_sel   <= 2'(sel);
    term_wdata <= value;
    term_we    <= 1'b1;
    @(posedge clk);
    term_we    <= 1'b0;
  endtask

  function automatic int ideal_code(input real x);
    int code = 511 + int'($ceil(x));
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  task automatic convert(input real x, output int code);
    vin_lsb = x;
    @(posedge data_valid);  // finish the conversion under way
    @(posedge data_valid);
    code = data;
  endtask

  // watchdog
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $display("FAIL watchdog after %0d cycles", WATCHDOG_CYCLES);
    failures++;
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks + 1 - failures, failures);
    $finish;
  end

  // data_valid is a one-cycle strobe every 16 clocks
  int strobe_cycles = 0;
  int last_strobe = -1;
  int cycle = 0;
  always @(negedge clk) begin
    cycle++;
    if (!rst_n || pd_a) last_strobe = -1;
    if (data_valid) begin
      strobe_cycles++;
      if (strobe_cycles > 1) check(0, "data_valid longer than one cycle");
      if (last_strobe >= 0 && cycle - last_strobe != 16 && cycle - last_strobe > 1)
        check(0, $sformatf("conversion took %0d clocks", cycle - last_strobe));
      last_strobe = cycle;
    end else begin
      strobe_cycles = 0;
    end
  end

  real               inputs [9] = '{-600.2, -511.7, -100.4, -0.3, 0.3, 13.6, 255.5, 511.2, 700.9};
  logic signed [7:0] errors [4] = '{8'sd5, -8'sd3, 8'sd7, -8'sd9};
  logic [7:0]        pattern [4] = '{8'h5a, 8'ha5, 8'h0f, 8'hf0};

  initial begin
    int code;

    // reset
    #(3 * PERIOD);
    check(terms_valid === 1'b0, "terms_valid low in reset");
    check(data_valid === 1'b0, "data_valid low in reset");
    rst_n = 1'b1;

    // ideal array, no terms
    foreach (inputs[i]) begin
      convert(inputs[i], code);
      check(code == ideal_code(inputs[i]),
            $sformatf("ideal array, input %.1f LSB: code %0d, expected %0d", inputs[i], code,
                      ideal_code(inputs[i])));
    end

    // term port: pattern written and read back, terms_valid after all four
    for (int k = 0; k < 4; k++) begin
      check(terms_valid === 1'b0, $sformatf("terms_valid low before term %0d", k));
      write_term(k, pattern[k]);
    end
    check(terms_valid === 1'b1, "terms_valid after four writes");
    for (int k = 0; k < 4; k++) begin
      term_sel = 2'(k);
      #1;
      check(term_rdata === pattern[k], $sformatf("term %0d reads %h", k, term_rdata));
    end

    // rst_n clears terms and terms_valid
    rst_n = 1'b0;
    #(2 * PERIOD);
    check(terms_valid === 1'b0, "terms_valid cleared by rst_n");
    for (int k = 0; k < 4; k++) begin
      term_sel = 2'(k);
      #1;
      check(term_rdata === 8'h00, $sformatf("term %0d cleared by rst_n", k));
    end
    rst_n = 1'b1;

    // weight errors of bits 6..9 (in quarter LSB) without and with their terms
    for (int k = 0; k < 4; k++) weight[k + 2] = weight[k + 2] + real'(errors[k]) / 64.0;
    begin
      int missed;
      missed = 0;
      foreach (inputs[i]) begin
        convert(inputs[i], code);
        if (code != ideal_code(inputs[i])) missed++;
      end
      check(missed > 0, "weight errors move some codes while no terms are loaded");
    end
    for (int k = 0; k < 4; k++) write_term(k, errors[k]);
    foreach (inputs[i]) begin
      convert(inputs[i], code);
      check(code == ideal_code(inputs[i]),
            $sformatf("corrected array, input %.1f LSB: code %0d, expected %0d", inputs[i], code,
                      ideal_code(inputs[i])));
    end
    check(cal_saturated === 1'b0, "no saturation with small terms");

    // a term written during a conversion waits for the next sampling edge
    vin_lsb = -200.3;
    @(posedge data_valid);
    repeat (8) @(negedge clk);
    write_term(3, 8'sd100);
    @(posedge data_valid);
    check(data == ideal_code(vin_lsb), $sformatf("term written mid-conversion acts at once: %0d", data));
    @(posedge data_valid);
    check(data != ideal_code(vin_lsb), "term written mid-conversion acts from the next conversion");
    write_term(3, errors[3]);

    // power-down with the clock stopped
    @(posedge clk);
    #(PERIOD / 4);
    clk_run = 1'b0;
    pd = 1'b1;
    #1;
    check(pd_a === 1'b1 && samp === 1'b0 && latch === 1'b0, "pd acts without a clock");
    #1000;
    check(pd_a === 1'b1 && samp === 1'b0 && latch === 1'b0, "pd holds without a clock");
    check(terms_valid === 1'b1, "terms kept through pd");
    vin_lsb = 123.4;
    clk_run = 1'b1;
    #(5 * PERIOD);
    pd = 1'b0;
    begin
      realtime released;
      released = $realtime;
      @(posedge data_valid);
      check(($realtime - released) / PERIOD < 19.0,
            $sformatf("first code %.2f clocks after pd release", ($realtime - released) / PERIOD));
      check(data == ideal_code(vin_lsb), $sformatf("first code after pd: %0d", data));
    end

    // large terms saturate the calDAC and set the sticky flag
    write_term(3, 8'sd120);
    write_term(2, 8'sd100);
    convert(300.3, code);
    check(cal_saturated === 1'b1, "cal_saturated set by a saturated correction");
    cal_start = 1'b1;
    @(posedge clk);
    @(posedge clk);
    cal_start = 1'b0;
    check(cal_saturated === 1'b0, "cal_saturated cleared by cal_start");
    convert(300.3, code);
    check(cal_saturated === 1'b1, "cal_saturated set again");
    write_term(3, errors[3]);
    check(cal_saturated === 1'b0, "cal_saturated cleared by a term write");

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
