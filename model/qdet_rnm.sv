// qdet_rnm: model of spice/qdet.sp, the phase-spacing detector's XOR of two
// adjacent corrected phases.
//
// Ports: a (in, corrected phase k), b (in, corrected phase k+1, 250 ps later
// when the spacing is right), x (out, CMOS: high while exactly one of a, b is
// high), vdd, vss (in, supply, V).
// Model: x = a_d xor b_d, a_d being a delayed by T_BASE_PS and b_d being b
// delayed by T_BASE_PS + bias_ps (transport delays: every edge is kept):
//   t_ax_ps = T_BASE_PS
//   t_bx_ps = T_BASE_PS + bias_ps
// x's rising edges come from a, its falling edges from b, so x is high for
// (rise_b - rise_a) + (fall_b - fall_a) + 2 bias_ps of each period, and a
// duty detector on x (dutydet_rnm with offset 0) reads 50 % at a spacing of
// 250 ps - bias_ps. bias_ps (qdet_bias_ps_k<PHASE>, ps) is the pair's
// whole detector (this block and the dutydet on x) as one b -> x delay:
// 250 ps less the spacing at which the transistor detector's up flips
// (benches/blocks/qdet_tb.sp's bias_ps with its sign changed). PHASE = 0..3
// names the pair that starts at phase PHASE (0: phases 0 -> 90, ... 3: 270 -> 0).
// Time precision 10 fs (the other block models keep 1 ps; a module's delays
// round to its own precision): a bias of a fraction of a ps is kept, not
// rounded to whole ps.
// Hazard: a negative b -> x delay cannot be scheduled; bias_ps is checked at
// start to lie within +/- 50 ps and T_BASE_PS to exceed 50 ps.
`timescale 1ps/10fs
module qdet_rnm #(parameter real T_BASE_PS = 100.0, parameter int PHASE = 0) (
  input  logic a,
  input  logic b,
  output logic x,
  input  real  vdd,
  input  real  vss
);
  real  bias_ps;
  real  t_ax_ps, t_bx_ps;
  logic a_d, b_d;

  initial begin
    a_d = 1'b0;
    b_d = 1'b0;
    if (PHASE < 0 || PHASE > 3) $fatal(1, "qdet_rnm: PHASE must be 0 .. 3, not %0d", PHASE);
    rnm_pkg::check_range("qdet T_BASE_PS", T_BASE_PS, 50.0, 1000.0);
    bias_ps = rnm_pkg::get($sformatf("qdet_bias_ps_k%0d", PHASE));
    rnm_pkg::check_range($sformatf("qdet_bias_ps_k%0d", PHASE), bias_ps, -50.0, 50.0);
    t_ax_ps = T_BASE_PS;
    t_bx_ps = T_BASE_PS + bias_ps;
    rnm_pkg::check_range("qdet t_bx_ps", t_bx_ps, 1.0, 1050.0);
  end

  // transport delays: each edge of a and b is scheduled, none is swallowed. Both
  // delays are known only at run time, and both are at least 1 ps (checked
  // above), never #0: the lint's zero-delay warning is switched off for them.
  /* verilator lint_off ZERODLY */
  always @(a) a_d <= #(t_ax_ps) a;
  always @(b) b_d <= #(t_bx_ps) b;
  /* verilator lint_on ZERODLY */
  assign x = a_d ^ b_d;
endmodule
