// farend_rnm: the far end of the specification's bench, as a model.
//
// Ports: vfar (in, far-end differential voltage at the 50 ohm termination, V; the
// termination itself is inside channel_rnm's response), tick (in, 10 ps step),
// clk_word (in, 125 MHz), rst_n (in), bus_en (in, the harness hands the register
// bus to the far end), reg_addr[5:0], reg_wdata[15:0], reg_we (out, register bus
// master), reg_rdata[15:0] (in, combinational read of reg_addr), phase_o (out,
// slicer phase of the last window, in steps of UI / 25), eye_mv_o (out, smallest
// eye of the last window at that phase, mV; -1e9 when not locked), lock_o (out, the
// last window locked).
// What it does (the interface of the logic and the model, docs/registers.md, "The
// far end over the bus"):
//  - samples vfar once a tick, NPH = 25 phases a UI, and records windows of
//    FE_WINDOW symbols, every phase of every symbol (a free-running frame of 25
//    ticks a symbol);
//  - judges each window on its own, each phase on its own decisions (judge_window):
//    thresholds first at 0 and +-mean|v| of that phase, then DD_PASSES
//    decision-directed passes (each threshold midway between the means of the
//    samples decided at the two levels beside it); then the phase's decisions are
//    aligned with PRBS7 (x^7 + x^6 + 1; every one of its 127 symbol shifts tried,
//    the shift that agrees with the most decisions kept), so that the expected
//    level of each symbol comes from the pattern itself, not from decisions that
//    may be wrong; a phase is locked when at least LOCK_AGREE_NUM / LOCK_AGREE_DEN
//    of its decisions agree with the aligned pattern and its level means, taken by
//    expected level, are in order; its thresholds are then midway between those
//    means and its eye is the smallest of the three (lowest sample of the upper
//    level minus highest of the lower). The window's phase is the locked phase of
//    the largest eye; the window is locked when any phase is;
//  - polls FE_CMD (0x06); when its request id [15:12] changes it waits FE_SETTLE
//    symbols, records FE_WINDOW symbols, judges them, and counts the symbols whose
//    sample at the window's phase, sliced with every threshold moved by +offset and
//    by -offset (FE_CMD[7:0], 1 mV/LSB), does not give the expected level both
//    times; then writes FE_STAT (0x07) = {id, lock, count} (count saturating at 11
//    bits; a window that did not lock counts every symbol). Between requests the
//    windows run on and only set phase_o, eye_mv_o and lock_o.
// FE_WINDOW is at least one period of what the far end sees (PRBS7's 127 symbols
// against the four mux slots of 1 ns: 508 symbols), so every count window holds
// every pattern of the period: two windows of one code count alike
// (notes/logic-bench-margin-ties.md was the effect of a 256-symbol window).
// Bench controls (test stimulus, set hierarchically by a bench; off by default):
// lock_off (every window reads not locked: a far end that never locks), vary_mv and
// vary_seed (each request's count taken at its offset plus a seeded draw uniform in
// 0 .. vary_mv: a count that varies from window to window, as a receiver's noise
// would make it).
`timescale 1ps/1ps
module farend_rnm #(parameter int FE_SETTLE = 64, parameter int FE_WINDOW = 508) (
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
  output real         eye_mv_o,
  output logic        lock_o
);
  localparam int NPH = 25;             // phases a UI (10 ps steps of 250 ps)
  localparam int PERIOD = 127;         // PRBS7: 127 bits, 127 symbols of two bits
  localparam int PATTERN_SYMBOLS = 4 * PERIOD;  // against the four mux slots: 508
  localparam int DD_PASSES = 3;        // decision-directed threshold passes a phase
  localparam int LOCK_AGREE_NUM = 1, LOCK_AGREE_DEN = 2;  // locked: half the decisions
  localparam int COUNT_MAX = 2047;     // FE_STAT[10:0]
  localparam logic [5:0] A_FE_CMD = 6'h06, A_FE_STAT = 6'h07;

  initial if (FE_WINDOW < PATTERN_SYMBOLS)
    $fatal(1, "farend_rnm: FE_WINDOW %0d is shorter than the pattern's period of %0d symbols",
           FE_WINDOW, PATTERN_SYMBOLS);

  // ---- bench controls
  bit  lock_off = 1'b0;
  real vary_mv = 0.0;
  int  vary_seed = 32'h5EED_FE01;

  // ---- the pattern: level index (0..3 = -3 -1 +1 +3) of symbol m of PRBS7's period
  int  pat[PERIOD];
  initial begin
    logic [6:0] r;
    logic b[2 * PERIOD];
    r = 7'h7F;
    for (int n = 0; n < 2 * PERIOD; n++) begin
      b[n] = r[6];
      r = {r[5:0], r[6] ^ r[5]};
    end
    for (int m = 0; m < PERIOD; m++) pat[m] = gray_index(b[2 * m], b[2 * m + 1]);
  end

  // ---- tick side: sampling and windows
  real s[NPH];                   // the samples of the current symbol
  real cs[FE_WINDOW][NPH];       // the window's samples, every phase
  int  ph, rec_n;
  // the window's judgement
  int  w_phase, w_shift;
  bit  w_lock;
  real w_eye, w_th[3];
  // request, tick side
  bit  start_seen, done_tgl, start_tgl;
  bit  in_request;
  int  settle_left, err_cnt, offset_mv;
  real off_v;
  // bus side
  typedef enum logic [1:0] {S_POLL, S_WAIT, S_WRITE} bus_e;
  bus_e bstate;
  logic [3:0] last_id;
  logic       done_seen;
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

  // Judge the recorded window: every phase on its own decisions (see the header);
  // sets w_phase, w_th, w_eye (V), w_shift and w_lock.
  task automatic judge_window();
    real th[3], sm[4], mn[4], mx[4], m[4], v, a, eye, best;
    int  cn[4], hist[PERIOD][4], d, agree, best_agree, shift, e;
    bit  ok;
    best = -1e9;
    w_lock = 1'b0;
    w_phase = phase_o;
    w_shift = 0;
    for (int p = 0; p < NPH; p++) begin
      // start: 0 and +-mean|v| (equal levels -3 -1 +1 +3: mean|v| is level 2's)
      a = 0.0;
      for (int j = 0; j < FE_WINDOW; j++) a += (cs[j][p] < 0.0) ? -cs[j][p] : cs[j][p];
      a = a / FE_WINDOW;
      th[0] = -a; th[1] = 0.0; th[2] = a;
      // decision-directed passes
      for (int k = 0; k < DD_PASSES; k++) begin
        for (int l = 0; l < 4; l++) begin sm[l] = 0.0; cn[l] = 0; end
        for (int j = 0; j < FE_WINDOW; j++) begin
          d = slice(cs[j][p], th[0], th[1], th[2]);
          sm[d] += cs[j][p];
          cn[d]++;
        end
        ok = 1'b1;
        for (int l = 0; l < 4; l++) if (cn[l] == 0) ok = 1'b0;
        if (!ok) break;                 // a level never decided: keep these thresholds
        for (int l = 0; l < 4; l++) m[l] = sm[l] / cn[l];
        if (!(m[0] < m[1] && m[1] < m[2] && m[2] < m[3])) break;
        for (int i = 0; i < 3; i++) th[i] = (m[i] + m[i + 1]) / 2.0;
      end
      // align the decisions with the pattern: hist[r][l] counts the symbols j with
      // j mod PERIOD = r decided at level l; shift sh agrees on sum_r hist[r][pat[r + sh]]
      for (int r = 0; r < PERIOD; r++) for (int l = 0; l < 4; l++) hist[r][l] = 0;
      for (int j = 0; j < FE_WINDOW; j++) hist[j % PERIOD][slice(cs[j][p], th[0], th[1], th[2])]++;
      best_agree = -1; shift = 0;
      for (int sh = 0; sh < PERIOD; sh++) begin
        agree = 0;
        for (int r = 0; r < PERIOD; r++) agree += hist[r][pat[(r + sh) % PERIOD]];
        if (agree > best_agree) begin best_agree = agree; shift = sh; end
      end
      if (best_agree * LOCK_AGREE_DEN < FE_WINDOW * LOCK_AGREE_NUM) continue;
      // the samples by expected level: means, lowest and highest
      for (int l = 0; l < 4; l++) begin sm[l] = 0.0; cn[l] = 0; mn[l] = 1e9; mx[l] = -1e9; end
      for (int j = 0; j < FE_WINDOW; j++) begin
        e = pat[(j + shift) % PERIOD];
        v = cs[j][p];
        sm[e] += v;
        cn[e]++;
        if (v < mn[e]) mn[e] = v;
        if (v > mx[e]) mx[e] = v;
      end
      for (int l = 0; l < 4; l++) m[l] = sm[l] / cn[l];   // every level is in the window
      if (!(m[0] < m[1] && m[1] < m[2] && m[2] < m[3])) continue;
      eye = 1e9;
      for (int i = 0; i < 3; i++) if (mn[i + 1] - mx[i] < eye) eye = mn[i + 1] - mx[i];
      if (eye > best) begin
        best = eye;
        w_lock = 1'b1;
        w_phase = p;
        w_shift = shift;
        for (int i = 0; i < 3; i++) w_th[i] = (m[i] + m[i + 1]) / 2.0;
      end
    end
    if (lock_off) w_lock = 1'b0;
    w_eye = w_lock ? best : -1e9;
  endtask

  // The count of a request on the judged window: the symbols whose sample at the
  // window's phase, sliced with the thresholds moved by +off and by -off, does not
  // give the expected level both times; every symbol when the window did not lock.
  task automatic count_window(input real off);
    int e;
    real v;
    err_cnt = 0;
    if (!w_lock) begin
      err_cnt = FE_WINDOW;
    end else begin
      for (int j = 0; j < FE_WINDOW; j++) begin
        e = pat[(j + w_shift) % PERIOD];
        v = cs[j][w_phase];
        if (slice(v, w_th[0] + off, w_th[1] + off, w_th[2] + off) != e ||
            slice(v, w_th[0] - off, w_th[1] - off, w_th[2] - off) != e)
          err_cnt++;
      end
    end
  endtask

  task automatic publish();
    phase_o = w_phase;
    eye_mv_o = w_lock ? w_eye * 1e3 : -1e9;
    lock_o = w_lock;
  endtask

  initial begin
    string fn;
    ph = 0; rec_n = 0; in_request = 0;
    start_seen = 0; start_tgl = 0; done_tgl = 0; settle_left = 0; err_cnt = 0;
    offset_mv = 0; off_v = 0.0; eye_mv_o = -1e9; phase_o = 12; lock_o = 1'b0;
    w_phase = 12; w_lock = 1'b0; w_eye = -1e9; w_shift = 0;
    for (int i = 0; i < 3; i++) w_th[i] = 0.0;
    fd_trace = 0;
    if ($value$plusargs("fe_trace=%s", fn)) begin
      fd_trace = $fopen(fn, "w");
      $fwrite(fd_trace, "# far end: word_clock offset_mv errors slicer_phase eye_mv locked\n");
    end
  end

  // ---- tick side: sampling, windows, the request's count
  always @(posedge tick) begin
    s[ph] = vfar;
    if (ph == NPH - 1) begin
      // a symbol's 25 samples: start a request's settle, or record
      if (start_tgl != start_seen) begin
        start_seen = start_tgl;
        in_request = 1'b1;
        settle_left = FE_SETTLE;
        rec_n = 0;                       // the running window is dropped
        off_v = offset_mv * 1e-3;
        if (vary_mv > 0.0) begin
          // a seeded draw (a linear congruential step, 1001 values 0 .. vary_mv)
          vary_seed = vary_seed * 69069 + 1;
          off_v += 1e-3 * vary_mv * real'(((vary_seed >>> 8) & 32'hFFFF) % 1001) / 1000.0;
        end
      end else if (in_request && settle_left > 0) begin
        settle_left--;
      end else begin
        for (int p = 0; p < NPH; p++) cs[rec_n][p] = s[p];
        rec_n++;
        if (rec_n == FE_WINDOW) begin
          rec_n = 0;
          judge_window();
          publish();
          if (in_request) begin
            count_window(off_v);
            in_request = 1'b0;
            done_tgl = ~done_tgl;
          end
        end
      end
    end
    ph = (ph + 1) % NPH;
  end

  // ---- bus side: poll FE_CMD, answer with FE_STAT
  always @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      bstate <= S_POLL; reg_addr <= A_FE_CMD; reg_wdata <= '0; reg_we <= 1'b0;
      last_id <= 4'd0; n_word <= 0;
      done_seen <= done_tgl;
    end else begin
      n_word <= n_word + 1;
      if (bus_en) begin
        case (bstate)
          S_POLL: begin
            reg_we <= 1'b0;
            reg_addr <= A_FE_CMD;
            if (reg_addr == A_FE_CMD && !reg_we && reg_rdata[15:12] != last_id) begin
              last_id <= reg_rdata[15:12];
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
              reg_wdata <= {last_id, w_lock, (err_cnt > COUNT_MAX) ? 11'(COUNT_MAX) : 11'(err_cnt)};
              reg_we <= 1'b1;
              bstate <= S_WRITE;
              if (fd_trace != 0)
                $fwrite(fd_trace, "%0d %0d %0d %0d %.2f %0d\n", n_word, offset_mv, err_cnt,
                        w_phase, w_lock ? w_eye * 1e3 : -1e9, w_lock);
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
