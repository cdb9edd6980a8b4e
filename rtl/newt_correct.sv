// NEWT calDAC correction adder
// c = 32 - (sum of the terms of the calibrated bits that are set), saturated to 0..63.
module newt_correct (
  input  logic [3:0]        bits,      // bits 9..6 as they stand, trial bit included
  input  logic signed [7:0] term [4],  // term[0] is bit 6
  output logic [5:0]        cal,
  output logic              saturated
);

  logic signed [10:0] part [4];
  logic signed [10:0] code;

  for (genvar k = 0; k < 4; k++) begin : gate
    assign part[k] = bits[k] ? 11'(term[k]) : 11'sd0;
  end

  assign code      = 11'sd32 - (part[0] + part[1] + part[2] + part[3]);
  assign saturated = (code < 0) || (code > 63);
  assign cal       = (code < 0) ? 6'd0 : (code > 63) ? 6'd63 : code[5:0];

endmodule
