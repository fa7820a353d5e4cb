// cmlmux4_rnm: model of spice/cmlmux4.sp, the direct 4:1 CML multiplexer.
//
// Ports: d0, d0b .. d3, d3b (in, CMOS data pairs from the retimers), p0..p3 (in,
// CMOS 25 % pulses), outp, outn (out, CML, V), vbm (in, mux source bias, V), vdd,
// vss (in, supply, V), tick (in, the model's 10 ps analog step).
// Topology (the reference thesis, chapter 6, the direct 4:1 CML multiplexer): four
// data pairs share the poly loads; pair k's tail is switched by pulse pk from one
// common current source, so the loads carry the sum of the tail currents that are
// on. Model, once a step of dt_s:
//   w_k      = tail drive of pair k, a linear ramp over pulse_edge_s from each
//              edge of pk (0 .. 1)
//   vtarg_v  = vswing_mux_v x sum_k w_k^mux_tail_exp x s_k,  s_k = +1 (dk high),
//              -1 (dkb high), 0 (both equal)
//   vdiff_v += (vtarg_v - vdiff_v) (1 - exp(-dt_s / mux_tau_s))
//   outp = vcm + vdiff / 2, outn = vcm - vdiff / 2, vcm = vdd - vswing_mux_v / 2
// mux_tail_exp > 1 makes the tail current of a half-driven switch less than half,
// so two tails at a handover sum below one: the handover dip. It and mux_tau_s
// are fitted by benches/model.py to the measured dip (mux_dip_ratio) and 20-80 %
// edge (t_mux_rise_2080_s) of the transistor mux in the same characterisation.
// No current flows when vbm is below 0.3 V (no bias).
`timescale 1ps/1ps
module cmlmux4_rnm (
  input  logic d0, d0b, d1, d1b, d2, d2b, d3, d3b,
  input  logic p0, p1, p2, p3,
  output real  outp,
  output real  outn,
  input  real  vbm,
  input  real  vdd,
  input  real  vss,
  input  logic tick
);
  real vswing_v, tau_s, tail_exp, edge_s, dt_s, alpha;
  real t_edge_ps[4];
  real vdiff_v, vtarg_v, w, age_s;
  logic [3:0] p, d, db;
  assign p  = {p3, p2, p1, p0};
  assign d  = {d3, d2, d1, d0};
  assign db = {d3b, d2b, d1b, d0b};

  initial begin
    vswing_v = rnm_pkg::get("vswing_mux_v");
    tau_s    = rnm_pkg::get("mux_tau_s");
    tail_exp = rnm_pkg::get("mux_tail_exp");
    edge_s   = rnm_pkg::get("pulse_edge_s");
    dt_s     = rnm_pkg::get("dt_s");
    rnm_pkg::check_range("vswing_mux_v", vswing_v, 0.05, 1.5);
    rnm_pkg::check_range("mux_tau_s", tau_s, 1e-13, 200e-12);
    rnm_pkg::check_range("mux_tail_exp", tail_exp, 0.5, 4.0);
    rnm_pkg::check_range("pulse_edge_s", edge_s, 1e-12, 100e-12);
    alpha = rnm_pkg::lag_alpha(dt_s, tau_s);
    vdiff_v = 0.0;
    for (int k = 0; k < 4; k++) t_edge_ps[k] = -1e9;
  end
  // edge-triggered: Verilator evaluates a plain always @(x) as combinational logic,
  // which does not keep the time of the last edge
  always @(posedge p0 or negedge p0) t_edge_ps[0] = $realtime;
  always @(posedge p1 or negedge p1) t_edge_ps[1] = $realtime;
  always @(posedge p2 or negedge p2) t_edge_ps[2] = $realtime;
  always @(posedge p3 or negedge p3) t_edge_ps[3] = $realtime;

  always @(posedge tick) begin
    vtarg_v = 0.0;
    if (vbm > 0.3) begin
      for (int k = 0; k < 4; k++) begin
        age_s = ($realtime - t_edge_ps[k]) * 1e-12;
        w = age_s / edge_s;
        if (w > 1.0) w = 1.0;
        if (!p[k]) w = 1.0 - w;
        if (w > 0.0 && d[k] != db[k])
          vtarg_v = vtarg_v + vswing_v * (w ** tail_exp) * (d[k] ? 1.0 : -1.0);
      end
    end
    vdiff_v = vdiff_v + (vtarg_v - vdiff_v) * alpha;
    outp <= vdd - vswing_v / 2.0 + vdiff_v / 2.0;
    outn <= vdd - vswing_v / 2.0 - vdiff_v / 2.0;
  end
endmodule
