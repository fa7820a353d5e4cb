// train_seq: the training sequencer of adsteer_tx, on the word clock. It closes two
// loops: the duty loop (DCC trim code from the duty detector's dd_up) and the
// post-tap search (post code from the error counts that the far end writes back
// through FE_STAT), each far-end request and the whole training under a time-out.
//
// Duty loop: start at DCC_OVR's code. A code is judged by DUTY_READS readings of
// dd_up (already synchronised), taken DUTY_GAP word clocks apart, the first one
// DUTY_SETTLE word clocks after the code change (DUTY_SETTLE_START for the start
// code); the code reads 1 when more than half of them are 1 (a majority). Walk: a
// code that reads 1 -> code - 1, 0 -> code + 1; stop at the first code F whose
// reading differs from the first code's. Check: judge the code before F again, then
// F again; it passes when the code before F reads as the first code did and F does
// not. Reaching code 0 (reading 1) or 31 (reading 0) without a flip: fail cause 1. A
// failed check is retried: the walk resumes at the code before F with fresh
// readings (it finds the flip again, one code further on or one code back), at most
// DUTY_RETRIES times; the next failed check is fail cause 1. The code left in use is
// the one of F and the code before it that reads dd_up = 0 (F when the loop came
// down from above, the code before F when it came up from below).
//
// Why these waits. The detector (spice/dutydet.sp) averages each phase in an RC
// filter of 44 kohm and 0.5 pF, RC = 22 ns. Its measured time constant of vp - vn:
// 25 .. 28 ns at tt_1v80_25C and about 34 ns at ss_1v71_85C (its header, block bench
// benches/blocks/dutydet_tb.sp, schematic); 25 .. 27 ns (tt), 27 .. 30 ns (ss) and
// 24 .. 30 ns (ff_1v89_0C) in the lane's clock path (benches/clockpath.py, schematic;
// the detector's header). The ss model run's 134 ns came from a three-point fit of a
// nearly straight wave, not from the filter. The waits are designed for 40 ns, a
// margin over the slowest of these that also covers a slower filter once the
// comparator is buffered from it (not yet measured). A reading carries the
// comparator's decision taken DUTY_SETTLE - 4 word clocks after dcc_trim took the
// code (one clock to the dcc_trim register, then the decision at the detector's
// clock edge, then two clocks of the synchroniser). At least 5 time constants are
// needed: 200 ns, 25 word clocks, DUTY_SETTLE >= 29. The default 32 gives 28 word
// clocks, 224 ns: 5.6 time constants at 40 ns (7.5 at 30 ns), so a one-code step (at
// most 43 mV of vp - vn, 1.2 % of duty, the detector's header) has settled to
// 0.16 mV, under 0.005 % of duty. The start code follows a change of up to 16 codes
// after a restart, or the filters' power-up state (vp = 0, vn = vdd):
// DUTY_SETTLE_START = 54 gives 50 word clocks, 400 ns, 10 time constants at 40 ns
// (1.8 V down to 0.08 mV). The DUTY_READS readings are separate evaluations of the
// clocked comparator, one every word clock, so the comparator's noise is independent
// at any DUTY_GAP of one clock or more; the filters' thermal noise, which is
// correlated over the time constant, is kT/C of 0.5 pF a node, 0.13 .. 0.14 mV rms
// on vp - vn (25 .. 85 C), about 1 % of the smallest one-code step (12 mV).
// Tracking (mission mode): after a training that ends in train_done, the duty loop
// goes on while state is StDone, CTRL.dcc_ovr is clear and CTRL.track_off is clear,
// without touching anything but the DCC code: training_o stays low (the line keeps
// the user's words), the post code, the margin, the flags and the counts stay as
// training left them. Every TRACK_PERIOD word clocks it judges the code in use as
// the loop does (DUTY_READS readings of dd_up, DUTY_GAP apart, a majority; the last
// reading of a judgement TRACK_PERIOD word clocks after the last reading of the one
// before). A judgement of 1 says down (code - 1), of 0 says up (code + 1); the code
// moves one step only when TRACK_AGREE judgements in a row say the same direction
// (one contrary judgement starts the count again at 1), and each step starts a new
// count. At code 0 (down) or 31 (up) it holds and sets track_limit, sticky until the
// next start. Clearing CTRL.dcc_ovr or CTRL.track_off starts a new period with a
// full settle wait and a count of 0; a start (restart) ends tracking until the next
// train_done and clears the steps and track_limit. A one-bit detector read at the
// code in use alone cannot tell a centred code from one that is a code low, so at
// rest the code alternates between the two codes either side of the detector's
// flip, each held TRACK_AGREE judgements (one code step of duty, about 0.6 % at tt).
// Why TRACK_PERIOD = 64 and TRACK_AGREE = 4. After a step the first reading of the
// next judgement comes TRACK_PERIOD - (DUTY_READS - 1) x DUTY_GAP = 56 word clocks
// later, so it carries the comparator's decision taken 52 word clocks (416 ns) after
// dcc_trim took the code: 10.4 time constants at the 40 ns the loop's waits are
// designed for (above), against the 5.6 of DUTY_SETTLE, so a one-code step (at most
// 43 mV of vp - vn) has settled to far under 0.01 mV before it is judged, and a
// judgement never mixes two codes (TRACK_PERIOD - (DUTY_READS - 1) x DUTY_GAP must
// exceed DUTY_SETTLE, checked at elaboration). TRACK_AGREE = 4 asks for four
// judgements over 2 us: a wrong majority near the flip (the logic bench's noisy
// detector gives about one in ten) moves the code only with four in a row, about
// 1e-4. A step takes TRACK_AGREE x TRACK_PERIOD = 256 word clocks (2.05 us): the six
// codes a change of temperature from 25 C to 0 C or 85 C asks for take 1536 word
// clocks, 8 % of 20 000, and the whole range (31 codes) 7936. Temperature moves in
// milliseconds, so the loop follows it with a wide margin.
// Post search: for code c = 0..15 request a far-end count at offset = best margin +
// STEP (0 while no code has passed); while it returns 0 errors from a locked far end,
// keep (c, offset) as the best and ask again at offset + STEP; on errors (or an
// answer that is not locked) go to the next code. No code with 0 errors at offset 0:
// fail cause 2 when some answer of the search was locked, else cause 4 (the far end
// never locked: its eye reading says nothing). Then set the best code and check it at
// its margin less CHECK_GUARD (0 when the margin is smaller): 0 errors, locked, or
// fail cause 2 (4 when not locked). Every count is the far end's over FE_WINDOW
// symbols, at least one period of its pattern (508 symbols): the far end's windows
// of one code count alike, so the search and the check see the same worst case.
// Why CHECK_GUARD = 2 STEP: the margin found is the largest multiple of STEP that
// passed, so the eye's edge lies anywhere from it to one STEP above; a check at the
// margin itself has no slack and a count a fraction of a mV worse fails it (the
// check failed so at ff with 256-symbol windows, notes/logic-train-check-margin.md).
// One STEP below leaves 0 .. STEP of slack; the second STEP covers a count that
// varies from window to window by up to a STEP (a receiver's noise; the logic
// bench's case 11 varies it by 6 mV), so the check fails only on a code whose eye
// really shrank. It costs nothing on an eye that opens: MARGIN keeps the margin found.
// Handshake: a request increments the 4-bit id fe_id_o (FE_CMD[15:12]) with
// fe_offset_o set; it is answered by a write of FE_STAT (fe_new_i, the clock after
// the write) whose id fe_id_i is that id. The id is never reset by a start, so an
// answer to a request of an earlier training (a restart while it was outstanding)
// carries an older id and is refused. No answer within REQ_TIMEOUT word clocks:
// fail cause 3. The whole training fails with cause 3 on its TRAIN_TIMEOUT-th word
// clock.
// train_done_o / train_fail_o: exactly one is set when training ends, both held
// until the next start (restart). train_cycles_o counts the word clock edges from
// the start edge to the ending edge, both included (saturating at 0xFFFF).
module train_seq #(
  parameter int unsigned DUTY_SETTLE       = 32,  // word clocks from a code change to its first reading
  parameter int unsigned DUTY_SETTLE_START = 54,  // the same for the start code
  parameter int unsigned DUTY_READS        = 9,   // readings a code, odd; the majority decides
  parameter int unsigned DUTY_GAP          = 1,   // word clocks between two readings, >= 1
  parameter int unsigned DUTY_RETRIES      = 7,   // failed checks retried before fail cause 1
  parameter int unsigned STEP              = 4,   // slicer offset step, mV (1 mV/LSB)
  parameter int unsigned CHECK_GUARD       = 8,   // the check's offset below the margin, mV
  parameter int unsigned REQ_TIMEOUT       = 64,  // word clocks for one far-end answer
  parameter int unsigned TRAIN_TIMEOUT     = 8000, // word clocks for the whole training, < 65536
  parameter int unsigned TRACK_PERIOD      = 64,  // tracking: word clocks between two judgements
  parameter int unsigned TRACK_AGREE       = 4    // tracking: judgements in a row for one step
) (
  input  logic        clk_i,            // word clock, 125 MHz
  input  logic        rst_ni,           // word-domain reset, active low
  input  logic        train_en_i,       // CTRL.train_en: start at the first clock after reset
  input  logic        restart_i,        // start again (one-clock pulse)
  input  logic        dcc_ovr_i,        // CTRL.dcc_ovr: skip the duty loop, use DCC_OVR
  input  logic        post_ovr_i,       // CTRL.post_ovr: skip the post search, use POST_OVR
  input  logic        track_off_i,      // CTRL.track_off: no tracking after train_done
  input  logic [4:0]  dcc_ovr_code_i,   // DCC_OVR, also the duty loop's first code
  input  logic [3:0]  post_ovr_code_i,  // POST_OVR
  input  logic        dd_up_i,          // duty detector, synchronised to the word clock
  input  logic        fe_new_i,         // FE_STAT was written by the clock before
  input  logic [3:0]  fe_id_i,          // FE_STAT[15:12], id of the request answered
  input  logic        fe_lock_i,        // FE_STAT[11], the far end locked on its window
  input  logic [10:0] fe_count_i,       // FE_STAT[10:0], errors of the answered window
  output logic [3:0]  fe_id_o,          // FE_CMD[15:12], incremented for each request
  output logic [7:0]  fe_offset_o,      // FE_CMD[7:0], slicer offset, mV
  output logic [4:0]  dcc_code_o,       // code in use (override or loop), combinational
  output logic [3:0]  post_code_o,      // code in use (override or search), combinational
  output logic [7:0]  margin_o,         // margin found at the chosen code, mV
  output logic [15:0] train_cycles_o,
  output logic        training_o,       // a training is running (forces PRBS7 on the line)
  output logic        train_done_o,
  output logic        train_fail_o,
  output logic [2:0]  fail_cause_o,     // 0 none, 1 duty, 2 post search, 3 time-out, 4 not locked
  output logic        duty_done_o,      // duty loop ended with its check passed, or skipped
  output logic        post_done_o,      // post search ended with its check passed, or skipped
  output logic [3:0]  state_o,
  output logic        track_on_o,       // tracking now: train_done, no dcc_ovr, no track_off
  output logic        track_limit_o,    // tracking asked for a step past code 0 or 31 (sticky)
  output logic        track_up_o,       // direction of the last tracking step: 1 up, 0 down
  output logic [7:0]  track_steps_o     // tracking steps since the last start (saturating)
);

  // the one timer counts down: settle and gap waits, and the far-end time-out
  localparam int unsigned TmrMax0 = (DUTY_SETTLE > REQ_TIMEOUT) ? DUTY_SETTLE : REQ_TIMEOUT;
  localparam int unsigned TmrMax1 = (DUTY_SETTLE_START > DUTY_GAP) ? DUTY_SETTLE_START : DUTY_GAP;
  localparam int unsigned TrackWait = TRACK_PERIOD - (DUTY_READS - 1) * DUTY_GAP;
  localparam int unsigned TmrMax2 = (TmrMax0 > TmrMax1) ? TmrMax0 : TmrMax1;
  localparam int unsigned TmrMax  = (TmrMax2 > TrackWait) ? TmrMax2 : TrackWait;
  localparam int unsigned AgW     = $clog2(TRACK_AGREE + 1);
  localparam int unsigned TmrW    = $clog2(TmrMax + 1);
  localparam int unsigned RdW     = $clog2(DUTY_READS + 1);
  localparam int unsigned RtW     = $clog2(DUTY_RETRIES + 1);
  localparam logic [TmrW-1:0] SettleLast  = TmrW'(DUTY_SETTLE - 1);
  localparam logic [TmrW-1:0] StartLast   = TmrW'(DUTY_SETTLE_START - 1);
  localparam logic [TmrW-1:0] GapLast     = TmrW'(DUTY_GAP - 1);
  localparam logic [TmrW-1:0] ReqLast     = TmrW'(REQ_TIMEOUT - 1);
  localparam logic [TmrW-1:0] TrackLast   = TmrW'(TrackWait - 1);
  localparam logic [AgW-1:0]  AgreeLast   = AgW'(TRACK_AGREE - 1);
  localparam logic [RdW-1:0]  ReadsLast   = RdW'(DUTY_READS - 1);
  localparam logic [RdW-1:0]  ReadsHalf   = RdW'(DUTY_READS / 2);
  localparam logic [RtW-1:0]  RetriesMax  = RtW'(DUTY_RETRIES);
  localparam logic [15:0]     TrainLast   = 16'(TRAIN_TIMEOUT - 1);
  localparam logic [8:0]      Step9       = 9'(STEP);
  localparam logic [7:0]      Guard8      = 8'(CHECK_GUARD);

  // a tracking judgement must see a settled code (see the header)
  if (TRACK_PERIOD < (DUTY_READS - 1) * DUTY_GAP + DUTY_SETTLE + 1) begin : g_bad_track_period
    $error("train_seq: TRACK_PERIOD %0d leaves no DUTY_SETTLE wait before a judgement",
           TRACK_PERIOD);
  end
  if (TRACK_AGREE < 1) begin : g_bad_track_agree
    $error("train_seq: TRACK_AGREE must be at least 1");
  end

  localparam logic [2:0] CauseNone = 3'd0;
  localparam logic [2:0] CauseDuty = 3'd1;
  localparam logic [2:0] CausePost = 3'd2;
  localparam logic [2:0] CauseTime = 3'd3;
  localparam logic [2:0] CauseLock = 3'd4;

  typedef enum logic [3:0] {
    StIdle      = 4'd0,  // no training: after reset with train_en low, until a restart
    StDuty      = 4'd1,  // duty loop: judge dcc_q, step or stop at a flip
    StDutyPrev  = 4'd2,  // duty check: judge the code before the flip again
    StDutyFlip  = 4'd3,  // duty check: judge the flip code again and compare
    StPostReq   = 4'd4,  // post search: request (post_q, off_q) with a new id
    StPostWait  = 4'd5,  // post search: wait for the far end's answer
    StCheckReq  = 4'd6,  // final check: request (best code, its margin - CHECK_GUARD)
    StCheckWait = 4'd7,  // final check: wait for the far end's answer
    StDone      = 4'd8,  // trained: train_done held until a restart
    StFail      = 4'd9   // failed: train_fail and the cause held until a restart
  } state_e;

  state_e          state_d, state_q;
  logic [TmrW-1:0] tmr_d, tmr_q;          // word clocks left in the current wait
  logic [RdW-1:0]  rdn_d, rdn_q;          // readings taken of the code under judgement
  logic [RdW-1:0]  ones_d, ones_q;        // readings of 1 among them
  logic [RtW-1:0]  retry_d, retry_q;      // failed checks of this training
  logic [15:0]     cyc_d, cyc_q;          // train_cycles
  logic            boot_d, boot_q;        // first clock after reset release
  logic [4:0]      dcc_d, dcc_q;          // duty loop code
  logic            first_d, first_q;      // first dd_up reading of the duty loop
  logic            first_vld_d, first_vld_q;
  logic            prev_rd_d, prev_rd_q;  // check: the judgement of the code before the flip
  logic [3:0]      post_d, post_q;        // post code under test, then the chosen one
  logic [7:0]      off_d, off_q;          // offset of the request, mV
  logic [3:0]      req_id_d, req_id_q;    // id of the last request (never reset by a start)
  logic            lock_seen_d, lock_seen_q;  // an answer of this search came locked
  logic            best_vld_d, best_vld_q;
  logic [3:0]      best_code_d, best_code_q;
  logic [7:0]      best_mgn_d, best_mgn_q;
  logic            done_d, done_q;
  logic            fail_d, fail_q;
  logic [2:0]      cause_d, cause_q;
  logic            duty_done_d, duty_done_q;
  logic            post_done_d, post_done_q;
  logic [AgW-1:0]  agree_d, agree_q;      // tracking: judgements in a row of direction tup_q
  logic            tup_d, tup_q;          // tracking: direction of that run, 1 up
  logic            last_up_d, last_up_q;  // tracking: direction of the last step
  logic [7:0]      steps_d, steps_q;      // tracking: steps since the last start
  logic            limit_d, limit_q;      // tracking: a step past the range was asked for

  // decisions of this clock, resolved after the state case
  logic            start, active, answered, passed;
  logic            duty_st;               // a duty state: readings are taken
  logic            rd_now;                // a reading of dd_up this clock
  logic [RdW-1:0]  ones_sum;              // readings of 1 with this one
  logic            judged;                // the code's last reading: its judgement is ready
  logic            jdg;                   // the judgement: the majority of the readings is 1
  logic            chk_fail;              // the check failed (or a flip left the range)
  logic [4:0]      resume;                // the code the walk resumes at after a failed check
  logic            go_post;               // the duty part is over: begin the post part
  logic            go_next;               // leave the current post code
  logic            fin_ok, fin_fail;
  logic [2:0]      fin_cause;
  logic            nx_vld;                // best so far, as go_next must see it
  logic            nx_lock;               // lock seen so far, as go_next must see it
  logic [7:0]      nx_mgn;
  logic [8:0]      off_next9, start_off9;
  logic            trk_on;                // tracking this clock
  logic            trk_dir;               // the judgement's direction, 1 up (a reading of 0)
  logic [AgW-1:0]  trk_cnt;               // judgements in a row of trk_dir, this one with them

  always_comb begin
    // defaults: hold every register, no decision
    state_d     = state_q;
    tmr_d       = tmr_q;
    rdn_d       = rdn_q;
    ones_d      = ones_q;
    retry_d     = retry_q;
    cyc_d       = cyc_q;
    boot_d      = 1'b0;
    dcc_d       = dcc_q;
    first_d     = first_q;
    first_vld_d = first_vld_q;
    prev_rd_d   = prev_rd_q;
    post_d      = post_q;
    off_d       = off_q;
    req_id_d    = req_id_q;
    lock_seen_d = lock_seen_q;
    best_vld_d  = best_vld_q;
    best_code_d = best_code_q;
    best_mgn_d  = best_mgn_q;
    done_d      = done_q;
    fail_d      = fail_q;
    cause_d     = cause_q;
    duty_done_d = duty_done_q;
    post_done_d = post_done_q;
    agree_d     = agree_q;
    tup_d       = tup_q;
    last_up_d   = last_up_q;
    steps_d     = steps_q;
    limit_d     = limit_q;
    trk_dir     = 1'b0;
    trk_cnt     = '0;
    go_post     = 1'b0;
    chk_fail    = 1'b0;
    resume      = dcc_q;
    go_next     = 1'b0;
    fin_ok      = 1'b0;
    fin_fail    = 1'b0;
    fin_cause   = CauseNone;
    nx_vld      = best_vld_q;
    nx_mgn      = best_mgn_q;
    nx_lock     = lock_seen_q;
    off_next9   = {1'b0, off_q} + Step9;
    start_off9  = '0;

    start    = restart_i | (boot_q & train_en_i);
    active   = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
    // an answer: FE_STAT written after the request, with the request's id
    answered = fe_new_i && (fe_id_i == req_id_q);
    passed   = fe_lock_i && (fe_count_i == 11'd0);

    // tracking: trained, and neither CTRL.dcc_ovr nor CTRL.track_off
    trk_on   = (state_q == StDone) && !dcc_ovr_i && !track_off_i;

    if (active) begin
      if (tmr_q != '0) tmr_d = tmr_q - 1'b1;
      cyc_d = (cyc_q == 16'hFFFF) ? cyc_q : cyc_q + 16'd1;
    end
    if (trk_on && (tmr_q != '0)) tmr_d = tmr_q - 1'b1;

    // readings: when the wait is over, one reading every DUTY_GAP clocks; the last
    // of DUTY_READS gives the judgement (a majority) and clears the counts
    duty_st  = (state_q == StDuty) || (state_q == StDutyPrev) || (state_q == StDutyFlip);
    rd_now   = (duty_st || trk_on) && (tmr_q == '0);
    ones_sum = ones_q + RdW'(dd_up_i);
    judged   = rd_now && (rdn_q == ReadsLast);
    jdg      = (ones_sum > ReadsHalf);
    if (rd_now) begin
      if (judged) begin
        rdn_d  = '0;
        ones_d = '0;
      end else begin
        rdn_d  = rdn_q + 1'b1;
        ones_d = ones_sum;
        tmr_d  = GapLast;
      end
    end

    unique case (state_q)
      StIdle, StFail: ;  // wait for a start

      StDone: begin
        if (!trk_on) begin
          // no tracking: hold a fresh period, so that tracking, when it resumes,
          // waits a whole settle for the code it finds
          tmr_d   = TrackLast;
          rdn_d   = '0;
          ones_d  = '0;
          agree_d = '0;
        end else if (judged) begin
          tmr_d   = TrackLast;
          trk_dir = !jdg;  // a reading of 1: the phase is high too long, code - 1
          trk_cnt = ((agree_q != '0) && (tup_q == trk_dir)) ? agree_q + 1'b1 : AgW'(1);
          tup_d   = trk_dir;
          agree_d = trk_cnt;
          if (trk_cnt > AgreeLast) begin
            agree_d = '0;  // TRACK_AGREE in a row: one step, or the end of the range
            if (trk_dir ? (dcc_q == 5'd31) : (dcc_q == 5'd0)) begin
              limit_d = 1'b1;
            end else begin
              dcc_d     = trk_dir ? dcc_q + 5'd1 : dcc_q - 5'd1;
              last_up_d = trk_dir;
              steps_d   = (steps_q == 8'hFF) ? steps_q : steps_q + 8'd1;
            end
          end
        end
      end

      StDuty: begin
        if (judged) begin
          tmr_d = SettleLast;
          if (first_vld_q && (jdg != first_q)) begin
            if (first_q ? (dcc_q == 5'd31) : (dcc_q == 5'd0)) begin
              chk_fail = 1'b1;  // a flip whose code before it lies outside the range
            end else begin
              // flip at dcc_q: check at the code before it first
              dcc_d   = first_q ? dcc_q + 5'd1 : dcc_q - 5'd1;
              state_d = StDutyPrev;
            end
          end else if (jdg ? (dcc_q == 5'd0) : (dcc_q == 5'd31)) begin
            fin_fail  = 1'b1;  // end of the range without a flip
            fin_cause = CauseDuty;
          end else begin
            first_d     = first_vld_q ? first_q : jdg;
            first_vld_d = 1'b1;
            dcc_d       = jdg ? dcc_q - 5'd1 : dcc_q + 5'd1;
          end
        end
      end

      StDutyPrev: begin
        if (judged) begin
          tmr_d     = SettleLast;
          prev_rd_d = jdg;
          dcc_d     = first_q ? dcc_q - 5'd1 : dcc_q + 5'd1;  // back to the flip code
          state_d   = StDutyFlip;
        end
      end

      StDutyFlip: begin
        if (judged) begin
          tmr_d = SettleLast;
          if ((prev_rd_q == first_q) && (jdg != first_q)) begin
            // of the two codes either side of the flip, keep the one that reads
            // dd_up = 0: the detector's threshold sits above 50 % (its systematic
            // offset is positive at every corner), so ending on its low side
            // centres the duty; from below (first reading 0) that is the code
            // before the flip, from above the flip code itself
            if (jdg) dcc_d = first_q ? dcc_q + 5'd1 : dcc_q - 5'd1;
            duty_done_d = 1'b1;
            go_post     = 1'b1;
          end else begin
            chk_fail = 1'b1;  // the check does not show the flip between the two codes
            resume   = first_q ? dcc_q + 5'd1 : dcc_q - 5'd1;  // the code before the flip
          end
        end
      end

      StPostReq: begin
        req_id_d = req_id_q + 4'd1;
        tmr_d   = ReqLast;
        state_d = StPostWait;
      end

      StPostWait: begin
        if (answered) begin
          lock_seen_d = lock_seen_q | fe_lock_i;
          nx_lock     = lock_seen_d;
          if (passed) begin
            best_vld_d  = 1'b1;
            best_code_d = post_q;
            best_mgn_d  = off_q;
            nx_vld      = 1'b1;
            nx_mgn      = off_q;
            if (off_next9[8]) begin
              go_next = 1'b1;  // the offset would leave its 8 bits
            end else begin
              off_d   = off_next9[7:0];
              state_d = StPostReq;
            end
          end else begin
            go_next = 1'b1;
          end
        end else if (tmr_q == '0) begin
          fin_fail  = 1'b1;
          fin_cause = CauseTime;
        end
      end

      StCheckReq: begin
        req_id_d = req_id_q + 4'd1;
        tmr_d   = ReqLast;
        state_d = StCheckWait;
      end

      StCheckWait: begin
        if (answered) begin
          if (passed) begin
            post_done_d = 1'b1;
            fin_ok      = 1'b1;
          end else begin
            fin_fail  = 1'b1;  // the chosen code failed its check, or the far end lost lock
            fin_cause = fe_lock_i ? CausePost : CauseLock;
          end
        end else if (tmr_q == '0) begin
          fin_fail  = 1'b1;
          fin_cause = CauseTime;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // a failed check: the walk resumes at the code before the flip with fresh
    // readings, DUTY_RETRIES times; then fail cause 1
    if (chk_fail) begin
      if (retry_q == RetriesMax) begin
        fin_fail  = 1'b1;
        fin_cause = CauseDuty;
      end else begin
        retry_d = retry_q + 1'b1;
        dcc_d   = resume;
        state_d = StDuty;
      end
    end

    // the duty part is over (or skipped): the post search, or the end
    if (go_post) begin
      if (post_ovr_i) begin
        post_done_d = 1'b1;
        fin_ok      = 1'b1;
      end else begin
        post_d      = 4'd0;
        off_d       = 8'd0;
        best_vld_d  = 1'b0;
        best_code_d = 4'd0;
        best_mgn_d  = 8'd0;
        lock_seen_d = 1'b0;
        state_d     = StPostReq;
      end
    end

    // next post code, or the final check of the best one
    if (go_next) begin
      start_off9 = nx_vld ? ({1'b0, nx_mgn} + Step9) : 9'd0;
      if ((post_q == 4'd15) || start_off9[8]) begin
        if (nx_vld) begin
          // the check asks for CHECK_GUARD less than the margin found (the guard
          // band, see the header); MARGIN keeps the margin found
          post_d  = best_code_d;
          off_d   = (nx_mgn >= Guard8) ? nx_mgn - Guard8 : 8'd0;
          state_d = StCheckReq;
        end else begin
          // no code gives 0 errors at offset 0: the eye is closed when the far end
          // locked on some code, else the far end never locked
          fin_fail  = 1'b1;
          fin_cause = nx_lock ? CausePost : CauseLock;
        end
      end else begin
        post_d  = post_q + 4'd1;
        off_d   = start_off9[7:0];
        state_d = StPostReq;
      end
    end

    // training time-out: on its TRAIN_TIMEOUT-th clock, unless it ends there anyway
    if (active && (cyc_q == TrainLast) && !fin_ok && !fin_fail) begin
      fin_fail  = 1'b1;
      fin_cause = CauseTime;
    end

    if (fin_ok) begin
      done_d  = 1'b1;
      state_d = StDone;
      tmr_d   = TrackLast;  // tracking's first judgement comes a whole period later
      rdn_d   = '0;
      ones_d  = '0;
      agree_d = '0;
    end
    if (fin_fail) begin
      fail_d  = 1'b1;
      cause_d = fin_cause;
      state_d = StFail;
    end

    // a start wins over everything: the duty loop from DCC_OVR's code, or the post part
    if (start) begin
      tmr_d       = StartLast;
      rdn_d       = '0;
      ones_d      = '0;
      retry_d     = '0;
      cyc_d       = 16'd1;
      dcc_d       = dcc_ovr_code_i;
      first_vld_d = 1'b0;
      first_d     = 1'b0;
      prev_rd_d   = 1'b0;
      post_d      = 4'd0;
      off_d       = 8'd0;
      best_vld_d  = 1'b0;
      best_code_d = 4'd0;
      best_mgn_d  = 8'd0;
      lock_seen_d = 1'b0;
      done_d      = 1'b0;
      fail_d      = 1'b0;
      cause_d     = CauseNone;
      duty_done_d = 1'b0;
      post_done_d = 1'b0;
      agree_d     = '0;
      tup_d       = 1'b0;
      last_up_d   = 1'b0;
      steps_d     = 8'd0;
      limit_d     = 1'b0;
      state_d     = StDuty;
      if (dcc_ovr_i) begin
        duty_done_d = 1'b1;
        if (post_ovr_i) begin
          post_done_d = 1'b1;
          done_d      = 1'b1;
          state_d     = StDone;
        end else begin
          state_d = StPostReq;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      tmr_q       <= '0;
      rdn_q       <= '0;
      ones_q      <= '0;
      retry_q     <= '0;
      cyc_q       <= '0;
      boot_q      <= 1'b1;
      dcc_q       <= 5'd16;
      first_q     <= 1'b0;
      first_vld_q <= 1'b0;
      prev_rd_q   <= 1'b0;
      post_q      <= 4'd0;
      off_q       <= 8'd0;
      req_id_q    <= 4'd0;
      lock_seen_q <= 1'b0;
      best_vld_q  <= 1'b0;
      best_code_q <= 4'd0;
      best_mgn_q  <= 8'd0;
      done_q      <= 1'b0;
      fail_q      <= 1'b0;
      cause_q     <= CauseNone;
      duty_done_q <= 1'b0;
      post_done_q <= 1'b0;
      agree_q     <= '0;
      tup_q       <= 1'b0;
      last_up_q   <= 1'b0;
      steps_q     <= 8'd0;
      limit_q     <= 1'b0;
    end else begin
      state_q     <= state_d;
      tmr_q       <= tmr_d;
      rdn_q       <= rdn_d;
      ones_q      <= ones_d;
      retry_q     <= retry_d;
      cyc_q       <= cyc_d;
      boot_q      <= boot_d;
      dcc_q       <= dcc_d;
      first_q     <= first_d;
      first_vld_q <= first_vld_d;
      prev_rd_q   <= prev_rd_d;
      post_q      <= post_d;
      off_q       <= off_d;
      req_id_q    <= req_id_d;
      lock_seen_q <= lock_seen_d;
      best_vld_q  <= best_vld_d;
      best_code_q <= best_code_d;
      best_mgn_q  <= best_mgn_d;
      done_q      <= done_d;
      fail_q      <= fail_d;
      cause_q     <= cause_d;
      duty_done_q <= duty_done_d;
      post_done_q <= post_done_d;
      agree_q     <= agree_d;
      tup_q       <= tup_d;
      last_up_q   <= last_up_d;
      steps_q     <= steps_d;
      limit_q     <= limit_d;
    end
  end

  assign fe_id_o        = req_id_q;
  assign fe_offset_o    = off_q;
  assign dcc_code_o     = dcc_ovr_i ? dcc_ovr_code_i : dcc_q;
  assign post_code_o    = post_ovr_i ? post_ovr_code_i : post_q;
  assign margin_o       = best_mgn_q;
  assign train_cycles_o = cyc_q;
  assign training_o     = active;
  assign train_done_o   = done_q;
  assign train_fail_o   = fail_q;
  assign fail_cause_o   = cause_q;
  assign duty_done_o    = duty_done_q;
  assign post_done_o    = post_done_q;
  assign state_o        = state_q;
  assign track_on_o     = trk_on;
  assign track_limit_o  = limit_q;
  assign track_up_o     = last_up_q;
  assign track_steps_o  = steps_q;

`ifndef SYNTHESIS
  // ---------------------------------------------------------------- assertions
  // Checked at every rising edge out of reset (immediate assertions in a clocked
  // block, so that Verilator with --assert and Icarus both run them). Each failure
  // prints an error and adds to sva_fail_n, which a bench reads; the sva_*_n
  // counts show that each assertion was reached (docs/registers.md, "Assertions").
  int unsigned sva_fail_n;     // failed assertions
  int unsigned sva_taken_n;    // answers taken (a_answer_id)
  int unsigned sva_refused_n;  // FE_STAT writes refused while waiting: another id
  int unsigned sva_state_n;    // edges whose state and step were checked
  int unsigned sva_wait_n;     // clocks in the current wait for an answer
  int unsigned sva_wait_max;   // longest wait seen (a_req_bound)
  int unsigned sva_req_tmo_n;  // requests that ran to their time-out
  int unsigned sva_train_max;  // longest training seen, word clocks (a_train_bound)
  int unsigned sva_trk_judged_n;  // tracking judgements
  int unsigned sva_trk_steps_n;   // tracking steps checked (a_track_rate, a_track_step)
  int unsigned sva_trk_held_n;    // edges of StDone without tracking checked (a_track_quiet)
  int unsigned sva_trk_gap;       // word clocks since the last tracking step (or the start)
  int unsigned sva_trk_gap_min;   // shortest gap seen between two tracking steps
  initial begin
    sva_fail_n = 0; sva_taken_n = 0; sva_refused_n = 0; sva_state_n = 0;
    sva_wait_n = 0; sva_wait_max = 0; sva_req_tmo_n = 0; sva_train_max = 0;
    sva_trk_judged_n = 0; sva_trk_steps_n = 0; sva_trk_held_n = 0;
    sva_trk_gap = TRACK_PERIOD; sva_trk_gap_min = 32'hFFFF_FFFF;
  end
  logic        sva_trk_step;   // a tracking step at this edge
  logic        sva_trk_moved;  // the code or the post part changed in StDone (no start)
  assign sva_trk_moved = (state_q == StDone) && !start
                         && ((dcc_d != dcc_q) || (post_d != post_q) || (off_d != off_q)
                             || (best_mgn_d != best_mgn_q) || (state_d != StDone));
  assign sva_trk_step  = (state_q == StDone) && !start && (dcc_d != dcc_q);
  logic        sva_wait;
  logic        sva_step_ok;

  assign sva_wait = (state_q == StPostWait) || (state_q == StCheckWait);

  // the successors of each state; a start goes to the duty loop, the post search or done
  always_comb begin
    unique case (state_q)
      StIdle:      sva_step_ok = (state_d == StIdle);
      StDuty:      sva_step_ok = (state_d == StDuty) || (state_d == StDutyPrev)
                                 || (state_d == StPostReq) || (state_d == StDone)
                                 || (state_d == StFail);
      StDutyPrev:  sva_step_ok = (state_d == StDutyPrev) || (state_d == StDutyFlip)
                                 || (state_d == StFail);
      StDutyFlip:  sva_step_ok = (state_d == StDutyFlip) || (state_d == StDuty)
                                 || (state_d == StPostReq) || (state_d == StDone)
                                 || (state_d == StFail);
      StPostReq:   sva_step_ok = (state_d == StPostWait) || (state_d == StFail);
      StPostWait:  sva_step_ok = (state_d == StPostWait) || (state_d == StPostReq)
                                 || (state_d == StCheckReq) || (state_d == StFail);
      StCheckReq:  sva_step_ok = (state_d == StCheckWait) || (state_d == StFail);
      StCheckWait: sva_step_ok = (state_d == StCheckWait) || (state_d == StDone)
                                 || (state_d == StFail);
      StDone:      sva_step_ok = (state_d == StDone);
      StFail:      sva_step_ok = (state_d == StFail);
      default:     sva_step_ok = 1'b0;
    endcase
    if (start) sva_step_ok = (state_d == StDuty) || (state_d == StPostReq) || (state_d == StDone);
  end

  always @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sva_wait_n <= 0;
    end else if (rst_ni === 1'b1) begin   // (not while the reset is still unknown)
      sva_state_n <= sva_state_n + 1;
      // a_answer_id: an answer is taken only from a write of FE_STAT made after the
      // request, carrying the current request's id (a late answer is refused)
      if (sva_wait && answered) sva_taken_n <= sva_taken_n + 1;
      if (sva_wait && fe_new_i && (fe_id_i != req_id_q)) sva_refused_n <= sva_refused_n + 1;
      a_answer_id: assert (!(sva_wait && answered) || (fe_new_i && fe_id_i == fe_id_o))
        else begin
          $error("train_seq: answer taken with FE_STAT id %0d, request id %0d", fe_id_i, fe_id_o);
          sva_fail_n <= sva_fail_n + 1;
        end
      // a_state_legal: the state is one of the ten, and done / fail agree with it
      a_state_legal: assert ((state_q <= StFail) && (done_q == (state_q == StDone))
                             && (fail_q == (state_q == StFail)))
        else begin
          $error("train_seq: state %0d with done %0d fail %0d", state_q, done_q, fail_q);
          sva_fail_n <= sva_fail_n + 1;
        end
      // a_state_step: every step is one the sequence allows
      a_state_step: assert (sva_step_ok)
        else begin
          $error("train_seq: step from state %0d to %0d", state_q, state_d);
          sva_fail_n <= sva_fail_n + 1;
        end
      // a_req_bound: no wait for an answer lasts more than REQ_TIMEOUT word clocks
      if (sva_wait) begin
        if (sva_wait_n + 1 > sva_wait_max) sva_wait_max <= sva_wait_n + 1;
        if (!answered && (tmr_q == '0)) sva_req_tmo_n <= sva_req_tmo_n + 1;
      end
      sva_wait_n <= (sva_wait && (state_d == state_q)) ? sva_wait_n + 1 : 0;
      a_req_bound: assert (!sva_wait || (sva_wait_n < REQ_TIMEOUT))
        else begin
          $error("train_seq: %0d word clocks waiting for an answer", sva_wait_n + 1);
          sva_fail_n <= sva_fail_n + 1;
        end
      // a_train_bound: a training ends by its TRAIN_TIMEOUT-th word clock
      // (cyc_q + 1: the word clocks of the training with this one, TRAIN_CYCLES if it ends here)
      if (active && (32'(cyc_q) + 1 > sva_train_max)) sva_train_max <= 32'(cyc_q) + 1;
      a_train_bound: assert (!active || (32'(cyc_q) + 1 <= TRAIN_TIMEOUT))
        else begin
          $error("train_seq: training still running at word clock %0d", cyc_q);
          sva_fail_n <= sva_fail_n + 1;
        end
      // tracking (mission mode): a_track_rate, at most one step a TRACK_PERIOD;
      // a_track_step, a step moves the code by one within 0..31 (never a wrap) and
      // touches nothing of the post part; a_track_quiet, no step and no change of the
      // codes while training runs (the duty loop's own steps aside), after a
      // train_fail, or in StDone with CTRL.dcc_ovr or CTRL.track_off set, and tracking
      // never sets training_o
      if (trk_on && judged) sva_trk_judged_n <= sva_trk_judged_n + 1;
      if (start) sva_trk_gap <= TRACK_PERIOD;
      else if (sva_trk_step) sva_trk_gap <= 1;
      else if (sva_trk_gap < 32'hFFFF_FFFF) sva_trk_gap <= sva_trk_gap + 1;
      if (sva_trk_step) begin
        sva_trk_steps_n <= sva_trk_steps_n + 1;
        if (sva_trk_gap < sva_trk_gap_min) sva_trk_gap_min <= sva_trk_gap;
      end
      a_track_rate: assert (!sva_trk_step || (sva_trk_gap >= TRACK_PERIOD))
        else begin
          $error("train_seq: tracking step %0d word clocks after the last one", sva_trk_gap);
          sva_fail_n <= sva_fail_n + 1;
        end
      a_track_step: assert (!sva_trk_step
                            || (trk_on && ((32'(dcc_d) == 32'(dcc_q) + 1)
                                           || (32'(dcc_d) + 1 == 32'(dcc_q)))
                                && (post_d == post_q) && (off_d == off_q)
                                && (state_d == StDone) && !training_o))
        else begin
          $error("train_seq: tracking step from code %0d to %0d (post %0d to %0d)",
                 dcc_q, dcc_d, post_q, post_d);
          sva_fail_n <= sva_fail_n + 1;
        end
      if ((state_q == StDone) && !trk_on && !start) sva_trk_held_n <= sva_trk_held_n + 1;
      a_track_quiet: assert (start || !((state_q == StDone) && !trk_on && sva_trk_moved)
                             && !((state_q == StFail) && (dcc_d != dcc_q))
                             && !(trk_on && training_o))
        else begin
          $error("train_seq: code %0d to %0d in state %0d without tracking (dcc_ovr %0d, track_off %0d)",
                 dcc_q, dcc_d, state_q, dcc_ovr_i, track_off_i);
          sva_fail_n <= sva_fail_n + 1;
        end
    end
  end
`endif

endmodule
