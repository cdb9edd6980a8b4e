// NEWT sequencer as seen by ngspice's d_cosim: one input vector and two output vectors
// vlnggen's shim tests each output bit with a 32-bit int mask, so bit 31 and up of a port read
// wrong. We keep every output port under 31 bits: the analog controls and the result in out_bits,
// the status and the term read-back in status_bits. The order that ngspice sees is the one in
// the generated outputs.h, which the Makefile checks.
`timescale 1ns / 1ps

module newt_cosim (
  input  logic [15:0] in_bits,
  output logic [30:0] out_bits,
  output logic [11:0] status_bits
);

  logic [7:0] term_rdata;
  logic       samp, latch, rst_top, pd_a;
  logic [5:0] dac;
  logic [3:0] sub;
  logic [5:0] cal;
  logic [9:0] data;
  logic       data_valid, cal_busy, terms_valid, cal_aborted, cal_saturated;

  // the comparator arrives through an inverter
  newt_seq seq (
    .clk       (in_bits[0]),
    .rst_n     (in_bits[1]),
    .pd        (in_bits[2]),
    .cal_start (in_bits[3]),
    .comp      (~in_bits[4]),
    .term_sel  (in_bits[6:5]),
    .term_wdata(in_bits[14:7]),
    .term_we   (in_bits[15]),
    .term_rdata, .samp, .latch, .rst_top, .pd_a, .dac, .sub, .cal,
    .data, .data_valid, .cal_busy, .terms_valid, .cal_aborted, .cal_saturated
  );

  assign out_bits    = {data_valid, data, cal, sub, dac, pd_a, rst_top, latch, samp};
  assign status_bits = {term_rdata, cal_saturated, cal_aborted, terms_valid, cal_busy};

endmodule
