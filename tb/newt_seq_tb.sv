// Self-checking testbench of the NEWT sequencer around the real-number model of the analog core
`timescale 1ns / 1ps

module newt_seq_tb;

  localparam real PERIOD = 62.5;
  localparam int  WATCHDOG_CYCLES = 500000;
  localparam int  CAL_CLOCKS = 643;

  // ideal core
  localparam real VREF = 1.0;
  localparam real ETA = 0.96;
  localparam real HOLD_GAIN = 0.94;
  localparam real CAP = 1.4e-12;
  localparam real UNIT = ETA / 65.0;
  localparam real LSB = 2.0 * VREF * ETA / 1040.0;
  localparam real BOLTZMANN = 1.380649e-23;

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

  real vin = 0.0;
  real vin_slope = 0.0;
  real vin_time = 0.0;

  newt_seq dut (.*);
  newt_core_model core (.*);

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  // The model's variables are set here directly, so its load task and file are not used.
  task automatic build_ideal();
    for (int b = 0; b < 6; b++) begin
      core.p_bit[b] = UNIT * real'(1 << b);
      core.n_bit[b] = UNIT * real'(1 << b);
    end
    core.p_sub = UNIT;
    core.n_sub = UNIT;
    core.p_cal = UNIT;
    core.n_cal = UNIT;
    for (int k = 0; k <= 16; k++) core.sub_tap[k] = VREF * real'(k) / 16.0;
    for (int c = 0; c <= 64; c++) core.cal_tap[c] = VREF * real'(c) / 64.0;
    core.vref = VREF;
    core.temp_c = 27.0;
    core.hold_gain = HOLD_GAIN;
    core.sampled_cap = CAP;
    core.hold_cap = CAP;
    core.tau = 0.3;
    core.hd2_dbc = -300.0;
    core.hd3_dbc = -300.0;
    core.hd_amplitude = 0.9;
    core.threshold = 0.0;
    core.threshold_cal = 0.0;
    core.comparator_noise = 0.0;
    core.injection = 0.0;
    core.seed = 1234;
    core.noise_on = 1'b0;
  endtask

  // weight of an array word in V at the input, calDAC at mid-scale
  function automatic real weight_of(input logic [9:0] word);
    return core.v_dac(word[9:4], word[3:0], 6'd32) - core.v_dac(6'd0, 4'd0, 6'd32);
  endfunction

  // mean calDAC step in V at the input
  function automatic real cal_step();
    return (core.v_dac(6'd32, 4'd0, 6'd63) - core.v_dac(6'd32, 4'd0, 6'd0)) / 63.0;
  endfunction

  // Inputs count in LSB from the ideal track code, so bit 9's own error is an offset that we
  // leave out. Every change of the array drives the input again for that reason.
  real vin_lsb = 0.0;

  task automatic drive(input real x);
    vin_lsb = x;
    vin = LSB * (x - 512.0) + weight_of(10'd512);
  endtask

  // array errors in LSB, split evenly between the sides
  task automatic set_array(input real bit4, bit5, bit6, bit7, bit8, bit9, sub_error);
    real error [6];
    error = '{bit4, bit5, bit6, bit7, bit8, bit9};
    for (int b = 0; b < 6; b++) begin
      core.p_bit[b] = UNIT * real'(1 << b) + error[b] * LSB / VREF / 2.0;
      core.n_bit[b] = UNIT * real'(1 << b) + error[b] * LSB / VREF / 2.0;
    end
    core.p_sub = UNIT + sub_error * LSB / VREF / 2.0;
    core.n_sub = UNIT + sub_error * LSB / VREF / 2.0;
    drive(vin_lsb);
  endtask

  task automatic add_error(input int index, input real error);
    core.p_bit[index - 4] = core.p_bit[index - 4] + error * LSB / VREF / 2.0;
    core.n_bit[index - 4] = core.n_bit[index - 4] + error * LSB / VREF / 2.0;
    drive(vin_lsb);
  endtask

  // calDAC gain against the ideal quarter LSB
  task automatic set_cal_gain(input real gain);
    core.p_cal = gain * UNIT;
    core.n_cal = gain * UNIT;
  endtask

  // comparator offset, reset injection and comparator noise, in LSB at the input
  task automatic set_offset(input real x);
    // a positive offset raises comp, so the threshold moves down
    core.threshold = -x * core.hold_gain * LSB;
    core.threshold_cal = core.threshold;
  endtask

  task automatic set_injection(input real x);
    core.injection = x * core.hold_gain * LSB;
  endtask

  // noise_on also brings in the kT/C of sampling and of the top-plate reset
  task automatic set_noise(input real x);
    core.comparator_noise = x * core.hold_gain * LSB;
    core.noise_on = x > 0.0;
  endtask

  // rms noise of one null in V at the input: the comparator and the reset's kT/C
  function automatic real null_noise();
    if (!core.noise_on) return 0.0;
    return $sqrt(core.comparator_noise ** 2
                 + 2.0 * BOLTZMANN * (core.temp_c + 273.15) / core.hold_cap) / core.hold_gain;
  endfunction

  int failures = 0;
  int checks = 0;

  // cases that fail for a known reason are printed as "miss: ..." and kept out of failures
  int misses = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (t = %0t)", what, $time);
    end
  endtask

  // a write is taken on one falling edge and lands on the next
  task automatic write_term(input int sel, input logic [7:0] value);
    @(posedge clk);
    term_sel   <= 2'(sel);
    term_wdata <= value;
    term_we    <= 1'b1;
    @(posedge clk);
    term_we    <= 1'b0;
    @(negedge clk);
    #1;
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int ideal_code(input real x);
    int code = 511 + int'($ceil(x));
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  task automatic convert(input real x, output int code);
    drive(x);
    @(posedge data_valid);  // finish the conversion under way
    @(posedge data_valid);
    code = data;
  endtask

  task automatic pulse_cal_start();
    @(posedge clk);
    cal_start <= 1'b1;
    @(posedge clk);
    cal_start <= 1'b0;
  endtask

  // falling edges from the one that samples cal_start to the one that drops cal_busy, or -1
  task automatic calibrate(output int clocks);
    pulse_cal_start();
    clocks = -1;
    if (cal_busy === 1'b1) begin
      clocks = 0;
      while (cal_busy === 1'b1) begin
        @(negedge clk);
        #1;
        clocks++;
      end
    end
  endtask

  task automatic read_terms(output logic [3:0][7:0] value);
    for (int k = 0; k < 4; k++) begin
      term_sel = 2'(k);
      #1;
      value[k] = term_rdata;
    end
  endtask

  task automatic load_terms(input logic [3:0][7:0] value);
    for (int k = 0; k < 4; k++) write_term(k, value[k]);
  endtask

  function automatic string terms_text(input logic [3:0][7:0] value);
    return $sformatf("%0d %0d %0d %0d", $signed(value[0]), $signed(value[1]), $signed(value[2]),
                     $signed(value[3]));
  endfunction

  // e_k = (W_k - 2^(k-6) R) / step, R = W_5 + W_4 + 15/16 W_SUB + 4 steps, in calDAC codes
  function automatic real true_term(input int k);
    real reference = weight_of(10'd63) + 4.0 * cal_step();
    return (weight_of(10'd1 << k) - real'(1 << (k - 6)) * reference) / cal_step();
  endfunction

  // the null that the model puts on the calDAC for a reset in one state and a switch to the other
  function automatic real ideal_null(input logic [9:0] from, input logic [9:0] to);
    real balance = (core.injection - core.threshold_cal) / core.hold_gain + weight_of(to)
                   - weight_of(from);
    return 32.0 - balance / cal_step();
  endfunction

  // calibration schedule, checked clock by clock in the next calibration once schedule_armed is set
  realtime cal_edge0 = 0.0;
  bit      schedule_armed = 1'b0;
  bit      schedule_on = 1'b0;
  int      schedule_errors = 0;
  int      null_errors = 0;
  int      nulls [64];

  always @(posedge cal_busy) begin
    cal_edge0 = $realtime;
    schedule_on = schedule_armed;
  end

  // the calDAC code of the last clock of each calibration
  logic [5:0] last_null = '0;

  always @(posedge clk) if (cal_busy) last_null <= cal;

  always @(posedge clk) if (schedule_on) begin
    int          n, p, direction, slot;
    logic [9:0]  state_a, state_b, from, to, word;
    bit          ok;
    n = int'($floor(($realtime - cal_edge0) / PERIOD));
    ok = 1'b1;
    #1;
    word = {dac, sub};
    if (n < 640) begin
      p         = n % 10;
      direction = (n / 10) % 2;
      slot      = (n / 20) % 4;
      state_a   = 10'd512 >> slot;
      state_b   = state_a - 10'd1;
      from      = direction ? state_b : state_a;
      to        = direction ? state_a : state_b;
      ok = cal_busy === 1'b1 && samp === 1'b0 && data_valid === 1'b0 && rst_top === (p < 2)
           && latch === (p >= 3 && p <= 8) && word === (p < 3 ? from : to)
           && (p > 3 || cal === 6'd32);
      if (p == 9) begin
        real expected;
        nulls[n / 10] = cal;
        expected = ideal_null(from, to);
        if (expected > 0.5 && expected < 62.5
            && (real'(cal) < expected - 1.0 - 4.0 * null_noise() / cal_step()
                || real'(cal) > expected + 4.0 * null_noise() / cal_step())) begin
          null_errors++;
          $display("null %0d of bit %0d: code %0d, model %.2f", n / 10, 9 - slot, cal,
                   expected);
        end
      end
    end else if (n < CAL_CLOCKS) begin
      ok = cal_busy === 1'b1 && samp === 1'b0 && rst_top === 1'b0 && latch === 1'b0;
    end else if (n < CAL_CLOCKS + 16) begin
      ok = cal_busy === 1'b0 && samp === (n < CAL_CLOCKS + 5);
    end
    if (!ok) begin
      schedule_errors++;
      if (schedule_errors <= 5)
        $display("schedule: clock %0d: busy %b samp %b rst_top %b latch %b array %h cal %0d", n,
                 cal_busy, samp, rst_top, latch, word, cal);
    end
  end

  // watchdog
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $display("FAIL watchdog after %0d cycles", WATCHDOG_CYCLES);
    failures++;
    $display("misses = %0d", misses);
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
    if (!rst_n || pd_a || cal_busy) last_strobe = -1;
    if (data_valid && cal_busy) check(0, "data_valid during a calibration");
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

  // edges of the three gated clocks
  int sequencer_ticks = 0;
  int engine_ticks = 0;
  int term_ticks = 0;

  always @(negedge dut.sequencer_clock) sequencer_ticks++;
  always @(negedge dut.engine.engine_clock) engine_ticks++;
  always @(negedge dut.terms.term_clock) term_ticks++;

  function automatic int gated_ticks();
    return sequencer_ticks + engine_ticks + term_ticks;
  endfunction

  // falling edges of clk from now to the first data_valid
  task automatic edges_to_code(output int edges);
    edges = 0;
    while (edges < 40) begin
      @(negedge clk);
      #1;
      edges++;
      if (data_valid === 1'b1) break;
    end
  endtask

  // Histogram of a slow ramp in 1/16 LSB steps; DNL and end-point INL of the codes inside it
  task automatic measure_dnl(input real from, input real to, output real worst_dnl,
                             output real worst_inl);
    real step = 0.0625;
    int  count [1024];
    int  lowest, highest, below;
    real width, edge_first, edge_last, ideal, threshold;
    foreach (count[i]) count[i] = 0;

    drive(from);
    @(posedge data_valid);
    for (int i = 0; i < int'((to - from) / step); i++) begin
      @(posedge data_valid);
      count[data]++;
      drive(from + real'(i + 1) * step);
    end

    lowest = 1023;
    highest = 0;
    foreach (count[i]) if (count[i] > 0) begin
      if (i < lowest) lowest = i;
      if (i > highest) highest = i;
    end
    worst_dnl = 0.0;
    below = count[lowest];
    edge_first = from + real'(below) * step;
    edge_last = edge_first;
    for (int c = lowest + 1; c < highest; c++) begin
      width = real'(count[c]) * step;
      if (magnitude(width - 1.0) > magnitude(worst_dnl)) worst_dnl = width - 1.0;
      below += count[c];
    end
    edge_last = from + real'(below) * step;
    worst_inl = 0.0;
    below = count[lowest];
    for (int c = lowest + 1; c < highest; c++) begin
      threshold = from + real'(below) * step;
      ideal = edge_first + (edge_last - edge_first) * real'(c - lowest - 1)
              / real'(highest - lowest - 1);
      if (magnitude(threshold - ideal) > magnitude(worst_inl)) worst_inl = threshold - ideal;
      below += count[c];
    end
  endtask

  // pd raised in clock `after` of a calibration, held, released
  task automatic abort_by_pd(input int after, input bit stop_clock, input logic [3:0][7:0] old);
    logic [3:0][7:0] found;
    realtime         released;
    int              ticks, edges;
    string           label;
    label = $sformatf("pd in clock %0d of a calibration", after);
    if (stop_clock) label = {label, ", clock stopped"};
    load_terms(old);
    pulse_cal_start();
    repeat (after) @(posedge clk);
    #(PERIOD / 4);
    pd = 1'b1;
    #1;
    check(rst_top === 1'b0 && latch === 1'b0 && samp === 1'b0,
          {label, " turns the analog controls off"});
    if (stop_clock) begin
      clk_run = 1'b0;
      #1000;
      check(rst_top === 1'b0 && latch === 1'b0 && samp === 1'b0 && pd_a === 1'b1,
            {label, " holds the analog controls off"});
      clk_run = 1'b1;
    end
    repeat (4) @(posedge clk);
    check(cal_busy === 1'b0 && cal_aborted === 1'b1 && cal_saturated === 1'b0,
          {label, " aborts it"});
    ticks = gated_ticks();
    repeat (8) @(posedge clk);
    check(gated_ticks() == ticks && cal_busy === 1'b0,
          $sformatf("%s: %0d gated clock edges in power-down", label, gated_ticks() - ticks));
    pd = 1'b0;
    released = $realtime;
    edges_to_code(edges);
    check(edges == 18, $sformatf("%s: first code on falling edge %0d after the release", label,
                                 edges));
    check(($realtime - released) / PERIOD < 19.0,
          $sformatf("first code %.2f clocks after pd release", ($realtime - released) / PERIOD));
    read_terms(found);
    check(found == old && terms_valid === 1'b1,
          $sformatf("%s keeps the old terms (%s)", label, terms_text(found)));
  endtask

  // Every pattern of sixteenths of the four differences d_k = sum - 64, through the engine's own
  // term logic. The integer parts run from -2 to 2 so that every term fits in 8 bits. The sums
  // are set in the idle engine, whose clock is off, so they hold until the next calibration
  // clears them.
  task automatic rounding_cases();
    // errors in sixteenths of a code (1/64 LSB), integers to keep the loop fast
    int worst_carry [4] = '{0, 0, 0, 0};
    int worst_code = 0;
    int worst_line = 0;
    int overflows = 0;
    int d [4];
    int error [4];
    int exact, exact_below, term_k, term_below, carry, total;
    int code_high, code_low, line_high, line_low, slope_part;

    wait (cal_busy === 1'b0);
    for (int n = 0; n < 65536; n++) begin
      for (int k = 0; k < 4; k++) begin
        d[k] = 16 * ((n * (k + 3)) % 5 - 2) + ((n >> (4 * k)) & 15);
        dut.engine.sum[k] = 11'(d[k] + 64);
      end
      #1;
      if (dut.engine.overflow !== 1'b0) overflows++;

      // the carry into bit k moves the correction by e_k - (e_6 + ... + e_(k-1))
      exact_below = 0;
      term_below = 0;
      for (int k = 0; k < 4; k++) begin
        exact = d[k] + exact_below;
        term_k = 16 * int'($signed(dut.engine.term[k]));
        error[k] = term_k - exact;
        carry = (term_k - term_below) - (exact - exact_below);
        if (carry < 0) carry = -carry;
        if (carry > worst_carry[k]) worst_carry[k] = carry;
        exact_below += exact;
        term_below += term_k;
      end

      // Each pattern of bits 9 to 6 is a block of 64 codes whose correction error is the sum of
      // error[k] over its set bits, so the worst block takes every error of one sign. Against
      // the line through codes 0 and 1023 (scaled by 1023), bit k adds
      // 1023 error[k] - 64 2^k total, and the last code of a block another -63 total.
      total = error[0] + error[1] + error[2] + error[3];
      code_high = 0;
      code_low = 0;
      line_high = total < 0 ? -63 * total : 0;
      line_low = total > 0 ? -63 * total : 0;
      for (int k = 0; k < 4; k++) begin
        if (error[k] > 0) code_high += error[k];
        else code_low += error[k];
        slope_part = 1023 * error[k] - (64 << k) * total;
        if (slope_part > 0) line_high += slope_part;
        else line_low += slope_part;
      end
      if (code_high > worst_code) worst_code = code_high;
      if (-code_low > worst_code) worst_code = -code_low;
      if (line_high > worst_line) worst_line = line_high;
      if (-line_low > worst_line) worst_line = -line_low;
    end

    $display("rounding_patterns = 65536");
    for (int k = 0; k < 4; k++)
      $display("carry_error_bit%0d_lsb = %.4f", k + 6, real'(worst_carry[k]) / 64.0);
    $display("code_error_lsb = %.4f", real'(worst_code) / 64.0);
    $display("rounding_inl_lsb = %.4f", real'(worst_line) / 64.0 / 1023.0);
    check(overflows == 0, $sformatf("%0d rounding patterns overflow", overflows));
    for (int k = 0; k < 4; k++)
      check(worst_carry[k] <= 8, $sformatf("carry rounding of bit %0d: %.4f LSB", k + 6,
                                           real'(worst_carry[k]) / 64.0));
    check(worst_code <= 120, $sformatf("rounding error of a code against the exact terms: %.4f LSB",
                                       real'(worst_code) / 64.0));
  endtask

  // input in LSB where the code first reaches c, by bisection with noise off
  task automatic find_edge(input int c, output real x);
    real low, high, middle;
    int  code;
    low = real'(c) - 514.0;
    high = real'(c) - 510.0;
    repeat (14) begin
      middle = (low + high) / 2.0;
      convert(middle, code);
      if (code >= c) high = middle;
      else low = middle;
    end
    x = (low + high) / 2.0;
  endtask

  // Scratch sums 72, 64, 56 and 47 at the end of a calibration, on an array whose exact terms are
  // 8, 8, 8 and 7 sixteenths of a code (bits 6 to 8 at 0.125 LSB, bit 9 at 0.109 LSB). Each term
  // rounded alone would put the 511/512 step 0.48 LSB off.
  task automatic worked_case();
    int              sums [4] = '{72, 64, 56, 47};
    logic [3:0][7:0] expected = {8'sd3, 8'sd2, 8'sd1, 8'sd1};
    logic [3:0][7:0] found;
    real             edges [3];
    real             edge_found, step_error;

    set_array(0.0, 0.0, 0.125, 0.125, 0.125, 0.109375, 0.0);
    set_cal_gain(1.0);
    set_offset(0.0);
    set_injection(0.0);
    set_noise(0.0);
    for (int k = 0; k < 4; k++)
      $display("worked case: exact term of bit %0d %.4f codes", k + 6, true_term(k + 6));

    pulse_cal_start();
    #(cal_edge0 + 641.25 * PERIOD - $realtime);
    check(dut.engine.waiting === 1'b1, "worked case: the sums are set in the wait before the commit");
    for (int k = 0; k < 4; k++) dut.engine.sum[k] = 11'(sums[k]);
    wait (cal_busy === 1'b0);
    #1;
    read_terms(found);
    check(found == expected && terms_valid === 1'b1 && cal_saturated === 1'b0,
          $sformatf("worked case: terms %s", terms_text(found)));

    // edges into codes 511, 512 and 513; the carry is the edge into 512
    for (int i = 0; i < 3; i++) begin
      find_edge(511 + i, edge_found);
      edges[i] = edge_found;
    end
    step_error = magnitude(edges[1] - edges[0] - 1.0);
    if (magnitude(edges[2] - edges[1] - 1.0) > step_error)
      step_error = magnitude(edges[2] - edges[1] - 1.0);
    $display("worked_case_edges_lsb = %.4f %.4f %.4f", edges[0], edges[1], edges[2]);
    $display("worked_case_step_error_lsb = %.4f", step_error);
    check(step_error <= 0.125, $sformatf("worked case: 511/512 step %.4f LSB off", step_error));
  endtask

  task automatic calibration_cases();
    int              clocks, commits, keeps;
    int              abort_at [15] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 200, 327, 639, 640, 641};
    realtime         committed_at, first_code_at;
    real             worst_dnl, worst_inl, allowance, sigma;
    real             coefficient [4] = '{1.0, 2.0, 6.0, 22.0};
    logic [3:0][7:0] pattern_a = {8'hc9, 8'h27, 8'hf3, 8'h11};
    logic [3:0][7:0] zero = '0;
    logic [3:0][7:0] committed, expected, reference, found, old;
    bit              old_valid, took, kept;

    // Array errors, offset, reset injection, calDAC gain and noise. The errors of bits 6 to 9 are
    // about as large as the calDAC allows: their terms add up to 28 of its 32 codes, bit 9 is
    // 2 LSB off at the mid-scale carry, and with the offset the nearest null is 6 codes from 0.
    set_array(-0.08, 0.12, 0.7, 1.1, 1.95, 5.9, 0.1);
    set_cal_gain(1.03);
    set_offset(3.2);
    set_injection(0.3);
    set_noise(0.1);
    load_terms(pattern_a);

    // full calibration, started in the middle of a conversion
    @(posedge data_valid);
    repeat (7) @(negedge clk);
    schedule_armed = 1'b1;
    calibrate(clocks);
    committed_at = $realtime;
    @(posedge data_valid);
    first_code_at = $realtime;
    repeat (2) @(posedge clk);
    schedule_armed = 1'b0;
    schedule_on = 1'b0;
    check(clocks == CAL_CLOCKS, $sformatf("calibration took %0d clocks", clocks));
    check(schedule_errors == 0, $sformatf("calibration schedule, %0d clocks off", schedule_errors));
    check(null_errors == 0, $sformatf("%0d nulls away from the model's", null_errors));
    check(int'((first_code_at - committed_at) / PERIOD + 0.5) == 16,
          $sformatf("first code %.2f clocks after the commit",
                    (first_code_at - committed_at) / PERIOD));
    check(terms_valid === 1'b1 && cal_aborted === 1'b0 && cal_saturated === 1'b0,
          "a clean calibration commits and sets no flag");
    $display("first pair of bit 9: c_AB %0d, c_BA %0d, r_9 %.1f codes (model %.2f)", nulls[0],
             nulls[1], real'(nulls[0] - nulls[1]) / 2.0,
             (ideal_null(10'd512, 10'd511) - ideal_null(10'd511, 10'd512)) / 2.0);

    // the same arithmetic from the 64 nulls seen on the cal bus: each d_k rounded half up, then
    // the recursion on rounded values
    read_terms(committed);
    begin
      int below, sum, term_k;
      below = 0;
      for (int k = 0; k < 4; k++) begin
        sum = 0;
        for (int r = 0; r < 8; r++)
          sum += nulls[8 * r + 2 * (3 - k)] - nulls[8 * r + 2 * (3 - k) + 1];
        term_k = int'($floor(real'(sum - 64 + 8) / 16.0)) + below;
        below += term_k;
        expected[k] = 8'(term_k);
      end
      check(committed == expected, $sformatf("terms %s, from the nulls %s", terms_text(committed),
                                             terms_text(expected)));
    end

    // Terms against the model: half a code of rounding for each rounded difference that a term
    // carries (1, 2, 4 and 8 of them), half a code of null quantisation, and three sigma of noise.
    sigma = $sqrt(((null_noise() / cal_step()) ** 2 + 1.0 / 12.0) / 16.0);
    for (int k = 0; k < 4; k++) begin
      allowance = 0.5 * real'(1 << k) + 0.5 + 3.0 * sigma * $sqrt(coefficient[k]);
      $display("term of bit %0d: %0d codes, model %.2f, allowed %.2f", k + 6,
               $signed(committed[k]), true_term(k + 6), allowance);
      check(magnitude(real'($signed(committed[k])) - true_term(k + 6)) <= allowance,
            $sformatf("term of bit %0d against the model", k + 6));
    end

    // DNL of the corrected model over the whole range, noise off
    set_noise(0.0);
    measure_dnl(-530.0, 530.0, worst_dnl, worst_inl);
    $display("corrected model: worst DNL %.3f LSB, worst end-point INL %.3f LSB", worst_dnl,
             worst_inl);
    check(magnitude(worst_dnl) <= 0.5, $sformatf("DNL after calibration %.3f LSB", worst_dnl));

    // without the terms the errors show at the mid-scale carry
    load_terms(zero);
    measure_dnl(-16.0, 16.0, worst_dnl, worst_inl);
    $display("the same without terms, 32 LSB around mid-scale: worst DNL %.3f LSB", worst_dnl);
    check(magnitude(worst_dnl) > 0.5, "the array errors show without terms");

    // noiseless reference calibration for the cases below
    calibrate(clocks);
    read_terms(reference);
    check(reference != pattern_a, "reference terms differ from the pattern");
    $display("reference terms %s", terms_text(reference));

    // pd within a clock and a half of the commit edge: all four new terms or none
    commits = 0;
    keeps = 0;
    for (int i = 0; i < 24; i++) begin
      real delta;
      delta = -1.5 + real'(i) / 8.0 + 1.0 / 16.0;
      if (i % 2) begin
        rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        for (int k = 0; k < 3; k++) write_term(k, pattern_a[k]);
      end else begin
        load_terms(pattern_a);
      end
      read_terms(old);
      old_valid = terms_valid;
      pulse_cal_start();
      #(cal_edge0 + (642.0 + delta) * PERIOD - $realtime);
      pd = 1'b1;
      repeat (4) @(posedge clk);
      pd = 1'b0;
      repeat (4) @(posedge clk);
      read_terms(found);
      took = found == reference && terms_valid === 1'b1 && cal_aborted === 1'b0;
      kept = found == old && terms_valid === old_valid && cal_aborted === 1'b1;
      commits += took;
      keeps += kept;
      check(took || kept, $sformatf("pd %.3f clocks after edge 642: terms %s, terms_valid %b",
                                    delta, terms_text(found), terms_valid));
      check(took == (delta > 0.0),
            $sformatf("pd %.3f clocks after edge 642 %s", delta, took ? "committed" : "aborted"));
    end
    $display("pd around the commit: %0d committed, %0d kept the old terms", commits, keeps);

    // term writes are ignored while cal_busy is high
    rst_n = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    pulse_cal_start();
    repeat (100) @(posedge clk);
    load_terms(pattern_a);
    read_terms(found);
    check(found == zero && terms_valid === 1'b0, "term writes ignored while cal_busy");
    wait (cal_busy === 1'b0);
    #1;
    read_terms(found);
    check(found == reference && terms_valid === 1'b1,
          "the calibration commits after ignored writes");

    // pd in every clock of a direction, in the middle, at the last null and in the wait before
    // the commit, with the clock running and stopped
    foreach (abort_at[i]) begin
      abort_by_pd(abort_at[i], 1'b0, pattern_a);
      abort_by_pd(abort_at[i], 1'b1, pattern_a);
    end

    // a calibration restarted after an abort
    calibrate(clocks);
    read_terms(found);
    check(clocks == CAL_CLOCKS && found == reference && terms_valid === 1'b1
          && cal_aborted === 1'b0 && cal_saturated === 1'b0,
          $sformatf("a calibration after an abort commits %s", terms_text(found)));

    // rst_n in the middle: aborted, terms cleared as by any reset
    load_terms(pattern_a);
    pulse_cal_start();
    repeat (250) @(posedge clk);
    rst_n = 1'b0;
    #(2 * PERIOD);
    check(cal_busy === 1'b0 && rst_top === 1'b0 && samp === 1'b0, "rst_n stops a calibration");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    read_terms(found);
    check(found == zero && terms_valid === 1'b0 && cal_aborted === 1'b1,
          "rst_n in a calibration clears the terms and sets cal_aborted");
    load_terms(pattern_a);

    // a null on a rail: an offset that puts one on code 0, then a bit 7 error that puts one on 63
    // (bit 9 is measured against bit 7, so its first null rails)
    set_offset(9.0);
    calibrate(clocks);
    read_terms(found);
    $display("offset rail: stopped after %0d clocks", clocks);
    check(clocks < CAL_CLOCKS && clocks % 10 == 0 && last_null == 6'd0 && cal_saturated === 1'b1
          && cal_aborted === 1'b0 && found == pattern_a && terms_valid === 1'b1,
          "a null on code 0 commits nothing and sets cal_saturated");
    set_offset(0.0);
    set_array(0.0, 0.0, 0.0, -9.0, 0.0, 0.0, 0.0);
    calibrate(clocks);
    read_terms(found);
    $display("weight rail: stopped after %0d clocks", clocks);
    check(clocks == 10 && last_null == 6'd63 && cal_saturated === 1'b1 && found == pattern_a,
          "a null on code 63 commits nothing and sets cal_saturated");

    // terms beyond 8 bits commit nothing either
    set_array(0.0, 0.0, 6.0, 12.0, 24.0, 48.0, 0.0);
    set_cal_gain(1.0);
    set_injection(0.0);
    calibrate(clocks);
    read_terms(found);
    $display("wide errors: term of bit 9 would be %.1f codes", true_term(9));
    check(clocks == CAL_CLOCKS && cal_saturated === 1'b1 && cal_aborted === 1'b0
          && found == pattern_a, "a term beyond 8 bits commits nothing");
    set_array(-0.08, 0.12, 0.7, 1.1, 1.95, 5.9, 0.1);

    // cal_start during pd is ignored, also when held high through the release
    begin
      bit busy_seen;
      busy_seen = 1'b0;
      pd = 1'b1;
      repeat (3) @(posedge clk);
      fork
        begin
          pulse_cal_start();
          repeat (10) @(posedge clk);
          cal_start <= 1'b1;
          repeat (3) @(posedge clk);
          pd = 1'b0;
          repeat (30) @(posedge clk);
          cal_start <= 1'b0;
          repeat (3) @(posedge clk);
        end
        begin
          @(posedge cal_busy);
          busy_seen = 1'b1;
        end
      join_any
      disable fork;
      check(!busy_seen && cal_saturated === 1'b1 && cal_aborted === 1'b0,
            "cal_start during pd is ignored and leaves the flags");
    end
  endtask

  int busy_rises = 0;

  always @(posedge cal_busy) busy_rises++;

  // Power-down with the host clock running: the gated clocks stop, the host port still works
  task automatic power_down_cases();
    logic [3:0][7:0] pattern_b = {8'h81, 8'h7f, 8'h3c, 8'he6};
    logic [3:0][7:0] zero = '0;
    logic [3:0][7:0] expected, found;
    int              ticks, sequencer_before, term_before, edges, clocks, rises;

    // converting, only the sequencer clock runs
    @(posedge data_valid);
    ticks = engine_ticks + term_ticks;
    sequencer_before = sequencer_ticks;
    @(posedge data_valid);
    check(engine_ticks + term_ticks == ticks && sequencer_ticks - sequencer_before == 16,
          $sformatf("one conversion: %0d sequencer, %0d engine and term clock edges",
                    sequencer_ticks - sequencer_before, engine_ticks + term_ticks - ticks));

    // cold start in power-down: reset, then all four terms written with the clock running
    pd = 1'b1;
    rst_n = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    ticks = sequencer_ticks + engine_ticks;
    term_before = term_ticks;
    for (int k = 0; k < 4; k++) begin
      check(terms_valid === 1'b0, $sformatf("terms_valid low before term %0d in power-down", k));
      write_term(k, pattern_b[k]);
    end
    read_terms(found);
    check(found == pattern_b && terms_valid === 1'b1,
          $sformatf("four terms written in power-down read back %s", terms_text(found)));
    check(sequencer_ticks + engine_ticks == ticks && term_ticks - term_before == 4,
          $sformatf("four writes in power-down: %0d term clock edges, %0d others",
                    term_ticks - term_before, sequencer_ticks + engine_ticks - ticks));
    check(pd_a === 1'b1 && samp === 1'b0 && latch === 1'b0 && cal_busy === 1'b0
          && data_valid === 1'b0, "writes in power-down leave the converter powered down");
    pd = 1'b0;
    edges_to_code(edges);
    read_terms(found);
    check(edges == 18 && found == pattern_b && terms_valid === 1'b1,
          $sformatf("release after writes in power-down: code on edge %0d, terms %s", edges,
                    terms_text(found)));

    // a term write and pd in the same clock: the write lands, then the clock stops
    expected = pattern_b;
    expected[2] = 8'h55;
    @(posedge clk);
    term_sel   <= 2'd2;
    term_wdata <= 8'h55;
    term_we    <= 1'b1;
    pd         <= 1'b1;
    @(posedge clk);
    term_we    <= 1'b0;
    repeat (4) @(posedge clk);
    ticks = gated_ticks();
    repeat (8) @(posedge clk);
    read_terms(found);
    check(found == expected && terms_valid === 1'b1 && gated_ticks() == ticks,
          $sformatf("term write with pd in the same clock: terms %s, %0d gated edges after",
                    terms_text(found), gated_ticks() - ticks));
    pd = 1'b0;
    edges_to_code(edges);
    check(edges == 18, $sformatf("release after a write with pd: code on edge %0d", edges));

    // A cal_start in power-down is ignored, also one that arrives while the clock is stopped and
    // is still high when it restarts. The host raises it again after the release.
    rises = busy_rises;
    pd = 1'b1;
    repeat (6) @(posedge clk);
    clk_run = 1'b0;
    #100;
    cal_start = 1'b1;
    #1000;
    clk_run = 1'b1;
    repeat (4) @(posedge clk);
    cal_start = 1'b0;
    repeat (4) @(posedge clk);
    check(busy_rises == rises && cal_busy === 1'b0,
          "cal_start with the clock stopped in power-down is ignored");
    pd = 1'b0;
    repeat (4) @(negedge clk);
    calibrate(clocks);
    check(clocks == CAL_CLOCKS && cal_aborted === 1'b0 && terms_valid === 1'b1,
          $sformatf("cal_start after the release calibrates in %0d clocks", clocks));

    // rst_n with the clock stopped in power-down clears the terms at once
    pd = 1'b1;
    repeat (6) @(posedge clk);
    clk_run = 1'b0;
    #100;
    rst_n = 1'b0;
    #10;
    read_terms(found);
    check(found == zero && terms_valid === 1'b0 && cal_aborted === 1'b1 && pd_a === 1'b1,
          "rst_n clears the terms with the clock stopped in power-down");
    #100;
    clk_run = 1'b1;
    #(2 * PERIOD);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    pd = 1'b0;
    edges_to_code(edges);
    check(edges == 18, $sformatf("release after a reset in power-down: code on edge %0d", edges));
  endtask

  real               inputs [9] = '{-600.2, -511.7, -100.4, -0.3, 0.3, 13.6, 255.5, 511.2, 700.9};
  logic signed [7:0] errors [4] = '{8'sd5, -8'sd3, 8'sd7, -8'sd9};
  logic [7:0]        pattern [4] = '{8'h5a, 8'ha5, 8'h0f, 8'hf0};

  initial begin
    int code;

    build_ideal();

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
    for (int k = 0; k < 4; k++) add_error(k + 6, real'(errors[k]) / 4.0);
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
    drive(-200.3);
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
    drive(123.4);
    clk_run = 1'b1;
    #(5 * PERIOD);
    pd = 1'b0;
    begin
      realtime released;
      int      edges;
      released = $realtime;
      edges_to_code(edges);
      check(edges == 18, $sformatf("first code on falling edge %0d after pd release", edges));
      check(($realtime - released) / PERIOD < 19.0,
            $sformatf("first code %.2f clocks after pd release", ($realtime - released) / PERIOD));
      check(data == ideal_code(vin_lsb), $sformatf("first code after pd: %0d", data));
    end

    // large terms saturate the calDAC and set the sticky flag
    write_term(3, 8'sd120);
    write_term(2, 8'sd100);
    convert(300.3, code);
    check(cal_saturated === 1'b1, "cal_saturated set by a saturated correction");
    pulse_cal_start();
    check(cal_saturated === 1'b0, "cal_saturated cleared by cal_start");
    wait (cal_busy === 1'b0);
    write_term(3, 8'sd120);
    write_term(2, 8'sd100);
    convert(300.3, code);
    check(cal_saturated === 1'b1, "cal_saturated set again");
    write_term(3, errors[3]);
    check(cal_saturated === 1'b0, "cal_saturated cleared by a term write");

    rounding_cases();
    worked_case();
    calibration_cases();
    power_down_cases();

    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
