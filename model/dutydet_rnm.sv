// dutydet_rnm: model of spice/dutydet.sp, the untrimmed duty detector.
//
// Ports: ckp (in, corrected phase 0; 90 in the second instance), ckn (in,
// corrected phase 180; 270 in the second), clk (in, 125 MHz word clock), up (out,
// CMOS: 1 when the mean duty of ckp and ckn is above half the period), vdd, vss
// (in, supply, V). lane_rnm has two: dd_up on k0 / k180 (INDEX 0) and dd_up90 on
// k90 / k270 (INDEX 1); both read the one detector's parameters below (the
// clock-path bench characterises the k0 / k180 instance only).
// Model (docs/architecture.md, the duty detector): the block compares the average
// of ckp with the average of the complement of ckn, whose difference is
// (D_p + D_n - 1) x vdd. Each period's duty is taken from the edge times (exact:
// sampling the clock on the 10 ps grid would quantise the duty to 1 %):
//   d_p = t_high_p / t_period_p,  d_n likewise
//   e = (d_p + d_n) / 2 - 0.5                 (duty error, fraction)
//   x += (e - x) (1 - exp(-T / tau_s))         (the detector's averaging, once a period)
//   up = (x x 100 > offset_pct), sampled on the rising edge of clk, for
//        polarity +1; up = (x x 100 < offset_pct) for polarity -1 (a detector
//        that the clock-path bench found inverted: up = 1 when vp < vn)
// tau_s (dutydet_tau_s), offset_pct (dutydet_offset_pct, % of duty) and polarity
// (dutydet_polarity) come from the clock-path bench at the run's corner. Hazard:
// tau_s > 0, checked at start; polarity is +1 or -1.
// A noisy decision (a bench option, off unless asked for): near the flip, where
// |x x 100 - offset_pct| < noise_band_pct, each decision is inverted with probability
// noise_p, drawn from a seeded 32-bit xorshift (the same draws in any simulator):
//   +dd_noise_p=P          0 .. 0.5 (default 0: no noise)
//   +dd_noise_band_pct=B   % of duty either side of the threshold (default 1)
//   +dd_noise_seed=S       nonzero 32-bit seed (default 1; instance INDEX draws from
//                          S xor (INDEX x 0x9E3779B9), so the two detectors differ)
// A bench may also set noise_p, noise_band_pct and noise_state itself between cases.
// noise_near counts the decisions taken near the flip, noise_flips the inverted ones.
`timescale 1ps/1ps
module dutydet_rnm #(parameter int INDEX = 0) (
  input  logic ckp,
  input  logic ckn,
  input  logic clk,
  output logic up,
  input  real  vdd,
  input  real  vss
);
  real tau_s, offset_pct, polarity;
  real rise_p, rise_n, last_rise_p, last_rise_n, dp, dn, x;
  real noise_p, noise_band_pct;
  logic [31:0] noise_state;
  int  noise_near, noise_flips, seed_arg;
  // tau, offset and polarity from the params (again after rnm_pkg::reload(): the
  // model harness's mode track; the filter's state x carries on)
  function automatic void load_params();
    tau_s = rnm_pkg::get("dutydet_tau_s");
    offset_pct = rnm_pkg::get("dutydet_offset_pct");
    polarity = rnm_pkg::get("dutydet_polarity");
    if (polarity != 1.0 && polarity != -1.0)
      $fatal(1, "dutydet_rnm: dutydet_polarity must be +1 or -1, not %f", polarity);
    rnm_pkg::check_range("dutydet_tau_s", tau_s, 1e-10, 1e-5);
    rnm_pkg::check_range("dutydet_offset_pct", offset_pct, -10.0, 10.0);
  endfunction

  initial begin
    if (!$value$plusargs("dd_noise_p=%f", noise_p)) noise_p = 0.0;
    if (!$value$plusargs("dd_noise_band_pct=%f", noise_band_pct)) noise_band_pct = 1.0;
    if (!$value$plusargs("dd_noise_seed=%d", seed_arg)) seed_arg = 1;
    rnm_pkg::check_range("dd_noise_p", noise_p, 0.0, 0.5);
    rnm_pkg::check_range("dd_noise_band_pct", noise_band_pct, 0.0, 20.0);
    if (seed_arg == 0) $fatal(1, "dutydet_rnm: dd_noise_seed must be nonzero");
    noise_state = 32'(seed_arg) ^ (32'(INDEX) * 32'h9E3779B9);
    if (noise_state == 32'h0) $fatal(1, "dutydet_rnm %0d: the noise seed is 0 for this instance", INDEX);
    noise_near = 0; noise_flips = 0;
    load_params();
    up = 1'b0; x = 0.0; dp = 0.5; dn = 0.5;
    rise_p = -1.0; rise_n = -1.0; last_rise_p = -1.0; last_rise_n = -1.0;
  end
  always @(posedge ckp) begin
    last_rise_p = rise_p;
    rise_p = $realtime;
  end
  always @(posedge ckn) begin
    last_rise_n = rise_n;
    rise_n = $realtime;
  end
  // at each falling edge: this period's high time over the last period
  always @(negedge ckp) begin
    if (last_rise_p >= 0.0 && rise_p > last_rise_p) begin
      dp = ($realtime - rise_p) / (rise_p - last_rise_p);
      x = x + ((dp + dn) / 2.0 - 0.5 - x)
              * rnm_pkg::lag_alpha((rise_p - last_rise_p) * 1e-12, tau_s);
    end
  end
  always @(negedge ckn) begin
    if (last_rise_n >= 0.0 && rise_n > last_rise_n)
      dn = ($realtime - rise_n) / (rise_n - last_rise_n);
  end
  always @(posedge clk) begin
    logic ideal, wrong;
    real d_thr;
    ideal = (polarity > 0.0) ? (x * 100.0 > offset_pct) : (x * 100.0 < offset_pct);
    wrong = 1'b0;
    d_thr = x * 100.0 - offset_pct;
    if (noise_p > 0.0 && d_thr < noise_band_pct && d_thr > -noise_band_pct) begin
      noise_near++;
      noise_state = noise_state ^ (noise_state << 13);
      noise_state = noise_state ^ (noise_state >> 17);
      noise_state = noise_state ^ (noise_state << 5);
      wrong = (real'(noise_state) < noise_p * 4294967296.0);
      if (wrong) noise_flips++;
    end
    up <= ideal ^ wrong;
  end
endmodule
