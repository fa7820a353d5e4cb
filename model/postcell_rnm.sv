// postcell_rnm: model of spice/postcell.sp, the post-cursor cell.
//
// Ports: mp, mn (in, CML from the post MSB mux, V), lp, ln (in, CML from the post
// LSB mux, V), outp, outn (out: current drawn from padp and padn, A), t[14:0] (in,
// CMOS thermometer code, t_i = 1 for i < code; t0 .. t14 of the block), vbn, vbc,
// vss (in, V).
// Model: the tail at code c carries i_post_a_<c>, measured at every code 0..15 by
// the characterisation (level +3 held, the post cell fully steered); it divides
// 2:1 between the MSB and LSB sub-cells (the block's design ratio, 2/3 and 1/3 of
// the switch width), each steered like icell_rnm:
//   f_m = (1 + tanh((mp - mn) / vk_cell_v) / tanh(vswing_mux_v / vk_cell_v)) / 2,
//   clipped to 0 .. 1, f_l likewise (icell_rnm's steering)
//   outn = i_post (2/3 f_m + 1/3 f_l),  outp = i_post - outn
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
  real vk_v, fm, fl, i_a, t_norm;
  int code;
  initial begin
    for (int c = 0; c < 16; c++) begin
      i_post_a[c] = rnm_pkg::geti("i_post_a", c);
      rnm_pkg::check_range($sformatf("i_post_a_%0d", c), i_post_a[c], -0.1e-3, 6e-3);
    end
    vk_v = rnm_pkg::get("vk_cell_v");
    t_norm = rnm_pkg::tanh_safe(rnm_pkg::get("vswing_mux_v") / vk_v);
  end
  always_comb begin
    code = $countones(t);
    fm = 0.5 * (1.0 + rnm_pkg::tanh_safe((mp - mn) / vk_v) / t_norm);
    fl = 0.5 * (1.0 + rnm_pkg::tanh_safe((lp - ln) / vk_v) / t_norm);
    fm = (fm > 1.0) ? 1.0 : (fm < 0.0) ? 0.0 : fm;
    fl = (fl > 1.0) ? 1.0 : (fl < 0.0) ? 0.0 : fl;
    i_a = (vbn > 0.3) ? i_post_a[code] : 0.0;
    outn = i_a * (2.0 / 3.0 * fm + 1.0 / 3.0 * fl);
    outp = i_a - outn;
  end
  always @(t) begin
    if (t != 15'((1 << $countones(t)) - 1))
      $error("postcell_rnm: t = %b is not a thermometer code", t);
  end
endmodule
