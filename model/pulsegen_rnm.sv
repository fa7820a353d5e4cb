// pulsegen_rnm: model of spice/pulsegen.sp, the 25 % pulse generator.
//
// Ports: ck0, ck90, ck180, ck270 (in, corrected 1 GHz phases), p0..p3 (out, CMOS
// 25 % pulses), vdd, vss (in, supply, V).
// Model: pk = phase k AND phase k+1 (mod 4), equal delay from either input, as the
// block list says. The delay (latency) is T_DELAY_PS; the pulse edge shape is
// taken by the mux model (cmlmux4_rnm), which ramps each tail over pulse_edge_s.
// With a duty D the pulse is D x 1 ns - 250 ps wide: a duty error opens a gap
// (D < 50 %) or an overlap (D > 50 %) between pulses, which the mux turns into a
// dip or a bump at each handover.
`timescale 1ps/1ps
module pulsegen_rnm #(parameter real T_DELAY_PS = 20.0) (
  input  logic ck0, ck90, ck180, ck270,
  output logic p0, p1, p2, p3,
  input  real  vdd,
  input  real  vss
);
  logic a0, a1, a2, a3;
  assign a0 = ck0 & ck90;
  assign a1 = ck90 & ck180;
  assign a2 = ck180 & ck270;
  assign a3 = ck270 & ck0;
  initial begin p0 = 0; p1 = 0; p2 = 0; p3 = 0; end
  always @(posedge a0) p0 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a0) p0 <= #(T_DELAY_PS) 1'b0;
  always @(posedge a1) p1 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a1) p1 <= #(T_DELAY_PS) 1'b0;
  always @(posedge a2) p2 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a2) p2 <= #(T_DELAY_PS) 1'b0;
  always @(posedge a3) p3 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a3) p3 <= #(T_DELAY_PS) 1'b0;
endmodule
