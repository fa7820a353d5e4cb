// icell_rnm: model of spice/icell.sp, a current cell (switch pair on a cascoded tail).
//
// Ports: inp, inn (in, CML from a mux, V), outp, outn (out: the current that the
// cell draws from padp and from padn, A; the pad node sums the currents of all
// cells, see term_rnm), vbn, vbc (in, tail and cascode bias, V), vss (in, V).
// Model (the reference thesis, chapter 7, the current-steering DAC cell):
//   i_tail_a = SCALE x <I_NAME>   (the main MSB cells carry i_msb_a / 2 each, the
//              LSB cell i_lsb_a: the differential current amplitudes that the
//              characterisation measured at the pad for the four levels)
//   f        = (1 + tanh((inp - inn) / vk_cell_v) / tanh(vswing_v / vk_cell_v)) / 2,
//              vswing_v = mux_<MUX>_vswing_v, the swing of the mux that drives it
//              clipped to 0 .. 1 (share steered to outn; normalised so that a settled
//              mux swing steers the whole tail, as the measured levels were)
//   outn = f x i_tail_a,  outp = (1 - f) x i_tail_a
// inp high steers the tail into outn (pulling padn down), as the block's polarity
// says. vk_cell_v is fitted by benches/model.py so that the model's pad edge
// matches the transistor pad's 20-80 % edge. No current without bias (vbn < 0.3 V).
`timescale 1ps/1ps
module icell_rnm #(parameter string I_NAME = "i_lsb_a", parameter real SCALE = 1.0,
                   parameter string MUX = "l") (
  input  real inp,
  input  real inn,
  output real outp,
  output real outn,
  input  real vbn,
  input  real vbc,
  input  real vss
);
  real i_tail_a, vk_v, f, t_norm;
  initial begin
    i_tail_a = SCALE * rnm_pkg::get(I_NAME);
    vk_v = rnm_pkg::get("vk_cell_v");
    // hazard: a swing far below vk would make the norm vanish; vk is range-checked
    t_norm = rnm_pkg::tanh_safe(rnm_pkg::get({"mux_", MUX, "_vswing_v"}) / vk_v);
    rnm_pkg::check_range(I_NAME, i_tail_a, 0.5e-3, 10e-3);
    rnm_pkg::check_range("vk_cell_v", vk_v, 1e-3, 1.0);
    rnm_pkg::check_range("steering norm", t_norm, 0.1, 1.0);
  end
  always_comb begin
    f = 0.5 * (1.0 + rnm_pkg::tanh_safe((inp - inn) / vk_v) / t_norm);
    if (f > 1.0) f = 1.0;
    if (f < 0.0) f = 0.0;
    if (vbn > 0.3) begin
      outn = f * i_tail_a;
      outp = (1.0 - f) * i_tail_a;
    end else begin
      outn = 0.0;
      outp = 0.0;
    end
  end
endmodule
