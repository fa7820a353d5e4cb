// postcell_rnm: model of spice/postcell.sp, the post-cursor cell.
//
// Ports: mp, mn (in, CML from the post MSB mux, V), lp, ln (in, CML from the post
// LSB mux, V), outp, outn (out: current drawn from padp and padn, A), t[14:0] (in,
// CMOS thermometer code, t_i = 1 for i < code; t0 .. t14 of the block), vbn, vbc,
// vss (in, V).
// Model: the tail at code c carries i_post_a_<c>: measured at every code 0..15 by
// the characterisation at DC (level +3 held, the post cell fully steered) and
// scaled by the ratio of the post cell's current in transient (the code-15 PRBS
// run of the characterisation, where the cell switches every UI as it is used) to
// its DC current at that code; it divides between the MSB and LSB sub-cells as
// that transient run measured (post_msb_share, the design's ratio is 2/3), each
// steered like icell_rnm but with its own steering vk_post_v (the transient fit):
//   f_m = (1 + tanh((mp - mn) / vk_post_v) / tanh(mux_pm_vswing_v / vk_post_v)) / 2,
//   clipped to 0 .. 1, f_l likewise on lp - ln with mux_pl_vswing_v
//   outn = i_post (share f_m + (1 - share) f_l),  outp = i_post - outn
// A code that is not a thermometer code is an error (the logic decodes it).
`timescale 1ps/1ps
module postcell_rnm (
  input  real        mp,
  input  real        mn,
  input  real        lp,
  input  real        ln,
  output real        outp,
  output real        outn,
  input  logic [14:0] t,
  input  real        vbn,
  input  real        vbc,
  input  real        vss
);
  real i_post_a[16];
  real vk_v, fm, fl, i_a, tn_m, tn_l, share;
  int code;
  initial begin
    for (int c = 0; c < 16; c++) begin
      i_post_a[c] = rnm_pkg::geti("i_post_a", c);
      rnm_pkg::check_range($sformatf("i_post_a_%0d", c), i_post_a[c], -0.1e-3, 6e-3);
    end
    vk_v = rnm_pkg::get("vk_post_v");
    rnm_pkg::check_range("vk_post_v", vk_v, 1e-3, 1.0);
    tn_m = rnm_pkg::tanh_safe(rnm_pkg::get("mux_pm_vswing_v") / vk_v);
    tn_l = rnm_pkg::tanh_safe(rnm_pkg::get("mux_pl_vswing_v") / vk_v);
    share = rnm_pkg::get("post_msb_share");
    rnm_pkg::check_range("post_msb_share", share, 0.3, 0.95);
  end
  always_comb begin
    code = $countones(t);
    fm = 0.5 * (1.0 + rnm_pkg::tanh_safe((mp - mn) / vk_v) / tn_m);
    fl = 0.5 * (1.0 + rnm_pkg::tanh_safe((lp - ln) / vk_v) / tn_l);
    fm = (fm > 1.0) ? 1.0 : (fm < 0.0) ? 0.0 : fm;
    fl = (fl > 1.0) ? 1.0 : (fl < 0.0) ? 0.0 : fl;
    i_a = (vbn > 0.3) ? i_post_a[code] : 0.0;
    outn = i_a * (share * fm + (1.0 - share) * fl);
    outp = i_a - outn;
  end
  always @(t) begin
    if (t != 15'((1 << $countones(t)) - 1))
      $error("postcell_rnm: t = %b is not a thermometer code", t);
  end
endmodule
