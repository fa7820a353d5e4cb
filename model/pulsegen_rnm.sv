// pulsegen_rnm: model of spice/pulsegen.sp, the 25 % pulse generator.
//
// Ports: ck0, ck90, ck180, ck270 (in, corrected 1 GHz phases), p0..p3 (out, CMOS
// 25 % pulses), vdd, vss (in, supply, V).
// Model (the timing plan of docs/architecture.md): pk = phase k AND phase k+1 (mod
// 4); pk rises Dp after phase k+1 rises and falls Df after phase k falls, so with
// phases of duty D adjacent pulses overlap by
//   overlap = D x 1 ns - 500 ps + (Df - Dp)
// The model keeps the rising delay T_DELAY_PS (a latency only) and delays the
// falling edge by T_DELAY_PS + pulse_df_dp_s, where pulse_df_dp_s = Df - Dp is
// measured by benches/model.py on the transistor pulse generator with its lane
// load (the four tail-switch gates of the output stage, the drawn pulse lines and
// the lane wire) at the run's corner. A duty error of the corrected phases (the
// model's dcc_rnm) moves the overlap one for one; a gap (overlap < 0) is a dip at
// each handover in the mux model (cmlmux4_rnm). The pulse edge shape is taken by
// the mux model, which ramps each tail over pulse_edge_s.
// Hazard: T_DELAY_PS + pulse_df_dp_s must stay positive (checked at start).
// WITH_OVERLAP = 0 (the clock-path build, lane_rnm OUTPUT_STAGE = 0, where no mux
// takes the pulses) reads no pulse_df_dp_s and abuts the pulses.
`timescale 1ps/1ps
module pulsegen_rnm #(parameter real T_DELAY_PS = 20.0, parameter bit WITH_OVERLAP = 1'b1) (
  input  logic ck0, ck90, ck180, ck270,
  output logic p0, p1, p2, p3,
  input  real  vdd,
  input  real  vss
);
  logic a0, a1, a2, a3;
  real  t_fall_ps;
  assign a0 = ck0 & ck90;
  assign a1 = ck90 & ck180;
  assign a2 = ck180 & ck270;
  assign a3 = ck270 & ck0;
  initial begin
    real df_dp_s;
    p0 = 0; p1 = 0; p2 = 0; p3 = 0;
    df_dp_s = 0.0;
    if (WITH_OVERLAP) begin
      df_dp_s = rnm_pkg::get("pulse_df_dp_s");
      rnm_pkg::check_range("pulse_df_dp_s", df_dp_s, -15e-12, 150e-12);
    end
    t_fall_ps = T_DELAY_PS + df_dp_s * 1e12;
  end
  always @(posedge a0) p0 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a0) p0 <= #(t_fall_ps) 1'b0;
  always @(posedge a1) p1 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a1) p1 <= #(t_fall_ps) 1'b0;
  always @(posedge a2) p2 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a2) p2 <= #(t_fall_ps) 1'b0;
  always @(posedge a3) p3 <= #(T_DELAY_PS) 1'b1;
  always @(negedge a3) p3 <= #(t_fall_ps) 1'b0;
endmodule
