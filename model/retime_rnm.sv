// retime_rnm: model of spice/retime.sp, the retiming flip-flop of one stream.
//
// Ports: d (in, CMOS stream from ser4), ck (in, corrected 1 GHz phase q), q, qb
// (out, CMOS, complementary), vdd, vss. Model: an edge-triggered flop on the
// rising edge of ck; clock-to-q is not modelled (latency only; the mux model
// takes the edge shape).
`timescale 1ps/1ps
module retime_rnm (
  input  logic d,
  input  logic ck,
  output logic q,
  output logic qb,
  input  real  vdd,
  input  real  vss
);
  initial q = 1'b0;
  always @(posedge ck) q <= d;
  assign qb = ~q;
endmodule
