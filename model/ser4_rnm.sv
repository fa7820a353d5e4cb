// ser4_rnm: model of spice/ser4.sp, the latch-less CMOS 4:1 serialiser.
//
// Ports: d0..d3 (in, CMOS, the four drives of one 4 ns load period: symbols
// q, q+4, q+8, q+12 of MSB or LSB), ld (in, 250 MHz load clock), ck0, ck90, ck180,
// ck270 (in, quadrature 250 MHz phases), q (out, CMOS 1 Gb/s stream), vdd, vss.
// Model: input flops on the rising edge of ld; a second rank takes them at the
// rising edge of ck0 (the selector reads a settled first rank, as the block's
// timing says); window j = ck(j) high and ck(j+1) low, 1 ns each, selects d_j.
// Delays are not modelled (latency only).
`timescale 1ps/1ps
module ser4_rnm (
  input  logic d0, d1, d2, d3,
  input  logic ld,
  input  logic ck0, ck90, ck180, ck270,
  output logic q,
  input  real  vdd,
  input  real  vss
);
  logic [3:0] r1_q, r2_q;
  initial begin r1_q = '0; r2_q = '0; end
  always @(posedge ld)  r1_q <= {d3, d2, d1, d0};
  always @(posedge ck0) r2_q <= r1_q;
  always_comb begin
    if (ck0 & ~ck90)        q = r2_q[0];
    else if (ck90 & ~ck180) q = r2_q[1];
    else if (ck180 & ~ck270) q = r2_q[2];
    else                     q = r2_q[3];
  end
endmodule
