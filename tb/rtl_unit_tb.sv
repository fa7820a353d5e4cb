// rtl_unit_tb: unit bench of the logic, run by tests/test_rtl.py with Icarus. One case
// a run, chosen by +case=NAME; the bench prints `name = value` lines (and, for the
// map and line cases, one line a clock edge) that the Python test compares with the
// project's reference (benches/lanemeas/prbs.py and pam4.py) and with the values that
// docs/registers.md gives.
//   gen       first four words of a stand-alone prbs7 from seed 0x7F
//   map       words from +words=FILE through adsteer_tx, tx_data at each clk_load edge
//   line      CTRL.prbs_en: tx_data at each clk_load edge
//   regs      register reads and writes, overrides on the pins, writes out of range
//             refused with their REG_ERR bits
//   checker   +nwords=N words from +words=FILE (PRBS7 with flipped bits and a run of
//             zero words, written by the test): CTRL.chk_en set, CHK_ERR cleared,
//             chk_en off and on, CHK_ERR and CHK_STAT read at fixed words
//   checker_rand  +nwords=N words from +words=FILE between zero words, chk_en set
// The checker cases log each clk_word edge as `chk EDGE EN CLR WORD` (the checker's
// inputs sampled at that edge) and each read with its edge (`NAME_edge = E`: the
// last edge before the read), for the test's reference of the checker.
//   train     training against a bench far end and duty plant:
//             +fe=nominal|closed|none|recount|nolock, +recount_mv=R, +fe_delay=D,
//             +duty=PLANT, +restart=1, +settle_age=A, +dcc_ovr=1, +stale_at=K,
//             +track=N: after the training, N word clocks of mission-mode tracking,
//             with +track_flip=C (the plant's flip moves from code 12 to C at the
//             training's end), +track_stuck=1 (dd_up stuck at 1 from then on) or
//             +track_off=1 (CTRL.track_off written then); each change of dcc_trim is
//             logged as `trk EDGE CODE`, then TRACK and the tracking assertions' counts
// The bench far end sees each new request id of FE_CMD[15:12], counts at once for the
// post code on post_therm (count 7 when the offset is above that code's margin, in
// fe_margin, else 0) and answers D word clocks later (default 10) with FE_STAT =
// {id, lock, count}, lock 1. With +fe=recount a code visited again (the final check)
// counts with its margin R mV lower (default 2), as a count that varies from window
// to window would; with +fe=nolock every answer says not locked (count 508). With
// +dcc_ovr=1 the bench restarts at once with CTRL.dcc_ovr set (the post search alone).
// With +stale_at=K the bench restarts (CTRL.dcc_ovr set) 5 word clocks after the
// far end saw its K-th request, before that request's answer: the answer then comes
// late, with the old id, and must be refused. The duty plant gives
// dd_up = (dcc_trim > 12) (flip) or dd_up = 1 (stuck), or the flip plant with a
// deliberate error:
//   minority  at codes 12 and 13, dd_up is wrong on READS / 2 word clocks of every
//             READS (those with wedge mod READS < READS / 2): any READS consecutive
//             readings hold READS / 2 wrong ones, one short of a majority
//   settle    dd_up is wrong until dcc_trim has held its code for A word clocks
//             (+settle_age=A, counted at the rising edges since the change)
//   retry     the first visit of code 14 reads 0 (a false flip); later visits read 1
//   flaky     code 12 reads 0 on its odd visits and 1 on its even ones (every check fails)
// A visit of a code begins when dcc_trim changes to it. Here dcc_trim is the common
// code, phase 0's code c0 (the slot loop's reference: only the duty loop, its
// re-centre and the common tracking move it, all four codes together): the duty
// plant sees it (dd_up90 = dd_up), below the resolution of the slot trims.
// The slot plant gives the three slot detectors from the four codes c0..c3:
// sd_up[0] (A) = (c2 - c0 > slot_ka), sd_up[1] (B) = (c3 - c1 > slot_kb),
// sd_up[2] (Q) = (c0 + c2 - c1 - c3 > slot_kq) (+slot_ka=K etc., default 0), or a
// detector held: +slot_stuck=D (0 A, 1 B, 2 Q) at +slot_stuck_val=V. With
// +slot_hyst=1 a detector exactly at its zero (x = K) reads what it read last away
// from it (a detector whose reading at zero follows the filters' history). The plant has
// no offset: with sd_chop = 1 (the detectors' sides swapped) each detector reads the
// complement, !(x > K), so that the logic's inversion gives x > K again (a held
// detector stays held). Each change of the four codes while the slot loop runs (or
// tracks) is logged as `codes EDGE C0 C1 C2 C3 STATE`, STATE the sequencer's state
// when the pins changed (10 the slot loop, 11 its mean, 8 tracking). With +track_slot_ka=K the plant's A offset moves to K at the
// training's end (slot tracking follows). +flip_code=F moves the duty plant's flip
// from code 12 to F.
`timescale 1ns / 1ps
module rtl_unit_tb;

  parameter int unsigned TRAIN_TIMEOUT = 8000;
  localparam int READS = 9;        // train_seq's DUTY_READS default

  logic        clk_word = 1'b0;
  logic        clk_load = 1'b1;   // starts high so that its rising edges fall on clk_word's
  logic        rst_n    = 1'b0;
  logic [63:0] word     = '0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we   = 1'b0;
  logic        dd_up    = 1'b0;
  logic [15:0] reg_rdata;
  logic [31:0] tx_data;
  logic [19:0] dcc_trim_all;     // the four phases' codes
  logic [4:0]  dcc_trim;         // the common code: phase 0's (the slot loop's reference)
  logic [14:0] post_therm;
  logic        train_done, train_fail;
  logic [2:0]  sd_up;            // the slot plant
  logic        sd_chop;          // the logic's chop of the slot detectors
  int          c0, c1, c2, c3;   // the four codes on dcc_trim_all
  assign c0 = int'(dcc_trim_all[4:0]);
  assign c1 = int'(dcc_trim_all[9:5]);
  assign c2 = int'(dcc_trim_all[14:10]);
  assign c3 = int'(dcc_trim_all[19:15]);
  assign dcc_trim = dcc_trim_all[4:0];   // phase 0's code: only common steps move it

  always #2 clk_load = ~clk_load;   // 250 MHz
  always #4 clk_word = ~clk_word;   // 125 MHz: rising at 4, 12, 20 ns, on clk_load rising edges

  adsteer_tx #(.TRAIN_TIMEOUT(TRAIN_TIMEOUT)) dut (
    .clk_word, .clk_load, .rst_n, .word, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tx_data, .dcc_trim(dcc_trim_all), .post_therm, .dd_up, .dd_up90(dd_up), .sd_up,
    .sd_chop, .train_done, .train_fail
  );

  // stand-alone generator for the gen case
  logic [63:0] gen_word;
  logic [15:0] gen_err_unused;
  logic        gen_lock_unused;
  prbs7 u_gen (
    .clk_i (clk_word), .rst_ni (rst_n), .gen_word_o (gen_word),
    .chk_word_i (64'd0), .chk_en_i (1'b0), .chk_clr_i (1'b0), .chk_err_o (gen_err_unused),
    .chk_lock_o (gen_lock_unused)
  );

  // ---------------------------------------------------------------- bus, on the falling edge
  logic bus_busy = 1'b0;

  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    @(negedge clk_word);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic rd(input logic [5:0] a, output logic [15:0] d);
    @(negedge clk_word);
    reg_addr = a;
    #1 d = reg_rdata;
  endtask

  task automatic show(input string name, input logic [5:0] a);
    logic [15:0] d;
    rd(a, d);
    $display("%s = %0d", name, d);
  endtask

  // ---------------------------------------------------------------- edge counters and logs
  int  wedge = 0, ledge = 0;
  bit  log_tx = 1'b0, log_chk = 1'b0;
  always @(posedge clk_word) begin
    if (log_tx) $display("word %0d %h", wedge, word);
    if (log_chk) $display("chk %0d %0d %0d %h", wedge, dut.u_prbs7.chk_en_i,
                          dut.u_prbs7.chk_clr_i, dut.u_prbs7.chk_word_i);
    wedge <= wedge + 1;
  end
  int trk_training_seen = 0;       // edges of the tracking run with training_o set
  bit log_trk = 1'b0;
  logic [4:0] trk_last = 5'd16;
  always @(posedge clk_word) begin
    #0.5;
    if (log_trk && dcc_trim != trk_last) $display("trk %0d %0d", wedge, dcc_trim);
    if (log_trk && dut.training) trk_training_seen++;
    trk_last = dcc_trim;
  end
  always @(posedge clk_load) begin
    #1;
    if (log_tx) $display("tx %0d %h", ledge, tx_data);
    ledge = ledge + 1;
  end

  // a read with the index of the last clk_word edge before it (edges counted by wedge)
  task automatic show_edge(input string name, input logic [5:0] a);
    logic [15:0] d;
    rd(a, d);
    $display("%s = %0d", name, d);
    $display("%s_edge = %0d", name, wedge - 1);
  endtask

  // ---------------------------------------------------------------- duty plant and far end
  string duty_mode = "flip";
  string fe_mode   = "nominal";
  int    recount_mv = 2;
  int    fe_delay = 10;
  int    dcc_ovr_run = 0;
  int    stale_at = 0;
  bit    duty_stuck = 1'b0;
  int    settle_age = 0;
  int    flip_code = 12;           // the flip plant: dd_up = (dcc_trim > flip_code)
  int    track_n = 0, track_flip = -1, track_stuck = 0, track_off = 0;
  int    trim_age = 0;             // rising edges since dcc_trim last changed
  int    visits [32];              // visits of each code
  logic [4:0] trim_last = 5'd16;
  int    fe_margin [16] = '{-1, 5, 10, 18, 25, 30, 33, 35, 37, 36, 34, 30, 26, 20, 12, 5};
  int    fe_requests = 0;
  int    post_visits [16];         // visits of each post code (recount far end)
  logic [14:0] therm_last = '0;

  initial for (int c = 0; c < 32; c++) visits[c] = 0;
  initial for (int c = 0; c < 16; c++) post_visits[c] = 0;
  always @(posedge clk_word) begin
    #0.5;
    if (post_therm != therm_last)
      post_visits[therm_code(post_therm)]++;
    therm_last = post_therm;
  end
  always @(posedge clk_word) begin
    #0.5;                          // after the registered pin has changed
    if (dcc_trim != trim_last) begin
      trim_age = 0;
      visits[dcc_trim]++;
    end else begin
      trim_age++;
    end
    trim_last = dcc_trim;
  end

  // the slot plant
  int slot_ka = 0, slot_kb = 0, slot_kq = 0, slot_stuck = -1, slot_stuck_val = 0;
  int track_slot_ka = -99;
  int slot_hyst = 0;
  int slot_x [3];                 // the detectors' quantities, in codes
  int slot_k [3];                 // their zeros
  logic [2:0] slot_last = 3'b000; // each one's last reading away from its zero (chop 0)
  always @(*) begin
    slot_x[0] = c2 - c0;
    slot_x[1] = c3 - c1;
    slot_x[2] = c0 + c2 - c1 - c3;
    slot_k[0] = slot_ka;
    slot_k[1] = slot_kb;
    slot_k[2] = slot_kq;
    for (int d = 0; d < 3; d++)
      sd_up[d] = ((slot_hyst != 0 && slot_x[d] == slot_k[d]) ? slot_last[d]
                                                               : (slot_x[d] > slot_k[d]))
                 ^ sd_chop;
    if (slot_stuck >= 0 && slot_stuck < 3) sd_up[slot_stuck] = (slot_stuck_val != 0);
  end
  always @(posedge clk_word)
    for (int d = 0; d < 3; d++)
      if (slot_x[d] != slot_k[d]) slot_last[d] <= (slot_x[d] > slot_k[d]);
  logic [19:0] codes_last = {4{5'd16}};
  always @(posedge clk_word) begin
    #0.5;
    if (dcc_trim_all != codes_last
        && (dut.u_train_seq.state_q == 4'd10 || dut.u_train_seq.state_q == 4'd11
            || dut.u_train_seq.state_q == 4'd8))
      $display("codes %0d %0d %0d %0d %0d %0d", wedge, c0, c1, c2, c3,
               dut.u_train_seq.state_q);
    codes_last = dcc_trim_all;
  end

  always @(*) begin
    logic ideal;
    ideal = (int'(dcc_trim) > flip_code);
    if (duty_stuck) dd_up = 1'b1;
    else if (duty_mode == "minority" && (dcc_trim == 5'd12 || dcc_trim == 5'd13)
             && (wedge % READS < READS / 2)) dd_up = ~ideal;
    else if (duty_mode == "settle" && trim_age < settle_age) dd_up = ~ideal;
    else if (duty_mode == "retry" && dcc_trim == 5'd14 && visits[14] == 1) dd_up = 1'b0;
    else if (duty_mode == "flaky" && dcc_trim == 5'd12) dd_up = (visits[12] % 2 == 0);
    else dd_up = ideal;
  end

  function automatic int therm_code(input logic [14:0] t);
    int c = 0;
    for (int i = 0; i < 15; i++) c += int'(t[i]);
    return c;
  endfunction

  logic [3:0] fe_last_id = 4'd0;   // the far end's last request id seen (FE_CMD[15:12])
  int         fe_stale_answers = 0;

  task automatic far_end(input int clocks);
    logic [15:0] cmd;
    int margin, count;
    bit lock;
    repeat (clocks) begin
      rd(6'h06, cmd);
      if (cmd[15:12] != fe_last_id) begin
        fe_last_id = cmd[15:12];
        fe_requests++;
        margin = (fe_mode == "closed") ? -1 : fe_margin[therm_code(post_therm)];
        if (fe_mode == "recount" && post_visits[therm_code(post_therm)] > 1) margin -= recount_mv;
        count = (int'(cmd[7:0]) > margin) ? 7 : 0;
        lock = (fe_mode != "nolock");
        if (!lock) count = 508;
        for (int k = 0; k < fe_delay; k++) begin
          @(negedge clk_word);
          if (stale_at != 0 && fe_requests == stale_at && k == 4) begin
            wr(6'h00, 16'h0017);   // restart, dcc_ovr: this request's answer comes late
            fe_stale_answers++;
            k++;
          end
        end
        if (fe_mode != "none") wr(6'h07, {cmd[15:12], lock, 11'(count)});
      end
      if (train_done || train_fail) break;
    end
  endtask

  // ---------------------------------------------------------------- cases
  string       tcase;
  string       wfile;
  logic [63:0] words [4096];
  logic [15:0] d;
  int          restart;
  int          widx = 0;
  int          nwords;

  task automatic reset_release();
    repeat (4) @(posedge clk_word);
    @(negedge clk_word) rst_n = 1'b1;
  endtask

  // the bus is ignored until the word domain leaves reset, two word clocks after rst_n
  task automatic bus_ready();
    repeat (2) @(negedge clk_word);
  endtask

  task automatic summary();
    show("status", 6'h01);
    show("dcc_code", 6'h02);
    show("post_code", 6'h04);
    show("margin", 6'h08);
    show("train_cycles", 6'h09);
    $display("train_done = %0d", train_done);
    $display("train_fail = %0d", train_fail);
    $display("dcc_trim = %0d", dcc_trim);
    $display("post_therm = %0d", post_therm);
    $display("fe_requests = %0d", fe_requests);
    $display("fe_stale_answers = %0d", fe_stale_answers);
    // the sequencer's assertions (rtl/train_seq.sv, rtl/regs.sv): failures, and the
    // counts that show each was reached
    $display("sva_fail = %0d", dut.u_train_seq.sva_fail_n + dut.u_regs.sva_fail_n);
    $display("sva_taken = %0d", dut.u_train_seq.sva_taken_n);
    $display("sva_refused = %0d", dut.u_train_seq.sva_refused_n);
    $display("sva_states = %0d", dut.u_train_seq.sva_state_n);
    $display("sva_wait_max = %0d", dut.u_train_seq.sva_wait_max);
    $display("sva_req_timeouts = %0d", dut.u_train_seq.sva_req_tmo_n);
    $display("sva_train_max = %0d", dut.u_train_seq.sva_train_max);
    $display("sva_fe_writes = %0d", dut.u_regs.sva_fe_new_n);
    $display("sva_code_changes = %0d", dut.u_train_seq.sva_code_n);
    $display("sva_slot_steps = %0d", dut.u_train_seq.sva_slot_steps_n);
    $display("sva_slot_max = %0d", dut.u_train_seq.sva_slot_max);
    $display("c0 = %0d", c0); $display("c1 = %0d", c1);
    $display("c2 = %0d", c2); $display("c3 = %0d", c3);
    show("dcc_code0", 6'h10); show("dcc_code1", 6'h11);
    show("dcc_code2", 6'h12); show("dcc_code3", 6'h13);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", tcase)) $fatal(1, "rtl_unit_tb: no +case");
    void'($value$plusargs("duty=%s", duty_mode));
    duty_stuck = (duty_mode == "stuck");
    void'($value$plusargs("fe=%s", fe_mode));
    void'($value$plusargs("settle_age=%d", settle_age));
    void'($value$plusargs("recount_mv=%d", recount_mv));
    void'($value$plusargs("fe_delay=%d", fe_delay));
    void'($value$plusargs("dcc_ovr=%d", dcc_ovr_run));
    void'($value$plusargs("stale_at=%d", stale_at));
    void'($value$plusargs("track=%d", track_n));
    void'($value$plusargs("track_flip=%d", track_flip));
    void'($value$plusargs("track_stuck=%d", track_stuck));
    void'($value$plusargs("track_off=%d", track_off));
    void'($value$plusargs("slot_ka=%d", slot_ka));
    void'($value$plusargs("slot_kb=%d", slot_kb));
    void'($value$plusargs("slot_kq=%d", slot_kq));
    void'($value$plusargs("slot_stuck=%d", slot_stuck));
    void'($value$plusargs("slot_stuck_val=%d", slot_stuck_val));
    void'($value$plusargs("slot_hyst=%d", slot_hyst));
    void'($value$plusargs("track_slot_ka=%d", track_slot_ka));
    void'($value$plusargs("flip_code=%d", flip_code));
    if (duty_mode != "flip" && duty_mode != "stuck" && duty_mode != "minority"
        && duty_mode != "settle" && duty_mode != "retry" && duty_mode != "flaky")
      $fatal(1, "rtl_unit_tb: unknown duty plant %s", duty_mode);
    if (!$value$plusargs("restart=%d", restart)) restart = 0;
    if (!$value$plusargs("nwords=%d", nwords)) nwords = 64;
    if ($value$plusargs("words=%s", wfile)) $readmemh(wfile, words);

    if (tcase == "gen") begin
      reset_release();               // the generator's first word until the next edge
      for (int k = 0; k < 4; k++) begin
        #1 $display("gen %0d %h", k, gen_word);
        @(negedge clk_word);
      end
    end else if (tcase == "map") begin
      reset_release();
      bus_ready();
      wr(6'h00, 16'h000E);          // dcc_ovr, post_ovr, restart: training ends at once
      repeat (2) @(negedge clk_word);
      log_tx = 1'b1;
      for (int k = 0; k < 64; k++) begin
        @(negedge clk_word) word = words[k];
      end
      repeat (4) @(negedge clk_word);
      log_tx = 1'b0;
    end else if (tcase == "line") begin
      reset_release();
      bus_ready();
      wr(6'h00, 16'h001E);          // prbs_en with both overrides and a restart
      repeat (4) @(negedge clk_word);
      log_tx = 1'b1;
      repeat (20) @(negedge clk_word);
      log_tx = 1'b0;
    end else if (tcase == "regs") begin
      reset_release();
      bus_ready();
      show("id", 6'h0B);
      show("ctrl_reset", 6'h00);
      show("dcc_ovr_reset", 6'h03);
      show("post_ovr_reset", 6'h05);
      show("reg_err_reset", 6'h0C);
      show("chk_stat_reset", 6'h0D);
      // writes within range, to RW fields and to read-only or unused addresses
      wr(6'h03, 16'h0015);  show("dcc_ovr_w", 6'h03);
      wr(6'h05, 16'h000B);  show("post_ovr_w", 6'h05);
      wr(6'h0B, 16'h1234);  show("id_after_write", 6'h0B);
      wr(6'h07, 16'h8123);  show("fe_stat_w", 6'h07);
      wr(6'h0D, 16'hFFFF);  show("chk_stat_after_write", 6'h0D);
      show("unused_0x20", 6'h20);
      show("reg_err_in_range", 6'h0C);
      wr(6'h00, 16'h003F);  show("ctrl_w", 6'h00);
      repeat (3) @(negedge clk_word);
      show("dcc_code", 6'h02);
      show("post_code", 6'h04);
      show("status", 6'h01);
      show("train_cycles", 6'h09);
      $display("dcc_trim = %0d", dcc_trim);
      $display("post_therm = %0d", post_therm);
      $display("train_done = %0d", train_done);
      $display("train_fail = %0d", train_fail);
      // out of range: refused, the field's REG_ERR bit set, the pins unchanged
      wr(6'h03, 16'd32);    show("dcc_ovr_32", 6'h03);   show("reg_err_dcc_32", 6'h0C);
      wr(6'h0C, 16'h0000);  show("reg_err_cleared", 6'h0C);
      wr(6'h03, 16'd40);    show("dcc_ovr_40", 6'h03);   show("reg_err_dcc_40", 6'h0C);
      $display("dcc_trim_40 = %0d", dcc_trim);
      wr(6'h0C, 16'hFFFF);  show("reg_err_cleared_ffff", 6'h0C);
      wr(6'h03, 16'h8000);  show("dcc_ovr_8000", 6'h03); show("reg_err_dcc_8000", 6'h0C);
      wr(6'h05, 16'd16);    show("post_ovr_16", 6'h05);  show("reg_err_post_16", 6'h0C);
      $display("post_therm_16 = %0d", post_therm);
      // CTRL with an unused bit, restart and train_en set, both overrides clear: a
      // taken write would start a training with the duty loop
      wr(6'h00, 16'h0113);  show("ctrl_0113", 6'h00);    show("reg_err_ctrl_0113", 6'h0C);
      repeat (3) @(negedge clk_word);
      show("status_0113", 6'h01);
      show("train_cycles_0113", 6'h09);
      wr(6'h0C, 16'h0001);  show("reg_err_cleared_0001", 6'h0C);
      // the ends of the ranges are taken
      wr(6'h03, 16'd31);    show("dcc_ovr_31", 6'h03);
      wr(6'h03, 16'd0);     show("dcc_ovr_0", 6'h03);
      wr(6'h05, 16'd15);    show("post_ovr_15", 6'h05);
      wr(6'h00, 16'h002D);  show("ctrl_002d", 6'h00);
      show("reg_err_ends", 6'h0C);
      // CTRL.slot_track_off [7] is taken
      wr(6'h00, 16'h00AD);  show("ctrl_00ad", 6'h00);
      show("reg_err_ctrl_00ad", 6'h0C);
      wr(6'h00, 16'h002D);
      // the per-phase overrides (CTRL.dcc_ovr set): each reaches its own phase's pins
      // and DCC_CODE0..3; DCC_CODE is their rounded mean; DCC_OVR reads DCC_OVR0
      wr(6'h03, 16'd20);
      show("dcc_ovr0_all", 6'h14); show("dcc_ovr1_all", 6'h15);
      show("dcc_ovr2_all", 6'h16); show("dcc_ovr3_all", 6'h17);
      wr(6'h15, 16'd7);     wr(6'h16, 16'd31);    wr(6'h17, 16'd0);
      repeat (2) @(negedge clk_word);
      show("dcc_ovr0", 6'h14); show("dcc_ovr1", 6'h15); show("dcc_ovr2", 6'h16); show("dcc_ovr3", 6'h17);
      show("dcc_code0", 6'h10); show("dcc_code1", 6'h11); show("dcc_code2", 6'h12); show("dcc_code3", 6'h13);
      show("dcc_code_mean", 6'h02);
      show("dcc_ovr_reads0", 6'h03);
      $display("pin_c0 = %0d", c0); $display("pin_c1 = %0d", c1);
      $display("pin_c2 = %0d", c2); $display("pin_c3 = %0d", c3);
      // out of range: refused, its own REG_ERR bit ([3 + q])
      wr(6'h0C, 16'h0000);
      wr(6'h16, 16'd32);    show("dcc_ovr2_32", 6'h16);  show("reg_err_ovr2_32", 6'h0C);
      wr(6'h14, 16'h0100);  show("dcc_ovr0_100", 6'h14); show("reg_err_ovr0_100", 6'h0C);
      $display("pin_c2_32 = %0d", c2);
      wr(6'h0C, 16'h0000);
      wr(6'h17, 16'd31);    show("dcc_ovr3_31", 6'h17);  show("reg_err_ovr_ends", 6'h0C);
      // a write of DCC_OVR out of range changes none of the four
      wr(6'h03, 16'd33);    show("dcc_ovr1_33", 6'h15);  show("reg_err_dcc_33", 6'h0C);
      show("unused_0x18", 6'h18);
    end else if (tcase == "checker") begin
      word = words[0];
      reset_release();
      bus_ready();
      log_chk = 1'b1;
      fork
        begin
          for (widx = 1; widx < nwords; widx++) begin
            @(negedge clk_word);
            word = words[widx];
          end
        end
        begin
          wr(6'h00, 16'h003D);       // chk_en with the reset's bits
          while (widx < 16) @(negedge clk_word);
          show_edge("chk_err_clean", 6'h0A);
          show_edge("chk_lock_clean", 6'h0D);
          while (widx < 28) @(negedge clk_word);
          show_edge("chk_err_flip1", 6'h0A);
          wr(6'h0A, 16'h0000);
          show_edge("chk_err_cleared", 6'h0A);
          while (widx < 50) @(negedge clk_word);
          show_edge("chk_err_flip2", 6'h0A);
          wr(6'h00, 16'h001D);       // chk_en off: a flip is not counted, the lock drops
          show_edge("chk_lock_off", 6'h0D);
          while (widx < 58) @(negedge clk_word);
          show_edge("chk_err_disabled", 6'h0A);
          wr(6'h00, 16'h003D);       // on again: it locks on the next PRBS7 word
          while (widx < 68) @(negedge clk_word);
          show_edge("chk_err_relocked", 6'h0A);
          show_edge("chk_lock_relocked", 6'h0D);
          while (widx < 80) @(negedge clk_word);
          show_edge("chk_lock_zeros", 6'h0D);
          while (widx < 100) @(negedge clk_word);
          show_edge("chk_err_zeros", 6'h0A);
          show_edge("chk_lock_regained", 6'h0D);
        end
      join
    end else if (tcase == "checker_rand") begin
      reset_release();
      bus_ready();
      log_chk = 1'b1;
      wr(6'h00, 16'h003D);           // chk_en with the reset's bits; word stays 0
      repeat (2) @(negedge clk_word);
      for (int k = 0; k < nwords; k++) begin
        @(negedge clk_word) word = words[k];
      end
      @(negedge clk_word) word = '0;
      repeat (10) @(negedge clk_word);
      show_edge("chk_err_rand", 6'h0A);
      show_edge("chk_lock_rand", 6'h0D);
    end else if (tcase == "train") begin
      reset_release();
      bus_ready();
      if (dcc_ovr_run != 0 || stale_at != 0) wr(6'h00, 16'h0017);   // restart, dcc_ovr
      far_end(TRAIN_TIMEOUT + 200);
      repeat (4) @(negedge clk_word);
      summary();
      if (track_n > 0) begin
        int trk_edge0;
        logic [15:0] st0, st1;
        rd(6'h01, st0);
        if (track_flip >= 0) flip_code = track_flip;
        if (track_stuck != 0) duty_stuck = 1'b1;
        if (track_off != 0) wr(6'h00, 16'h0051);   // train_en, prbs_en, track_off
        if (track_slot_ka != -99) slot_ka = track_slot_ka;
        show("track_start", 6'h0E);
        trk_edge0 = wedge;
        $display("track_edge0 = %0d", trk_edge0);
        trk_last = dcc_trim;
        log_trk = 1'b1;
        repeat (track_n) @(negedge clk_word);
        log_trk = 1'b0;
        show("track_end", 6'h0E);
        show("track_dcc_code", 6'h02);
        rd(6'h01, st1);
        $display("track_status_same = %0d", st1 == st0);
        show("track_post_code", 6'h04);
        show("track_train_cycles", 6'h09);
        $display("track_training_seen = %0d", trk_training_seen);
        $display("sva_trk_judged = %0d", dut.u_train_seq.sva_trk_judged_n);
        $display("sva_trk_steps = %0d", dut.u_train_seq.sva_trk_steps_n);
        $display("sva_trk_held = %0d", dut.u_train_seq.sva_trk_held_n);
        $display("sva_trk_gap_min = %0d", dut.u_train_seq.sva_trk_gap_min);
        $display("sva_slt_steps = %0d", dut.u_train_seq.sva_slt_steps_n);
        $display("sva_any_gap_min = %0d", dut.u_train_seq.sva_any_gap_min);
        $display("track_c0 = %0d", c0); $display("track_c1 = %0d", c1);
        $display("track_c2 = %0d", c2); $display("track_c3 = %0d", c3);
        $display("sva_fail_end = %0d", dut.u_train_seq.sva_fail_n + dut.u_regs.sva_fail_n);
      end
      if (restart != 0) begin
        fe_requests = 0;
        wr(6'h00, 16'h0013);
        @(negedge clk_word);
        $display("after_restart_done = %0d", train_done);
        $display("after_restart_fail = %0d", train_fail);
        far_end(TRAIN_TIMEOUT + 200);
        repeat (4) @(negedge clk_word);
        show("restart_status", 6'h01);
        show("restart_post_code", 6'h04);
        show("restart_train_cycles", 6'h09);
      end
    end else begin
      $fatal(1, "rtl_unit_tb: unknown case %s", tcase);
    end
    // the RTL's assertions (compiled in: Icarus does not define SYNTHESIS)
    $display("assert_fails = %0d", dut.assert_fails + dut.u_regs.assert_fails
                                   + dut.u_prbs7.assert_fails + u_gen.assert_fails);
    $display("a_therm_hits = %0d", dut.a_therm_hits);
    $display("a_known_word_hits = %0d", dut.a_known_word_hits);
    $display("a_known_load_hits = %0d", dut.a_known_load_hits);
    $display("a_refused_hits = %0d", dut.u_regs.a_refused_hits);
    $display("a_taken_hits = %0d", dut.u_regs.a_taken_hits);
    $display("a_reg_err_hits = %0d", dut.u_regs.a_reg_err_hits);
    $display("a_lock_seq_hits = %0d", dut.u_prbs7.a_lock_seq_hits);
    $display("a_zero_word_hits = %0d", dut.u_prbs7.a_zero_word_hits);
    $display("a_lock_acq_hits = %0d", dut.u_prbs7.a_lock_acq_hits);
    $display("end = 1");
    $finish;
  end

endmodule
