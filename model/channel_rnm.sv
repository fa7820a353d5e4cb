// channel_rnm: model of the channel (benches/channel.sp) with the pad network and
// the far-end termination (benches/farend.sp), as one linear system.
//
// Ports: i_drive (in, differential pad current I_n - I_p, A), vnear (out, padp -
// padn, V), vfar (out, far-end differential voltage, V), tick (in, 10 ps step).
// Model: the network from the pad current to the far end is linear; the
// characterisation ran it in ngspice (pad resistance r_pad_ohm and capacitance
// c_pad_f as measured on the output stage, the channel with its 200 fF pads, 50 ohm
// far end) with a 1 mA current step and wrote the increments of the step response
// on the model's step, h[k] = s((k+1) dt) - s(k dt) (ohm). With the current held
// over each step,
//   vfar(n) = sum_{k=0}^{N-1} h_far[k] i(n - k),   vnear likewise with h_near
// (a causal FIR of the response's first N dt = 8 ns), plus the rest of the response
// as an exponential tail that takes the step response on to the network's DC
// value (benches/model.py response_tail(): increments a r^(k - N) for k >= N, so
// the tail sums to the DC value less the step response at N dt):
//   vtail(n) = r vtail(n-1) + a i(n - N),   vfar(n) += vtail(n)
// with resp_NAME_tail_far_a_ohm, resp_NAME_tail_far_r (near likewise; a = r = 0:
// no tail). Without it a lossy line's levels settled 3.5 % short at the far end
// (the 12 dB line, notes/model-channel-tail.md). The channel is chosen by the plusarg
// +channel=NAME (nominal, closed, or a channel of the family that the params name,
//   benches/channel/channel_gen.py FAMILY): the params entry resp_NAME_file names its
// response file. The near-end sum runs only with +near (it costs as much again).
`timescale 1ps/1ps
module channel_rnm (
  input  real  i_drive,
  output real  vnear,
  output real  vfar,
  input  logic tick
);
  localparam int NMAX = 2048;
  real h_far[NMAX];
  real h_near[NMAX];
  real ibuf[NMAX];
  int  n_taps, head;
  bit  near_on;
  real acc_f, acc_n;
  real tail_a_f, tail_r_f, tail_a_n, tail_r_n, tail_f, tail_n, i_old;

  initial begin
    string ch, fn, line;
    int fd, k, lineno, r;
    real a, b;
    if (!$value$plusargs("channel=%s", ch)) ch = "nominal";
    near_on = $test$plusargs("near");
    fn = rnm_pkg::gets({"resp_", ch, "_file"});
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "channel_rnm: cannot open response %s", fn);
    n_taps = 0;
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      if (line.len() < 2 || line[0] == "#") continue;
      r = $sscanf(line, "%d %f %f", k, a, b);
      if (r != 3 || k != n_taps || n_taps >= NMAX)
        $fatal(1, "channel_rnm: %s:%0d: garbled response line", fn, lineno);
      h_far[n_taps] = a;
      h_near[n_taps] = b;
      n_taps++;
    end
    $fclose(fd);
    if (n_taps < 100) $fatal(1, "channel_rnm: %s holds only %0d samples", fn, n_taps);
    tail_a_f = rnm_pkg::get({"resp_", ch, "_tail_far_a_ohm"});
    tail_r_f = rnm_pkg::get({"resp_", ch, "_tail_far_r"});
    tail_a_n = rnm_pkg::get({"resp_", ch, "_tail_near_a_ohm"});
    tail_r_n = rnm_pkg::get({"resp_", ch, "_tail_near_r"});
    // hazard: a pole at or outside the unit circle would not decay
    rnm_pkg::check_range({"resp_", ch, "_tail_far_r"}, tail_r_f, 0.0, 0.9999);
    rnm_pkg::check_range({"resp_", ch, "_tail_near_r"}, tail_r_n, 0.0, 0.9999);
    tail_f = 0.0;
    tail_n = 0.0;
    for (int i = 0; i < NMAX; i++) ibuf[i] = 0.0;
    head = 0;
    vfar = 0.0;
    vnear = 0.0;
  end

  always @(posedge tick) begin
    int j;
    head = (head + 1) % n_taps;
    i_old = ibuf[head];                       // i(n - N), leaving the FIR
    ibuf[head] = i_drive;
    tail_f = tail_r_f * tail_f + tail_a_f * i_old;
    if (near_on) tail_n = tail_r_n * tail_n + tail_a_n * i_old;
    acc_f = 0.0;
    acc_n = 0.0;
    j = head;
    for (int k = 0; k < n_taps; k++) begin
      acc_f += h_far[k] * ibuf[j];
      if (near_on) acc_n += h_near[k] * ibuf[j];
      j = (j == 0) ? n_taps - 1 : j - 1;
    end
    vfar <= acc_f + tail_f;
    vnear <= acc_n + tail_n;
  end
endmodule
