// logic_tb: the self-checking logic bench (bench `logic`). The real RTL adsteer_tx
// closes its two loops around the real-number model of the lane: the duty loop on
// the model's duty detector (dutydet_rnm) through the DCC model (dcc_rnm), and the
// post-tap search against the model's far end (farend_rnm), which counts errors on
// the model's channel (channel_rnm) and writes them back over the register bus.
//
// Structure: the block instances and bench clocks of the model harness
// (model/tb_rnm.sv, train mode), copied, with three additions: the injected duty of
// the 1 GHz phases is a variable (changed between cases), the word input carries
// PRBS7 from the bench, and a second far end (u_fe_chk) on a bench-side bus lets the
// bench measure each post code's margin on the model itself. The register bus is
// shared: the far end u_fe is its master, and the bench takes it for one word clock
// at a time, only when the far end is not writing (u_fe is told with bus_en).
//
// Plusargs:
//   +params=FILE            the model's params (model/params_tt.txt)   [every block]
//   +channel=nominal|closed|12db channel_rnm's response; it also picks the cases:
//     nominal: 1 nominal, 7 restart, 5 registers, 6 checker, 15 register ranges,
//              14 far end silent, 10 late answer refused, 9 far end never locks,
//              11 count that varies, 2 duty 45 %, 3 duty 55 %, 8 noisy duty detector,
//              16 tracking a drift, 17 data path while tracking, 18 stuck detector
//              in mission mode, 19 tracking off, 20 slot loop with copy 2 late,
//              21 slot detectors stuck, 22 slot loop out of range, 23 slot
//              tracking with the detectors' offsets, 24 slot loop with the
//              detectors' offsets, 13 assertions
//     closed : 4 closed channel (the calibration that cannot succeed), 13 assertions
//     12db   : 12 near-threshold channel (the 12 dB member of the channel family:
//              small eyes at the top of the tap range), 13 assertions
//   channel_rnm reads its channel from the plusarg, so one run holds one channel;
//   benches/logic.py runs the three and adds the runs' counts.
//
// Cases 9 to 14 test the post search and its handshake with the far end
// (docs/registers.md, "The far end over the bus"): 9 the far end never locks
// (u_fe.lock_off): fail cause 4, not 2; 10 CTRL.dcc_ovr set and a restart while a
// request is outstanding: its late answer carries the old id and is refused, the
// training ends as case 1's did; 11 the far end's count varies from window to window
// (u_fe.vary_mv = 6: each count taken as if its offset were up to 6 mV larger): the
// check's guard band (CHECK_GUARD, 8 mV) still passes the chosen code; 12 small eyes
// (5 to 25 mV at the far end); 14 the far end never answers (the bus withheld): fail
// cause 3 after REQ_TIMEOUT. Case 13 reads the RTL's assertions (rtl/train_seq.sv,
// rtl/regs.sv, run by Verilator's --assert): their failures count in `failures`, and
// their counts show that each was reached. Case 15 writes each RW field out of its
// range: the write is refused and REG_ERR's bit for that field is set.
//
// Case 8 (noisy duty detector): the model's detector decides wrong with probability
// NoiseP within NoiseBandPct of its threshold (dutydet_rnm's noise, fixed seed
// NoiseSeed), and the duty loop trains NoiseTrials times (restarts, post search
// skipped). A training succeeds when it ends train_done at one of the two codes either
// side of the noiseless detector's flip (case 1). Its figures, printed on their own
// lines, are `noisy_duty_trials = T` and `noisy_duty_successes = S`; the case checks
// only that the trainings ran and the noise was live (no bar on S). The case pauses
// the 10 ps analog step (tick): the clock path, the DCC and the detector models run on
// clock edges and do not use it, while the output stage, the channel and the far ends
// (idle with the post search skipped) do; only case 13, which simulates nothing,
// comes after it.
// Cases 16 to 19 test the duty tracking of mission mode (docs/registers.md, "Duty
// tracking"), each from a training of the duty loop alone (a restart with CTRL.post_ovr
// at case 1's post code) with the analog step paused as in case 8, but case 17's
// far-end counts: 16 the four DCC tables shifted by +2 % (the DCC's centre moved, as
// at another temperature), DriftCycles word clocks, then by -2 % from the trained
// tables, DriftCycles more: the code moves the way the shift asks, one code a step and
// steps at least TRACK_PERIOD apart, and the corrected duty (measured on the model's
// edges) is back within 48 .. 52 % and two code steps of 50 %; 17 the line carries the
// bench's PRBS7 words (CTRL.prbs_en clear) while the tables drift by -2 %: the bench's
// far end counts 0 errors at offset 0 on every window of DataCycles word clocks, no
// training runs, the line word is the user's, CHK_ERR stays 0; 18 dd_up held at 1
// (dd_force): the code walks to 0 and TRACK's sticky limit bit is set, then at 0 up to
// 31, STATUS (train_done) unchanged; a restart trains again and clears TRACK; 19
// CTRL.track_off holds the code while the tables drift, CTRL.dcc_ovr holds DCC_OVR's
// code, and with both clear tracking resumes from the loop's code and follows.
// Cases 20 to 24 test the slot loop (docs/registers.md, "Training sequence", 1b),
// each from a training of the duty and slot loops (the post search skipped at case
// 1's post code, the analog step paused as in case 8: the clock path, the pulses and
// the detectors run on clock edges). The slots are measured on the model's pulses:
// handover h_k = (rise of p_k+1 + fall of p_k) / 2, slot k from h_k-1 to h_k, over 16
// periods; the skew is the widest less the narrowest. A copy's rising edge is moved
// by the DCC model's set_rise_adj() (the bench's move, rise_adj_ps of dcc_rnm); the
// detectors' offsets by slotdet_rnm's offset_ps (ps of each detector's quantity:
// OffAPs, OffBPs, OffQPs = +3, -4, +12 ps, the transistor block's random offset in
// size; +off_a_ps=X etc. change them).
// 20 copy 2 RiseK2Ps (12 ps) late: train_done, STATUS's three loop flags, skew at
// most SlotSkewMaxPs (6 ps: each detector ends one code from its zero, one code
// step of 3 ps in a handover, so two handovers can stand 3 ps off each, the
// opposite ways) and below the skew with all four codes at the common code, each
// phase's duty within 48 .. 52 %; 21 each
// slot detector held at 1 and at 0 (sd_force): train_fail cause 5, duty loop done,
// slot loop not; 22 copy 2 RangeRisePs (90 ps) late with RangeDuty (55 %) injected
// (the common code near 4): train_fail cause 6 with a code at an end of the range;
// 23 with the offsets, after training HoldCycles (20 000) word clocks of mission
// mode hold the codes within one of the trained ones (sampled every 500), then
// copy 2 moves TrackRisePs (18 ps) late: over SlotTrackCycles word clocks the slot
// tracking steps (TRACK[7:4]), c1 down or c3 up, each change of the codes one code
// or all four by one, at least TRACK_PERIOD apart, no training, STATUS kept, the
// skew below the skew at the move; 24 case 20 again with the offsets: train_done,
// the codes within one of case 20's, the skew at most SlotOffTolPs (3 ps) above
// case 20's (the chopped loop cancels the offsets); SLOT_P1 and SLOT_P2 printed.
// Case 13 (assertions), the last of each run: the RTL's assertions (rtl/*.sv, outside
// synthesis) count their passed and failed checks; every failed one adds to failures,
// and in the nominal run each a_* assertion must have passed at least once (one compiled
// out or never reached fails the case). The run is started with Verilator's error
// limit raised (benches/logic.py) so that a failed assertion's $error does not stop it.
// Output: one line a case, `case N NAME: pass|FAIL  details`, a `  FAIL ...` line for
// each failed check, then exactly `failures = N` and `cases = M`; the run exits
// non-zero ($fatal) when N > 0. Every wait is bounded by a count of word clocks.
`timescale 1ps/1ps
module logic_tb;
  // ---- limits of the cases (word clocks)
  localparam int NominalLimit = 4000;     // case 1: train_done within this
  localparam int TrainTimeout = 8000;     // adsteer_tx's TRAIN_TIMEOUT default
  localparam int ReqTimeout   = 64;       // adsteer_tx's REQ_TIMEOUT default
  localparam int EndLimit     = TrainTimeout + 200;
  localparam int SettleDcc    = 40;       // detector settling per code in the sweep (5 tau)
  localparam int Step         = 4;        // adsteer_tx's STEP, mV
  localparam int ReqLimit     = 100;      // word clocks for one bench far-end answer
  // case 8, the noisy detector (the bench's figures use these; +noise_p=P,
  // +noise_band_pct=B, +noise_trials=N and +noise_seed=S change them for a one-off run)
  int  NoiseTrials  = 200;
  real NoiseP       = 0.3;               // probability of a wrong decision near the flip
  real NoiseBandPct = 1.0;               // near: within 1 % of duty of the threshold
  int  NoiseSeed    = 32'h1D5E_C0DE;
  initial begin
    void'($value$plusargs("noise_p=%f", NoiseP));
    void'($value$plusargs("noise_band_pct=%f", NoiseBandPct));
    void'($value$plusargs("noise_trials=%d", NoiseTrials));
    void'($value$plusargs("noise_seed=%d", NoiseSeed));
  end

  // ---- register addresses (docs/registers.md)
  localparam logic [5:0] ACtrl = 6'h00, AStatus = 6'h01, ADccCode = 6'h02, ADccOvr = 6'h03,
                         APostCode = 6'h04, APostOvr = 6'h05, AMargin = 6'h08,
                         ACycles = 6'h09, AChkErr = 6'h0A, AId = 6'h0B, ARegErr = 6'h0C,
                         AChkStat = 6'h0D, ATrack = 6'h0E, ADccCode0 = 6'h10, ADccOvr0 = 6'h14;

  string channel;
  bit    closed_run, near_run;
  real   duty_pct, vdd_v;
  initial begin
    if (!$value$plusargs("channel=%s", channel)) channel = "nominal";
    if (channel != "nominal" && channel != "closed" && channel != "12db")
      $fatal(1, "logic_tb: unknown channel %s", channel);
    closed_run = (channel == "closed");
    near_run = (channel == "12db");
    duty_pct = 50.0;
    vdd_v = rnm_pkg::get("vdd_v");
    rnm_pkg::check_range("vdd_v", vdd_v, 1.6, 2.0);
  end

  // ---- the analog step and the bench clocks (as model/tb_rnm.sv)
  logic tick = 1'b0;
  bit   tick_on = 1'b1;                         // case 8 pauses the analog step
  always begin                                  // 10 ps step (1/25 UI)
    if (tick_on) begin
      #5 tick = ~tick;
    end else begin
      tick = 1'b0;
      @(posedge tick_on);
    end
  end
  logic [3:0] ck1g, ck250;
  logic clk_word = 1'b0, clk_load = 1'b0, ld;
  real  vdd, vss, iref;
  assign ld = ~clk_load;
  assign vdd = vdd_v;
  assign vss = 0.0;
  assign iref = 100e-6;

  for (genvar k = 0; k < 4; k++) begin : g_ck1g
    // phase k rises at 1000 + k x 250 + n x 1000 ps; its high time is the injected
    // duty, read again each period (a case changes it)
    initial begin
      real high_ps;
      ck1g[k] = 1'b0;
      #(1000 + k * 250);
      forever begin
        high_ps = duty_pct * 10.0;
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

  // ---- reset, driven by the cases
  logic rst_n = 1'b0;

  // ---- the word input: PRBS7 in line order, 64 bits a word clock (benches/lanemeas/prbs.py,
  // seed 0x7F, seed bit 6 first); flip_bit >= 0 flips that bit of the next word only;
  // zero_words > 0 makes the next that many words all zero (the sequence runs on)
  logic [63:0] word = '0;
  logic [6:0]  wgen = 7'h7F;
  int          flip_bit = -1;
  int          zero_words = 0;
  always @(negedge clk_word) begin
    logic [63:0] w;
    logic b;
    for (int i = 0; i < 64; i++) begin
      b = wgen[6];                          // the oldest bit is the next one out
      w[i] = b;
      wgen = {wgen[5:0], wgen[6] ^ wgen[5]};
    end
    if (flip_bit >= 0) begin
      w[flip_bit] = ~w[flip_bit];
      flip_bit = -1;
    end
    if (zero_words > 0) begin
      w = '0;
      zero_words--;
    end
    word <= w;
  end

  // ---- register bus: the far end u_fe, or the bench for one word clock
  logic [5:0]  reg_addr, fe_addr, h_addr = '0;
  logic [15:0] reg_wdata, fe_wdata, reg_rdata, h_wdata = '0;
  logic        reg_we, fe_we, h_we = 1'b0, h_own = 1'b0, fe_bus_en;
  assign reg_addr  = h_own ? h_addr : fe_addr;
  assign reg_wdata = h_own ? h_wdata : fe_wdata;
  assign reg_we    = h_own ? h_we : fe_we;
  bit          fe_mute = 1'b0;       // case 14: the far end never gets the bus (no answer)
  assign fe_bus_en = ~h_own & ~fe_mute;

  // ---- the logic
  logic [31:0] tx_data;
  logic [19:0] dcc_trim_all;          // the four phases' codes
  logic [4:0]  dcc_trim;              // the common code: the rounded mean of the four (DCC_CODE)
  logic [14:0] post_therm;
  logic        dd_up, dd_up_lane, train_done, train_fail;
  assign dcc_trim = 5'((int'(dcc_trim_all[4:0]) + int'(dcc_trim_all[9:5]) + int'(dcc_trim_all[14:10])
                        + int'(dcc_trim_all[19:15]) + 2) / 4);
  bit          dd_force = 1'b0;       // case 18: dd_up and dd_up90 held at dd_force_val
  bit          dd_force_val = 1'b0;
  logic        dd_up90, dd_up90_lane;
  logic [2:0]  sd_up, sd_up_lane;
  logic        sd_chop;               // the slot detectors' chop pin, from the logic
  bit   [2:0]  sd_force = 3'b000;     // case 21: slot detector i held at sd_force_val[i]
  bit   [2:0]  sd_force_val = 3'b000;
  assign dd_up   = dd_force ? dd_force_val : dd_up_lane;
  assign dd_up90 = dd_force ? dd_force_val : dd_up90_lane;
  for (genvar i = 0; i < 3; i++) begin : g_sd
    assign sd_up[i] = sd_force[i] ? sd_force_val[i] : sd_up_lane[i];
  end
  adsteer_tx u_tx (
    .clk_word, .clk_load, .rst_n, .word,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tx_data, .dcc_trim(dcc_trim_all), .post_therm,
    .dd_up, .dd_up90, .sd_up, .sd_chop, .train_done, .train_fail
  );

  // ---- the lane's blocks (model/lane_rnm.sv)
  logic [3:0] ckc, pp;
  real vnear, vfar;
  lane_rnm u_lane (.ck1g, .ck250, .ld, .clk_word, .tx_data, .dcc_trim(dcc_trim_all), .post_therm, .iref,
                   .vdd, .vss, .tick, .dd_up(dd_up_lane), .dd_up90(dd_up90_lane),
                   .sd_up(sd_up_lane), .sd_chop, .ckc, .pp, .vnear, .vfar);

  // ---- far end of the logic (master of the logic's register bus)
  int   fe_phase;
  real  fe_eye_mv;
  logic fe_lock;
  farend_rnm u_fe (.vfar, .tick, .clk_word, .rst_n, .bus_en(fe_bus_en), .reg_addr(fe_addr),
                   .reg_wdata(fe_wdata), .reg_we(fe_we), .reg_rdata, .phase_o(fe_phase),
                   .eye_mv_o(fe_eye_mv), .lock_o(fe_lock));

  // ---- the bench's own far end, on a bench-side bus: FE_CMD = {id, offset}, FE_STAT =
  // {id, lock, count} written back; the bench measures a code's margin with it
  logic [5:0]  c_addr;
  logic [15:0] c_wdata, c_rdata;
  logic        c_we, c_lock = 1'b0;
  logic [3:0]  c_id = 4'd0, c_ans = 4'd0;
  logic [7:0]  c_off = '0;
  logic [10:0] c_count = '0;
  int          c_phase;
  real         c_eye_mv;
  logic        c_lock_o;
  assign c_rdata = (c_addr == 6'h06) ? {c_id, 4'd0, c_off} : 16'h0;
  always @(posedge clk_word) begin
    if (c_we && c_addr == 6'h07) begin
      c_ans   <= c_wdata[15:12];
      c_lock  <= c_wdata[11];
      c_count <= c_wdata[10:0];
    end
  end
  farend_rnm u_fe_chk (.vfar, .tick, .clk_word, .rst_n, .bus_en(1'b1), .reg_addr(c_addr),
                       .reg_wdata(c_wdata), .reg_we(c_we), .reg_rdata(c_rdata),
                       .phase_o(c_phase), .eye_mv_o(c_eye_mv), .lock_o(c_lock_o));

  // ---- failure counter, cases
  int    failures = 0, cases = 0, case_fail0 = 0, case_no = 0;
  string case_name = "";

  function automatic void check(bit ok, string what);
    a_check: assert (ok) else begin
      failures++;
      $display("  FAIL case %0d %s: %s", case_no, case_name, what);
    end
  endfunction

  task automatic case_begin(int n, string name);
    cases++;
    case_no = n;
    case_name = name;
    case_fail0 = failures;
  endtask

  task automatic case_end(string detail);
    $display("case %0d %s: %s  %s", case_no, case_name,
             (failures == case_fail0) ? "pass" : "FAIL", detail);
  endtask

  // ---- concurrent assertions, over the whole run
  // exactly one of train_done and train_fail once training ends: never both
  a_done_fail: assert property (@(posedge clk_word) disable iff (!rst_n)
                                !(train_done && train_fail))
    else begin failures++; $display("  FAIL assertion a_done_fail at %0t", $time); end
  // post_therm is a thermometer code (ones from bit 0 up, then zeros)
  a_therm: assert property (@(posedge clk_word) disable iff (!rst_n)
                            (post_therm & 15'(post_therm + 15'd1)) == 15'd0)
    else begin failures++; $display("  FAIL assertion a_therm at %0t", $time); end

  // ---- bus tasks
  // A write: the bench holds the bus over one rising edge, when the far end is not
  // writing (its write would be lost).
  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    int n;
    @(negedge clk_word);
    n = 0;
    while (fe_we && n < 16) begin @(negedge clk_word); n++; end
    check(!fe_we, "the far end held the bus for 16 word clocks");
    h_own = 1'b1; h_addr = a; h_wdata = d; h_we = 1'b1;
    @(negedge clk_word);
    h_we = 1'b0; h_own = 1'b0;
  endtask

  // A read: between two edges (reg_rdata is combinational), the far end does not see it.
  task automatic rd(input logic [5:0] a, output logic [15:0] v);
    @(negedge clk_word);
    h_own = 1'b1; h_addr = a; h_we = 1'b0;
    #1;
    v = reg_rdata;
    h_own = 1'b0;
  endtask

  task automatic clocks(input int n);
    repeat (n) @(negedge clk_word);
  endtask

  // Reset the logic: rst_n low for 4 word clocks, released between edges.
  task automatic lane_reset();
    @(negedge clk_word);
    rst_n = 1'b0;
    clocks(4);
    #1000;
    rst_n = 1'b1;
  endtask

  // Count clk_word rising edges until train_done or train_fail is seen high after one
  // (n: the edge where it rose, counted from the first edge after the call), at most limit.
  task automatic wait_end(input int limit, output int n);
    n = 0;
    do begin
      @(posedge clk_word);
      n++;
      @(negedge clk_word);
    end while (!(train_done || train_fail) && n < limit);
  endtask

  // One count of the bench's far end at an offset (mV): the number of errors (a window
  // that did not lock counts every symbol), or -1 when no answer came.
  task automatic fe_count(input int off_mv, output int cnt);
    int n;
    @(negedge clk_word);
    c_off = 8'(off_mv);
    c_id = c_id + 4'd1;
    n = 0;
    while (c_ans != c_id && n < ReqLimit) begin @(negedge clk_word); n++; end
    cnt = (c_ans == c_id) ? int'(c_count) : -1;
    check(cnt >= 0, $sformatf("the bench far end gave no answer at offset %0d mV", off_mv));
  endtask

  // The margin of the code now on the pins, measured as the sequencer defines it: the
  // largest multiple of STEP at which the count is 0 (-1: errors at offset 0).
  task automatic code_margin(output int mgn);
    int off, cnt;
    mgn = -1;
    off = 0;
    forever begin
      fe_count(off, cnt);
      if (cnt != 0) break;
      mgn = off;
      off += Step;
      if (off > 255) break;
    end
  endtask

  // The duty of the corrected phases 0 and 180 (the ones the detector compares), in %,
  // each averaged over 16 periods, edge times from the model.
  task automatic corrected_duty(output real d0, output real d2);
    real tr, tf, tr2, s0, s2;
    s0 = 0.0; s2 = 0.0;
    for (int i = 0; i < 16; i++) begin
      @(posedge ckc[0]); tr = $realtime;
      @(negedge ckc[0]); tf = $realtime;
      @(posedge ckc[0]); tr2 = $realtime;
      s0 += 100.0 * (tf - tr) / (tr2 - tr);
      @(posedge ckc[2]); tr = $realtime;
      @(negedge ckc[2]); tf = $realtime;
      @(posedge ckc[2]); tr2 = $realtime;
      s2 += 100.0 * (tf - tr) / (tr2 - tr);
    end
    d0 = s0 / 16.0;
    d2 = s2 / 16.0;
  endtask

  // The largest step of the DCC's shift table next to code c (% of duty).
  function automatic real dcc_step_pct(int c);
    real s, a, b;
    s = 0.0;
    if (c > 0) begin
      a = rnm_pkg::geti("dcc_shift_pct", c); b = rnm_pkg::geti("dcc_shift_pct", c - 1);
      if (a - b > s) s = a - b;
      if (b - a > s) s = b - a;
    end
    if (c < 31) begin
      a = rnm_pkg::geti("dcc_shift_pct", c); b = rnm_pkg::geti("dcc_shift_pct", c + 1);
      if (a - b > s) s = a - b;
      if (b - a > s) s = b - a;
    end
    return s;
  endfunction

  // How a training ended, from STATUS.
  function automatic string ended(logic [15:0] st);
    if (st[0] && !st[1]) return "train_done";
    if (st[1] && !st[0]) return $sformatf("train_fail cause %0d", st[4:2]);
    return $sformatf("STATUS 0x%04h", st);
  endfunction

  function automatic real abs_r(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // the lowest and the highest of the four codes on dcc_trim
  function automatic int min_code();
    int m = 31;
    for (int q = 0; q < 4; q++) if (int'(dcc_trim_all[5*q +: 5]) < m) m = int'(dcc_trim_all[5*q +: 5]);
    return m;
  endfunction
  function automatic int max_code();
    int m = 0;
    for (int q = 0; q < 4; q++) if (int'(dcc_trim_all[5*q +: 5]) > m) m = int'(dcc_trim_all[5*q +: 5]);
    return m;
  endfunction

  // ---- tracking (cases 16 to 19)
  localparam int TrackPeriod = 64;        // adsteer_tx's TRACK_PERIOD default
  localparam int TrackAgree  = 4;         // adsteer_tx's TRACK_AGREE default
  localparam real DriftPct   = 2.0;       // case 16: the DCC tables shifted by +-2 %
  localparam int DriftCycles = 3000;      // case 16: word clocks given to each drift
  localparam int DataCycles  = 1600;      // case 17: word clocks of far-end counts
  localparam int StuckCycles = 9000;      // case 18: word clocks for a walk to an end
  localparam int OffCycles   = 1500;      // case 19: word clocks held with tracking off
  real drift_now = 0.0;                   // the shift the DCC tables carry now, %

  // Shift every DCC copy's table by d % (as a params file of another temperature
  // would give them: the DCC's centre moved); the model reads its table at each edge.
  task automatic shift_tables(real d);
    for (int c = 0; c < 32; c++) begin
      u_lane.g_clk[0].u_dcc.shift_pct[c] += d;
      u_lane.g_clk[1].u_dcc.shift_pct[c] += d;
      u_lane.g_clk[2].u_dcc.shift_pct[c] += d;
      u_lane.g_clk[3].u_dcc.shift_pct[c] += d;
    end
    drift_now += d;
  endtask

  // the code on dcc_trim watched while trk_mon is set: each change must be one code,
  // at least TRACK_PERIOD word clocks after the one before, and none with a training
  // running; training_o and a line word other than the user's are counted too
  int wclk = 0;                           // word clocks since the start of the run
  always @(posedge clk_word) wclk++;
  bit trk_mon = 1'b0;
  int trk_changes = 0, trk_bad_step = 0, trk_bad_gap = 0, trk_training = 0, trk_gap_min = 0;
  int trk_gap = 1 << 30, trk_line_other = 0, trk_min = 99, trk_max = -1;
  int trk_phase_changes = 0, trk_bad_phase = 0, trk_all_gap = 1 << 30, trk_bad_all_gap = 0;
  logic [4:0] trk_last;
  logic [19:0] trk_codes_last;
  task automatic trk_mon_start();
    trk_changes = 0; trk_bad_step = 0; trk_bad_gap = 0; trk_training = 0;
    trk_gap = 1 << 30; trk_gap_min = 1 << 30; trk_line_other = 0;
    trk_min = int'(dcc_trim); trk_max = int'(dcc_trim);
    trk_last = dcc_trim;
    trk_phase_changes = 0; trk_bad_phase = 0; trk_all_gap = 1 << 30; trk_bad_all_gap = 0;
    trk_codes_last = dcc_trim_all;
    trk_mon = 1'b1;
  endtask
  // a change of the four codes: one code by one (slot), or all four by one the same way
  function automatic int code_change(logic [19:0] a, logic [19:0] b);
    int n1 = 0, nup = 0, ndn = 0, nbig = 0, d;
    for (int q = 0; q < 4; q++) begin
      d = int'(b[5*q +: 5]) - int'(a[5*q +: 5]);
      if (d == 1) nup++;
      else if (d == -1) ndn++;
      else if (d != 0) nbig++;
    end
    if (nbig == 0 && nup + ndn == 1) return 1;      // a slot step
    if (nbig == 0 && (nup == 4 || ndn == 4)) return 4;  // a common step
    return -1;
  endfunction
  always @(posedge clk_word) begin
    #1;
    if (trk_mon) begin
      trk_gap++;
      if (dcc_trim != trk_last) begin
        trk_changes++;
        if (!(int'(dcc_trim) == int'(trk_last) + 1 || int'(dcc_trim) + 1 == int'(trk_last)))
          trk_bad_step++;
        if (trk_gap < TrackPeriod) trk_bad_gap++;
        if (trk_gap < trk_gap_min) trk_gap_min = trk_gap;
        trk_gap = 0;
      end
      trk_all_gap++;
      if (dcc_trim_all != trk_codes_last) begin
        if (code_change(trk_codes_last, dcc_trim_all) < 0) trk_bad_phase++;
        if (code_change(trk_codes_last, dcc_trim_all) == 1) trk_phase_changes++;
        if (trk_all_gap < TrackPeriod) trk_bad_all_gap++;
        trk_all_gap = 0;
      end
      trk_codes_last = dcc_trim_all;
      if (int'(dcc_trim) < trk_min) trk_min = int'(dcc_trim);
      if (int'(dcc_trim) > trk_max) trk_max = int'(dcc_trim);
      trk_last = dcc_trim;
      if (u_tx.training) trk_training++;
      if (!u_tx.prbs_en && u_tx.line_word != u_tx.word_q) trk_line_other++;
    end
  end

  // Train the duty loop again (a restart from DCC_OVR's 16, the post search skipped
  // with CTRL.post_ovr at case 1's post code) with the analog step paused, as case 8
  // does: the clock path, the DCC and the detector run on clock edges; the caller's
  // checks start from the trained lane with tracking on (the tick stays off).
  task automatic trained_duty(output logic [15:0] st, output int dcc);
    int n, post, mgn, cyc;
    tick_on = 1'b0;
    wr(ADccOvr, 16'd16);
    wr(APostOvr, 16'(nom_post));
    wr(ACtrl, 16'h001B);              // restart: train_en, post_ovr, prbs_en
    @(posedge clk_word);              // the start edge
    @(negedge clk_word);
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(train_done && !train_fail && dcc == nom_dcc,
          $sformatf("the duty loop ended %s at code %0d (case 1: %0d)", ended(st), dcc, nom_dcc));
  endtask

  // the model as the params give it, the analog step on, CTRL's reset value and
  // POST_OVR 0 (the tracking cases come last but case 13, which simulates nothing:
  // no training again)
  task automatic track_case_end();
    shift_tables(-drift_now);
    dd_force = 1'b0;
    tick_on = 1'b1;
    wr(APostOvr, 16'd0);
    wr(ACtrl, 16'h0011);
  endtask

  // ---- case 16: the DCC's tables drift by +2 % and then by -2 % from the trained
  // state: tracking brings the corrected duty back, one code a step
  task automatic case_track_drift();
    logic [15:0] st0, st, tk;
    int dcc0, dcc_p, dcc_m, steps_p, steps_m;
    real d0, d2, dp0, dp2, dm0, dm2, bp0, bm0, dstep;
    case_begin(16, "track_drift");
    trained_duty(st0, dcc0);
    // +2 %: the duty now runs high, the code must come down
    shift_tables(DriftPct);
    corrected_duty(bp0, d2);
    trk_mon_start();
    clocks(DriftCycles);
    trk_mon = 1'b0;
    rd(ADccCode, tk); dcc_p = int'(tk[4:0]);
    rd(ATrack, tk); steps_p = int'(tk[15:8]);
    corrected_duty(dp0, dp2);
    dstep = dcc_step_pct(dcc_p);
    check(dcc_p < dcc0, $sformatf("+%.0f %%: code %0d, not below the trained %0d", DriftPct, dcc_p, dcc0));
    check(dp0 >= 48.0 && dp0 <= 52.0 && dp2 >= 48.0 && dp2 <= 52.0,
          $sformatf("+%.0f %%: corrected duty %.2f / %.2f %% outside 48 .. 52 %%", DriftPct, dp0, dp2));
    check(abs_r(dp0 - 50.0) <= 2.0 * dstep && abs_r(dp2 - 50.0) <= 2.0 * dstep,
          $sformatf("+%.0f %%: corrected duty %.2f / %.2f %% not within two code steps (%.2f %%) of 50 %%",
                    DriftPct, dp0, dp2, dstep));
    check(trk_bad_step == 0 && trk_bad_gap == 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0 && trk_training == 0,
          $sformatf("+%.0f %%: %0d steps not of one code, %0d closer than TRACK_PERIOD, %0d clocks training",
                    DriftPct, trk_bad_step, trk_bad_gap, trk_training));
    // -2 % from there: back through the trained code and beyond, the code must rise
    shift_tables(-2.0 * DriftPct);
    corrected_duty(bm0, d2);
    trk_mon_start();
    clocks(DriftCycles);
    trk_mon = 1'b0;
    rd(ADccCode, tk); dcc_m = int'(tk[4:0]);
    rd(ATrack, tk); steps_m = int'(tk[15:8]);
    rd(AStatus, st);
    corrected_duty(dm0, dm2);
    dstep = dcc_step_pct(dcc_m);
    check(dcc_m > dcc0, $sformatf("-%.0f %%: code %0d, not above the trained %0d", DriftPct, dcc_m, dcc0));
    check(dm0 >= 48.0 && dm0 <= 52.0 && dm2 >= 48.0 && dm2 <= 52.0,
          $sformatf("-%.0f %%: corrected duty %.2f / %.2f %% outside 48 .. 52 %%", DriftPct, dm0, dm2));
    check(abs_r(dm0 - 50.0) <= 2.0 * dstep && abs_r(dm2 - 50.0) <= 2.0 * dstep,
          $sformatf("-%.0f %%: corrected duty %.2f / %.2f %% not within two code steps (%.2f %%) of 50 %%",
                    DriftPct, dm0, dm2, dstep));
    check(trk_bad_step == 0 && trk_bad_gap == 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0 && trk_training == 0,
          $sformatf("-%.0f %%: %0d steps not of one code, %0d closer than TRACK_PERIOD, %0d clocks training",
                    DriftPct, trk_bad_step, trk_bad_gap, trk_training));
    check(st == st0, $sformatf("STATUS 0x%04h after tracking, 0x%04h after training", st, st0));
    check(tk[0] == 1'b1 && tk[1] == 1'b0, $sformatf("TRACK 0x%04h: tracking not on, or the limit set", tk));
    track_case_end();
    case_end($sformatf("trained at %0d; +%.0f %%: duty %.2f -> %.2f / %.2f %% at code %0d in %0d word clocks (%0d steps); -%.0f %% from there: duty %.2f -> %.2f / %.2f %% at code %0d (%0d steps in all, codes %0d .. %0d in the second run, shortest gap %0d word clocks)",
                       dcc0, DriftPct, bp0, dp0, dp2, dcc_p, DriftCycles, steps_p, DriftPct, bm0, dm0, dm2,
                       dcc_m, steps_m, trk_min, trk_max, trk_gap_min));
  endtask

  // ---- case 17: the data path while tracking steps: the line carries the user's
  // words (PRBS7 from the bench, CTRL.prbs_en clear), the bench's far end counts
  // errors at offset 0 on window after window while the tables drift by -2 %
  task automatic case_track_data();
    logic [15:0] st0, st, tk, e;
    int dcc0, dcc1, cnt, nwin, nerr, nfail, n0;
    case_begin(17, "track_data");
    trained_duty(st0, dcc0);
    wr(ACtrl, 16'h0029);              // train_en, post_ovr, chk_en: the user's words on the line
    tick_on = 1'b1;
    clocks(64);
    fe_count(0, cnt);                 // a first window, after the analog step resumed
    check(cnt == 0, $sformatf("the far end counted %0d errors before any step", cnt));
    wr(AChkErr, 16'h0000);
    shift_tables(-DriftPct);
    trk_mon_start();
    nwin = 0; nerr = 0; nfail = 0;
    n0 = 0;
    n0 = wclk;
    while (wclk - n0 < DataCycles) begin
      fe_count(0, cnt);
      nwin++;
      if (cnt < 0) nfail++;
      else nerr += cnt;
    end
    trk_mon = 1'b0;
    rd(ADccCode, tk); dcc1 = int'(tk[4:0]);
    rd(AChkErr, e);
    rd(AStatus, st);
    check(trk_changes >= 2, $sformatf("%0d code steps while the far end counted", trk_changes));
    check(nerr == 0 && nfail == 0, $sformatf("the far end counted %0d errors in %0d windows (%0d without an answer)",
                                             nerr, nwin, nfail));
    check(e == 16'd0, $sformatf("CHK_ERR %0d on the user's words", e));
    check(trk_training == 0 && trk_line_other == 0,
          $sformatf("%0d clocks with a training running, %0d line words not the user's", trk_training, trk_line_other));
    check(trk_bad_step == 0 && trk_bad_gap == 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0, "a step of more than one code, or too early");
    check(st == st0, $sformatf("STATUS 0x%04h after tracking, 0x%04h after training", st, st0));
    track_case_end();
    case_end($sformatf("-%.0f %%: code %0d -> %0d in %0d steps over %0d far-end windows at offset 0: %0d errors; CHK_ERR %0d; %0d clocks training",
                       DriftPct, dcc0, dcc1, trk_changes, nwin, nerr, e, trk_training));
  endtask

  // ---- case 18: the detector stuck in mission mode: at 1 the code walks down to 0,
  // at 0 up to 31; each end holds and sets TRACK's sticky limit bit; training's result
  // is not changed; a restart clears the limit and trains again
  task automatic case_track_stuck();
    logic [15:0] st0, st1, st2, tk1, tk2, tk3, v;
    int dcc0, dcc1, dcc2, steps1, steps2, n, d3, post, mgn, cyc, lim_at, c1;
    case_begin(18, "track_stuck");
    trained_duty(st0, dcc0);
    dd_force_val = 1'b1; dd_force = 1'b1;
    trk_mon_start();
    lim_at = -1;
    for (int i = 0; i < StuckCycles && lim_at < 0; i += 64) begin
      clocks(64);
      if (u_tx.u_train_seq.limit_q) lim_at = i + 64;
    end
    clocks(4 * TrackPeriod * TrackAgree);        // held at the end
    trk_mon = 1'b0;
    c1 = trk_changes;
    rd(ADccCode, v); dcc1 = int'(v[4:0]);
    rd(ATrack, tk1); rd(AStatus, st1);
    // the common code walks down until the lowest of the four codes is at 0
    check(min_code() == 0 && dcc1 <= 2 && tk1[1] == 1'b1,
          $sformatf("dd_up at 1: common code %0d, lowest code %0d, TRACK 0x%04h (expected lowest 0, limit set)",
                    dcc1, min_code(), tk1));
    // the common steps (TRACK[15:8]; the slot tracking's one-code steps come beside
    // them and move the rounded mean by at most one)
    check(int'(tk1[15:8]) - (dcc0 - dcc1) <= 1 && (dcc0 - dcc1) - int'(tk1[15:8]) <= 1,
          $sformatf("dd_up at 1: %0d common steps (%0d changes) from %0d to %0d", tk1[15:8], c1, dcc0, dcc1));
    check(st1 == st0 && train_done && !train_fail,
          $sformatf("STATUS 0x%04h after the walk, 0x%04h after training", st1, st0));
    check(trk_bad_step == 0 && trk_bad_gap == 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0 && trk_training == 0, "a step of more than one code, too early, or training");
    // stuck at 0: up to 31
    dd_force_val = 1'b0;
    trk_mon_start();
    for (int i = 0; i < StuckCycles && max_code() != 31; i += 64) clocks(64);
    clocks(4 * TrackPeriod * TrackAgree);
    trk_mon = 1'b0;
    rd(ADccCode, v); dcc2 = int'(v[4:0]);
    rd(ATrack, tk2); rd(AStatus, st2);
    check(max_code() == 31 && dcc2 >= 29 && tk2[1] == 1'b1 && tk2[2] == 1'b1,
          $sformatf("dd_up at 0: common code %0d, highest code %0d, TRACK 0x%04h (expected highest 31, limit set, last step up)",
                    dcc2, max_code(), tk2));
    check(int'(tk2[15:8]) - int'(tk1[15:8]) - (dcc2 - dcc1) <= 1
          && (dcc2 - dcc1) - (int'(tk2[15:8]) - int'(tk1[15:8])) <= 1,
          $sformatf("dd_up at 0: %0d common steps (%0d changes) from %0d to %0d",
                    int'(tk2[15:8]) - int'(tk1[15:8]), trk_changes, dcc1, dcc2));
    check(st2 == st0 && train_done && !train_fail,
          $sformatf("STATUS 0x%04h after the walk, 0x%04h after training", st2, st0));
    check(trk_bad_step == 0 && trk_bad_gap == 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0 && trk_training == 0, "a step of more than one code, too early, or training");
    // the detector back: a restart trains again and clears the limit and the steps
    dd_force = 1'b0;
    wr(ACtrl, 16'h001B);
    @(posedge clk_word);
    @(negedge clk_word);
    wait_end(EndLimit, n);
    read_result(v, d3, post, mgn, cyc);
    rd(ATrack, tk3);
    check(train_done && d3 == dcc0 && tk3[1] == 1'b0 && tk3[15:8] == 8'd0,
          $sformatf("after a restart: %s, code %0d (first training %0d), TRACK 0x%04h", ended(v), d3, dcc0, tk3));
    track_case_end();
    case_end($sformatf("trained at %0d; dd_up at 1: code 0 after %0d steps, limit set by word clock %0d, TRACK 0x%04h; dd_up at 0: code %0d after %0d steps, TRACK 0x%04h; STATUS 0x%04h kept; restart: %s at %0d, TRACK 0x%04h",
                       dcc0, c1, lim_at, tk1, dcc2, trk_changes, tk2, st2, ended(v), d3, tk3));
  endtask

  // ---- case 19: tracking off (CTRL.track_off), and CTRL.dcc_ovr: the code holds
  // while the tables drift; clearing them, tracking resumes
  task automatic case_track_off();
    logic [15:0] st0, tk0, tk1, tk2, tk3, v;
    int dcc0, dcc1, dcc2, dcc3, s0, c_off, c_ovr;
    case_begin(19, "track_off");
    trained_duty(st0, dcc0);
    rd(ATrack, tk0);
    wr(ACtrl, 16'h0059);              // train_en, post_ovr, prbs_en, track_off
    rd(ACtrl, v);
    check(v == 16'h0059, $sformatf("CTRL wrote 0x0059, reads 0x%04h", v));
    shift_tables(DriftPct);
    trk_mon_start();
    clocks(OffCycles);
    trk_mon = 1'b0;
    c_off = trk_changes;
    rd(ADccCode, v); dcc1 = int'(v[4:0]);
    rd(ATrack, tk1);
    check(c_off == 0 && dcc1 == dcc0 && tk1[0] == 1'b0 && tk1[15:8] == tk0[15:8],
          $sformatf("track_off: code %0d -> %0d, %0d changes, TRACK 0x%04h -> 0x%04h", dcc0, dcc1, c_off, tk0, tk1));
    // CTRL.dcc_ovr: the override code stays on the pins, tracking off
    wr(ADccOvr, 16'd20);
    wr(ACtrl, 16'h001D);              // train_en, dcc_ovr, post_ovr, prbs_en
    clocks(2);                        // DCC_OVR on the pins
    trk_mon_start();
    clocks(OffCycles);
    trk_mon = 1'b0;
    c_ovr = trk_changes;
    rd(ADccCode, v); dcc2 = int'(v[4:0]);
    rd(ATrack, tk2);
    check(c_ovr == 0 && dcc2 == 20 && dcc_trim == 5'd20 && tk2[0] == 1'b0,
          $sformatf("dcc_ovr 20: code %0d on the pins %0d, %0d changes, TRACK 0x%04h", dcc2, dcc_trim, c_ovr, tk2));
    // both cleared: tracking resumes from the trained code and follows the drift
    wr(ADccOvr, 16'd16);
    wr(ACtrl, 16'h0019);              // train_en, post_ovr, prbs_en
    clocks(2);                        // the loop's code back on the pins
    check(int'(dcc_trim) == dcc0, $sformatf("dcc_ovr cleared: code %0d on the pins, the loop held %0d",
                                            dcc_trim, dcc0));
    trk_mon_start();
    clocks(DriftCycles);
    trk_mon = 1'b0;
    rd(ADccCode, v); dcc3 = int'(v[4:0]);
    rd(ATrack, tk3);
    check(tk3[0] == 1'b1 && dcc3 < dcc0 && trk_bad_step == 0 && trk_bad_gap == 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0,
          $sformatf("tracking on again: code %0d -> %0d, TRACK 0x%04h", dcc0, dcc3, tk3));
    track_case_end();
    case_end($sformatf("+%.0f %%: track_off held code %0d for %0d word clocks (TRACK 0x%04h); dcc_ovr held 20 for %0d (TRACK 0x%04h); on again: code %0d -> %0d (TRACK 0x%04h)",
                       DriftPct, dcc1, OffCycles, tk1, OffCycles, tk2, dcc0, dcc3, tk3));
  endtask

  // ---- the slot loop (cases 20 to 23): the handovers and slots on the model's pulses
  localparam real SlotSkewMaxPs = 6.0;    // cases 20, 23: slot skew after the loop (two handover steps)
  localparam int  SlotTrackCycles = 6000; // case 23: word clocks given to the slot tracking after the move
  localparam int  SlotSteps = 32;         // adsteer_tx's SLOT_STEPS default (a pass)
  real RiseK2Ps    = 12.0;                // case 20: copy 2's rising edge moved, ps (two code steps
                                          // of its handovers: the loop must move codes)
  real RangeRisePs = 90.0;                // case 22: copy 2's rising edge moved, ps (the model
                                          // takes -100 .. 100 ps)
  real RangeDuty   = 55.0;                // case 22: the injected duty, %
  real TrackRisePs = 18.0;                // case 23: copy 2's rising edge moved in mission mode, ps
                                          // (three code steps of its handover)
  localparam int  HoldCycles = 20000;     // case 23: word clocks of tracking held with the offsets
  localparam real SlotOffTolPs = 3.0;     // case 24: skew with offsets at most this above case 20's
  // cases 23 and 24: the slot detectors' offsets (slotdet_rnm's offset_ps, ps of each
  // detector's quantity), the transistor block's random offset in size (A about 3 ps
  // sigma, Q beyond +-10 ps at tt: spice/slotdet.sp's header)
  real OffAPs = 3.0, OffBPs = -4.0, OffQPs = 12.0;
  int  slot20_codes[4];                   // case 20's codes (no offsets), for case 24
  real slot20_skew = 0.0;
  initial begin
    void'($value$plusargs("off_a_ps=%f", OffAPs));
    void'($value$plusargs("off_b_ps=%f", OffBPs));
    void'($value$plusargs("off_q_ps=%f", OffQPs));
    void'($value$plusargs("rise_k2_ps=%f", RiseK2Ps));
    void'($value$plusargs("range_rise_ps=%f", RangeRisePs));
    void'($value$plusargs("range_duty=%f", RangeDuty));
    void'($value$plusargs("track_rise_ps=%f", TrackRisePs));
  end
  real pr[4], pf[4];                      // the last rising and falling edge of each pulse, ps
  for (genvar k = 0; k < 4; k++) begin : g_pedge
    always @(posedge pp[k]) pr[k] = $realtime;
    always @(negedge pp[k]) pf[k] = $realtime;
  end
  function automatic real mod_ps(real x);   // x into [0, 1000)
    while (x < 0.0) x += 1000.0;
    while (x >= 1000.0) x -= 1000.0;
    return x;
  endfunction
  // The slots s0..s3 (ps) and their skew (widest minus narrowest), averaged over 16
  // periods: h_k = (start of p_k+1 + end of p_k) / 2, slot k from h_k-1 to h_k.
  task automatic slot_figures(output real skew, output real s[4]);
    real h[4], a, b, acc[4], mx, mn;
    for (int k = 0; k < 4; k++) acc[k] = 0.0;
    for (int i = 0; i < 16; i++) begin
      @(posedge ckc[0]); #100;
      for (int k = 0; k < 4; k++) begin
        a = pr[(k + 1) % 4];
        b = pf[k];
        if (a - b > 500.0) a -= 1000.0;   // the pair of the same handover
        if (b - a > 500.0) b -= 1000.0;
        h[k] = (a + b) / 2.0;
      end
      for (int k = 0; k < 4; k++) acc[k] += mod_ps(h[k] - h[(k + 3) % 4]);
    end
    mx = -1.0; mn = 2000.0;
    for (int k = 0; k < 4; k++) begin
      s[k] = acc[k] / 16.0;
      if (s[k] > mx) mx = s[k];
      if (s[k] < mn) mn = s[k];
    end
    skew = mx - mn;
  endtask
  // The duty of each corrected phase, %, over 16 periods.
  task automatic phase_duties(output real d[4]);
    real tr, tf, tr2;
    for (int q = 0; q < 4; q++) begin
      d[q] = 0.0;
      for (int i = 0; i < 16; i++) begin
        @(posedge ckc[q]); tr = $realtime;
        @(negedge ckc[q]); tf = $realtime;
        @(posedge ckc[q]); tr2 = $realtime;
        d[q] += 100.0 * (tf - tr) / (tr2 - tr);
      end
      d[q] /= 16.0;
    end
  endtask
  // The four codes from DCC_CODE0..3.
  task automatic read_codes(output int c[4]);
    logic [15:0] v;
    for (int q = 0; q < 4; q++) begin
      rd(ADccCode0 + 6'(q), v);
      c[q] = int'(v[4:0]);
    end
  endtask
  function automatic string codes_str(int c[4]);
    return $sformatf("%0d/%0d/%0d/%0d", c[0], c[1], c[2], c[3]);
  endfunction
  function automatic void set_rise_k(int q, real x_ps);
    case (q)
      0: u_lane.g_clk[0].u_dcc.set_rise_adj(x_ps);
      1: u_lane.g_clk[1].u_dcc.set_rise_adj(x_ps);
      2: u_lane.g_clk[2].u_dcc.set_rise_adj(x_ps);
      default: u_lane.g_clk[3].u_dcc.set_rise_adj(x_ps);
    endcase
  endfunction
  // A training of the duty and slot loops (the post search skipped at case 1's post
  // code) with the analog step paused, from DCC_OVR start (all four)
  task automatic train_loops(input int start, output logic [15:0] st, output int cyc);
    int n;
    logic [15:0] v;
    tick_on = 1'b0;
    wr(ADccOvr, 16'(start));
    wr(APostOvr, 16'(nom_post));
    wr(ACtrl, 16'h001B);              // restart: train_en, post_ovr, prbs_en
    @(posedge clk_word);
    @(negedge clk_word);
    wait_end(EndLimit, n);
    rd(AStatus, st);
    rd(ACycles, v); cyc = int'(v);
  endtask

  // ---- case 20: copy 2's rising edge RiseK2Ps later: the slot loop equalises the slots
  task automatic case_slot_converge();
    logic [15:0] st, v;
    int cyc, c[4], cm;
    real skew, s[4], skew1, s1[4], d[4];
    case_begin(20, "slot_converge");
    set_rise_k(2, RiseK2Ps);
    train_loops(16, st, cyc);
    read_codes(c);
    rd(ADccCode, v); cm = int'(v[4:0]);
    check(st[0] && !st[1] && st[7:5] == 3'b111,
          $sformatf("copy 2 +%.1f ps: training ended %s (STATUS 0x%04h)", RiseK2Ps, ended(st), st));
    check(cyc <= NominalLimit, $sformatf("TRAIN_CYCLES %0d, above %0d", cyc, NominalLimit));
    slot_figures(skew, s);
    phase_duties(d);
    // the one-code state: the four codes at the common code
    wr(ADccOvr, 16'(cm));
    wr(ACtrl, 16'h001D);              // train_en, dcc_ovr, post_ovr, prbs_en
    clocks(SettleDcc);
    slot_figures(skew1, s1);
    check(skew <= SlotSkewMaxPs, $sformatf("slot skew %.2f ps after the slot loop, above %.1f ps (slots %.1f %.1f %.1f %.1f)",
                                           skew, SlotSkewMaxPs, s[0], s[1], s[2], s[3]));
    check(skew < skew1, $sformatf("slot skew %.2f ps after the slot loop, %.2f ps at the common code", skew, skew1));
    for (int q = 0; q < 4; q++)
      check(d[q] >= 48.0 && d[q] <= 52.0, $sformatf("phase %0d duty %.2f %% outside 48 .. 52 %%", q, d[q]));
    slot20_codes = c;
    slot20_skew = skew;
    set_rise_k(2, 0.0);
    wr(ADccOvr, 16'd16);
    track_case_end();
    case_end($sformatf("copy 2 +%.1f ps: %s in %0d word clocks, codes %s (DCC_CODE %0d); slots %.1f %.1f %.1f %.1f ps, skew %.2f ps (%.2f ps with all four at %0d); duties %.2f %.2f %.2f %.2f %%",
                       RiseK2Ps, ended(st), cyc, codes_str(c), cm, s[0], s[1], s[2], s[3], skew, skew1, cm,
                       d[0], d[1], d[2], d[3]));
  endtask

  // ---- case 21: each slot detector held at 1 and at 0: fail cause 5 after SLOT_STEPS
  task automatic case_slot_stuck();
    logic [15:0] st;
    int cyc, nok, c[4];
    string seen;
    case_begin(21, "slot_stuck");
    nok = 0; seen = "";
    for (int i = 0; i < 6; i++) begin
      sd_force = 3'b000;
      sd_force[i / 2] = 1'b1;
      sd_force_val[i / 2] = 1'(i % 2);
      train_loops(nom_dcc, st, cyc);
      read_codes(c);
      check(st[1] && !st[0] && st[4:2] == 3'd5 && st[5] && !st[7],
            $sformatf("%s held at %0d: %s (STATUS 0x%04h), expected train_fail cause 5",
                      (i / 2 == 0) ? "A" : (i / 2 == 1) ? "B" : "Q", i % 2, ended(st), st));
      if (st[1] && st[4:2] == 3'd5) nok++;
      seen = {seen, $sformatf("%s%s=%0d: %s at %0d, codes %s", (i == 0) ? "" : "; ",
                              (i / 2 == 0) ? "A" : (i / 2 == 1) ? "B" : "Q", i % 2, ended(st), cyc,
                              codes_str(c))};
    end
    sd_force = 3'b000;
    check(u_tx.u_train_seq.sva_slot_max <= SlotSteps,
          $sformatf("%0d slot steps in one training", u_tx.u_train_seq.sva_slot_max));
    wr(ADccOvr, 16'd16);
    track_case_end();
    case_end($sformatf("%0d of 6 train_fail cause 5: %s", nok, seen));
  endtask

  // ---- case 22: copy 2 RangeRisePs late with RangeDuty % injected (the common code
  // low, 4 at 55 % in case 3): A's steps take c2 down and B's c1 down towards 0, the
  // step past 0 is fail cause 6, the codes hold in range
  task automatic case_slot_range();
    logic [15:0] st, v;
    int cyc, c[4];
    case_begin(22, "slot_range");
    duty_pct = RangeDuty;
    set_rise_k(2, RangeRisePs);
    train_loops(16, st, cyc);
    read_codes(c);
    rd(ADccCode, v);
    check(st[1] && !st[0] && st[4:2] == 3'd6 && st[5] && !st[7],
          $sformatf("copy 2 +%.0f ps, %.0f %% in: %s (STATUS 0x%04h), expected train_fail cause 6",
                    RangeRisePs, RangeDuty, ended(st), st));
    check(min_code() == 0 || max_code() == 31,
          $sformatf("codes %s: none at an end of the range", codes_str(c)));
    set_rise_k(2, 0.0);
    duty_pct = 50.0;
    wr(ADccOvr, 16'd16);
    track_case_end();
    case_end($sformatf("copy 2 +%.0f ps, %.0f %% in: %s after %0d word clocks, codes %s (DCC_CODE %0d)",
                       RangeRisePs, RangeDuty, ended(st), cyc, codes_str(c), v[4:0]));
  endtask

  // the slot detectors' offsets, ps (0 for none)
  task automatic set_offsets(real a, real b, real q);
    u_lane.u_sd_a.offset_ps = a;
    u_lane.u_sd_b.offset_ps = b;
    u_lane.u_sd_q.offset_ps = q;
  endtask
  // the largest difference of one code between two sets of four
  function automatic int code_dist(int a[4], int b[4]);
    int m = 0;
    for (int q = 0; q < 4; q++) begin
      if (a[q] - b[q] > m) m = a[q] - b[q];
      if (b[q] - a[q] > m) m = b[q] - a[q];
    end
    return m;
  endfunction

  // ---- case 24: case 20's copy 2 late with the detectors' offsets: the chopped loop
  // ends where it ended without them (the codes within one, the skew within
  // SlotOffTolPs of case 20's)
  task automatic case_slot_offsets();
    logic [15:0] st, p1, p2;
    int cyc, c[4];
    real skew, s[4];
    case_begin(24, "slot_offsets");
    set_rise_k(2, RiseK2Ps);
    set_offsets(OffAPs, OffBPs, OffQPs);
    train_loops(16, st, cyc);
    read_codes(c);
    rd(6'h18, p1); rd(6'h19, p2);
    check(st[0] && !st[1] && st[7:5] == 3'b111,
          $sformatf("training ended %s (STATUS 0x%04h)", ended(st), st));
    check(cyc <= NominalLimit, $sformatf("TRAIN_CYCLES %0d, above %0d", cyc, NominalLimit));
    slot_figures(skew, s);
    check(code_dist(c, slot20_codes) <= 1,
          $sformatf("codes %s, case 20's without offsets %s", codes_str(c), codes_str(slot20_codes)));
    check(skew <= slot20_skew + SlotOffTolPs,
          $sformatf("slot skew %.2f ps, case 20's %.2f ps + %.1f ps", skew, slot20_skew, SlotOffTolPs));
    set_offsets(0.0, 0.0, 0.0);
    set_rise_k(2, 0.0);
    wr(ADccOvr, 16'd16);
    track_case_end();
    case_end($sformatf("copy 2 +%.1f ps, offsets A %.1f B %.1f Q %.1f ps: %s in %0d word clocks, codes %s (case 20: %s); SLOT_P1 %0d/%0d/%0d SLOT_P2 %0d/%0d/%0d; slots %.1f %.1f %.1f %.1f ps, skew %.2f ps (case 20: %.2f ps)",
                       RiseK2Ps, OffAPs, OffBPs, OffQPs, ended(st), cyc, codes_str(c), codes_str(slot20_codes),
                       p1[4:0], p1[9:5], p1[14:10], p2[4:0], p2[9:5], p2[14:10],
                       s[0], s[1], s[2], s[3], skew, slot20_skew));
  endtask

  // ---- case 23: slot tracking with the detectors' offsets: HoldCycles word clocks
  // of mission mode hold the codes within one of the trained ones (a detector within
  // +-offset of its zero reads the chop state and never runs TRACK_AGREE the same
  // way); then copy 2's rising edge moves TrackRisePs later and the tracking follows,
  // one code a step, the common tracking undisturbed
  task automatic case_slot_track();
    logic [15:0] st0, st, tk0, tk1, tk;
    int cyc, c0[4], c1[4], c2[4], dmax, steps_hold;
    real skew0, skew1, skew2, s[4];
    case_begin(23, "slot_track");
    set_offsets(OffAPs, OffBPs, OffQPs);
    train_loops(16, st0, cyc);
    check(st0[0] && !st0[1], $sformatf("training ended %s", ended(st0)));
    read_codes(c0);
    rd(ATrack, tk0);
    slot_figures(skew0, s);
    // the hold: the codes sampled every 500 word clocks
    trk_mon_start();
    dmax = 0;
    for (int i = 0; i < HoldCycles / 500; i++) begin
      clocks(500);
      for (int q = 0; q < 4; q++) c1[q] = int'(dcc_trim_all[5*q +: 5]);
      if (code_dist(c1, c0) > dmax) dmax = code_dist(c1, c0);
    end
    trk_mon = 1'b0;
    rd(ATrack, tk1);
    steps_hold = trk_phase_changes;
    check(dmax <= 1, $sformatf("codes %s after training, %0d codes away during the hold (now %s)",
                               codes_str(c0), dmax, codes_str(c1)));
    check(trk_bad_phase == 0 && trk_bad_all_gap == 0 && trk_training == 0,
          $sformatf("hold: %0d changes not of one code or of all four, %0d closer than TRACK_PERIOD, %0d clocks training",
                    trk_bad_phase, trk_bad_all_gap, trk_training));
    // the move
    set_rise_k(2, TrackRisePs);
    slot_figures(skew1, s);
    trk_mon_start();
    clocks(SlotTrackCycles);
    trk_mon = 1'b0;
    slot_figures(skew2, s);
    read_codes(c2);
    rd(ATrack, tk); rd(AStatus, st);
    check(tk[3] && tk[7:4] > tk1[7:4], $sformatf("TRACK 0x%04h -> 0x%04h: no slot tracking step after the move", tk1, tk));
    check(trk_phase_changes > 0 && trk_bad_phase == 0 && trk_bad_all_gap == 0 && trk_training == 0,
          $sformatf("%0d slot steps, %0d changes not of one code or of all four, %0d closer than TRACK_PERIOD, %0d clocks training",
                    trk_phase_changes, trk_bad_phase, trk_bad_all_gap, trk_training));
    check(skew2 < skew1, $sformatf("slot skew %.2f ps after tracking, %.2f ps at the move (%.2f before it)",
                                   skew2, skew1, skew0));
    check(c2[1] < c1[1] || c2[3] > c1[3],
          $sformatf("codes %s -> %s: neither c1 down nor c3 up, as copy 2's late edge asks", codes_str(c1), codes_str(c2)));
    check(st == st0, $sformatf("STATUS 0x%04h after tracking, 0x%04h after training", st, st0));
    set_offsets(0.0, 0.0, 0.0);
    set_rise_k(2, 0.0);
    wr(ADccOvr, 16'd16);
    track_case_end();
    case_end($sformatf("offsets A %.1f B %.1f Q %.1f ps: codes %s held within %0d over %0d word clocks (%0d slot steps, TRACK 0x%04h -> 0x%04h); copy 2 +%.1f ps: codes %s -> %s in %0d word clocks, %0d slot steps (TRACK 0x%04h), slot skew %.2f -> %.2f -> %.2f ps",
                       OffAPs, OffBPs, OffQPs, codes_str(c0), dmax, HoldCycles, steps_hold, tk0, tk1,
                       TrackRisePs, codes_str(c1), codes_str(c2), SlotTrackCycles, trk_phase_changes, tk,
                       skew0, skew1, skew2));
  endtask

  // +slot_log=1: each change of the four codes, with the detectors' pins, while a
  // loop runs (a development aid; no figure reads it)
  bit slot_log = 1'b0;
  initial slot_log = $test$plusargs("slot_log");
  logic [19:0] slot_log_last;
  always @(posedge clk_word) begin
    if (slot_log && dcc_trim_all != slot_log_last && u_tx.training)
      $display("  codes %0d: %0d %0d %0d %0d state %0d dd %0d%0d sd %b", wclk, dcc_trim_all[4:0],
               dcc_trim_all[9:5], dcc_trim_all[14:10], dcc_trim_all[19:15], u_tx.state, dd_up,
               dd_up90, sd_up);
    slot_log_last = dcc_trim_all;
  end

  // ---- results kept between cases
  int nom_codes[4];                 // case 1: the trained four codes
  // DCC_OVR0..3 <- c (the four codes under CTRL.dcc_ovr, and the start codes)
  task automatic wr_codes(input int c[4]);
    for (int q = 0; q < 4; q++) wr(ADccOvr0 + 6'(q), 16'(c[q]));
  endtask
  int nom_dcc, nom_post, nom_margin, nom_best;
  int nom_kflip = -1;               // case 1: the detector's flip, the lowest code reading 1
  int code_mgn[16];                 // case 1: the bench's margin of each post code, mV

  // Read the end of a training: STATUS, codes, margin, cycles.
  task automatic read_result(output logic [15:0] st, output int dcc, output int post,
                             output int mgn, output int cyc);
    logic [15:0] v;
    rd(AStatus, st);
    rd(ADccCode, v);  dcc = int'(v[4:0]);
    rd(APostCode, v); post = int'(v[3:0]);
    rd(AMargin, v);   mgn = int'(v[7:0]);
    rd(ACycles, v);   cyc = int'(v);
  endtask

  // ---- case 1: nominal channel
  task automatic case_nominal();
    logic [15:0] st, v;
    int n, dcc, post, mgn, cyc, up_at[32], k_flip, n_flip, best, first_best;
    real d0, d2, dstep;
    string mlist;
    case_begin(1, "nominal");
    lane_reset();
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(train_done && !train_fail, $sformatf("training did not end with train_done (done %0d fail %0d cause %0d)",
                                               train_done, train_fail, st[4:2]));
    check(n <= NominalLimit, $sformatf("train_done after %0d word clocks, above %0d", n, NominalLimit));
    check(cyc == n - 2, $sformatf("TRAIN_CYCLES %0d, the bench counted %0d", cyc, n - 2));
    check(st[6:5] == 2'b11, "STATUS: duty loop or post search not flagged done");
    check(int'(dcc_trim) == dcc, "DCC_CODE differs from dcc_trim");
    nom_dcc = dcc; nom_post = post; nom_margin = mgn;
    read_codes(nom_codes);
    // the corrected duty at the code found
    corrected_duty(d0, d2);
    dstep = dcc_step_pct(dcc);
    // the detector reads the mean of phases 0 and 180: the duty loop's re-centre after
    // the slot loop leaves it within one code step of 50 %, and A's code c2 stands up
    // to two codes from c0 (the slots), one more code step of the mean: within two
    // code steps of 50 %; each phase within the duty rows' 48 .. 52 %
    check(abs_r((d0 + d2) / 2.0 - 50.0) <= 2.0 * dstep && d0 >= 48.0 && d0 <= 52.0 && d2 >= 48.0 && d2 <= 52.0,
          $sformatf("corrected duty %.2f / %.2f %%: mean not within two code steps (2 x %.2f %%) of 50 %%, or one outside 48 .. 52 %%",
                    d0, d2, dstep));
    // the detector's flip on the model: codes dcc-2 .. dcc+2 held, dd_up read at each
    wr(ADccOvr, 16'(dcc));
    wr(ACtrl, 16'h0015);             // train_en, dcc_ovr, prbs_en
    for (int c = dcc - 2; c <= dcc + 2; c++) begin
      if (c < 0 || c > 31) continue;
      wr(ADccOvr, 16'(c));
      clocks(SettleDcc);
      up_at[c] = int'(dd_up);
    end
    // k_flip: the lowest code whose reading is 1 after a 0 (the detector's boundary);
    // a loop from below stops at k_flip, one from above at k_flip - 1
    k_flip = -1; n_flip = 0;
    for (int c = dcc - 1; c <= dcc + 2; c++) begin
      if (c < 1 || c > 31) continue;
      if (up_at[c] != up_at[c - 1]) begin
        n_flip++;
        if (up_at[c] == 1 && up_at[c - 1] == 0) k_flip = c;
      end
    end
    check(n_flip == 1 && k_flip >= 0, $sformatf("the detector shows %0d flips around code %0d", n_flip, dcc));
    check(k_flip >= 0 && (dcc - k_flip <= 1) && (k_flip - dcc <= 1),
          $sformatf("DCC code %0d, the detector flips at %0d", dcc, k_flip));
    nom_kflip = k_flip;
    wr_codes(nom_codes);             // the trained four codes
    // every post code's margin on the model, by the bench's own far end
    wr(ACtrl, 16'h001D);             // train_en, dcc_ovr, post_ovr, prbs_en
    best = -1; mlist = "";
    for (int c = 0; c < 16; c++) begin
      wr(APostOvr, 16'(c));
      clocks(2);
      code_margin(code_mgn[c]);
      if (code_mgn[c] > best) best = code_mgn[c];
      mlist = {mlist, $sformatf(" %0d", code_mgn[c])};
    end
    check(best >= 0, "no post code has a margin on the bench's far end");
    // A count window (508 symbols) holds one whole period of PRBS7 against the four mux
    // slots, so the bench's far end reads a code's margin as the sequencer's did: the
    // chosen code is the first of the largest margin, and MARGIN is its margin (with
    // 256-symbol windows two reads could differ by a STEP, notes/logic-bench-margin-ties.md).
    first_best = -1;
    for (int c = 15; c >= 0; c--) if (code_mgn[c] == best) first_best = c;
    check(post == first_best && code_mgn[post] == best,
          $sformatf("post code %0d has margin %0d mV; the first code of the largest, %0d mV, is %0d",
                    post, code_mgn[post], best, first_best));
    check(mgn == code_mgn[post],
          $sformatf("MARGIN %0d mV, the bench measured %0d mV at code %0d", mgn, code_mgn[post], post));
    nom_best = best;
    // back to the trained codes
    wr(APostOvr, 16'h0000);
    wr(ADccOvr, 16'd16);
    wr(ACtrl, 16'h0011);
    clocks(2);
    check(int'(dcc_trim) == dcc && int'($countones(post_therm)) == post,
          "the trained codes did not return after the overrides");
    case_end($sformatf("%s in %0d word clocks (TRAIN_CYCLES %0d), DCC %0d, codes %s (detector flips at %0d, corrected duty %.2f / %.2f %%), post %0d margin %0d mV; bench margins by code (mV, -1 none):%s",
                       ended(st), n - 2, cyc, dcc, codes_str(nom_codes), k_flip, d0, d2, post, mgn, mlist));
  endtask

  // ---- cases 2 and 3: injected duty error
  task automatic case_duty(int n_case, real din);
    logic [15:0] st;
    int n, dcc, post, mgn, cyc;
    real d0, d2, dstep;
    bit up_way;
    case_begin(n_case, $sformatf("duty_%0d", int'(din)));
    duty_pct = din;
    lane_reset();
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(train_done && !train_fail, $sformatf("training did not end with train_done (done %0d fail %0d cause %0d)",
                                               train_done, train_fail, st[4:2]));
    up_way = (din < 50.0);
    check(up_way ? (dcc > 16) : (dcc < 16),
          $sformatf("%.0f %% in: DCC code %0d, expected %s 16", din, dcc, up_way ? "above" : "below"));
    corrected_duty(d0, d2);
    dstep = dcc_step_pct(dcc);
    // the detector reads the mean of phases 0 and 180: the duty loop's re-centre after
    // the slot loop leaves it within one code step of 50 %, and A's code c2 stands up
    // to two codes from c0 (the slots), one more code step of the mean: within two
    // code steps of 50 %; each phase within the duty rows' 48 .. 52 %
    check(abs_r((d0 + d2) / 2.0 - 50.0) <= 2.0 * dstep && d0 >= 48.0 && d0 <= 52.0 && d2 >= 48.0 && d2 <= 52.0,
          $sformatf("corrected duty %.2f / %.2f %%: mean not within two code steps (2 x %.2f %%) of 50 %%, or one outside 48 .. 52 %%",
                    d0, d2, dstep));
    case_end($sformatf("%.0f %% in: %s in %0d word clocks, DCC %0d, corrected duty %.2f / %.2f %% (one code step %.2f %%), post %0d margin %0d mV",
                       din, ended(st), cyc, dcc, d0, d2, dstep, post, mgn));
    duty_pct = 50.0;
  endtask

  // ---- case 4: the closed channel (the calibration that cannot succeed)
  task automatic case_closed();
    logic [15:0] st;
    int n, dcc, post, mgn, cyc, cnt, nfail;
    case_begin(4, "closed_channel");
    lane_reset();
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(train_fail && !train_done, $sformatf("training did not end with train_fail (done %0d fail %0d)",
                                               train_done, train_fail));
    check(st[4:2] == 3'd2, $sformatf("fail cause %0d, expected 2", st[4:2]));
    check(cyc < TrainTimeout, $sformatf("failed after %0d word clocks, not before the time-out %0d",
                                        cyc, TrainTimeout));
    // the bench's own far end: every post code has errors at offset 0
    wr(ADccOvr, 16'(dcc));
    wr(ACtrl, 16'h001D);
    nfail = 0;
    for (int c = 0; c < 16; c++) begin
      wr(APostOvr, 16'(c));
      clocks(2);
      fe_count(0, cnt);
      if (cnt > 0) nfail++;
    end
    check(nfail == 16, $sformatf("only %0d of 16 post codes fail at offset 0 on the bench far end", nfail));
    case_end($sformatf("%s after %0d word clocks (time-out %0d), DCC %0d; bench far end: %0d of 16 codes fail at offset 0",
                       ended(st), cyc, TrainTimeout, dcc, nfail));
  endtask

  // ---- case 5: register reads and writes, overrides on the pins
  task automatic case_registers();
    logic [15:0] v;
    int nbad_therm, dcc0, post0;
    case_begin(5, "registers");
    dcc0 = int'(dcc_trim);           // the trained codes, to come back to
    post0 = int'($countones(post_therm));
    rd(AId, v);
    check(v == 16'hAD57, $sformatf("ID reads 0x%04h", v));
    wr(AId, 16'h1234);
    rd(AId, v);
    check(v == 16'hAD57, $sformatf("ID reads 0x%04h after a write", v));
    // round trips; unused bits read 0, restart reads 0 (not written here: it would train)
    // (writes out of range: case 15)
    wr(ACtrl, 16'h003D); rd(ACtrl, v);
    check(v == 16'h003D, $sformatf("CTRL wrote 0x003D, reads 0x%04h", v));
    wr(ACtrl, 16'h0011); rd(ACtrl, v);
    check(v == 16'h0011, $sformatf("CTRL wrote 0x0011, reads 0x%04h", v));
    wr(ADccOvr, 16'h0005); rd(ADccOvr, v);
    check(v == 16'h0005, $sformatf("DCC_OVR wrote 0x0005, reads 0x%04h", v));
    wr(ADccOvr, 16'h000A); rd(ADccOvr, v);
    check(v == 16'h000A, $sformatf("DCC_OVR wrote 0x000A, reads 0x%04h", v));
    wr(APostOvr, 16'h0009); rd(APostOvr, v);
    check(v == 16'h0009, $sformatf("POST_OVR wrote 0x0009, reads 0x%04h", v));
    wr(APostOvr, 16'h0006); rd(APostOvr, v);
    check(v == 16'h0006, $sformatf("POST_OVR wrote 0x0006, reads 0x%04h", v));
    // overrides reach the pins: dcc_trim, and post_therm as a thermometer
    wr(ADccOvr, 16'd5);
    wr(APostOvr, 16'd9);
    wr(ACtrl, 16'h001D);
    clocks(2);
    check(dcc_trim == 5'd5, $sformatf("DCC_OVR 5: dcc_trim %0d", dcc_trim));
    check(post_therm == 15'h01FF, $sformatf("POST_OVR 9: post_therm 0x%04h", post_therm));
    rd(ADccCode, v);
    check(v == 16'd5, $sformatf("DCC_CODE reads %0d under DCC_OVR 5", v));
    rd(APostCode, v);
    check(v == 16'd9, $sformatf("POST_CODE reads %0d under POST_OVR 9", v));
    nbad_therm = 0;
    for (int c = 0; c < 16; c++) begin
      wr(APostOvr, 16'(c));
      clocks(1);
      if (post_therm != 15'((1 << c) - 1)) nbad_therm++;
    end
    check(nbad_therm == 0, $sformatf("%0d of 16 post codes gave a wrong thermometer", nbad_therm));
    wr(ADccOvr, 16'd0);  clocks(1);
    check(dcc_trim == 5'd0, $sformatf("DCC_OVR 0: dcc_trim %0d", dcc_trim));
    wr(ADccOvr, 16'd31); clocks(1);
    check(dcc_trim == 5'd31, $sformatf("DCC_OVR 31: dcc_trim %0d", dcc_trim));
    // back to the trained codes
    wr(APostOvr, 16'h0000);
    wr(ADccOvr, 16'd16);
    wr(ACtrl, 16'h0011);
    clocks(2);
    check(int'(dcc_trim) == dcc0 && int'($countones(post_therm)) == post0,
          $sformatf("the trained codes %0d / %0d did not return after the overrides", dcc0, post0));
    case_end("CTRL, DCC_OVR, POST_OVR round trips, ID 0xAD57, overrides on dcc_trim and post_therm");
  endtask

  // ---- case 6: the PRBS7 checker: its lock, an injected error, zero words
  localparam int ZeroWords = 8;
  task automatic case_checker();
    logic [15:0] v0, v1, v2, v3, v4, lk0, lk1, lk2;
    case_begin(6, "checker");
    wr(ACtrl, 16'h0031);             // train_en, prbs_en, chk_en
    clocks(8);
    rd(AChkStat, lk0);
    check(lk0 == 16'd1, $sformatf("CHK_STAT %0d on PRBS7 words: the checker did not lock", lk0));
    wr(AChkErr, 16'h0000);           // clear (the word that locks counts none)
    clocks(8);
    rd(AChkErr, v0);
    check(v0 == 16'd0, $sformatf("CHK_ERR %0d on clean PRBS7 words", v0));
    @(posedge clk_word);
    flip_bit = 20;                   // one bit of the next word
    clocks(10);
    rd(AChkErr, v1);
    check(v1 == 16'd1, $sformatf("CHK_ERR %0d after one flipped bit, expected 1", v1));
    wr(AChkErr, 16'h5A5A);           // any value clears it
    clocks(2);
    rd(AChkErr, v2);
    check(v2 == 16'd0, $sformatf("CHK_ERR %0d after the clearing write", v2));
    // zero words: the first drops the lock, three more are still compared with the
    // expected words, the others and the PRBS7 word after them count 64 each; the
    // next PRBS7 word locks again
    @(posedge clk_word);
    zero_words = ZeroWords;
    clocks(ZeroWords);
    rd(AChkStat, lk1);
    clocks(12);
    rd(AChkErr, v3);
    rd(AChkStat, lk2);
    check(lk1 == 16'd0, $sformatf("CHK_STAT %0d at the end of %0d zero words: the lock held", lk1, ZeroWords));
    check(lk2 == 16'd1, $sformatf("CHK_STAT %0d after PRBS7 words again: no lock", lk2));
    check(int'(v3) >= (ZeroWords - 3) * 64 && int'(v3) <= (ZeroWords + 1) * 64,
          $sformatf("CHK_ERR %0d after %0d zero words, expected %0d .. %0d", v3, ZeroWords,
                    (ZeroWords - 3) * 64, (ZeroWords + 1) * 64));
    wr(AChkErr, 16'h0000);
    clocks(8);
    rd(AChkErr, v4);
    check(v4 == 16'd0, $sformatf("CHK_ERR %0d on clean PRBS7 words after the lock came back", v4));
    wr(ACtrl, 16'h0011);
    case_end($sformatf("CHK_STAT lock %0d, CHK_ERR %0d clean, %0d after one flipped bit, %0d after the write; %0d zero words: lock %0d, CHK_ERR %0d, lock again %0d, then %0d clean",
                       lk0, v0, v1, v2, ZeroWords, lk1, v3, lk2, v4));
  endtask

  // ---- case 15: register writes out of range: refused, REG_ERR says which field
  task automatic case_register_ranges();
    logic [15:0] v, e, st;
    int dcc0, post0;
    string seen;
    case_begin(15, "register_ranges");
    dcc0 = int'(dcc_trim);           // the trained codes, to come back to
    post0 = int'($countones(post_therm));
    wr(ARegErr, 16'h0000);
    rd(ARegErr, e);
    check(e == 16'h0000, $sformatf("REG_ERR 0x%04h after a clearing write", e));
    // overrides on the pins at known codes
    wr(ADccOvr, 16'd5);
    wr(APostOvr, 16'd9);
    wr(ACtrl, 16'h001D);             // train_en, dcc_ovr, post_ovr, prbs_en
    clocks(2);
    // DCC_OVR 0..31: 40 (the old cut drove code 8) and 32 are refused
    wr(ADccOvr, 16'd40); clocks(1);
    rd(ADccOvr, v); rd(ARegErr, e);
    check(v == 16'd5 && dcc_trim == 5'd5,
          $sformatf("DCC_OVR <- 40: DCC_OVR %0d, dcc_trim %0d, expected both 5", v, dcc_trim));
    check(e == 16'h0002, $sformatf("DCC_OVR <- 40: REG_ERR 0x%04h, expected 0x0002", e));
    seen = $sformatf("DCC_OVR <- 40: reads %0d, dcc_trim %0d, REG_ERR 0x%0h", v, dcc_trim, e);
    wr(ARegErr, 16'h1234);
    rd(ARegErr, e);
    check(e == 16'h0000, $sformatf("REG_ERR 0x%04h after a write of 0x1234", e));
    wr(ADccOvr, 16'd32); clocks(1);
    rd(ADccOvr, v); rd(ARegErr, e);
    check(v == 16'd5 && e == 16'h0002,
          $sformatf("DCC_OVR <- 32: DCC_OVR %0d, REG_ERR 0x%04h, expected 5 and 0x0002", v, e));
    seen = {seen, $sformatf("; <- 32: %0d, 0x%0h", v, e)};
    // POST_OVR 0..15: 16 (the old cut read 0 and turned the post tap off) is refused
    wr(APostOvr, 16'd16); clocks(1);
    rd(APostOvr, v); rd(ARegErr, e);
    check(v == 16'd9 && post_therm == 15'h01FF,
          $sformatf("POST_OVR <- 16: POST_OVR %0d, post_therm 0x%04h, expected 9 and 0x01FF", v, post_therm));
    check(e == 16'h0006, $sformatf("POST_OVR <- 16: REG_ERR 0x%04h, expected 0x0006 (sticky)", e));
    seen = {seen, $sformatf("; POST_OVR <- 16: reads %0d, post_therm 0x%0h, REG_ERR 0x%0h", v, post_therm, e)};
    // CTRL [7:0]: bit 8 refuses the whole write, its restart too
    wr(ACtrl, 16'h0113); clocks(3);
    rd(ACtrl, v); rd(ARegErr, e); rd(AStatus, st);
    check(v == 16'h001D, $sformatf("CTRL <- 0x0113: CTRL 0x%04h, expected 0x001D", v));
    check(e == 16'h0007, $sformatf("CTRL <- 0x0113: REG_ERR 0x%04h, expected 0x0007", e));
    check(st[11:8] == 4'd8 && st[0], $sformatf("CTRL <- 0x0113 started a training: STATUS 0x%04h", st));
    seen = {seen, $sformatf("; CTRL <- 0x0113: reads 0x%04h, REG_ERR 0x%0h, STATUS 0x%04h", v, e, st)};
    // DCC_OVR2 0..31: 32 is refused, its own REG_ERR bit [5]; phase 2's pins keep 5
    wr(ADccOvr0 + 6'd2, 16'd32); clocks(1);
    rd(ADccOvr0 + 6'd2, v); rd(ARegErr, e);
    check(v == 16'd5 && dcc_trim_all[14:10] == 5'd5 && e == 16'h0027,
          $sformatf("DCC_OVR2 <- 32: DCC_OVR2 %0d, phase 2's code %0d, REG_ERR 0x%04h, expected 5, 5, 0x0027",
                    v, dcc_trim_all[14:10], e));
    seen = {seen, $sformatf("; DCC_OVR2 <- 32: reads %0d, REG_ERR 0x%0h", v, e)};
    // the ends of the ranges are taken, no bit set
    wr(ARegErr, 16'hFFFF);
    wr(ADccOvr, 16'd31);
    wr(APostOvr, 16'd15);
    wr(ACtrl, 16'h003D);
    clocks(2);
    rd(ARegErr, e);
    check(e == 16'h0000 && dcc_trim == 5'd31 && post_therm == 15'h7FFF,
          $sformatf("DCC_OVR 31, POST_OVR 15, CTRL 0x003D: REG_ERR 0x%04h, dcc_trim %0d, post_therm 0x%04h",
                    e, dcc_trim, post_therm));
    seen = {seen, $sformatf("; DCC_OVR 31, POST_OVR 15, CTRL 0x003D: REG_ERR 0x%0h", e)};
    // back to the trained codes
    wr(APostOvr, 16'h0000);
    wr(ADccOvr, 16'd16);
    wr(ACtrl, 16'h0011);
    clocks(2);
    check(int'(dcc_trim) == dcc0 && int'($countones(post_therm)) == post0,
          $sformatf("the trained codes %0d / %0d did not return after the overrides", dcc0, post0));
    case_end(seen);
  endtask

  // ---- case 7: restart trains again to the same codes
  task automatic case_restart();
    logic [15:0] st;
    int n, dcc, post, mgn, cyc;
    bit cleared, tie;
    case_begin(7, "restart");
    wr(ACtrl, 16'h0013);             // restart with the reset's bits
    @(posedge clk_word);             // the start edge
    @(negedge clk_word);
    cleared = !train_done && !train_fail;
    check(cleared, "train_done or train_fail still set after the start edge");
    wait_end(EndLimit, n);
    n = n + 1;                       // the start edge counts too
    read_result(st, dcc, post, mgn, cyc);
    check(train_done && !train_fail, $sformatf("training did not end with train_done (done %0d fail %0d cause %0d)",
                                               train_done, train_fail, st[4:2]));
    check(cyc == n, $sformatf("TRAIN_CYCLES %0d, the bench counted %0d", cyc, n));
    // the same codes; another post code only in a tie: both of the largest margin
    // that the bench measured in case 1, at the same MARGIN
    tie = (post != nom_post) && (code_mgn[post] == nom_best) && (code_mgn[nom_post] == nom_best)
          && (mgn == nom_margin);
    check(dcc == nom_dcc && (post == nom_post || tie) && mgn == nom_margin,
          $sformatf("restart found DCC %0d post %0d margin %0d, the first training %0d / %0d / %0d",
                    dcc, post, mgn, nom_dcc, nom_post, nom_margin));
    case_end({$sformatf("%s again in %0d word clocks, DCC %0d post %0d margin %0d mV (first training %0d / %0d / %0d)",
                        ended(st), cyc, dcc, post, mgn, nom_dcc, nom_post, nom_margin),
              tie ? "; another code of the same largest margin (a tie)" : ""});
  endtask

  // ---- case 8: a noisy duty detector, NoiseTrials trainings of the duty loop
  int noisy_trials = 0, noisy_successes = 0;
  task automatic case_noisy_duty();
    logic [15:0] st, v;
    int n, dcc, cyc, n_at_nom, n_at_other, n_done_off, n_fail1, n_other, cyc_max, near0, flips0;
    real cyc_sum;
    case_begin(8, "noisy_duty");
    check(nom_kflip >= 1, "case 1 found no flip of the detector to judge the codes by");
    n_at_nom = 0; n_at_other = 0; n_done_off = 0; n_fail1 = 0; n_other = 0;
    cyc_max = 0; cyc_sum = 0.0;
    near0 = u_lane.u_dutydet.noise_near;
    flips0 = u_lane.u_dutydet.noise_flips;
    u_lane.u_dutydet.noise_state = 32'(NoiseSeed);
    u_lane.u_dutydet.noise_band_pct = NoiseBandPct;
    u_lane.u_dutydet.noise_p = NoiseP;
    tick_on = 1'b0;
    wr(ADccOvr, 16'd16);
    wr(APostOvr, 16'd0);
    for (int i = 0; i < NoiseTrials; i++) begin
      wr(ACtrl, 16'h0019 | 16'h0002);   // restart: train_en, post_ovr, prbs_en
      @(posedge clk_word);              // the start edge
      @(negedge clk_word);
      wait_end(EndLimit, n);
      rd(AStatus, st);
      rd(ADccCode, v); dcc = int'(v[4:0]);
      rd(ACycles, v);  cyc = int'(v);
      noisy_trials++;
      if (cyc > cyc_max) cyc_max = cyc;
      cyc_sum += real'(cyc);
      if (st[0] && !st[1]) begin
        if (dcc == nom_kflip - 1 || dcc == nom_kflip) begin
          noisy_successes++;
          if (dcc == nom_dcc) n_at_nom++;
          else n_at_other++;
        end else begin
          n_done_off++;
        end
      end else if (st[1] && st[4:2] == 3'd1) begin
        n_fail1++;
      end else begin
        n_other++;
      end
    end
    u_lane.u_dutydet.noise_p = 0.0;
    tick_on = 1'b1;
    wr(ACtrl, 16'h0011);
    check(noisy_trials == NoiseTrials, $sformatf("%0d of %0d trainings ran", noisy_trials, NoiseTrials));
    check(u_lane.u_dutydet.noise_flips - flips0 > 0, "the detector's noise inverted no decision");
    check(n_other == 0, $sformatf("%0d trainings ended neither train_done nor train_fail cause 1", n_other));
    case_end($sformatf("p %.2f within %.1f %% of the threshold, seed 0x%08h: %0d of %0d trainings train_done at the flip (%0d at the noiseless code %0d, %0d at the other code), %0d train_done at another code, %0d train_fail cause 1; word clocks mean %.0f, max %0d; %0d decisions near the flip, %0d inverted",
                       NoiseP, NoiseBandPct, NoiseSeed, noisy_successes, noisy_trials, n_at_nom, nom_dcc,
                       n_at_other, n_done_off, n_fail1, cyc_sum / real'(noisy_trials), cyc_max,
                       u_lane.u_dutydet.noise_near - near0, u_lane.u_dutydet.noise_flips - flips0));
  endtask

  // ---- the post search and its handshake (cases 9 to 14)
  // A training with CTRL.dcc_ovr set at the DCC code of case 1 (the post search alone):
  // restart, then wait for its end.
  task automatic train_post_only(output logic [15:0] st, output int post, output int mgn,
                                 output int cyc);
    int n, dcc;
    wr_codes(nom_codes);              // case 1's four codes
    wr(ACtrl, 16'h0017);              // restart: train_en, dcc_ovr, prbs_en
    @(posedge clk_word);              // the start edge
    @(negedge clk_word);
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
  endtask

  // back to the reset's CTRL and DCC_OVR, and train again as after reset (so the next
  // case starts from the trained lane)
  task automatic back_to_trained();
    logic [15:0] st;
    int n, dcc, post, mgn, cyc;
    wr(ADccOvr, 16'd16);
    wr(ACtrl, 16'h0013);
    @(posedge clk_word);
    @(negedge clk_word);
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(st[0] && dcc == nom_dcc && post == nom_post,
          $sformatf("training again after the case: %s, DCC %0d post %0d", ended(st), dcc, post));
  endtask

  // case 9: a far end that never locks: every code fails, and the cause says why
  task automatic case_never_locks();
    logic [15:0] st;
    int post, mgn, cyc;
    case_begin(9, "farend_never_locks");
    u_fe.lock_off = 1'b1;
    train_post_only(st, post, mgn, cyc);
    u_fe.lock_off = 1'b0;
    check(train_fail && !train_done, $sformatf("training ended %s, expected train_fail", ended(st)));
    check(st[4:2] == 3'd4, $sformatf("fail cause %0d, expected 4 (far end not locked)", st[4:2]));
    check(cyc < TrainTimeout, $sformatf("failed after %0d word clocks, not before the time-out", cyc));
    back_to_trained();
    case_end($sformatf("%s after %0d word clocks (the post search alone, DCC %0d), post %0d left",
                       ended(st), cyc, nom_dcc, post));
  endtask

  // case 10: CTRL.dcc_ovr set, and a restart while the third request is outstanding:
  // its answer comes after the restart with the old id and must be refused
  task automatic case_late_answer();
    logic [15:0] st;
    int n, dcc, post, mgn, cyc, refused0, nreq;
    logic [3:0] id0;
    case_begin(10, "late_answer_refused");
    refused0 = u_tx.u_train_seq.sva_refused_n;
    wr_codes(nom_codes);
    wr(ACtrl, 16'h0017);              // restart: the post search alone
    id0 = u_tx.u_train_seq.req_id_q;
    nreq = 0;
    n = 0;
    // the third request: the id has moved on by 3 from the one before the restart
    while (4'(u_tx.u_train_seq.req_id_q - id0) < 4'd3 && n < 200) begin @(negedge clk_word); n++; end
    check(n < 200, "the third request of the post search was not made");
    clocks(5);                        // the far end is counting its window
    check(int'(u_fe.bstate) != 0, "the far end was not busy with the request (S_POLL)");
    wr(ACtrl, 16'h0017);              // restart again, the request still outstanding
    @(posedge clk_word);
    @(negedge clk_word);
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(u_tx.u_train_seq.sva_refused_n - refused0 == 1,
          $sformatf("%0d answers refused, expected the one late answer",
                    u_tx.u_train_seq.sva_refused_n - refused0));
    check(train_done && !train_fail, $sformatf("training ended %s, expected train_done", ended(st)));
    check(post == nom_post && mgn == nom_margin,
          $sformatf("post %0d margin %0d mV after the restart, case 1 found %0d / %0d",
                    post, mgn, nom_post, nom_margin));
    back_to_trained();
    case_end($sformatf("restart with request %0d outstanding: %0d late answer refused; %s in %0d word clocks, post %0d margin %0d mV (case 1: %0d / %0d)",
                       id0 + 4'd3, u_tx.u_train_seq.sva_refused_n - refused0, ended(st), cyc,
                       post, mgn, nom_post, nom_margin));
  endtask

  // case 11: the far end's count varies from window to window by up to VaryMv
  localparam int VaryMv = 6;
  task automatic case_varying_count();
    logic [15:0] st;
    int post, mgn, cyc;
    case_begin(11, "count_varies");
    u_fe.vary_mv = real'(VaryMv);
    train_post_only(st, post, mgn, cyc);
    u_fe.vary_mv = 0.0;
    check(train_done && !train_fail, $sformatf("training ended %s, expected train_done", ended(st)));
    // each count reads the eye up to VaryMv smaller: the margin found is at most the
    // bench's, at least two STEPs under it, and the chosen code's margin is at least
    // two STEPs under the largest
    check(mgn <= code_mgn[post] && mgn >= code_mgn[post] - 2 * Step,
          $sformatf("MARGIN %0d mV, the bench measured %0d mV at code %0d", mgn, code_mgn[post], post));
    check(code_mgn[post] >= nom_best - 2 * Step,
          $sformatf("post code %0d has margin %0d mV, the largest is %0d mV", post, code_mgn[post], nom_best));
    back_to_trained();
    case_end($sformatf("counts taken up to %0d mV worse, seeded: %s in %0d word clocks, post %0d margin %0d mV (bench: %0d mV at that code, largest %0d), check at %0d mV",
                       VaryMv, ended(st), cyc, post, mgn, code_mgn[post], nom_best,
                       (mgn >= 8) ? mgn - 8 : 0));
  endtask

  // case 12: the near-threshold channel (12 dB): small eyes, the check clamped at 0
  task automatic case_near_threshold();
    logic [15:0] st;
    int n, dcc, post, mgn, cyc, cm[16], best, first_best, cn[4];
    string mlist;
    case_begin(12, "near_threshold");
    lane_reset();
    wait_end(EndLimit, n);
    read_result(st, dcc, post, mgn, cyc);
    check(train_done && !train_fail, $sformatf("training ended %s, expected train_done", ended(st)));
    check(n <= NominalLimit, $sformatf("train_done after %0d word clocks, above %0d", n, NominalLimit));
    // every post code's margin on the bench's far end, at the trained four codes
    read_codes(cn);
    wr_codes(cn);
    wr(ACtrl, 16'h001D);
    best = -1; mlist = "";
    for (int c = 0; c < 16; c++) begin
      wr(APostOvr, 16'(c));
      clocks(2);
      code_margin(cm[c]);
      if (cm[c] > best) best = cm[c];
      mlist = {mlist, $sformatf(" %0d", cm[c])};
    end
    first_best = -1;
    for (int c = 15; c >= 0; c--) if (cm[c] == best) first_best = c;
    check(best >= 0 && best <= 24, $sformatf("largest margin %0d mV: not a near-threshold channel", best));
    check(post == first_best && mgn == cm[post],
          $sformatf("post %0d MARGIN %0d mV; the bench: %0d mV at that code, the first of the largest (%0d mV) is %0d",
                    post, mgn, cm[post], best, first_best));
    wr(APostOvr, 16'h0000);
    wr(ADccOvr, 16'd16);
    wr(ACtrl, 16'h0011);
    case_end($sformatf("%s in %0d word clocks, DCC %0d, post %0d margin %0d mV, check at %0d mV; far-end eye %.2f mV; bench margins by code (mV, -1 none):%s",
                       ended(st), cyc, dcc, post, mgn, (mgn >= 8) ? mgn - 8 : 0, c_eye_mv, mlist));
  endtask

  // case 14: the far end never answers (it never gets the bus): fail cause 3 after
  // REQ_TIMEOUT word clocks of the first request
  task automatic case_far_end_silent();
    logic [15:0] st;
    int post, mgn, cyc, tmo0;
    case_begin(14, "farend_silent");
    tmo0 = u_tx.u_train_seq.sva_req_tmo_n;
    fe_mute = 1'b1;
    train_post_only(st, post, mgn, cyc);
    fe_mute = 1'b0;
    check(train_fail && st[4:2] == 3'd3, $sformatf("training ended %s, expected train_fail cause 3", ended(st)));
    check(cyc == 2 + ReqTimeout, $sformatf("failed after %0d word clocks, expected %0d (the start, the request, REQ_TIMEOUT)",
                                           cyc, 2 + ReqTimeout));
    check(u_tx.u_train_seq.sva_req_tmo_n - tmo0 == 1, "the request's time-out bound was not reached");
    back_to_trained();
    case_end($sformatf("%s after %0d word clocks (REQ_TIMEOUT %0d)", ended(st), cyc, ReqTimeout));
  endtask

  // case 13: the RTL's assertions over the run (their failures count in failures):
  // train_seq's and regs' handshake, state and bound checks (sva_*), and the
  // thermometer, unknown-output, register-range and checker-lock checks (a_*); in the
  // nominal run each a_* check must have passed at least once (compiled in and reached)
  task automatic case_assertions();
    int f_seq, f_regs, f_a, nzero;
    string hits;
    case_begin(13, "assertions");
    f_seq = int'(u_tx.u_train_seq.sva_fail_n);
    f_regs = int'(u_tx.u_regs.sva_fail_n);
    f_a = int'(u_tx.assert_fails + u_tx.u_regs.assert_fails + u_tx.u_prbs7.assert_fails);
    failures += f_seq + f_regs + f_a;
    if (f_seq + f_regs + f_a > 0)
      $display("  FAIL case 13 assertions: %0d RTL assertions failed (train_seq %0d, regs %0d, a_* %0d)",
               f_seq + f_regs + f_a, f_seq, f_regs, f_a);
    check(u_tx.u_train_seq.sva_taken_n > 0 && u_tx.u_train_seq.sva_state_n > 0
          && u_tx.u_regs.sva_fe_new_n > 0, "an assertion was never reached");
    check(u_tx.u_train_seq.sva_wait_max <= ReqTimeout && u_tx.u_train_seq.sva_train_max <= TrainTimeout,
          "a bound was passed");
    // tracking's assertions (a_track_rate, a_track_step, a_track_quiet) were reached:
    // steps checked, and edges of StDone with tracking off checked
    if (!closed_run && !near_run)
      check(u_tx.u_train_seq.sva_trk_steps_n > 0 && u_tx.u_train_seq.sva_trk_held_n > 0
            && u_tx.u_train_seq.sva_trk_gap_min >= TrackPeriod,
            $sformatf("tracking's assertions: %0d steps, %0d edges held, shortest gap %0d",
                      u_tx.u_train_seq.sva_trk_steps_n, u_tx.u_train_seq.sva_trk_held_n,
                      u_tx.u_train_seq.sva_trk_gap_min));
    // the codes' and the slot loop's assertions (a_code_step, a_code_range, a_code_count,
    // a_slot_bound) were reached: code changes and slot steps checked, within the bound
    if (!closed_run && !near_run)
      check(u_tx.u_train_seq.sva_code_n > 0 && u_tx.u_train_seq.sva_slot_steps_n > 0
            && u_tx.u_train_seq.sva_slot_max <= SlotSteps && u_tx.u_train_seq.sva_slt_steps_n > 0,
            $sformatf("the codes' assertions: %0d code changes, %0d slot steps (most %0d in one training), %0d slot tracking steps",
                      u_tx.u_train_seq.sva_code_n, u_tx.u_train_seq.sva_slot_steps_n,
                      u_tx.u_train_seq.sva_slot_max, u_tx.u_train_seq.sva_slt_steps_n));
    hits = $sformatf("a_therm %0d, a_known_word %0d, a_known_load %0d, a_refused %0d, a_taken %0d, a_reg_err %0d, a_lock_seq %0d, a_zero_word %0d, a_lock_acq %0d",
                     u_tx.a_therm_hits, u_tx.a_known_word_hits, u_tx.a_known_load_hits,
                     u_tx.u_regs.a_refused_hits, u_tx.u_regs.a_taken_hits,
                     u_tx.u_regs.a_reg_err_hits, u_tx.u_prbs7.a_lock_seq_hits,
                     u_tx.u_prbs7.a_zero_word_hits, u_tx.u_prbs7.a_lock_acq_hits);
    nzero = 0;
    if (!closed_run && !near_run) begin
      foreach (assert_hits[i]) if (assert_hits[i] == 0) nzero++;
      check(nzero == 0, $sformatf("%0d of the RTL's a_* assertions never passed a check (compiled out or not reached): %s",
                                  nzero, hits));
    end
    case_end($sformatf("%0d failed (train_seq %0d, regs %0d, a_* %0d); answers taken %0d, late answers refused %0d, FE_STAT writes %0d, edges checked %0d, longest wait %0d of REQ_TIMEOUT %0d (%0d requests timed out), longest training %0d of TRAIN_TIMEOUT %0d; tracking: %0d judgements, %0d steps checked (shortest gap %0d word clocks), %0d edges held checked; passed checks: %s; codes: %0d changes checked, %0d slot steps (most %0d in a training), %0d slot tracking steps",
                       f_seq + f_regs + f_a, f_seq, f_regs, f_a, u_tx.u_train_seq.sva_taken_n,
                       u_tx.u_train_seq.sva_refused_n, u_tx.u_regs.sva_fe_new_n,
                       u_tx.u_train_seq.sva_state_n, u_tx.u_train_seq.sva_wait_max, ReqTimeout,
                       u_tx.u_train_seq.sva_req_tmo_n, u_tx.u_train_seq.sva_train_max, TrainTimeout,
                       u_tx.u_train_seq.sva_trk_judged_n, u_tx.u_train_seq.sva_trk_steps_n,
                       u_tx.u_train_seq.sva_trk_gap_min, u_tx.u_train_seq.sva_trk_held_n, hits,
                       u_tx.u_train_seq.sva_code_n, u_tx.u_train_seq.sva_slot_steps_n,
                       u_tx.u_train_seq.sva_slot_max, u_tx.u_train_seq.sva_slt_steps_n));
  endtask

  // the passed checks of each RTL assertion, for case 13
  int unsigned assert_hits[9];
  always_comb begin
    assert_hits[0] = u_tx.a_therm_hits;
    assert_hits[1] = u_tx.a_known_word_hits;
    assert_hits[2] = u_tx.a_known_load_hits;
    assert_hits[3] = u_tx.u_regs.a_refused_hits;
    assert_hits[4] = u_tx.u_regs.a_taken_hits;
    assert_hits[5] = u_tx.u_regs.a_reg_err_hits;
    assert_hits[6] = u_tx.u_prbs7.a_lock_seq_hits;
    assert_hits[7] = u_tx.u_prbs7.a_zero_word_hits;
    assert_hits[8] = u_tx.u_prbs7.a_lock_acq_hits;
  end

  // ---- the run
  initial begin
    clocks(2);
    if (closed_run) begin
      case_closed();
    end else if (near_run) begin
      case_near_threshold();
    end else begin
      case_nominal();
      // +slot_only: case 1, then the slot cases alone (a development aid: the run's
      // figures are then not the bench's)
      if ($test$plusargs("slot_only")) begin
        case_slot_converge();
        case_slot_stuck();
        case_slot_range();
        case_slot_track();
        case_slot_offsets();
        $display("slot_only run: failures = %0d of cases %0d", failures, cases);
        $finish;
      end
      case_restart();
      case_registers();
      case_checker();
      case_far_end_silent();
      case_late_answer();
      case_never_locks();
      case_varying_count();
      case_register_ranges();
      case_duty(2, 45.0);
      case_duty(3, 55.0);
      case_noisy_duty();
      case_track_drift();
      case_track_data();
      case_track_stuck();
      case_track_off();
      case_slot_converge();
      case_slot_stuck();
      case_slot_range();
      case_slot_track();
      case_slot_offsets();
    end
    case_assertions();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    if (!closed_run && !near_run) begin
      $display("noisy_duty_trials = %0d", noisy_trials);
      $display("noisy_duty_successes = %0d", noisy_successes);
    end
    if (failures > 0) $fatal(1, "logic_tb: %0d failed checks", failures);
    $finish;
  end
endmodule
