// dcc_rnm: model of spice/dcc.sp, the duty-cycle corrector of one 1 GHz phase.
//
// Ports: in (in, CMOS 1 GHz phase from ckbuf), out (out, corrected phase),
// t0..t4 (in, CMOS trim code, t0 the LSB; code 16 the reset code, the middle of
// the range: its shift is the table's, not zero), vdd, vss
// (in, supply, V).
// Model: the block moves only the falling edge of its phase (spice/dcc.sp: the
// trim bank loads the node that makes the falling edge; the rising edge is made at
// a current no code bit touches). The output duty is the input duty plus
// shift_pct(code), the shift table of this copy, dcc_shift_pct_k<PHASE>_<c> (PHASE
// = 0..3 the copy on 1 GHz phase 0, 90, 180, 270; c = 0..31; corrected minus
// injected duty, %), measured on that phase by the clock-path bench at the run's
// corner and injected duty; the copy's rising edge sits rise_ps after the ideal
// place, dcc_rise_ps_k<PHASE> (the same bench: the copy's mean rising edge less q x
// 250 ps after copy 0's, over the codes it ran; ckbuf and dcc together; 0 for
// copy 0 by definition), so a mismatch sample's copies differ in the model as in
// the transistors. PHASE = -1 takes the mean table dcc_shift_pct_<c> and a rise
// offset of 0. About a fixed delay T_BASE_PS (a latency, not characterised):
//   t_rise_ps = T_BASE_PS + rise_ps + rise_adj_ps
//   t_fall_ps = T_BASE_PS + rise_ps + rise_adj_ps + shift_pct / 100 x T_PS
// rise_adj_ps: a bench's move of this copy's edges, 0 unless the plusarg
// +rise_ps_k<PHASE>=X gives it (a bench may also set it mid-run, hierarchically;
// the model harness's mode track sets +rise_b_ps_k<PHASE> at its switch).
// Hazard: both delays must stay positive for every code: T_BASE_PS + rise_ps +
// rise_adj_ps above 0 and above the table's most negative shift (x T_PS / 100; the
// tables measured run to about -12 %, 120 ps, with 55 % injected); checked at start,
// at each load_params() and at each set_rise_adj(), a failure stops the run.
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
  real rise_ps, rise_adj_ps;
  real d_rise_ps, d_fall_ps;
  logic [4:0] code;
  assign code = {t4, t3, t2, t1, t0};

  // the delays must stay positive for every code
  function automatic void check_delays();
    for (int c = 0; c < 32; c++)
      if (T_BASE_PS + rise_ps + rise_adj_ps <= 0.0
          || T_BASE_PS + rise_ps + rise_adj_ps + shift_pct[c] / 100.0 * T_PS <= 0.0)
        $fatal(1, "dcc_rnm %0d: a delay of code %0d is not positive (rise offset %f ps, adjust %f ps)",
               PHASE, c, rise_ps, rise_adj_ps);
  endfunction

  // the shift table and the rise offset from the params (again after
  // rnm_pkg::reload(): the model harness's mode track calls it for a change of
  // temperature mid-run)
  function automatic void load_params();
    for (int c = 0; c < 32; c++) begin
      shift_pct[c] = (PHASE < 0) ? rnm_pkg::geti("dcc_shift_pct", c)
                                 : rnm_pkg::geti($sformatf("dcc_shift_pct_k%0d", PHASE), c);
      rnm_pkg::check_range($sformatf("dcc_shift_pct_%0d", c), shift_pct[c], -25.0, 25.0);
    end
    rise_ps = (PHASE < 0) ? 0.0 : rnm_pkg::get($sformatf("dcc_rise_ps_k%0d", PHASE));
    rnm_pkg::check_range($sformatf("dcc_rise_ps_k%0d", PHASE), rise_ps, -50.0, 50.0);
    check_delays();
  endfunction

  // a bench's move of this copy's rising (and falling) edge, ps
  function automatic void set_rise_adj(real x_ps);
    rise_adj_ps = x_ps;
    // within a quarter period: further, the copies' edges would change order
    rnm_pkg::check_range($sformatf("rise_ps_k%0d", PHASE), rise_adj_ps, -250.0, 250.0);
    check_delays();
  endfunction

  initial begin
    real x;
    out = 1'b0;
    rise_adj_ps = 0.0;
    load_params();
    if (PHASE >= 0 && $value$plusargs($sformatf("rise_ps_k%0d=%%f", PHASE), x)) set_rise_adj(x);
  end

  always @(posedge in) begin
    d_rise_ps = T_BASE_PS + rise_ps + rise_adj_ps;
    out <= #(d_rise_ps) 1'b1;
  end
  always @(negedge in) begin
    d_fall_ps = T_BASE_PS + rise_ps + rise_adj_ps + shift_pct[code] / 100.0 * T_PS;
    out <= #(d_fall_ps) 1'b0;
  end
endmodule
