// NEWT calibration engine
// Measures each of bits 9 to 6 against the sum of the smaller bits with the calDAC. For one null we
// reset the top plates to VREF in one array state, switch to the other state and search the calDAC
// code that balances the comparator, so r_k = (c_AB - c_BA) / 2 cancels offset and reset injection.
// Eight rounds of one AB/BA pair per bit (bit 9 first) are summed in scratch registers, and the four
// terms are computed from the sums and committed in one edge at the end. The engine has its own
// clock gate and sees no clock while it is idle.
module newt_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              pd_seen,
  input  logic              comp,
  output logic              busy,
  output logic              rst_top,
  output logic              latch_en,
  output logic [9:0]        array,
  output logic [5:0]        cal,
  output logic              commit,
  output logic              finishing,
  output logic signed [7:0] term [4],
  output logic              abort,
  output logic              saturate
);

  // Schedule, in clocks after the falling edge that samples the rising cal_start (edge 0). Registers
  // move on falling edges, the latch decides in the high half, and each direction takes 10 clocks:
  //
  //   clock in direction  rst_top  array       cal[5:0]              latch
  //   0, 1                high     from state  32                    off
  //   2                   low      from state  32                    off
  //   3 to 8              low      to state    trial of bit 5 to 0   decides
  //   9                   low      to state    null code             off
  //
  // Direction n (0 to 63) starts at clock 10 n. It belongs to round n / 8 and bit 9 - (n % 8) / 2,
  // and even n is AB (reset in A, null in B). The first pair is bit 9's: c_AB stands on cal in
  // clock 9 and c_BA in clock 19. The last decision is taken at edge 639, the null of clock 639 is
  // summed at edge 640, clocks 640 to 642 wait, and edge 643 commits the terms, sets terms_valid and
  // drops busy. The first conversion after a calibration tracks in clocks 643 to 647.
  //
  //   state A: bit k high, bits below k low, SUB 0
  //   state B: bit k low, bits 4 to k-1 high, SUB 15
  //
  // The engine's clock is enabled from busy, so its first edge is edge 1. Edge 0 sets busy and
  // rst_top, which run on the free clock, and the engine waits in the state of clock 0 (bit 9's
  // state A, calDAC at 32) whenever it is idle.
  localparam logic [3:0] PHASE_RELEASE = 4'd2;
  localparam logic [3:0] PHASE_FIRST   = 4'd3;
  localparam logic [3:0] PHASE_LAST    = 4'd8;
  localparam logic [3:0] PHASE_NULL    = 4'd9;
  localparam logic [5:0] CAL_MID       = 6'd32;
  localparam logic [9:0] STATE_FIRST   = 10'd512;
  localparam logic [1:0] WAIT_LAST     = 2'd2;

  logic       running;
  logic [3:0] phase;
  logic       direction;
  logic [1:0] slot;
  logic [2:0] round;
  logic       waiting;
  logic [1:0] wait_count;

  // scratch sums of c_AB - c_BA, index 0 is bit 6
  logic signed [10:0] sum [4];

  // array states of the present and the next direction
  logic [9:0] state_a, state_b, next_a, next_b;
  logic [1:0] slot_next, index;
  logic       last;

  assign state_a   = STATE_FIRST >> slot;
  assign state_b   = state_a - 10'd1;
  assign slot_next = direction ? slot + 2'd1 : slot;
  assign next_a    = STATE_FIRST >> slot_next;
  assign next_b    = next_a - 10'd1;
  assign last      = (round == 3'd7) && (slot == 2'd3) && direction;
  assign index     = ~slot;

  // null search, same sense as the conversion: comp high clears the trial bit
  logic [5:0] trial, cal_next;

  assign trial    = 6'b100000 >> (phase - PHASE_FIRST);
  assign cal_next = (cal & ~trial) | (comp ? 6'b0 : trial) | (trial >> 1);

  // Terms from the sums. Each d_k = sum - 64 (sixteenths of a quarter LSB) is rounded half up to a
  // quarter LSB on its own, and the recursion e_k = round(d_k) + e_6 + ... + e_(k-1) runs on the
  // rounded values. Every carry of bits 6 to 9 then holds at most 1/8 LSB of rounding.
  logic signed [14:0] difference [4];
  logic signed [14:0] total [4];
  logic signed [14:0] below;
  logic [3:0]         fits;
  logic               overflow;

  always_comb begin
    below = '0;
    for (int k = 0; k < 4; k++) begin
      difference[k] = (15'(sum[k]) - 15'sd64 + 15'sd8) >>> 4;
      total[k]      = difference[k] + below;
      below         = below + total[k];
    end
  end

  for (genvar k = 0; k < 4; k++) begin : terms
    assign fits[k] = total[k] <= 15'sd127 && total[k] >= -15'sd128;
    assign term[k] = total[k][7:0];
  end

  assign overflow = ~&fits;

  // End of a calibration. A null on code 0 or 63 stops it at once and a term beyond 8 bits stops it
  // at edge 643, both with nothing committed and saturate set. pd stops it at any clock, and pd seen
  // at edge 643 still wins over the commit.
  logic null_done, rail, done, stop;

  assign null_done = running && !waiting && phase == PHASE_NULL;
  assign rail      = null_done && (cal == 6'd0 || cal == 6'd63);
  assign done      = running && waiting && wait_count == WAIT_LAST;
  assign abort     = busy && pd_seen;
  assign stop      = abort || rail || done;
  assign commit    = done && !pd_seen && !overflow;
  assign saturate  = !pd_seen && (rail || (done && overflow));
  assign finishing = waiting;

  // busy and rst_top, on the free-running clock
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      busy    <= 1'b0;
      rst_top <= 1'b0;
    end else if (start) begin
      busy    <= 1'b1;
      rst_top <= 1'b1;
    end else if (stop) begin
      busy    <= 1'b0;
      rst_top <= 1'b0;
    end else if (running && !waiting) begin
      if (phase == PHASE_RELEASE - 4'd1) rst_top <= 1'b0;
      if (phase == PHASE_NULL && !last)  rst_top <= 1'b1;
    end

  // The engine's clock also runs in reset, so that a two-state simulator clears these registers
  // even when rst_n makes no edge.
  logic engine_clock;

  newt_clock_gate gate (.clk, .enable(busy || !rst_n), .gated(engine_clock));

  always_ff @(negedge engine_clock or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      phase      <= '0;
      direction  <= 1'b0;
      slot       <= '0;
      round      <= '0;
      waiting    <= 1'b0;
      wait_count <= '0;
      latch_en   <= 1'b0;
      array      <= STATE_FIRST;
      cal        <= CAL_MID;
      for (int k = 0; k < 4; k++) sum[k] <= '0;
    end else if (stop) begin
      running  <= 1'b0;
      waiting  <= 1'b0;
      latch_en <= 1'b0;
      array    <= STATE_FIRST;
      cal      <= CAL_MID;
    end else if (!running) begin
      // edge 1: the first reset carries on in bit 9's state A
      running   <= 1'b1;
      phase     <= PHASE_RELEASE - 4'd1;
      direction <= 1'b0;
      slot      <= '0;
      round     <= '0;
      for (int k = 0; k < 4; k++) sum[k] <= '0;
    end else if (waiting) begin
      wait_count <= wait_count + 2'd1;
    end else begin
      // each clock loads the datapath of the next one
      phase <= phase + 4'd1;

      if (phase == PHASE_FIRST - 4'd1) begin
        array    <= direction ? state_a : state_b;
        latch_en <= 1'b1;
      end

      if (phase >= PHASE_FIRST && phase <= PHASE_LAST) cal <= cal_next;
      if (phase == PHASE_LAST) latch_en <= 1'b0;

      if (phase == PHASE_NULL) begin
        sum[index] <= direction ? sum[index] - $signed({5'b0, cal})
                                : sum[index] + $signed({5'b0, cal});
        phase      <= '0;
        cal        <= CAL_MID;
        direction  <= ~direction;
        slot       <= slot_next;
        if (direction && slot == 2'd3) round <= round + 3'd1;

        if (last) begin
          waiting    <= 1'b1;
          wait_count <= '0;
          array      <= '0;
        end else begin
          array <= direction ? next_a : next_b;
        end
      end
    end
  end

endmodule
