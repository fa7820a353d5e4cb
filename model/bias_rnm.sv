// bias_rnm: model of spice/bias.sp, the bias mirror.
//
// Ports: iref (in, reference current, A), vbn, vbc, vbm (out, bias voltages, V:
// unit-leg tail, cascode, mux source), vdd, vss (in, supply, V).
// Model: the bias voltages measured by the characterisation's operating point
// (vbn_v, vbc_v, vbm_v at 100 uA into iref), scaled to zero when the reference
// current is missing (iref below half its design value): the cells then carry no
// current. The cell currents themselves come from the same characterisation run,
// made at these biases, so a bias does not enter the cell equations otherwise.
`timescale 1ps/1ps
module bias_rnm (
  input  real iref,
  output real vbn,
  output real vbc,
  output real vbm,
  input  real vdd,
  input  real vss
);
  real vbn_v, vbc_v, vbm_v;
  localparam real IREF_NOM_A = 100e-6;   // design reference current
  initial begin
    vbn_v = rnm_pkg::get("vbn_v");
    vbc_v = rnm_pkg::get("vbc_v");
    vbm_v = rnm_pkg::get("vbm_v");
    rnm_pkg::check_range("vbn_v", vbn_v, 0.3, 1.5);
    rnm_pkg::check_range("vbc_v", vbc_v, 0.3, 1.8);
    rnm_pkg::check_range("vbm_v", vbm_v, 0.3, 1.5);
  end
  always_comb begin
    if (iref > 0.5 * IREF_NOM_A) begin
      vbn = vbn_v; vbc = vbc_v; vbm = vbm_v;
    end else begin
      vbn = 0.0; vbc = 0.0; vbm = 0.0;
    end
  end
endmodule
