// term_rnm: model of spice/term.sp and of the pad node it terminates.
//
// Ports: padp, padn (out, pad voltages, V), vdd (in, V); and, since the pad is a
// node where currents sum, the explicit current inputs i_padp, i_padn (in: the sum
// of the currents that every cell draws from that pad, A), the near-end
// differential voltage vnear (in, from channel_rnm, V), and the drive current
// i_drive (out, A) into the passive network.
// Model:
//   i_d      = i_padn - i_padp                      (differential pad current, A)
//   s_m      = i_msb_d / i_msb_a, s_l = i_lsb_d / i_lsb_a   (main MSB and LSB cell
//              states, -1 .. +1, from their own differential currents, explicit
//              inputs i_msb_d, i_lsb_d)
//   i_drive  = i_d + i_offset_a + i_cross_a s_m s_l (static level correction)
//   With both main cells steering into one pad (levels +-3, s_m s_l = +1) that pad
//   sits lowest and the cells give up i_cross_a of current there; at +-1 the term
//   changes sign. With i_offset_a it makes the four DC levels those the transistor
//   stage gave (benches/model.py fit_levels: four levels, four unknowns). It is
//   bounded (|s| <= 1) and does not act on the post cell's current. The rest of
//   the pad (termination r_term_ohm in parallel with the cells' output resistance,
//   r_pad_ohm, and the pad capacitance c_pad_f) is inside the network whose
//   response channel_rnm convolves.
//   The cells' droop (benches/model.py fit_main(): the transient fit of the level
//   runs and PRBS7 of the characterisation): the cells give more current as they
//   switch than once a level is held, settling with the lag cell_droop_tau_s to
//   (1 - cell_droop_k) of it; once a step of dt_s,
//     i_lp     += (i_fast - i_lp) (1 - exp(-dt_s / cell_droop_tau_s))
//     i_drive   = i_fast - cell_droop_k x i_lp,
//   i_fast the corrected current above (every cell's, the post cell's too).
//   padp = vcm + vnear / 2, padn = vcm - vnear / 2,
//   vcm = vdd - (i_padp + i_padn) / 2 x r_cm_ohm, r_cm_ohm = r_pad || (r_chan_dc + 50)
`timescale 1ps/1ps
module term_rnm (
  output real padp,
  output real padn,
  input  real vdd,
  input  real i_padp,
  input  real i_padn,
  input  real i_msb_d,
  input  real i_lsb_d,
  input  real vnear,
  output real i_drive,
  input  logic tick
);
  real i_off_a, i_x_a, i_m_a, i_l_a, r_cm_ohm, i_d, vcm, i_fast, i_lp, k_droop, a_droop;
  initial begin
    i_m_a = rnm_pkg::get("i_msb_a");
    i_l_a = rnm_pkg::get("i_lsb_a");
    // hazard: a cell of no current would divide by zero
    rnm_pkg::check_range("i_msb_a", i_m_a, 1e-3, 20e-3);
    rnm_pkg::check_range("i_lsb_a", i_l_a, 0.5e-3, 10e-3);
    i_x_a = rnm_pkg::get("i_cross_a");
    rnm_pkg::check_range("i_cross_a", i_x_a, -1e-3, 1e-3);
    i_off_a = rnm_pkg::get("i_offset_a");
    r_cm_ohm = 1.0 / (1.0 / rnm_pkg::get("r_pad_ohm")
                      + 1.0 / (rnm_pkg::get("r_chan_dc_ohm") + 50.0));
    rnm_pkg::check_range("r_term_ohm", rnm_pkg::get("r_term_ohm"), 30.0, 80.0);
    rnm_pkg::check_range("i_offset_a", i_off_a, -1e-3, 1e-3);
    k_droop = rnm_pkg::get("cell_droop_k");
    rnm_pkg::check_range("cell_droop_k", k_droop, -0.5, 0.5);
    // hazard: a zero time constant would divide by zero; the exact lag form is stable
    rnm_pkg::check_range("cell_droop_tau_s", rnm_pkg::get("cell_droop_tau_s"), 1e-12, 1e-6);
    a_droop = rnm_pkg::lag_alpha(rnm_pkg::get("dt_s"), rnm_pkg::get("cell_droop_tau_s"));
    i_lp = 0.0;
  end
  always @(posedge tick) i_lp <= i_lp + (i_fast - i_lp) * a_droop;
  always_comb begin
    i_d = i_padn - i_padp;
    i_fast = i_d + i_off_a + i_x_a * (i_msb_d / i_m_a) * (i_lsb_d / i_l_a);
    i_drive = i_fast - k_droop * i_lp;
    vcm = vdd - (i_padp + i_padn) / 2.0 * r_cm_ohm;
    padp = vcm + vnear / 2.0;
    padn = vcm - vnear / 2.0;
  end
endmodule
