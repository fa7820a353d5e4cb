// ckdly_rnm: model of spice/ckdly.sp, the 4-bit timing trim of one 1 GHz phase.
//
// Ports: in (in, CMOS 1 GHz phase from ckbuf), out (out, the delayed phase, to
// the dcc), s0..s3 (in, CMOS trim code, s0 the LSB, s3 the MSB; code 8 = the
// centre of the range), vdd, vss (in, supply, V; read for a range check only).
// Model: both edges move alike (on ckdly_tb the duty changes by at most 0.05 %
// over the 16 codes at the three corners, 0.10 % in five mismatch samples at tt,
// which the dcc after it takes out), so one delay serves both:
//   t_delay_ps = T_BASE_PS + shift_ps(code)
// shift_ps(c), ckdly_shift_ps_k<PHASE>_<c> (PHASE = 0..3 the copy on 1 GHz phase
// 0, 90, 180, 270; c = 0..15), is the delay at code c less the delay at code 8
// (ps; the mean of the rising and falling edges' delays), so code 8 sits at
// T_BASE_PS and a mismatch sample's copies can differ in the model as in the
// transistors. PHASE = -1 reads the one table ckdly_shift_ps_<c>. T_BASE_PS is a
// latency (206 ps on ckdly_tb at tt: the mean of the two edges' delays at code 8,
// whose fixed 8 ps rise / fall skew the model leaves to the dcc's shift table).
// Hazard: at the model's 1 ps time precision (timescale 1ps/1ps) a delay is
// rounded to whole ps, so steps of about 1.3 ps come out as 1 or 2 ps; the
// rounding error stays within +-0.5 ps, under half a code.
// Hazard: T_BASE_PS + shift_ps must stay positive, and below half the period so
// that an edge is never scheduled after the next opposite edge of the input;
// both are checked at start, the table's entries against -25 .. 25 ps.
`timescale 1ps/1ps
module ckdly_rnm #(parameter real T_BASE_PS = 206.0, parameter real T_PS = 1000.0,
                   parameter int PHASE = -1) (
  input  logic in,
  output logic out,
  input  logic s0, s1, s2, s3,
  input  real  vdd,
  input  real  vss
);
  real shift_ps[16];
  logic [3:0] code;
  assign code = {s3, s2, s1, s0};

  initial begin
    out = 1'b0;
    for (int c = 0; c < 16; c++) begin
      shift_ps[c] = (PHASE < 0) ? rnm_pkg::geti("ckdly_shift_ps", c)
                                : rnm_pkg::geti($sformatf("ckdly_shift_ps_k%0d", PHASE), c);
      rnm_pkg::check_range($sformatf("ckdly_shift_ps_%0d", c), shift_ps[c], -25.0, 25.0);
      if (T_BASE_PS + shift_ps[c] <= 0.0 || T_BASE_PS + shift_ps[c] >= T_PS / 2.0)
        $fatal(1, "ckdly_rnm: delay of code %0d outside 0 .. half the period", c);
    end
  end
  initial #1 rnm_pkg::check_range("ckdly vdd_v", vdd - vss, 1.5, 2.0);

  // one delayed assignment for each edge (a Verilator delay line needs both)
  always @(posedge in) out <= #(T_BASE_PS + shift_ps[code]) 1'b1;
  always @(negedge in) out <= #(T_BASE_PS + shift_ps[code]) 1'b0;
endmodule
