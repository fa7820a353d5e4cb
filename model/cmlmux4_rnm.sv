// cmlmux4_rnm: model of spice/cmlmux4.sp, the direct 4:1 CML multiplexer.
//
// Ports: d0, d0b .. d3, d3b (in, CMOS data pairs from the retimers), p0..p3 (in,
// CMOS 25 % pulses), outp, outn (out, CML, V), vbm (in, mux source bias, V), vdd,
// vss (in, supply, V), tick (in, the model's 10 ps analog step).
// Parameter NAME: which of the output stage's four muxes this is (m: main MSB, l:
// main LSB, pm: post MSB, pl: post LSB); each reads its own fit, mux_<NAME>_*,
// made on its own output with its own load (benches/model.py shape_params()).
// Topology (the reference thesis, chapter 6, the direct 4:1 CML multiplexer): four
// data pairs share the poly loads; pair k's tail is switched by pulse pk from one
// common current source, so the loads carry the current of the switches that are
// on, shared among them. Model, once a step of dt_s:
//   w_k      = tail drive of pair k, a linear ramp over pulse_edge_s from each
//              edge of pk (0 .. 1)
//   g_k      = w_k^tail_exp                      (a half-driven switch passes less
//              than half: tail_exp > 1)
//   G        = sum_k g_k
//   vtarg_v  = vswing_v x sum_k g_k s_k / max(1, G),  s_k = +1 (dk high), -1 (dkb
//              high), 0 (both equal)
//   vdiff_v += (vtarg_v - vdiff_v) (1 - exp(-dt_s / tau_s)), tau_s = tau_rise_s
//              while vtarg_v > vdiff_v (the output rising), else tau_fall_s
//   outp = vcm + vd / 2, outn = vcm - vd / 2, vcm = vdd - vswing_v / 2, where vd is
//              vdiff_v extra_delay_s earlier (mux_<NAME>_extra_delay_s, whole steps:
//              the delay that the transient fit of the cell this mux drives found
//              beyond the main cells', benches/model.py shape_params(); 0 for the
//              main muxes)
// At a handover of abutting pulses (one switch turning off as the next turns on)
// G < 1: the two tails sum below one, the handover dip; where pulses overlap
// (G >= 1) the common source's current is shared among the switches that are on,
// never more than the whole of it. tail_exp, tau_rise_s, tau_fall_s are fitted by
// benches/model.py to the measured dip, 20-80 % rise and fall of this mux's output
// in the same characterisation (bench pulses abutting there).
// No current flows when vbm is below 0.3 V (no bias).
`timescale 1ps/1ps
module cmlmux4_rnm #(parameter string NAME = "m") (
  input  logic d0, d0b, d1, d1b, d2, d2b, d3, d3b,
  input  logic p0, p1, p2, p3,
  output real  outp,
  output real  outn,
  input  real  vbm,
  input  real  vdd,
  input  real  vss,
  input  logic tick
);
  real vswing_v, tau_rise_s, tau_fall_s, tail_exp, edge_s, dt_s, alpha_rise, alpha_fall;
  real t_edge_ps[4];
  real vdiff_v, vtarg_v, w, g, g_sum, gs_sum, age_s, vd_v;
  localparam int NDMAX = 32;
  real hist_v[NDMAX];
  int  n_delay, h_i;
  logic [3:0] p, d, db;
  assign p  = {p3, p2, p1, p0};
  assign d  = {d3, d2, d1, d0};
  assign db = {d3b, d2b, d1b, d0b};

  function automatic string pname(string what);
    return {"mux_", NAME, "_", what};
  endfunction

  initial begin
    vswing_v   = rnm_pkg::get(pname("vswing_v"));
    tau_rise_s = rnm_pkg::get(pname("tau_rise_s"));
    tau_fall_s = rnm_pkg::get(pname("tau_fall_s"));
    tail_exp   = rnm_pkg::get(pname("tail_exp"));
    edge_s     = rnm_pkg::get("pulse_edge_s");
    dt_s       = rnm_pkg::get("dt_s");
    rnm_pkg::check_range(pname("vswing_v"), vswing_v, 0.05, 1.5);
    rnm_pkg::check_range(pname("tau_rise_s"), tau_rise_s, 1e-12, 400e-12);
    rnm_pkg::check_range(pname("tau_fall_s"), tau_fall_s, 1e-12, 400e-12);
    rnm_pkg::check_range(pname("tail_exp"), tail_exp, 0.5, 12.0);
    rnm_pkg::check_range("pulse_edge_s", edge_s, 1e-12, 100e-12);
    rnm_pkg::check_range(pname("extra_delay_s"), rnm_pkg::get(pname("extra_delay_s")), 0.0,
                         (NDMAX - 1) * dt_s);
    n_delay = int'(rnm_pkg::get(pname("extra_delay_s")) / dt_s + 0.5);
    for (int i = 0; i < NDMAX; i++) hist_v[i] = 0.0;
    h_i = 0;
    alpha_rise = rnm_pkg::lag_alpha(dt_s, tau_rise_s);
    alpha_fall = rnm_pkg::lag_alpha(dt_s, tau_fall_s);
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
    g_sum = 0.0;
    gs_sum = 0.0;
    if (vbm > 0.3) begin
      for (int k = 0; k < 4; k++) begin
        age_s = ($realtime - t_edge_ps[k]) * 1e-12;
        w = age_s / edge_s;
        if (w > 1.0) w = 1.0;
        if (!p[k]) w = 1.0 - w;
        if (w > 0.0) begin
          g = w ** tail_exp;
          g_sum = g_sum + g;
          if (d[k] != db[k]) gs_sum = gs_sum + g * (d[k] ? 1.0 : -1.0);
        end
      end
    end
    // the common source passes at most its whole current
    vtarg_v = vswing_v * gs_sum / ((g_sum > 1.0) ? g_sum : 1.0);
    vdiff_v = vdiff_v + (vtarg_v - vdiff_v) * ((vtarg_v > vdiff_v) ? alpha_rise : alpha_fall);
    // a ring of the last NDMAX values: vd_v is vdiff_v n_delay steps ago
    h_i = (h_i + 1) % NDMAX;
    hist_v[h_i] = vdiff_v;
    vd_v = hist_v[(h_i - n_delay + NDMAX) % NDMAX];
    outp <= vdd - vswing_v / 2.0 + vd_v / 2.0;
    outn <= vdd - vswing_v / 2.0 - vd_v / 2.0;
  end
endmodule
