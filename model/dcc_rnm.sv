// dcc_rnm: model of spice/dcc.sp, the duty-cycle corrector of one 1 GHz phase.
//
// Ports: in (in, CMOS 1 GHz phase from ckbuf), out (out, corrected phase),
// t0..t4 (in, CMOS trim code, t0 the LSB; code 16 the reset code, the middle of
// the range: its shift is the table's, not zero), vdd, vss
// (in, supply, V).
// Model: the output duty is the input duty plus shift_pct(code), the DCC's shift
// table of this copy, dcc_shift_pct_k<PHASE>_<c> (PHASE = 0..3 the copy on 1 GHz
// phase 0, 90, 180, 270; c = 0..31; corrected minus injected duty, %), measured on
// that phase by the clock-path bench at the run's corner and injected duty, so a
// mismatch sample's copies differ in the model as in the transistors (the
// detector reads phases 0 and 180 only). PHASE = -1 takes the mean of the four,
// dcc_shift_pct_<c>. Both edges move by
// half the shift, about a fixed delay T_BASE_PS (a latency, not characterised):
//   t_rise_ps = T_BASE_PS - shift_pct / 100 x T_PS / 2
//   t_fall_ps = T_BASE_PS + shift_pct / 100 x T_PS / 2
// Hazard: T_BASE_PS must exceed the largest half shift (so a shift stays under
// 2 x 150 ps / 1 ns = 30 %; spice/dcc.sp's shifts stay within 8.7 % at every
// corner and cross point characterised, the lane's earlier dcc reached 26.2 % at
// code 31 at ss devices, 1.71 V, 0 C) so that no delay goes negative; checked at
// start.
`timescale 1ps/1ps
module dcc_rnm #(parameter real T_BASE_PS = 150.0, parameter real T_PS = 1000.0,
                 parameter int PHASE = -1) (
  input  logic in,
  output logic out,
  input  logic t0, t1, t2, t3, t4,
  input  real  vdd,
  input  real  vss
);
  real shift_pct[32];
  real d_rise_ps, d_fall_ps;
  logic [4:0] code;
  assign code = {t4, t3, t2, t1, t0};

  // the shift table from the params (again after rnm_pkg::reload(): the model
  // harness's mode track calls it for a change of temperature mid-run)
  function automatic void load_params();
    for (int c = 0; c < 32; c++) begin
      shift_pct[c] = (PHASE < 0) ? rnm_pkg::geti("dcc_shift_pct", c)
                                 : rnm_pkg::geti($sformatf("dcc_shift_pct_k%0d", PHASE), c);
      // a garbled table, not a DCC: no corner's shift reaches 40 % of the period
      // (the largest seen, +26.2 % at code 31, was the lane's earlier dcc's at ss
      // devices, 1.71 V, 0 C); the base delay's bound follows
      rnm_pkg::check_range($sformatf("dcc_shift_pct_%0d", c), shift_pct[c], -40.0, 40.0);
      if ((shift_pct[c] < 0.0 ? -shift_pct[c] : shift_pct[c]) / 100.0 * T_PS / 2.0 >= T_BASE_PS)
        $fatal(1, "dcc_rnm: shift of code %0d exceeds the base delay", c);
    end
  endfunction

  initial begin
    out = 1'b0;
    load_params();
  end

  always @(posedge in) begin
    d_rise_ps = T_BASE_PS - shift_pct[code] / 100.0 * T_PS / 2.0;
    out <= #(d_rise_ps) 1'b1;
  end
  always @(negedge in) begin
    d_fall_ps = T_BASE_PS + shift_pct[code] / 100.0 * T_PS / 2.0;
    out <= #(d_fall_ps) 1'b0;
  end
endmodule
