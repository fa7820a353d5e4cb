// tb_rnm: the harness of the real-number model: bench clocks and sources, the logic
// (the real RTL adsteer_tx when compiled with +define+ADSTEER_RTL), and the block
// models of the lane from the bus to the far end.
//
// Plusargs:
//   +params=FILE      the params file (benches/model.py writes it)   [all blocks]
//   +mode=train|play|duty|track  train: reset, the logic trains on the model; play:
//                     fixed codes, a symbol list through the data path; duty: reset,
//                     the logic trains, and the run ends when its duty loop has ended
//                     (STATUS duty loop done, or train_fail), before the post search;
//                     track: reset, the logic trains on +params, then at word clock
//                     +switch_at=N the clock path's parameters are read again from
//                     +params_b=FILE (a change of temperature; the logic is not reset)
//                     and the run goes on for +track_cycles=M word clocks of mission
//                     mode (the logic's duty tracking), then prints its figures
//   +channel=NAME     nominal, closed, or a family channel the params name (channel_rnm)
//   +duty_in_pct=D    duty of the bench's 1 GHz phases, % (default 50)
//   +max_cycles=N     word clocks after reset release before the harness stops
//   +trace=FILE       train, duty, track: codes, detectors and flags against word
//                     clocks, a line at each change: word_clock dcc_code post_code dd_up
//                     train_done train_fail c0 c1 c2 c3 dd_up90 sd_a sd_b sd_q (dcc_code
//                     the four phases' codes' mean rounded half up, c0..c3 each phase's)
//   +fe_trace=FILE    train: every far-end measurement (farend_rnm)
//   +dcc=C +post=C    play: the DCC code (all four phases) and the post-tap code
//   +dcc0=C .. +dcc3=C   play: phase 0's .. phase 270's DCC code (each overrides +dcc)
//   +rise_ps_k<q>=X   every mode: copy q's rising (and so falling) edge moved by X ps on
//                     top of its dcc_rise_ps_k<q> (model/dcc_rnm.sv; a bench may also call
//                     u_lane.g_clk[q].u_dcc.set_rise_adj() mid-run)
//   +rise_b_ps_k<q>=X track: copy q's move set to X ps at the switch (mid-run)
//   +duty_end_mask=M  duty: the STATUS bits (hex) that together end the run (default 20,
//                     [5] duty loop done; A0 adds [7] slot loop done: the four codes set)
//   +symbols=FILE     play: one level (-3, -1, 1, 3) a line, symbol 0 first
//   +wave=FILE +wave_from_ps=T +wave_to_ps=T   play: far-end waveform, each step
//   +near             also compute and write the near-end (pad) waveform
//   +dd_noise_p=P +dd_noise_band_pct=B +dd_noise_seed=S   the detector's decisions
//                     within B % of duty of its threshold wrong with probability P
//                     (read by model/dutydet_rnm.sv; off by default)
// Figures of the model's own clock path, every mode (train, duty and track at the
// end, measured over the 4 word clocks (32 periods) after the run's end; play over
// the wave window): dcc_code_k0 .. dcc_code_k3 (the codes on the lane's dcc_trim),
// duty_k0_pct .. duty_k3_pct (duty_in_pct + dcc_shift_pct_k<q>_<code of q>: the
// model's corrected duty of each phase), duty_worst_pct (the one farthest from 50 %),
// slot_p0_ps .. slot_p3_ps and slot_skew_ps (measured on the model's pulses pp as
// benches/lanemeas/timing.py slot_skew() defines them: handover k the midpoint of p_k's
// fall and p_k+1's rise, each edge's circular mean over the window modulo the 1 ns
// period, slot k from handover k-1 to k; the model's edges sit on its 1 ps time grid).
// dd_up_end, dd_up90_end, sd_a_end, sd_b_end, sd_q_end: the five detectors' outputs
// at the report (their filters run from the start of the run, whatever the mode).
// dcc_code (train, duty, track) is DCC_CODE (0x02): the four codes' mean rounded half
// up, (c0 + c1 + c2 + c3 + 2) / 4, the duty loop's common code (the slot loop keeps the
// mean within half a code of it); the trace's dcc_code column is the same mean.
// The bench clocks (ps): the 1 GHz phases k rise at k x 250 + n x 1000 (from 1 ns) with the
// injected duty; clk_load and clk_word rise together at 4000 + n x 4000 / 8000;
// ld = not clk_load (rises mid-period, when tx_data is settled); the 250 MHz phases
// j rise at 975 + j x 1000 + n x 4000, so that the serialiser windows change
// between the samples of retimers 3 and 0 (the corrected phases lag the bench's by
// the DCC's 150 ps base delay): the timing plan of docs/architecture.md.
// In play mode the harness maps the symbols to tx_data itself, exactly as the
// interface says (tx_data[s] MSB, tx_data[16+s] LSB of symbol s, symbols 0..15 of a
// load period, MSB = g1, LSB = g1 xor g0), so play does not depend on the
// logic's register state.
// In mode duty the harness holds the register bus from the start and reads STATUS
// (0x01) at each word clock: nothing else reads or writes the bus before the post
// search, whose first far-end request comes after the duty loop has ended.
// CLOCK_PATH_ONLY = 1 (verilator -GCLOCK_PATH_ONLY=1, benches/model.py build()) is
// the duty loop's build: lane_rnm without its output stage and channel
// (OUTPUT_STAGE = 0), no far end, no 10 ps step; only modes duty and track run, and
// the params file needs vdd_v and the clock path's entries only.
// Mode track: the clock path's parameters are the four DCC shift tables
// (dcc_shift_pct_k<PHASE>_<c>, c = 0..31), the copies' rising-edge offsets
// dcc_rise_ps_k<q>, the pulse slices' pg_start_ps_k<k> and pg_end_ps_k<k> (and
// pg_df_dp_ps, the clock-path build's pulse overlap), the
// detectors' dutydet_tau_s, dutydet_offset_pct, dutydet_polarity and
// slotdet_offset_pct_a, _b, _q (benches/model.py clock_params(), clock_param_names());
// +params_b must give every one of them (a name it lacks stops the run: a value kept
// from +params would be a silent default), and the DCC, pulse generator and detector
// models read them again at the switch (load_params()); the detectors' filter states
// carry on, as the transistors' would. Nothing else is read again (the output stage's pulse_df_dp_s,
// from its own characterisation, stays). In the full build the far end trains the post
// tap as in mode train; in the clock-path build there is no far end, so the harness
// writes CTRL = 0x0019 (train_en, post_ovr, prbs_en) at word clock 4, long before the
// duty loop ends: the post search is skipped and training ends train_done (or
// train_fail) when the duty loop does, with the duty loop of mode duty. The figures:
//   switch_train_done, switch_train_fail, switch_dcc_code   at the switch
//   train_cycles      word clocks from reset release to train_done (0: none)
//   train_done, train_fail, fail_cause, dcc_code, post_code, train_cycles_reg   at the end
//   track_on, track_limit, track_up, track_steps   the TRACK register at the end (the
//                     common tracking), slot_track_on, slot_track_steps (its slot tracking:
//                     TRACK[3], TRACK[7:4], saturating at 15)
//   track_code_changes, track_code_min, track_code_max   dcc_trim after the switch
//   track_training_seen   word clocks after the switch with a training running
//   duty_k0_pct .. duty_k3_pct   the model's corrected duty of each phase at the end:
//                     duty_in_pct + dcc_shift_pct_k<PHASE>_<code of that phase> of +params_b
//   duty_worst_pct    the one of the four farthest from 50 %
//   (and the clock path's figures above: the four codes, the slots)
`timescale 1ps/1ps
module tb_rnm #(parameter bit CLOCK_PATH_ONLY = 1'b0);
  // ---- plusargs
  string mode, symfile, wavefile, tracefile, params_b;
  real   duty_in_pct, wave_from_ps, wave_to_ps, vdd_v;
  int    dcc_fix, post_fix, max_cycles, switch_at, track_cycles, duty_end_mask;
  int    dcc_fix_k[4];
  bit    play, duty, track, near_on;

  // ---- the analog step and the bench clocks
  logic tick = 1'b0;
  if (!CLOCK_PATH_ONLY) begin : g_tick
    always #5 tick = ~tick;                     // 10 ps step (1/25 UI)
  end
  logic [3:0] ck1g, ck250;
  logic clk_word = 1'b0, clk_load = 1'b0, ld;
  real  vdd, vss, iref;
  assign ld = ~clk_load;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "train";
    play = (mode == "play");
    duty = (mode == "duty");
    track = (mode == "track");
    if (!play && !duty && !track && mode != "train") $fatal(1, "tb_rnm: unknown mode %s", mode);
    if (CLOCK_PATH_ONLY && !duty && !track)
      $fatal(1, "tb_rnm: the clock-path build runs modes duty and track only, not %s", mode);
    if (track) begin
      if (!$value$plusargs("params_b=%s", params_b)) $fatal(1, "tb_rnm: track needs +params_b");
      if (!$value$plusargs("switch_at=%d", switch_at)) $fatal(1, "tb_rnm: track needs +switch_at");
      if (!$value$plusargs("track_cycles=%d", track_cycles))
        $fatal(1, "tb_rnm: track needs +track_cycles");
      if (switch_at < 1 || track_cycles < 1)
        $fatal(1, "tb_rnm: +switch_at and +track_cycles must be at least 1");
    end
    if (!$value$plusargs("duty_in_pct=%f", duty_in_pct)) duty_in_pct = 50.0;
    rnm_pkg::check_range("duty_in_pct", duty_in_pct, 30.0, 70.0);
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 9000;
    if (!$value$plusargs("dcc=%d", dcc_fix)) dcc_fix = 16;
    if (!$value$plusargs("dcc0=%d", dcc_fix_k[0])) dcc_fix_k[0] = dcc_fix;
    if (!$value$plusargs("dcc1=%d", dcc_fix_k[1])) dcc_fix_k[1] = dcc_fix;
    if (!$value$plusargs("dcc2=%d", dcc_fix_k[2])) dcc_fix_k[2] = dcc_fix;
    if (!$value$plusargs("dcc3=%d", dcc_fix_k[3])) dcc_fix_k[3] = dcc_fix;
    for (int q = 0; q < 4; q++)
      if (dcc_fix_k[q] < 0 || dcc_fix_k[q] > 31)
        $fatal(1, "tb_rnm: the DCC code of phase %0d, %0d, is outside 0 .. 31", q, dcc_fix_k[q]);
    if (!$value$plusargs("duty_end_mask=%h", duty_end_mask)) duty_end_mask = 'h20;
    if (duty_end_mask <= 0 || duty_end_mask > 'hFFFF) $fatal(1, "tb_rnm: +duty_end_mask must be 1 .. FFFF");
    if (!$value$plusargs("post=%d", post_fix)) post_fix = 0;
    near_on = $test$plusargs("near");
    vdd_v = rnm_pkg::get("vdd_v");
    rnm_pkg::check_range("vdd_v", vdd_v, 1.6, 2.0);
  end
  assign vdd = vdd_v;
  assign vss = 0.0;
  assign iref = 100e-6;

  for (genvar k = 0; k < 4; k++) begin : g_ck1g
    initial begin
      real high_ps;
      ck1g[k] = 1'b0;
      #1;
      high_ps = duty_in_pct * 10.0;
      #(1000 + k * 250 - 1);             // phase k rises at k x 250 ps + n x 1 ns
      forever begin
        ck1g[k] = 1'b1; #(high_ps);
        ck1g[k] = 1'b0; #(1000.0 - high_ps);
      end
    end
    initial begin
      ck250[k] = 1'b0;
      #(975 + k * 1000);
      forever begin
        ck250[k] = 1'b1; #2000;
        ck250[k] = 1'b0; #2000;
      end
    end
  end
  initial begin
    #4000;
    forever begin clk_load = 1'b1; #2000; clk_load = 1'b0; #2000; end
  end
  initial begin
    #4000;
    forever begin clk_word = 1'b1; #4000; clk_word = 1'b0; #4000; end
  end

  // ---- reset: asserted at start, released between word clock edges
  logic rst_n = 1'b0;
  localparam int T_RST_PS = 202000;
  initial #(T_RST_PS) rst_n = 1'b1;

  // ---- register bus: the far end is the master; the harness reads at the end
  logic [5:0]  reg_addr, fe_addr, h_addr;
  logic [15:0] reg_wdata, fe_wdata, reg_rdata, h_wdata;
  logic        reg_we, fe_we, bus_en, h_we;
  assign reg_addr  = bus_en ? fe_addr : h_addr;
  assign reg_wdata = bus_en ? fe_wdata : h_wdata;
  assign reg_we    = bus_en ? fe_we : h_we;

  // ---- the logic
  logic [31:0] tx_data, tx_rtl, tx_pat;
  logic [63:0] word;
  logic [19:0] dcc_trim, dcc_rtl, dcc_play;
  logic [14:0] post_therm, post_rtl;
  logic        dd_up, dd_up90, train_done, train_fail;
  logic [2:0]  sd_up;
  logic        sd_chop, sd_chop_rtl;   // the slot detectors' chop pin (0 in play)
  assign word = '0;
`ifdef ADSTEER_RTL
  adsteer_tx u_tx (
    .clk_word, .clk_load, .rst_n, .word,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tx_data(tx_rtl), .dcc_trim(dcc_rtl), .post_therm(post_rtl),
    .dd_up, .dd_up90, .sd_up, .sd_chop(sd_chop_rtl), .train_done, .train_fail
  );
`else
  // no RTL compiled: train mode cannot run (checked below)
  assign tx_rtl = '0;
  assign dcc_rtl = {4{5'd16}};
  assign post_rtl = '0;
  assign sd_chop_rtl = 1'b0;
  assign reg_rdata = '0;
  assign train_done = 1'b0;
  assign train_fail = 1'b0;
  initial if (!play) $fatal(1, "tb_rnm: train mode needs the RTL (+define+ADSTEER_RTL)");
`endif
  assign tx_data    = play ? tx_pat : tx_rtl;
  assign dcc_play   = {5'(dcc_fix_k[3]), 5'(dcc_fix_k[2]), 5'(dcc_fix_k[1]), 5'(dcc_fix_k[0])};
  assign dcc_trim   = play ? dcc_play : dcc_rtl;
  assign sd_chop    = play ? 1'b0 : sd_chop_rtl;
  assign post_therm = play ? 15'((1 << post_fix) - 1) : post_rtl;

  // ---- play: the symbol list mapped to tx_data (the interface's map)
  int sym_q[$];
  int sp;
  initial begin
    int fd, v, r;
    string line;
    tx_pat = '0;
    sp = 0;
    if (play) begin
      if (!$value$plusargs("symbols=%s", symfile)) $fatal(1, "tb_rnm: play needs +symbols");
      fd = $fopen(symfile, "r");
      if (fd == 0) $fatal(1, "tb_rnm: cannot open %s", symfile);
      while ($fgets(line, fd) > 0) begin
        if (line.len() < 2 || line[0] == "#") continue;
        r = $sscanf(line, "%d", v);
        if (r != 1 || !(v == -3 || v == -1 || v == 1 || v == 3))
          $fatal(1, "tb_rnm: %s: not a level: %s", symfile, line);
        sym_q.push_back(v);
      end
      $fclose(fd);
    end
  end
  always @(posedge clk_load) begin
    logic [31:0] w;
    int lv;
    logic g1, g0;
    w = '0;
    if (play) begin
      for (int s = 0; s < 16; s++) begin
        lv = (sp + s < sym_q.size()) ? sym_q[sp + s] : -3;
        g1 = (lv > 0);
        g0 = (lv == -1 || lv == 1);
        w[s] = g1;
        w[16 + s] = g1 ^ g0;
      end
      sp = sp + 16;
    end
    tx_pat <= w;
  end

  // ---- the lane's blocks (model/lane_rnm.sv)
  logic [3:0] ckc, pp;
  real vnear, vfar;
  lane_rnm #(.OUTPUT_STAGE(!CLOCK_PATH_ONLY)) u_lane (.ck1g, .ck250, .ld, .clk_word, .tx_data, .dcc_trim, .post_therm, .iref,
                   .vdd, .vss, .tick, .dd_up, .dd_up90, .sd_up, .sd_chop, .ckc, .pp, .vnear, .vfar);

  // ---- the model's own duties and slots (the figures in the header)
  // edge channel e: 0..3 the rises of ckc[q], 4..7 their falls, 8..11 the rises of
  // pp[k], 12..15 their falls; each edge's time modulo the period, a circular mean
  // about the window's first edge of the channel
  localparam real T1G_PS = 1000.0;
  bit  meas_on = 1'b0;
  real e_ref[16], e_sum[16];
  int  e_n[16];
  function automatic real wrap_ps(real x);      // x folded into [-T/2, T/2)
    real y;
    y = x - T1G_PS * $floor((x + T1G_PS / 2.0) / T1G_PS);
    return y;
  endfunction
  function automatic void meas_edge(int e);
    if (!meas_on) return;
    if (e_n[e] == 0) e_ref[e] = $realtime;
    e_sum[e] += wrap_ps($realtime - e_ref[e]);
    e_n[e]++;
  endfunction
  function automatic void meas_start();
    for (int e = 0; e < 16; e++) begin e_ref[e] = 0.0; e_sum[e] = 0.0; e_n[e] = 0; end
    meas_on = 1'b1;
  endfunction
  function automatic real meas_mean(int e);
    return e_ref[e] + e_sum[e] / e_n[e];
  endfunction
  for (genvar q = 0; q < 4; q++) begin : g_meas
    always @(posedge ckc[q]) meas_edge(q);
    always @(negedge ckc[q]) meas_edge(4 + q);
    always @(posedge pp[q])  meas_edge(8 + q);
    always @(negedge pp[q])  meas_edge(12 + q);
  end
  // print the four codes, the duties and the slots
  task automatic report_clock_path();
    real h[4], w[4], d, dw, wst, lo, hi, fall_k, rise_k1;
    meas_on = 1'b0;
    for (int q = 0; q < 4; q++)
      $display("dcc_code_k%0d = %0d", q, dcc_trim[5 * q +: 5]);
    wst = 50.0; dw = -1.0;
    for (int q = 0; q < 4; q++) begin
      d = duty_in_pct + rnm_pkg::get($sformatf("dcc_shift_pct_k%0d_%0d", q, dcc_trim[5 * q +: 5]));
      $display("duty_k%0d_pct = %.4f", q, d);
      if ((d - 50.0 > dw) || (50.0 - d > dw)) begin
        dw = (d > 50.0) ? d - 50.0 : 50.0 - d;
        wst = d;
      end
    end
    $display("duty_worst_pct = %.4f", wst);
    $display("dd_up_end = %0d", dd_up);
    $display("dd_up90_end = %0d", dd_up90);
    $display("sd_a_end = %0d", sd_up[0]);
    $display("sd_b_end = %0d", sd_up[1]);
    $display("sd_q_end = %0d", sd_up[2]);
    for (int e = 0; e < 16; e++)
      if (e_n[e] < 2) begin
        $display("# no slot figures: edge channel %0d saw %0d edges in the window", e, e_n[e]);
        return;
      end
    // handover k: the midpoint of p_k's fall and p_k+1's rise
    for (int k = 0; k < 4; k++) begin
      fall_k = meas_mean(12 + k);
      rise_k1 = meas_mean(8 + (k + 1) % 4);
      h[k] = fall_k + wrap_ps(rise_k1 - fall_k) / 2.0;
    end
    lo = 1e9; hi = -1e9;
    for (int k = 0; k < 4; k++) begin
      w[k] = wrap_ps(h[k] - h[(k + 3) % 4] - T1G_PS / 2.0) + T1G_PS / 2.0;
      $display("slot_p%0d_ps = %.3f", k, w[k]);
      if (w[k] < lo) lo = w[k];
      if (w[k] > hi) hi = w[k];
    end
    $display("slot_skew_ps = %.3f", hi - lo);
  endtask

  // ---- far end (none in the clock-path build)
  int   fe_phase;
  real  fe_eye_mv;
  logic fe_lock;
  if (!CLOCK_PATH_ONLY) begin : g_fe
    farend_rnm u_fe (.vfar, .tick, .clk_word, .rst_n, .bus_en, .reg_addr(fe_addr),
                     .reg_wdata(fe_wdata), .reg_we(fe_we), .reg_rdata, .phase_o(fe_phase),
                     .eye_mv_o(fe_eye_mv), .lock_o(fe_lock));
  end else begin : g_no_fe
    assign fe_addr = 6'h00;
    assign fe_wdata = 16'h0;
    assign fe_we = 1'b0;
    assign fe_phase = 0;
    assign fe_eye_mv = 0.0;
    assign fe_lock = 1'b0;
  end

  // ---- train: count word clocks, trace, read the registers at the end
  int  cycles, end_cycles, fd_tr;
  bit  ended, timed_out;
  logic [19:0] last_dcc;
  logic [14:0] last_post;
  logic        last_up, last_up90, last_done, last_fail;
  logic [2:0]  last_sd;
  // mode track: the switch and the figures of the run after it
  int          done_cycle = 0, trk_changes = 0, trk_min = 99, trk_max = -1, trk_training = 0;
  bit          sw_done, sw_fail;
  logic [19:0] sw_dcc, sw_last_dcc;

  // the four phases' codes' mean, rounded half up (the trace's dcc_code column)
  function automatic int code_mean(logic [19:0] t);
    return (int'(t[4:0]) + int'(t[9:5]) + int'(t[14:10]) + int'(t[19:15]) + 2) / 4;
  endfunction

  // a training running in the logic (it forces PRBS7 on the line)
  function automatic bit train_busy();
`ifdef ADSTEER_RTL
    return u_tx.training;
`else
    return 1'b0;
`endif
  endfunction

  // the clock-path build: skip the post search (no far end), before the duty loop ends
  task automatic ctrl_skip_post();
    @(negedge clk_word);
    h_addr = 6'h00; h_wdata = 16'h0019; h_we = 1'b1;
    @(negedge clk_word);
    h_we = 1'b0; h_addr = 6'h0b;
  endtask

  // the switch: the clock path's parameters from +params_b, the logic running on
  task automatic switch_params();
    string need[$];
    real x;
    sw_done = train_done; sw_fail = train_fail; sw_dcc = dcc_trim; sw_last_dcc = dcc_trim;
    rnm_pkg::reload(params_b);
    for (int k = 0; k < 4; k++) begin
      for (int c = 0; c < 32; c++) need.push_back($sformatf("dcc_shift_pct_k%0d_%0d", k, c));
      need.push_back($sformatf("dcc_rise_ps_k%0d", k));
      need.push_back($sformatf("pg_start_ps_k%0d", k));
      need.push_back($sformatf("pg_end_ps_k%0d", k));
    end
    need.push_back("dutydet_tau_s"); need.push_back("dutydet_offset_pct");
    need.push_back("dutydet_polarity");
    need.push_back("slotdet_offset_pct_a"); need.push_back("slotdet_offset_pct_b");
    need.push_back("slotdet_offset_pct_q");
    need.push_back("pg_df_dp_ps");
    foreach (need[i])
      if (!rnm_pkg::reloaded(need[i]))
        $fatal(1, "tb_rnm: %s gives no %s (a clock-path parameter)", params_b, need[i]);
    u_lane.g_clk[0].u_dcc.load_params();
    u_lane.g_clk[1].u_dcc.load_params();
    u_lane.g_clk[2].u_dcc.load_params();
    u_lane.g_clk[3].u_dcc.load_params();
    u_lane.u_pulsegen.load_params();
    u_lane.u_dutydet.load_params();
    u_lane.u_dutydet90.load_params();
    u_lane.u_sd_a.load_params();
    u_lane.u_sd_b.load_params();
    u_lane.u_sd_q.load_params();
    // a bench's move of a copy's edges at the switch
    if ($value$plusargs("rise_b_ps_k0=%f", x)) u_lane.g_clk[0].u_dcc.set_rise_adj(x);
    if ($value$plusargs("rise_b_ps_k1=%f", x)) u_lane.g_clk[1].u_dcc.set_rise_adj(x);
    if ($value$plusargs("rise_b_ps_k2=%f", x)) u_lane.g_clk[2].u_dcc.set_rise_adj(x);
    if ($value$plusargs("rise_b_ps_k3=%f", x)) u_lane.g_clk[3].u_dcc.set_rise_adj(x);
  endtask
  initial begin
    bus_en = 1'b0; h_addr = 6'h0b; h_wdata = 16'h0; h_we = 1'b0;
    cycles = 0; ended = 0; timed_out = 0; fd_tr = 0;
    if (duty) h_addr = 6'h01;          // STATUS, read at each word clock below
    if (!play) begin
      bus_en = !duty && !(track && CLOCK_PATH_ONLY);
      if ($value$plusargs("trace=%s", tracefile)) begin
        fd_tr = $fopen(tracefile, "w");
        $fwrite(fd_tr, "# word_clock dcc_code post_code dd_up train_done train_fail c0 c1 c2 c3 dd_up90 sd_a sd_b sd_q\n");
      end
    end
  end
  always @(posedge clk_word) begin
    if (!play && rst_n && !ended) begin
      cycles++;
      if (fd_tr != 0 && (dcc_trim != last_dcc || post_therm != last_post || dd_up != last_up
                         || dd_up90 != last_up90 || sd_up != last_sd
                         || (!track && (train_done || train_fail))
                         || (track && (train_done != last_done || train_fail != last_fail))))
        $fwrite(fd_tr, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycles,
                code_mean(dcc_trim), $countones(post_therm), dd_up, train_done, train_fail,
                dcc_trim[4:0], dcc_trim[9:5], dcc_trim[14:10], dcc_trim[19:15], dd_up90,
                sd_up[0], sd_up[1], sd_up[2]);
      last_dcc <= dcc_trim; last_post <= post_therm; last_up <= dd_up;
      last_up90 <= dd_up90; last_sd <= sd_up;
      last_done <= train_done; last_fail <= train_fail;
      if (track) begin
        if (train_done && done_cycle == 0) done_cycle = cycles;
        if (CLOCK_PATH_ONLY && cycles == 4) fork ctrl_skip_post(); join_none
        if (cycles == switch_at) fork switch_params(); join_none
        if (cycles > switch_at) begin
          if (dcc_trim != sw_last_dcc) trk_changes++;
          for (int q = 0; q < 4; q++) begin
            if (int'(dcc_trim[5 * q +: 5]) < trk_min) trk_min = int'(dcc_trim[5 * q +: 5]);
            if (int'(dcc_trim[5 * q +: 5]) > trk_max) trk_max = int'(dcc_trim[5 * q +: 5]);
          end
          sw_last_dcc = dcc_trim;
          if (train_busy()) trk_training++;
        end
        if (cycles >= switch_at + track_cycles) begin
          ended = 1; end_cycles = cycles;
          meas_start();
          fork report_track(); join_none
        end
      end else if (train_done || train_fail
                   || (duty && (reg_rdata & 16'(duty_end_mask)) == 16'(duty_end_mask))) begin
        ended = 1; end_cycles = cycles;               // STATUS: by default [5] duty loop done
      end else if (cycles >= max_cycles) begin
        ended = 1; timed_out = 1; end_cycles = cycles;
      end
      if (ended && !track) begin
        meas_start();
        fork report(); join_none
      end
    end
  end

  task automatic read_reg(input logic [5:0] a, output logic [15:0] v);
    @(negedge clk_word);
    h_addr = a;
    #1;
    v = reg_rdata;
  endtask

  // mode track: the figures at the end (the harness takes the bus as report() does)
  task automatic report_track();
    logic [15:0] st, dc, pc, tk, tc;
    repeat (4) @(posedge clk_word);
    report_clock_path();
    bus_en = 1'b0;
    read_reg(6'h01, st);
    read_reg(6'h02, dc);
    read_reg(6'h04, pc);
    read_reg(6'h0E, tk);
    read_reg(6'h09, tc);
    $display("switch_at = %0d", switch_at);
    $display("track_cycles = %0d", track_cycles);
    $display("switch_train_done = %0d", sw_done);
    $display("switch_train_fail = %0d", sw_fail);
    $display("switch_dcc_code = %0d", code_mean(sw_dcc));
    for (int q = 0; q < 4; q++)
      $display("switch_dcc_code_k%0d = %0d", q, sw_dcc[5 * q +: 5]);
    $display("train_cycles = %0d", done_cycle);
    $display("train_done = %0d", train_done);
    $display("train_fail = %0d", train_fail);
    $display("fail_cause = %0d", st[4:2]);
    $display("train_cycles_reg = %0d", tc);
    $display("dcc_code = %0d", dc[4:0]);
    $display("post_code = %0d", pc[3:0]);
    $display("track_on = %0d", tk[0]);
    $display("track_limit = %0d", tk[1]);
    $display("track_up = %0d", tk[2]);
    $display("track_steps = %0d", tk[15:8]);
    $display("slot_track_on = %0d", tk[3]);
    $display("slot_track_steps = %0d", tk[7:4]);
    $display("track_code_changes = %0d", trk_changes);
    $display("track_code_min = %0d", trk_min);
    $display("track_code_max = %0d", trk_max);
    $display("track_training_seen = %0d", trk_training);
    if (fd_tr != 0) $fclose(fd_tr);
    $finish;
  endtask

  task automatic report();
    logic [15:0] st, dc, pc, mg, tc;
    // the far end finishes any request first; then the harness takes the bus
    repeat (4) @(posedge clk_word);
    report_clock_path();
    bus_en = 1'b0;
    read_reg(6'h01, st);
    read_reg(6'h02, dc);
    read_reg(6'h04, pc);
    read_reg(6'h08, mg);
    read_reg(6'h09, tc);
    $display("train_cycles = %0d", end_cycles);
    $display("train_timed_out = %0d", timed_out);
    $display("train_done = %0d", train_done);
    $display("train_fail = %0d", train_fail);
    $display("fail_cause = %0d", st[4:2]);
    $display("dcc_code = %0d", dc[4:0]);
    $display("post_code = %0d", pc[3:0]);
    $display("margin_mv = %0d", mg[7:0]);
    $display("train_cycles_reg = %0d", tc);
    $display("duty_done = %0d", st[5]);
    $display("post_done = %0d", st[6]);
    if (!CLOCK_PATH_ONLY) begin
      $display("farend_eye_mv = %.2f", fe_eye_mv);
      $display("farend_phase = %0d", fe_phase);
      $display("farend_lock = %0d", fe_lock);
    end
    if (fd_tr != 0) $fclose(fd_tr);
    $finish;
  endtask

  // ---- +debug_from_ps=T: print the data path each step for 2 ns from T (diagnosis)
  initial begin
    real t_dbg;
    if ($value$plusargs("debug_from_ps=%f", t_dbg)) begin
      #(t_dbg);
      repeat (200) begin
        @(posedge tick);
        #1;
        $display("dbg %0t pp=%b ckc=%b m=%b l=%b mux_m=%.3f mux_l=%.3f idrive=%.5f",
                 $time, pp, ckc, u_lane.m, u_lane.l, u_lane.mo_p - u_lane.mo_n,
                 u_lane.lo_p - u_lane.lo_n, u_lane.i_drive);
      end
    end
  end

  // ---- play: write the waveform of the window, then stop
  initial begin
    int fd_w;
    if (play) begin
      if (!$value$plusargs("wave=%s", wavefile)) $fatal(1, "tb_rnm: play needs +wave");
      if (!$value$plusargs("wave_from_ps=%f", wave_from_ps)) $fatal(1, "tb_rnm: +wave_from_ps");
      if (!$value$plusargs("wave_to_ps=%f", wave_to_ps)) $fatal(1, "tb_rnm: +wave_to_ps");
      fd_w = $fopen(wavefile, "w");
      if (fd_w == 0) $fatal(1, "tb_rnm: cannot write %s", wavefile);
      if (near_on) $fwrite(fd_w, "time v_far v_near\n");
      else $fwrite(fd_w, "time v_far\n");
      #(wave_from_ps);
      meas_start();
      while ($realtime <= wave_to_ps) begin
        @(posedge tick);
        #1;
        if (near_on) $fwrite(fd_w, "%.6e %.7e %.7e\n", ($realtime - 1) * 1e-12, vfar, vnear);
        else $fwrite(fd_w, "%.6e %.7e\n", ($realtime - 1) * 1e-12, vfar);
      end
      $fclose(fd_w);
      report_clock_path();
      $display("farend_eye_mv = %.2f", fe_eye_mv);
      $display("farend_phase = %0d", fe_phase);
      $display("farend_lock = %0d", fe_lock);
      $finish;
    end
  end
endmodule
