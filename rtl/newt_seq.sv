// NEWT sequencer
// Runs back-to-back conversions of 16 clocks whenever pd is low and no calibration runs: 5 clocks of
// track, one clock of hold while the bit-9 correction settles, then 10 bit cycles (bits 9..4 on the
// array, 4 bits on the SUB string) with the retained terms applied through the calDAC. A rising
// cal_start drops the conversion under way and hands the same array, calDAC and latch to the
// calibration engine (newt_cal) until it commits or stops. Every register runs on the falling edge of
// clk and the latch evaluates while clk is high. pd powers the analog blocks down at once and releases
// through two flops. The conversion registers, the engine and the terms each have a clock gate, so in
// power-down the clock reaches only the synchronisers, the host port and a few status and enable flops.
module newt_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       cal_start,
  input  logic       comp,
  input  logic [1:0] term_sel,
  input  logic [7:0] term_wdata,
  input  logic       term_we,
  output logic [7:0] term_rdata,
  output logic       samp,
  output logic       latch,
  output logic       rst_top,
  output logic       pd_a,
  output logic [5:0] dac,
  output logic [3:0] sub,
  output logic [5:0] cal,
  output logic [9:0] data,
  output logic       data_valid,
  output logic       cal_busy,
  output logic       terms_valid,
  output logic       cal_aborted,
  output logic       cal_saturated
);

  localparam logic [3:0] STEP_HOLD  = 4'd5;
  localparam logic [3:0] STEP_FIRST = 4'd6;
  localparam logic [9:0] TRACK_CODE = 10'b10_0000_0000;
  localparam logic [5:0] CAL_MID    = 6'd32;

  // reset: asynchronous assert, synchronous release
  logic [1:0] rst_sync;
  logic       run_rst_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign run_rst_n = rst_sync[1];

  // power-down: asynchronous assert, release through two flops; reset powers down too
  logic [1:0] pd_sync;
  logic       pd_or_rst;

  assign pd_or_rst = pd | ~rst_n;

  always_ff @(negedge clk or posedge pd_or_rst)
    if (pd_or_rst) pd_sync <= '1;
    else           pd_sync <= {pd_sync[0], 1'b0};

  assign pd_a = pd | pd_sync[1];

  // Sequencer clock. A flop drops the gate enable once the synchronised pd has been seen and no
  // calibration runs, so the engine has aborted and the conversion has parked on clocks that
  // still ran. The enable returns on the edge after pd_sync[0] falls, so the first conversion
  // starts on the same edge as with a free-running clock. pd reaches the gate only through
  // that flop.
  logic pd_seen;
  logic awake;
  logic sequencer_clock;

  always_ff @(negedge clk or negedge run_rst_n)
    if (!run_rst_n) awake <= 1'b1;
    else            awake <= !(pd_seen && !cal_busy && pd_sync[0]);

  newt_clock_gate sequencer_gate (.clk, .enable(awake), .gated(sequencer_clock));

  // The calibration sees pd one flop after the synchroniser, because pd_sync asserts without a
  // clock and would otherwise reach the engine's flops at different times on the same edge.
  always_ff @(negedge sequencer_clock or negedge run_rst_n)
    if (!run_rst_n) pd_seen <= 1'b1;
    else            pd_seen <= pd_sync[1];

  // calibration start: a rising cal_start, taken only while idle and out of power-down
  logic cal_start_q;
  logic cal_begin;

  always_ff @(negedge clk or negedge run_rst_n)
    if (!run_rst_n) cal_start_q <= 1'b1;
    else            cal_start_q <= cal_start;

  assign cal_begin = cal_start && !cal_start_q && !cal_busy && !pd_seen;

  // calibration engine
  logic              cal_rst_top, cal_latch_en, cal_commit, cal_finishing, cal_abort, cal_rail;
  logic [9:0]        cal_array;
  logic [5:0]        cal_code;
  logic signed [7:0] cal_term [4];

  newt_cal engine (
    .clk, .rst_n(run_rst_n), .start(cal_begin), .pd_seen, .comp,
    .busy(cal_busy), .rst_top(cal_rst_top), .latch_en(cal_latch_en), .array(cal_array),
    .cal(cal_code), .commit(cal_commit), .finishing(cal_finishing), .term(cal_term),
    .abort(cal_abort), .saturate(cal_rail)
  );

  // retained terms
  logic signed [7:0] term_next [4];

  newt_terms terms (
    .clk, .rst_n(run_rst_n), .cal_busy, .commit(cal_commit), .finishing(cal_finishing),
    .commit_term(cal_term), .term_sel, .term_wdata, .term_we, .term_rdata, .term_next,
    .terms_valid
  );

  // conversion state
  logic [3:0] step;
  logic [9:0] code;
  logic [5:0] cal_q;
  logic       samp_q;
  logic       latch_en;
  logic [9:0] code_next;
  logic [5:0] cal_next;
  logic       cal_sat_next;

  // the decision at the end of step s settles bit 15 - s and sets the next trial bit
  logic [9:0] trial;
  logic       deciding;

  assign deciding  = step >= STEP_FIRST;
  assign trial     = deciding ? 10'b1 << (4'd15 - step) : 10'b0;
  assign code_next = (step == 4'd15) ? TRACK_CODE
                   : (code & ~trial) | (comp ? 10'b0 : trial) | (trial >> 1);

  // A conversion uses the terms that stood at its sampling edge, whatever the host writes
  // meanwhile. A write that lands on that edge counts, because the host gave it before.
  logic signed [7:0] term_used [4];

  always_ff @(negedge sequencer_clock or negedge run_rst_n)
    if (!run_rst_n)
      for (int k = 0; k < 4; k++) term_used[k] <= '0;
    else if (!pd_sync[1] && step == STEP_HOLD - 4'd1)
      for (int k = 0; k < 4; k++) term_used[k] <= term_next[k];

  newt_correct correct (
    .bits(code_next[9:6]), .term(term_used), .cal(cal_next), .saturated(cal_sat_next)
  );

  always_ff @(negedge sequencer_clock or negedge run_rst_n) begin
    if (!run_rst_n) begin
      step       <= '0;
      code       <= TRACK_CODE;
      cal_q      <= CAL_MID;
      samp_q     <= 1'b1;
      latch_en   <= 1'b0;
      data       <= '0;
      data_valid <= 1'b0;
    end else if (pd_sync[1] || cal_busy || cal_begin) begin
      step       <= '0;
      code       <= TRACK_CODE;
      cal_q      <= CAL_MID;
      samp_q     <= 1'b1;
      latch_en   <= 1'b0;
      data_valid <= 1'b0;
    end else begin
      step       <= step + 4'd1;
      samp_q     <= (step == 4'd15) || (step < STEP_HOLD - 4'd1);
      latch_en   <= (step >= STEP_HOLD) && (step != 4'd15);
      data_valid <= (step == 4'd15);
      if (step == 4'd15) data <= ~{code[9:1], ~comp};

      if (step >= STEP_HOLD) begin
        code  <= code_next;
        cal_q <= (step == 4'd15) ? CAL_MID : cal_next;
      end
    end
  end

  // sticky flags, on the free-running clock so that a term write in power-down clears one
  always_ff @(negedge clk or negedge run_rst_n)
    if (!run_rst_n)                                        cal_saturated <= 1'b0;
    else if (cal_begin || (term_we && !cal_busy))          cal_saturated <= 1'b0;
    else if (cal_rail)                                     cal_saturated <= 1'b1;
    else if (!pd_sync[1] && step >= STEP_HOLD && step != 4'd15 && cal_sat_next)
                                                           cal_saturated <= 1'b1;

  // We cannot tell after a reset whether it cut a calibration short, so rst_n sets cal_aborted.
  always_ff @(negedge clk or negedge run_rst_n)
    if (!run_rst_n)     cal_aborted <= 1'b1;
    else if (cal_begin) cal_aborted <= 1'b0;
    else if (cal_abort) cal_aborted <= 1'b1;

  // analog controls, raw pd included
  assign samp    = samp_q & ~cal_busy & ~pd_a;
  assign latch   = clk & (latch_en | cal_latch_en) & ~pd_a;
  assign rst_top = cal_rst_top & ~pd_a;
  assign dac     = cal_busy ? cal_array[9:4] : code[9:4];
  assign sub     = cal_busy ? cal_array[3:0] : code[3:0];
  assign cal     = cal_busy ? cal_code : cal_q;

endmodule
