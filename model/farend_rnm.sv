// farend_rnm: the far end of the specification's bench, as a model.
//
// Ports: vfar (in, far-end differential voltage at the 50 ohm termination, V; the
// termination itself is inside channel_rnm's response), tick (in, 10 ps step),
// clk_word (in, 125 MHz), rst_n (in), bus_en (in, the harness hands the register
// bus to the far end), reg_addr[5:0], reg_wdata[15:0], reg_we (out, register bus
// master), reg_rdata[15:0] (in, combinational read of reg_addr), phase_o (out,
// slicer phase in steps of UI / 25), eye_mv_o (out, smallest eye of the last
// window at that phase, mV).
// What it does (the interface of the logic and the model, docs/registers.md):
//  - samples vfar once a tick, NPH = 25 phases a UI; once a UI, half a UI after the
//    sample at phase pb, it slices that sample with the three thresholds of that
//    phase (midway between the level
//    means of the previous window) and feeds the Gray-decoded bits to a
//    self-synchronising PRBS7 checker (x^7 + x^6 + 1: expected b[n] = b[n-7] xor
//    b[n-6] of the received bits), whose expected bits give the expected level;
//  - over each window of FE_WINDOW symbols it keeps, for every phase and expected
//    level, the mean, the lowest and the highest sample; at the window's end each
//    phase gets new thresholds and an eye (smallest of the three: lowest sample of
//    the upper level minus highest of the lower), and pb becomes the phase of the
//    largest eye. The first window only bootstraps: thresholds 0 and +-mean|v|,
//    pb the phase of the largest mean |v|; a window in which no phase has four
//    ordered level means (a still line at start-up, or a closed eye) bootstraps again;
//    the first SYNC_SYMBOLS symbols after a bootstrap feed the checker but not the
//    statistics: their expected levels still come from bits decided before it
//    (notes/logic-bench-farend-sync.md);
//  - polls FE_CMD (0x06); when req toggles it waits FE_SETTLE symbols, then counts
//    over FE_WINDOW symbols those whose sample, sliced with every threshold moved
//    by +offset and by -offset (1 mV/LSB), does not give the expected level both
//    times; then writes FE_STAT (0x07) = {req, count} (count saturating at 15 bits).
//    The count's phase and thresholds are those of the counted window itself
//    (recorded; its expected levels made again at that phase from the checker's
//    state at the window's start; then sliced): with the window before it, a count
//    taken just after
//    a code change used the previous code's thresholds, and the training's check of
//    its chosen code at the margin it found failed by a few errors
//    (notes/model-farend.md). Every other window (between requests) still updates
//    the running phase and thresholds as above.
`timescale 1ps/1ps
module farend_rnm #(parameter int FE_SETTLE = 64, parameter int FE_WINDOW = 256) (
  input  real         vfar,
  input  logic        tick,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        bus_en,
  output logic [5:0]  reg_addr,
  output logic [15:0] reg_wdata,
  output logic        reg_we,
  input  logic [15:0] reg_rdata,
  output int          phase_o,
  output real         eye_mv_o
);
  localparam int NPH = 25;
  localparam int SYNC_SYMBOLS = 4;   // the checker looks 7 bits back: 4 symbols to fill
  localparam logic [5:0] A_FE_CMD = 6'h06, A_FE_STAT = 6'h07;

  real s[NPH];
  real th[NPH][3];
  real sm[NPH][4], mn[NPH][4], mx[NPH][4], absum[NPH];
  int  cnt[NPH][4];
  int  ph, win_n, pb, to_next, sync_left;
  bit  boot_done;
  logic [6:0] hist, hist_before;
  // request, tick side
  bit  start_seen, done_tgl, start_tgl;
  int  settle_left, count_left, err_cnt, offset_mv;
  real off_v;
  real cs[FE_WINDOW][NPH];       // the count window's samples, every phase
  int  ce[FE_WINDOW];            // and their expected levels
  int  cj;
  logic [6:0] hist0;             // the checker's history at the window's start
  // bus side
  typedef enum logic [1:0] {S_POLL, S_WAIT, S_WRITE} bus_e;
  bus_e bstate;
  logic last_req, done_seen;
  int   n_word, fd_trace;
  logic [7:0] req_off;

  function automatic int slice(real v, real t0, real t1, real t2);
    if (v < t0) return 0;
    if (v < t1) return 1;
    if (v < t2) return 2;
    return 3;
  endfunction

  function automatic int gray_index(logic g1, logic g0);
    // (g1 g0) 00 01 11 10 = levels -3 -1 +1 +3 = index 0 1 2 3
    if (!g1) return g0 ? 1 : 0;
    return g0 ? 2 : 3;
  endfunction

  task automatic clear_stats();
    for (int p = 0; p < NPH; p++) begin
      absum[p] = 0.0;
      for (int e = 0; e < 4; e++) begin
        sm[p][e] = 0.0; cnt[p][e] = 0; mn[p][e] = 1e9; mx[p][e] = -1e9;
      end
    end
  endtask

  // Move the slicer to phase bp: the next decision instant moves by the signed
  // shift (-12 .. 12 steps), so no symbol is skipped or taken twice.
  task automatic set_phase(int bp);
    int d;
    d = bp - pb;
    if (d > NPH / 2) d -= NPH;
    if (d < -(NPH / 2)) d += NPH;
    to_next = NPH + d;
    pb = bp;
    phase_o = pb;
  endtask

  task automatic end_window();
    real best, eye, m[4];
    int bp;
    bit ok;
    best = -1e9; bp = pb;
    for (int p = 0; p < NPH; p++) begin
      ok = 1;
      for (int e = 0; e < 4; e++) if (cnt[p][e] == 0) ok = 0;
      if (!ok) continue;
      for (int e = 0; e < 4; e++) m[e] = sm[p][e] / cnt[p][e];
      if (!(m[0] < m[1] && m[1] < m[2] && m[2] < m[3])) continue;
      for (int i = 0; i < 3; i++) th[p][i] = (m[i] + m[i + 1]) / 2.0;
      eye = 1e9;
      for (int i = 0; i < 3; i++) if (mn[p][i + 1] - mx[p][i] < eye) eye = mn[p][i + 1] - mx[p][i];
      if (eye > best) begin best = eye; bp = p; end
    end
    set_phase(bp);
    if (best > -1e8) eye_mv_o = best * 1e3;
    else begin
      // no phase had four ordered level means: the labels are not the data's
      // (a bootstrap on a still line, or a closed eye); bootstrap again
      boot_done = 0;
      eye_mv_o = -1e9;
    end
  endtask

  // The count of a request, over the window just recorded: the slicer's phase and
  // thresholds are taken from that same window (the phase of the largest smallest
  // eye, thresholds midway between its level means), then every symbol is sliced
  // at that phase with the thresholds moved by +offset and by -offset. The window
  // then becomes the far end's running state.
  task automatic window_phase(output int bp, output real best);
    real smw[NPH][4], mnw[NPH][4], mxw[NPH][4], m[4], eye, v;
    int  cnw[NPH][4];
    bit  ok;
    for (int p = 0; p < NPH; p++)
      for (int k = 0; k < 4; k++) begin
        smw[p][k] = 0.0; cnw[p][k] = 0; mnw[p][k] = 1e9; mxw[p][k] = -1e9;
      end
    for (int j = 0; j < FE_WINDOW; j++)
      for (int p = 0; p < NPH; p++) begin
        v = cs[j][p];
        smw[p][ce[j]] += v;
        cnw[p][ce[j]]++;
        if (v < mnw[p][ce[j]]) mnw[p][ce[j]] = v;
        if (v > mxw[p][ce[j]]) mxw[p][ce[j]] = v;
      end
    best = -1e9; bp = pb;
    for (int p = 0; p < NPH; p++) begin
      ok = 1;
      for (int k = 0; k < 4; k++) if (cnw[p][k] == 0) ok = 0;
      if (!ok) continue;
      for (int k = 0; k < 4; k++) m[k] = smw[p][k] / cnw[p][k];
      if (!(m[0] < m[1] && m[1] < m[2] && m[2] < m[3])) continue;
      eye = 1e9;
      for (int i = 0; i < 3; i++) if (mnw[p][i + 1] - mxw[p][i] < eye) eye = mnw[p][i + 1] - mxw[p][i];
      if (eye > best) begin
        best = eye; bp = p;
        for (int i = 0; i < 3; i++) th[p][i] = (m[i] + m[i + 1]) / 2.0;
      end
    end
  endtask

  // Decisions and expected levels of the recorded window again, at phase bp with
  // its thresholds, from the checker's history at the window's start.
  task automatic relabel(input int bp);
    logic [6:0] h;
    logic g1, g0, e1, e0;
    int lvl;
    h = hist0;
    for (int j = 0; j < FE_WINDOW; j++) begin
      lvl = slice(cs[j][bp], th[bp][0], th[bp][1], th[bp][2]);
      g1 = (lvl >= 2);
      g0 = (lvl == 1 || lvl == 2);
      e1 = h[6] ^ h[5];
      h = {h[5:0], g1};
      e0 = h[6] ^ h[5];
      h = {h[5:0], g0};
      ce[j] = gray_index(e1, e0);
    end
  endtask

  task automatic count_window();
    real best, v;
    int  bp;
    // pass 1 on the live labels (made with the previous window's phase), then the
    // labels again at the window's own phase and pass 2 on them
    window_phase(bp, best);
    if (best > -1e8) begin
      relabel(bp);
      window_phase(bp, best);
    end
    err_cnt = 0;
    if (best <= -1e8) begin
      err_cnt = FE_WINDOW;          // no level order at any phase: nothing sliced right
    end else begin
      for (int j = 0; j < FE_WINDOW; j++) begin
        v = cs[j][bp];
        if (slice(v, th[bp][0] + off_v, th[bp][1] + off_v, th[bp][2] + off_v) != ce[j] ||
            slice(v, th[bp][0] - off_v, th[bp][1] - off_v, th[bp][2] - off_v) != ce[j])
          err_cnt++;
      end
      eye_mv_o = best * 1e3;
      set_phase(bp);
    end
  endtask

  initial begin
    string fn;
    ph = 0; win_n = 0; sync_left = 0; pb = 12; boot_done = 0; hist = '0; to_next = NPH;
    start_seen = 0; done_tgl = 0; settle_left = 0; count_left = 0; err_cnt = 0;
    offset_mv = 0; off_v = 0.0; eye_mv_o = -1e9; phase_o = 12;
    for (int p = 0; p < NPH; p++) begin th[p][0] = -0.1; th[p][1] = 0.0; th[p][2] = 0.1; end
    clear_stats();
    fd_trace = 0;
    if ($value$plusargs("fe_trace=%s", fn)) begin
      fd_trace = $fopen(fn, "w");
      $fwrite(fd_trace, "# far end: word_clock offset_mv errors slicer_phase eye_mv\n");
    end
  end

  // ---- tick side: sampling, slicing, checker, statistics, error count
  always @(posedge tick) begin
    s[ph] = vfar;
    to_next--;
    if (to_next <= 0) begin
      // a symbol: the last NPH samples lie within half a UI of the decision
      // instant pb (taken 12 steps ago), so every phase is labelled with the
      // symbol nearest to it in time
      to_next = NPH;
      if (!boot_done) begin
        for (int p = 0; p < NPH; p++) absum[p] += (s[p] < 0.0) ? -s[p] : s[p];
        win_n++;
        if (win_n == FE_WINDOW) begin
          real best;
          int bp;
          best = -1.0;
          bp = pb;
          for (int p = 0; p < NPH; p++) begin
            th[p][0] = -absum[p] / FE_WINDOW; th[p][1] = 0.0; th[p][2] = absum[p] / FE_WINDOW;
            if (absum[p] > best) begin best = absum[p]; bp = p; end
          end
          set_phase(bp);
          boot_done = 1; win_n = 0; clear_stats();
          sync_left = SYNC_SYMBOLS;
        end
      end else begin
        int lvl, e;
        logic g1, g0, e1, e0;
        lvl = slice(s[pb], th[pb][0], th[pb][1], th[pb][2]);
        g1 = (lvl >= 2);
        g0 = (lvl == 1 || lvl == 2);
        hist_before = hist;
        e1 = hist[6] ^ hist[5];
        hist = {hist[5:0], g1};
        e0 = hist[6] ^ hist[5];
        hist = {hist[5:0], g0};
        e = gray_index(e1, e0);
        if (sync_left > 0) begin
          sync_left--;                 // the checker is still filling: e is not known yet
        end else begin
          for (int p = 0; p < NPH; p++) begin
            sm[p][e] += s[p];
            cnt[p][e]++;
            if (s[p] < mn[p][e]) mn[p][e] = s[p];
            if (s[p] > mx[p][e]) mx[p][e] = s[p];
          end
        end
        // the request's count, at the slicer's phase
        if (start_tgl != start_seen) begin
          start_seen = start_tgl;
          settle_left = FE_SETTLE; count_left = FE_WINDOW; err_cnt = 0;
          off_v = offset_mv * 1e-3;
        end else if (settle_left > 0) begin
          settle_left--;
        end else if (count_left > 0) begin
          cj = FE_WINDOW - count_left;
          if (cj == 0) hist0 = hist_before;
          for (int p = 0; p < NPH; p++) cs[cj][p] = s[p];
          ce[cj] = e;
          count_left--;
          if (count_left == 0) begin
            count_window();
            done_tgl = ~done_tgl;
          end
        end
        win_n++;
        if (win_n == FE_WINDOW) begin end_window(); win_n = 0; clear_stats(); end
      end
    end
    ph = (ph + 1) % NPH;
  end

  // ---- bus side: poll FE_CMD, answer with FE_STAT
  always @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      bstate <= S_POLL; reg_addr <= A_FE_CMD; reg_wdata <= '0; reg_we <= 1'b0;
      last_req <= 1'b0; n_word <= 0;
      done_seen <= done_tgl;
    end else begin
      n_word <= n_word + 1;
      if (bus_en) begin
        case (bstate)
          S_POLL: begin
            reg_we <= 1'b0;
            reg_addr <= A_FE_CMD;
            if (reg_addr == A_FE_CMD && !reg_we && reg_rdata[15] != last_req) begin
              last_req <= reg_rdata[15];
              req_off = reg_rdata[7:0];
              offset_mv = int'(req_off);
              start_tgl = ~start_tgl;
              done_seen <= done_tgl;
              bstate <= S_WAIT;
            end
          end
          S_WAIT: begin
            if (done_tgl != done_seen) begin
              done_seen <= done_tgl;
              reg_addr <= A_FE_STAT;
              reg_wdata <= {last_req, (err_cnt > 32767) ? 15'h7fff : 15'(err_cnt)};
              reg_we <= 1'b1;
              bstate <= S_WRITE;
              if (fd_trace != 0)
                $fwrite(fd_trace, "%0d %0d %0d %0d %.2f\n", n_word, offset_mv, err_cnt, pb, eye_mv_o);
            end
          end
          default: begin
            reg_we <= 1'b0;
            reg_addr <= A_FE_CMD;
            bstate <= S_POLL;
          end
        endcase
      end else begin
        reg_we <= 1'b0;
      end
    end
  end
  final if (fd_trace != 0) $fclose(fd_trace);
endmodule
