// NEWT retained correction terms
// Four 8-bit two's-complement terms in quarter-LSB (bits 6 to 9), kept on the always-on logic supply.
// The host writes them through the term port, and writing all four sets terms_valid. A calibration
// loads all four and terms_valid in one edge. rst_n clears them.
module newt_terms (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              cal_busy,
  input  logic              commit,
  input  logic signed [7:0] commit_term [4],
  input  logic [1:0]        term_sel,
  input  logic [7:0]        term_wdata,
  input  logic              term_we,
  output logic [7:0]        term_rdata,
  output logic signed [7:0] term [4],
  output logic              terms_valid
);

  logic [3:0] written;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) term[k] <= '0;
      written <= '0;
    end else if (commit) begin
      for (int k = 0; k < 4; k++) term[k] <= commit_term[k];
      written <= '1;
    end else if (term_we && !cal_busy) begin
      term[term_sel]    <= term_wdata;
      written[term_sel] <= 1'b1;
    end
  end

  assign terms_valid = &written;
  assign term_rdata  = term[term_sel];

endmodule
