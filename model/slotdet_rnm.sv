// slotdet_rnm: model of the slot detector (block slotdet: pa pb pc pd chop clk up
// vdd vss), which compares the time that two pulse pairs are high.
//
// Ports: pa, pb, pc, pd (in, CMOS 25 % pulses of the pulse generator), chop (in,
// CMOS, word clock domain: 1 exchanges the two sides' inputs, (pa, pb) with (pc,
// pd)), clk (in, 125 MHz word clock), up (out, CMOS: with chop = 0, 1 when avg(pa OR
// pb) > avg(pc OR pd); with chop = 1 the signal's sign flips), vdd, vss (in,
// supply, V).
// Model (the handovers h_k = (start of p_k+1 + end of p_k) / 2, slot k between
// h_k-1 and h_k): each period's high fractions of a = pa | pb and c = pc | pd are
// taken from their edge times (exact, as dutydet_rnm takes the duty; a period runs
// from one rising edge of pa to the next):
//   f_a = t_high(a) / t_period,  f_c = t_high(c) / t_period
//   e = f_a - f_c (chop = 0), f_c - f_a (chop = 1)   (fraction of the period)
//   x += (e - x) (1 - exp(-T / tau_s))           (the averaging, once a period)
//   up = (x x 100 + offset_pct + 100 offset_ps / T > 0), sampled on the rising
//        edge of clk
// The offset (the comparator's) is added after the swap, with the same sign in
// both chop states, as a real detector's: its flip point lies at -offset of the
// quantity with chop = 0 and at +offset with chop = 1.
// lane_rnm wires three: A = (p1, p2, p3, p0), e = 2 (h2 - h0 - T/2) / T;
// B = (p2, p3, p0, p1), e = 2 (h3 - h1 - T/2) / T; Q = (p0, p2, p1, p3),
// e = ((s0 + s2) - (s1 + s3)) / T. tau_s is the duty detector's, dutydet_tau_s
// (the same filter); offset_pct is slotdet_offset_pct_<NAME> (% of the period), 0
// from the nominal block until the block's own characterisation fits it (not run
// yet); offset_ps (ps of the detector's quantity e x T, 0 by default) is set by the
// plusarg +sd_offset_ps_<NAME>=X, a bench's stand-in for the transistor block's
// random offset (spice/slotdet.sp's header: A about 3 ps sigma, Q beyond +-10 ps). Hazard: tau_s > 0, checked at each load_params(); a period of zero length
// (two rising edges of pa at one time) is skipped.
`timescale 1ps/1ps
module slotdet_rnm #(parameter string NAME = "a") (
  input  logic pa,
  input  logic pb,
  input  logic pc,
  input  logic pd,
  input  logic chop,
  input  logic clk,
  output logic up,
  input  real  vdd,
  input  real  vss
);
  real tau_s, offset_pct, offset_ps;
  real t_last, t_start, high_a, high_c, x, e, period_ps;
  logic lvl_a, lvl_c, pa_q;
  int  periods;

  // tau and offset from the params (again after rnm_pkg::reload(): the model
  // harness's mode track; the filter's state x carries on)
  function automatic void load_params();
    tau_s = rnm_pkg::get("dutydet_tau_s");
    offset_pct = rnm_pkg::get($sformatf("slotdet_offset_pct_%s", NAME));
    rnm_pkg::check_range("dutydet_tau_s", tau_s, 1e-10, 1e-5);
    rnm_pkg::check_range($sformatf("slotdet_offset_pct_%s", NAME), offset_pct, -10.0, 10.0);
  endfunction

  initial begin
    load_params();
    offset_ps = 0.0;
    void'($value$plusargs($sformatf("sd_offset_ps_%s=%%f", NAME), offset_ps));
    rnm_pkg::check_range($sformatf("sd_offset_ps_%s", NAME), offset_ps, -100.0, 100.0);
    period_ps = 1000.0;
    up = 1'b0; x = 0.0; e = 0.0;
    t_last = 0.0; t_start = -1.0; high_a = 0.0; high_c = 0.0;
    lvl_a = 1'b0; lvl_c = 1'b0; pa_q = 1'b0; periods = 0;
  end

  // every edge: the time high since the last edge, on the levels before it
  always @(pa or pb or pc or pd) begin
    real t;
    t = $realtime;
    if (lvl_a) high_a += t - t_last;
    if (lvl_c) high_c += t - t_last;
    t_last = t;
    lvl_a = pa | pb;
    lvl_c = pc | pd;
    if (pa && !pa_q) begin                       // a rising edge of pa ends a period
      if (t_start >= 0.0 && t > t_start) begin
        e = chop ? (high_c - high_a) / (t - t_start) : (high_a - high_c) / (t - t_start);
        period_ps = t - t_start;
        x = x + (e - x) * rnm_pkg::lag_alpha((t - t_start) * 1e-12, tau_s);
        periods++;
      end
      t_start = t;
      high_a = 0.0;
      high_c = 0.0;
    end
    pa_q = pa;
  end

  always @(posedge clk) up <= (x * 100.0 + offset_pct + 100.0 * offset_ps / period_ps > 0.0);
endmodule
