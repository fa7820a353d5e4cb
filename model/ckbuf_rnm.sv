// ckbuf_rnm: model of spice/ckbuf.sp, the CMOS clock buffer of one bench phase.
//
// Ports (as the block): in (in, CMOS clock), out (out, CMOS clock), vdd, vss (in,
// supply, V; read for a range check only). The buffer is modelled as a pure delay
// of T_DELAY_PS for both edges: its duty shift (a fraction of a percent in the
// dcc bench, notes/clk-dcc-range-ff.md) is left to the DCC's shift table, which the
// clock-path bench measures through a ckbuf. The delay moves latency only.
`timescale 1ps/1ps
module ckbuf_rnm #(parameter real T_DELAY_PS = 0.0) (
  input  logic in,
  output logic out,
  input  real  vdd,
  input  real  vss
);
  initial out = 1'b0;
  // one delayed assignment for each edge (a Verilator delay line needs both)
  always @(posedge in) out <= #(T_DELAY_PS) 1'b1;
  always @(negedge in) out <= #(T_DELAY_PS) 1'b0;
  initial #1 rnm_pkg::check_range("ckbuf vdd_v", vdd - vss, 1.5, 2.0);
endmodule
