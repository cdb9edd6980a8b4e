// NEWT retained correction terms
// Four 8-bit two's-complement terms in quarter-LSB (bits 6 to 9), kept on the always-on logic supply.
// The host writes them through the term port, and writing all four sets terms_valid. A calibration
// loads all four and terms_valid in one edge. rst_n clears them. The port is taken on the
// free-running clock and a write lands one clock later through the registers' own clock gate, so
// a term written in power-down is kept.
module newt_terms (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              cal_busy,
  input  logic              commit,
  input  logic              finishing,
  input  logic signed [7:0] commit_term [4],
  input  logic [1:0]        term_sel,
  input  logic [7:0]        term_wdata,
  input  logic              term_we,
  output logic [7:0]        term_rdata,
  output logic signed [7:0] term_next [4],
  output logic              terms_valid
);

  // host port; writes are ignored while a calibration runs
  logic       write;
  logic [1:0] write_sel;
  logic [7:0] write_data;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      write      <= 1'b0;
      write_sel  <= '0;
      write_data <= '0;
    end else begin
      write <= term_we && !cal_busy;
      if (term_we) begin
        write_sel  <= term_sel;
        write_data <= term_wdata;
      end
    end

  // The register clock runs for a write, for the commit window and in reset (see newt_cal).
  logic term_clock;

  newt_clock_gate gate (.clk, .enable(write || finishing || !rst_n), .gated(term_clock));

  logic signed [7:0] term [4];
  logic [3:0]        written;

  always_ff @(negedge term_clock or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) term[k] <= '0;
      written <= '0;
    end else if (commit) begin
      for (int k = 0; k < 4; k++) term[k] <= commit_term[k];
      written <= '1;
    end else if (write) begin
      term[write_sel]    <= write_data;
      written[write_sel] <= 1'b1;
    end
  end

  assign terms_valid = &written;
  assign term_rdata  = term[term_sel];

  // the terms as they stand after this edge, for a conversion that samples on it
  for (genvar k = 0; k < 4; k++) begin : ahead
    assign term_next[k] = (write && write_sel == 2'(k)) ? write_data : term[k];
  end

endmodule
