// tb_rnm: the harness of the real-number model: bench clocks and sources, the logic
// (the real RTL adsteer_tx when compiled with +define+ADSTEER_RTL), and the block
// models of the lane from the bus to the far end.
//
// Plusargs:
//   +params=FILE      the params file (benches/model.py writes it)   [all blocks]
//   +mode=train|play|duty  train: reset, the logic trains on the model; play: fixed
//                     codes, a symbol list through the data path; duty: reset, the
//                     logic trains, and the run ends when its duty loop has ended
//                     (STATUS duty loop done, or train_fail), before the post search
//   +channel=NAME     nominal, closed, or a family channel the params name (channel_rnm)
//   +duty_in_pct=D    duty of the bench's 1 GHz phases, % (default 50)
//   +max_cycles=N     word clocks after reset release before the harness stops
//   +trace=FILE       train: codes, dd_up and flags against word clocks
//   +fe_trace=FILE    train: every far-end measurement (farend_rnm)
//   +dcc=C +post=C    play: the DCC and post-tap codes
//   +symbols=FILE     play: one level (-3, -1, 1, 3) a line, symbol 0 first
//   +wave=FILE +wave_from_ps=T +wave_to_ps=T   play: far-end waveform, each step
//   +near             also compute and write the near-end (pad) waveform
//   +dd_noise_p=P +dd_noise_band_pct=B +dd_noise_seed=S   the detector's decisions
//                     within B % of duty of its threshold wrong with probability P
//                     (read by model/dutydet_rnm.sv; off by default)
// The bench clocks (ps): the 1 GHz phases k rise at k x 250 + n x 1000 (from 1 ns) with the
// injected duty; clk_load and clk_word rise together at 4000 + n x 4000 / 8000;
// ld = not clk_load (rises mid-period, when tx_data is settled); the 250 MHz phases
// j rise at 975 + j x 1000 + n x 4000, so that the serialiser windows change
// between the samples of retimers 3 and 0 (the corrected phases lag the bench's by
// the DCC's 100 ps base delay): the timing plan of docs/architecture.md.
// In play mode the harness maps the symbols to tx_data itself, exactly as the
// interface says (tx_data[s] MSB, tx_data[16+s] LSB of symbol s, symbols 0..15 of a
// load period, MSB = g1, LSB = g1 xor g0), so play does not depend on the
// logic's register state.
// In mode duty the harness holds the register bus from the start and reads STATUS
// (0x01) at each word clock: nothing else reads or writes the bus before the post
// search, whose first far-end request comes after the duty loop has ended.
// CLOCK_PATH_ONLY = 1 (verilator -GCLOCK_PATH_ONLY=1, benches/model.py build()) is
// the duty loop's build: lane_rnm without its output stage and channel
// (OUTPUT_STAGE = 0), no far end, no 10 ps step; only mode duty runs, and the
// params file needs vdd_v and the clock path's entries only.
`timescale 1ps/1ps
module tb_rnm #(parameter bit CLOCK_PATH_ONLY = 1'b0);
  // ---- plusargs
  string mode, symfile, wavefile, tracefile;
  real   duty_in_pct, wave_from_ps, wave_to_ps, vdd_v;
  int    dcc_fix, post_fix, max_cycles;
  bit    play, duty, near_on;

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
    if (!play && !duty && mode != "train") $fatal(1, "tb_rnm: unknown mode %s", mode);
    if (CLOCK_PATH_ONLY && !duty)
      $fatal(1, "tb_rnm: the clock-path build runs mode duty only, not %s", mode);
    if (!$value$plusargs("duty_in_pct=%f", duty_in_pct)) duty_in_pct = 50.0;
    rnm_pkg::check_range("duty_in_pct", duty_in_pct, 30.0, 70.0);
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 9000;
    if (!$value$plusargs("dcc=%d", dcc_fix)) dcc_fix = 16;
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
  logic [15:0] reg_wdata, fe_wdata, reg_rdata;
  logic        reg_we, fe_we, bus_en;
  assign reg_addr  = bus_en ? fe_addr : h_addr;
  assign reg_wdata = bus_en ? fe_wdata : 16'h0;
  assign reg_we    = bus_en ? fe_we : 1'b0;

  // ---- the logic
  logic [31:0] tx_data, tx_rtl, tx_pat;
  logic [63:0] word;
  logic [4:0]  dcc_trim, dcc_rtl;
  logic [14:0] post_therm, post_rtl;
  logic        dd_up, train_done, train_fail;
  assign word = '0;
`ifdef ADSTEER_RTL
  adsteer_tx u_tx (
    .clk_word, .clk_load, .rst_n, .word,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tx_data(tx_rtl), .dcc_trim(dcc_rtl), .post_therm(post_rtl),
    .dd_up, .train_done, .train_fail
  );
`else
  // no RTL compiled: train mode cannot run (checked below)
  assign tx_rtl = '0;
  assign dcc_rtl = 5'd16;
  assign post_rtl = '0;
  assign reg_rdata = '0;
  assign train_done = 1'b0;
  assign train_fail = 1'b0;
  initial if (!play) $fatal(1, "tb_rnm: train mode needs the RTL (+define+ADSTEER_RTL)");
`endif
  assign tx_data    = play ? tx_pat : tx_rtl;
  assign dcc_trim   = play ? 5'(dcc_fix) : dcc_rtl;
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
                   .vdd, .vss, .tick, .dd_up, .ckc, .pp, .vnear, .vfar);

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
  logic [4:0]  last_dcc;
  logic [14:0] last_post;
  logic        last_up;
  initial begin
    bus_en = 1'b0; h_addr = 6'h0b; cycles = 0; ended = 0; timed_out = 0; fd_tr = 0;
    if (duty) h_addr = 6'h01;          // STATUS, read at each word clock below
    if (!play) begin
      bus_en = !duty;
      if ($value$plusargs("trace=%s", tracefile)) begin
        fd_tr = $fopen(tracefile, "w");
        $fwrite(fd_tr, "# word_clock dcc_code post_code dd_up train_done train_fail\n");
      end
    end
  end
  always @(posedge clk_word) begin
    if (!play && rst_n && !ended) begin
      cycles++;
      if (fd_tr != 0 && (dcc_trim != last_dcc || post_therm != last_post || dd_up != last_up
                         || train_done || train_fail))
        $fwrite(fd_tr, "%0d %0d %0d %0d %0d %0d\n", cycles, dcc_trim, $countones(post_therm),
                dd_up, train_done, train_fail);
      last_dcc <= dcc_trim; last_post <= post_therm; last_up <= dd_up;
      if (train_done || train_fail || (duty && reg_rdata[5])) begin   // STATUS[5] duty loop done
        ended = 1; end_cycles = cycles;
      end else if (cycles >= max_cycles) begin
        ended = 1; timed_out = 1; end_cycles = cycles;
      end
      if (ended) fork report(); join_none
    end
  end

  task automatic read_reg(input logic [5:0] a, output logic [15:0] v);
    @(negedge clk_word);
    h_addr = a;
    #1;
    v = reg_rdata;
  endtask

  task automatic report();
    logic [15:0] st, dc, pc, mg, tc;
    // the far end finishes any request first; then the harness takes the bus
    repeat (4) @(posedge clk_word);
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
      while ($realtime <= wave_to_ps) begin
        @(posedge tick);
        #1;
        if (near_on) $fwrite(fd_w, "%.6e %.7e %.7e\n", ($realtime - 1) * 1e-12, vfar, vnear);
        else $fwrite(fd_w, "%.6e %.7e\n", ($realtime - 1) * 1e-12, vfar);
      end
      $fclose(fd_w);
      $display("farend_eye_mv = %.2f", fe_eye_mv);
      $display("farend_phase = %0d", fe_phase);
      $display("farend_lock = %0d", fe_lock);
      $finish;
    end
  end
endmodule
