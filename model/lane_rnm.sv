// lane_rnm: the lane's blocks as real-number models, wired as spice/lane.sp and
// spice/txout.sp wire the transistor blocks: a ckbuf on every bench clock, four dcc
// (each with its own shift table, rising-edge offset and trim code), the pulse
// generator, the two duty detectors and the three slot detectors, eight
// ser4 and eight retime, bias, four cmlmux4 (main MSB and LSB on stream k, post MSB
// and LSB on stream k-1 with its wires swapped), three icell units, the post cell,
// term and the channel. The model harness (tb_rnm.sv) and the logic bench
// (tb/logic_tb.sv) both instantiate it, so the two run one model.
//
// Ports: ck1g[3:0], ck250[3:0], ld, clk_word (in, bench clocks), tx_data[31:0],
// dcc_trim[19:0] (bits [5q+4:5q] the code of the dcc on phase q = 0..3, i.e. 0, 90,
// 180, 270), post_therm[14:0] (in, the logic's outputs), iref (in, A), vdd, vss
// (in, V), tick (in, the analog time step); dd_up (out, the duty detector on k0 and
// k180), dd_up90 (out, the one on k90 and k270), sd_up[2:0] (out, the slot
// detectors A, B, Q: [0] A = slotdet(p1, p2, p3, p0), up when slots 1 and 2 together
// are wider than half the period; [1] B = slotdet(p2, p3, p0, p1), slots 2 and 3;
// [2] Q = slotdet(p0, p2, p1, p3), up when slots 0 and 2 together are wider than
// slots 1 and 3), sd_chop (in, the logic's chop pin of the three slot detectors: 1
// swaps their two sides), ckc[3:0] (out, the corrected 1 GHz phases), pp[3:0] (out, the 25 %
// pulses), vnear, vfar (out, V: the near-end pad and far-end differential
// voltages). Pins as spice/lane.sp: tq<q>_<b> is dcc_trim[5q+b], sd_a, sd_b, sd_q
// are sd_up[0], [1], [2], sd_chop is the slot detectors' chop.
// Currents sum at the pad nodes: every cell's current drawn from padp (padn) is
// added here into i_padp (i_padn), an explicit input of term_rnm.
// OUTPUT_STAGE = 0 leaves out bias, the output stage (muxes, cells, post cell,
// term) and the channel: the clock path, the serialisers and the retimers stay,
// vnear and vfar are 0 and no parameter of the blocks left out is read (the model
// harness's clock-path build, tb_rnm.sv CLOCK_PATH_ONLY).
`timescale 1ps/1ps
module lane_rnm #(parameter bit OUTPUT_STAGE = 1'b1) (
  input  logic [3:0]  ck1g,
  input  logic [3:0]  ck250,
  input  logic        ld,
  input  logic        clk_word,
  input  logic [31:0] tx_data,
  input  logic [19:0] dcc_trim,
  input  logic [14:0] post_therm,
  input  real         iref,
  input  real         vdd,
  input  real         vss,
  input  logic        tick,
  output logic        dd_up,
  output logic        dd_up90,
  output logic [2:0]  sd_up,
  input  logic        sd_chop,
  output logic [3:0]  ckc,
  output logic [3:0]  pp,
  output real         vnear,
  output real         vfar
);
  // ---- clock path: ckbuf on every bench phase, dcc, pulse generator, detectors
  logic [3:0] ckb;
  logic [3:0] ck250b;
  logic ldb, clkwb;
  for (genvar k = 0; k < 4; k++) begin : g_clk
    ckbuf_rnm u_ckbuf  (.in(ck1g[k]), .out(ckb[k]), .vdd, .vss);
    dcc_rnm #(.PHASE(k)) u_dcc (.in(ckb[k]), .out(ckc[k]), .t0(dcc_trim[5 * k]),
                        .t1(dcc_trim[5 * k + 1]), .t2(dcc_trim[5 * k + 2]),
                        .t3(dcc_trim[5 * k + 3]), .t4(dcc_trim[5 * k + 4]), .vdd, .vss);
    ckbuf_rnm u_ckb250 (.in(ck250[k]), .out(ck250b[k]), .vdd, .vss);
  end
  ckbuf_rnm u_ckbld (.in(ld), .out(ldb), .vdd, .vss);
  ckbuf_rnm u_ckbw  (.in(clk_word), .out(clkwb), .vdd, .vss);
  pulsegen_rnm #(.WITH_OVERLAP(OUTPUT_STAGE)) u_pulsegen (.ck0(ckc[0]), .ck90(ckc[1]), .ck180(ckc[2]), .ck270(ckc[3]),
                           .p0(pp[0]), .p1(pp[1]), .p2(pp[2]), .p3(pp[3]), .vdd, .vss);
  dutydet_rnm #(.INDEX(0)) u_dutydet   (.ckp(ckc[0]), .ckn(ckc[2]), .clk(clkwb), .up(dd_up),
                                        .vdd, .vss);
  dutydet_rnm #(.INDEX(1)) u_dutydet90 (.ckp(ckc[1]), .ckn(ckc[3]), .clk(clkwb), .up(dd_up90),
                                        .vdd, .vss);
  // the slot detectors: up = 1 when avg(pa | pb) > avg(pc | pd)
  slotdet_rnm #(.NAME("a")) u_sd_a (.pa(pp[1]), .pb(pp[2]), .pc(pp[3]), .pd(pp[0]), .chop(sd_chop), .clk(clkwb),
                                    .up(sd_up[0]), .vdd, .vss);
  slotdet_rnm #(.NAME("b")) u_sd_b (.pa(pp[2]), .pb(pp[3]), .pc(pp[0]), .pd(pp[1]), .chop(sd_chop), .clk(clkwb),
                                    .up(sd_up[1]), .vdd, .vss);
  slotdet_rnm #(.NAME("q")) u_sd_q (.pa(pp[0]), .pb(pp[2]), .pc(pp[1]), .pd(pp[3]), .chop(sd_chop), .clk(clkwb),
                                    .up(sd_up[2]), .vdd, .vss);

  // ---- serialisers and retimers: MSB stream q (m), LSB stream q (l)
  logic [3:0] sm, sl, m, mb, l, lb;
  for (genvar q = 0; q < 4; q++) begin : g_ser
    ser4_rnm u_ser_m (.d0(tx_data[q]), .d1(tx_data[q + 4]), .d2(tx_data[q + 8]),
                      .d3(tx_data[q + 12]), .ld(ldb), .ck0(ck250b[0]), .ck90(ck250b[1]),
                      .ck180(ck250b[2]), .ck270(ck250b[3]), .q(sm[q]), .vdd, .vss);
    ser4_rnm u_ser_l (.d0(tx_data[16 + q]), .d1(tx_data[16 + q + 4]), .d2(tx_data[16 + q + 8]),
                      .d3(tx_data[16 + q + 12]), .ld(ldb), .ck0(ck250b[0]), .ck90(ck250b[1]),
                      .ck180(ck250b[2]), .ck270(ck250b[3]), .q(sl[q]), .vdd, .vss);
    retime_rnm u_rt_m (.d(sm[q]), .ck(ckc[q]), .q(m[q]), .qb(mb[q]), .vdd, .vss);
    retime_rnm u_rt_l (.d(sl[q]), .ck(ckc[q]), .q(l[q]), .qb(lb[q]), .vdd, .vss);
  end

  // ---- output stage (spice/txout.sp): four muxes, three units, post cell, term
  real vbn, vbc, vbm;
  real mo_p, mo_n, lo_p, lo_n, pm_p, pm_n, pl_p, pl_n;
  real ip_m0, in_m0, ip_m1, in_m1, ip_l, in_l, ip_post, in_post;
  real i_padp, i_padn, padp, padn, i_drive;
  real i_msb_d, i_lsb_d;
  if (OUTPUT_STAGE) begin : g_out
    bias_rnm u_bias (.iref, .vbn, .vbc, .vbm, .vdd, .vss);
    // main muxes: input k = stream k on pulse pk
    cmlmux4_rnm #(.NAME("m")) u_mux_m (.d0(m[0]), .d0b(mb[0]), .d1(m[1]), .d1b(mb[1]), .d2(m[2]), .d2b(mb[2]),
                         .d3(m[3]), .d3b(mb[3]), .p0(pp[0]), .p1(pp[1]), .p2(pp[2]), .p3(pp[3]),
                         .outp(mo_p), .outn(mo_n), .vbm, .vdd, .vss, .tick);
    cmlmux4_rnm #(.NAME("l")) u_mux_l (.d0(l[0]), .d0b(lb[0]), .d1(l[1]), .d1b(lb[1]), .d2(l[2]), .d2b(lb[2]),
                         .d3(l[3]), .d3b(lb[3]), .p0(pp[0]), .p1(pp[1]), .p2(pp[2]), .p3(pp[3]),
                         .outp(lo_p), .outn(lo_n), .vbm, .vdd, .vss, .tick);
    // post muxes: input k = stream k-1 (mod 4), wires swapped
    cmlmux4_rnm #(.NAME("pm")) u_mux_pm (.d0(mb[3]), .d0b(m[3]), .d1(mb[0]), .d1b(m[0]), .d2(mb[1]), .d2b(m[1]),
                          .d3(mb[2]), .d3b(m[2]), .p0(pp[0]), .p1(pp[1]), .p2(pp[2]), .p3(pp[3]),
                          .outp(pm_p), .outn(pm_n), .vbm, .vdd, .vss, .tick);
    cmlmux4_rnm #(.NAME("pl")) u_mux_pl (.d0(lb[3]), .d0b(l[3]), .d1(lb[0]), .d1b(l[0]), .d2(lb[1]), .d2b(l[1]),
                          .d3(lb[2]), .d3b(l[2]), .p0(pp[0]), .p1(pp[1]), .p2(pp[2]), .p3(pp[3]),
                          .outp(pl_p), .outn(pl_n), .vbm, .vdd, .vss, .tick);
    icell_rnm #(.I_NAME("i_msb_a"), .SCALE(0.5), .MUX("m")) u_cell_m0
      (.inp(mo_p), .inn(mo_n), .outp(ip_m0), .outn(in_m0), .vbn, .vbc, .vss);
    icell_rnm #(.I_NAME("i_msb_a"), .SCALE(0.5), .MUX("m")) u_cell_m1
      (.inp(mo_p), .inn(mo_n), .outp(ip_m1), .outn(in_m1), .vbn, .vbc, .vss);
    icell_rnm #(.I_NAME("i_lsb_a"), .SCALE(1.0), .MUX("l")) u_cell_l
      (.inp(lo_p), .inn(lo_n), .outp(ip_l), .outn(in_l), .vbn, .vbc, .vss);
    postcell_rnm u_post (.mp(pm_p), .mn(pm_n), .lp(pl_p), .ln(pl_n), .outp(ip_post),
                         .outn(in_post), .t(post_therm), .vbn, .vbc, .vss);
    // the pad nodes: every cell's current drawn from padp (padn) summed here
    assign i_padp = ip_m0 + ip_m1 + ip_l + ip_post;
    assign i_padn = in_m0 + in_m1 + in_l + in_post;
    // the main cells' own differential currents, for the level correction of term
    assign i_msb_d = in_m0 + in_m1 - ip_m0 - ip_m1;
    assign i_lsb_d = in_l - ip_l;
    term_rnm u_term (.padp, .padn, .vdd, .i_padp, .i_padn, .i_msb_d, .i_lsb_d, .vnear, .i_drive,
                     .tick);
    channel_rnm u_chan (.i_drive, .vnear, .vfar, .tick);
  end else begin : g_no_out
    assign vnear = 0.0;
    assign vfar = 0.0;
  end

endmodule
