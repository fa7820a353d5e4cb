// pulsegen_rnm: model of spice/pulsegen.sp, the 25 % pulse generator.
//
// Ports: ck0, ck90, ck180, ck270 (in, corrected 1 GHz phases), p0..p3 (out, CMOS
// 25 % pulses), vdd, vss (in, supply, V).
// Model (the timing plan of docs/architecture.md): pk = phase k AND phase k+1 (mod
// 4); pk rises Dp after phase k+1 rises and falls Df after phase k falls, so with
// phases of duty D adjacent pulses overlap by
//   overlap = D x 1 ns - 500 ps + (Df - Dp)
// The model keeps a common rising delay T_DELAY_PS (a latency only) and a common
// falling delay T_DELAY_PS + pulse_df_dp_s, where pulse_df_dp_s = Df - Dp is
// measured by benches/model.py on the transistor pulse generator with its lane
// load (the four tail-switch gates of the output stage, the drawn pulse lines and
// the lane wire) at the run's corner. Each slice k adds its own offsets, ps, from
// the clock-path bench (benches/clockpath.py edge_offsets(): p_k's rise less the
// rise of phase k+1 and p_k's fall less the fall of phase k, each less the mean
// of the four slices, so only the slices' differences are carried):
//   t_start_k_ps = T_DELAY_PS + pg_start_ps_k<k>
//   t_end_k_ps   = T_DELAY_PS + pulse_df_dp_s x 1e12 + pg_end_ps_k<k>
// A duty error of the corrected phases (the model's dcc_rnm) moves the overlap one
// for one; a gap (overlap < 0) is a dip at each handover in the mux model
// (cmlmux4_rnm). The pulse edge shape is taken by the mux model, which ramps each
// tail over pulse_edge_s.
// Hazard: every start and end delay must stay positive (checked at each
// load_params(): at start and after rnm_pkg::reload(), the model harness's mode
// track). WITH_OVERLAP = 0 (the clock-path build, lane_rnm OUTPUT_STAGE = 0, where
// no mux takes the pulses) reads no pulse_df_dp_s, which comes from the output
// stage's characterisation, but the clock path's own Df - Dp, pg_df_dp_ps (the
// clock-path bench's mean end less mean start delay of the four slices, ps): the
// slot detectors OR two adjacent pulses, and abutted pulses would leave a gap at
// every handover whenever the phases' duty is below 50 % (notes/model-slotdet-gaps.md).
//   t_end_k_ps   = T_DELAY_PS + pg_df_dp_ps + pg_end_ps_k<k>     (WITH_OVERLAP = 0)
`timescale 1ps/1ps
module pulsegen_rnm #(parameter real T_DELAY_PS = 20.0, parameter bit WITH_OVERLAP = 1'b1) (
  input  logic ck0, ck90, ck180, ck270,
  output logic p0, p1, p2, p3,
  input  real  vdd,
  input  real  vss
);
  logic a0, a1, a2, a3;
  real  t_start_ps[4], t_end_ps[4];
  real  df_dp_s;
  assign a0 = ck0 & ck90;
  assign a1 = ck90 & ck180;
  assign a2 = ck180 & ck270;
  assign a3 = ck270 & ck0;

  // the slices' delays from the params (again after rnm_pkg::reload())
  function automatic void load_params();
    real s_ps, e_ps;
    if (!WITH_OVERLAP) begin
      df_dp_s = rnm_pkg::get("pg_df_dp_ps") * 1e-12;
      rnm_pkg::check_range("pg_df_dp_ps", df_dp_s * 1e12, -15.0, 150.0);
    end
    for (int k = 0; k < 4; k++) begin
      s_ps = rnm_pkg::get($sformatf("pg_start_ps_k%0d", k));
      e_ps = rnm_pkg::get($sformatf("pg_end_ps_k%0d", k));
      rnm_pkg::check_range($sformatf("pg_start_ps_k%0d", k), s_ps, -50.0, 50.0);
      rnm_pkg::check_range($sformatf("pg_end_ps_k%0d", k), e_ps, -50.0, 50.0);
      t_start_ps[k] = T_DELAY_PS + s_ps;
      t_end_ps[k] = T_DELAY_PS + df_dp_s * 1e12 + e_ps;
      if (t_start_ps[k] <= 0.0 || t_end_ps[k] <= 0.0)
        $fatal(1, "pulsegen_rnm: slice %0d has a delay that is not positive (start %f ps, end %f ps)",
               k, t_start_ps[k], t_end_ps[k]);
    end
  endfunction

  initial begin
    p0 = 0; p1 = 0; p2 = 0; p3 = 0;
    df_dp_s = 0.0;
    if (WITH_OVERLAP) begin
      df_dp_s = rnm_pkg::get("pulse_df_dp_s");
      rnm_pkg::check_range("pulse_df_dp_s", df_dp_s, -15e-12, 150e-12);
    end
    load_params();
  end
  always @(posedge a0) p0 <= #(t_start_ps[0]) 1'b1;
  always @(negedge a0) p0 <= #(t_end_ps[0]) 1'b0;
  always @(posedge a1) p1 <= #(t_start_ps[1]) 1'b1;
  always @(negedge a1) p1 <= #(t_end_ps[1]) 1'b0;
  always @(posedge a2) p2 <= #(t_start_ps[2]) 1'b1;
  always @(negedge a2) p2 <= #(t_end_ps[2]) 1'b0;
  always @(posedge a3) p3 <= #(t_start_ps[3]) 1'b1;
  always @(negedge a3) p3 <= #(t_end_ps[3]) 1'b0;
endmodule
