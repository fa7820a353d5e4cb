// train_seq: the training sequencer of adsteer_tx, on the word clock. It closes three
// loops: the duty loop (one common DCC code on the four phases from the duty
// detectors dd_up and dd_up90), the slot loop (the four phases' own codes from the
// slot detectors A, B and Q) and the post-tap search (post code from the error counts
// that the far end writes back through FE_STAT), each far-end request and the whole
// training under a time-out.
//
// The codes: c0, c1, c2, c3, the DCC codes of phases 0, 90, 180 and 270 (dcc_code_o
// [5q+4:5q]), each 0..31. A DCC moves only the falling edge of its phase, a higher
// code later (about 0.6 % of the period a code at tt), so phase q's code moves
// handover h_q (the midpoint of p_q+1's rise and p_q's fall) alone, by half its
// fall's shift. Every step of every loop moves a code by one (the duty loop and the
// common tracking move all four together, the slot loop and the slot tracking one).
//
// Duty loop: start at the four override codes (DCC_OVR0..3, all DCC_OVR's after a
// write of it) and move all four together. A code is judged by DUTY_READS readings,
// taken DUTY_GAP word clocks apart, the first one DUTY_SETTLE word clocks after the
// code change (DUTY_SETTLE_START for the start code); the readings alternate between
// dd_up (the detector on k0 and k180) and dd_up90 (on k90 and k270), dd_up first, so
// the nine readings hold five of one and four of the other; the code reads 1 when
// more than half of them are 1 (a majority). Walk: a code that reads 1 -> code - 1,
// 0 -> code + 1; stop at the first code F whose reading differs from the first
// code's. Check: judge the code before F again, then F again; it passes when the code
// before F reads as the first code did and F does not. Reaching the end of the range
// (a code at 0 reading 1, or at 31 reading 0) without a flip: fail cause 1. A failed
// check is retried: the walk resumes at the code before F with fresh readings (it
// finds the flip again, one code further on or one code back), at most DUTY_RETRIES
// times; the next failed check is fail cause 1. The code left in use is the one of F
// and the code before it that reads 0 (F when the loop came down from above, the code
// before F when it came up from below).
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
//
// Slot loop (after the duty loop's check passed): the three slot detectors on the
// pulses, sd_up[0] A: 1 when avg(p1|p2) > avg(p3|p0), that is h2 - h0 > T/2; sd_up[1]
// B: h3 - h1 > T/2; sd_up[2] Q: slots 0 + 2 wider than slots 1 + 3, that is
// h0 + h2 > h1 + h3. All three at their zero make the four slots equal. Each
// detector has one code of its own, which moves one handover alone (phase k's fall
// moves h_k by about 3 ps a code); phase 0's code is the reference and never moves:
//   A reads 1 -> c2 - 1, 0 -> c2 + 1   (A = 2 (h2 - h0 - T/2))
//   B reads 1 -> c3 - 1, 0 -> c3 + 1   (B = 2 (h3 - h1 - T/2))
//   Q reads 1 -> c1 + 1, 0 -> c1 - 1   (Q = 2 ((h0 + h2) - (h1 + h3)); with B holding
//                                       h3 - h1, h1 and h3 move together, so c1 alone)
// They are judged in turn, A, B, Q, A, ... (a round: A, B, Q), each judgement as a
// duty code's (DUTY_SETTLE after the last code change, DUTY_READS readings DUTY_GAP
// apart, a majority), and each judgement steps its own code by one. A detector has
// settled in a round when its step of that round or of the round before went the
// other way from the step before it (a reversal in its last two steps). A pass ends
// at the end of a round (Q's judgement) when all three have settled in this round
// and in the two rounds before (that judgement makes no step). Why a reversal in
// two steps and not in one: a detector whose reading at its zero follows the
// filters' history (the model's detector on its 1 ps edge grid sits exactly at zero
// there; a real comparator's hysteresis does the same) walks two steps each way
// about its zero (up, up, down, down) and reverses only every other round, so a
// rule on the latest step alone never ends (bench duty at tt on the model, 45 %
// injected: fail cause 5 with all three dithering so over 20 .. 22). Why three
// rounds: Q's steps of c1 move B's quantity (h3 - h1) as much as Q's, so one
// reversal of B can come from Q's step and not from B's own zero; settled in three
// rounds in a row, each detector has reversed at least twice within its last four
// steps while the others dithered about theirs, and the codes left are one code
// from each detector's flip (two codes in the two-step dither). Fail
// cause 5 (a detector never settled; a stuck detector ends here): a judgement that
// does not end the pass after SLOT_STEPS steps of that pass. Fail cause 6 (out of
// code range): a step that would take its code past 0 or 31 (the codes hold).
// Chopping. The detectors have an input swap, sd_chop_o (their chop pin): with chop
// = 1 their two sides' inputs are exchanged, so the signal's sign flips while the
// comparator's offset keeps its sign. The loop runs two passes: pass 1 with chop = 0,
// then pass 2 with chop = 1 from pass 1's codes, the readings inverted (a reading of
// 0 in chop 1 means what a 1 means in chop 0). A detector's flip point lies at
// +offset in one state and at -offset in the other, so pass 1 ends about +offset
// from the zero and pass 2 about -offset: the codes kept are the two passes' mean
// per phase, rounded to a code: half a code rounds down for phase 90 (Q's code) and
// up for phases 180 and 270, so that the ties of c1 and c3, which move Q's quantity
// the same way, do not add up in it (a tie leaves its handover 1.5 ps from the
// mean, against the +-offset that chopping removes, several codes on a real
// detector). The mean is set one code by one, one code a clock (state
// StSlotMean: the codes' one-step assertions hold), then the common mode is
// re-centred: the duty loop again from the codes there (all four codes moved
// together, on both duty detectors, with its check and retries), so the mean duty
// is where the duty loop put it; a common step moves every handover alike and
// leaves the slots as they are. slot_p1_o / slot_p2_o hold the two passes' end
// codes of phases 1, 2, 3 (SLOT_P1, SLOT_P2: their difference is each detector's
// offset in codes, twice over).
// Why its waits and bound. The slot detector is the duty detector's filter and
// comparator on two pulse pairs (the same RC, the model's slotdet_rnm takes
// dutydet_tau_s), and its one-code step is of the same size (0.6 % of the period),
// so DUTY_SETTLE and DUTY_READS hold for it as for the duty loop; after the chop
// swap the filters start from the other side, so pass 2's first judgement waits
// DUTY_SETTLE_START. Under the kit's mismatch the copies' rising edges differ by up
// to about +-8 ps: A's and B's quantities start up to 2 x 16 ps, 5 of their 6 ps
// steps, from zero; Q near zero. Five steps and three settled rounds, three
// judgements a round: about 26 steps a pass; SLOT_STEPS = 32 a pass leaves a fifth
// more. Why not more: a stuck detector walks its own code one step a round, so
// with SLOT_STEPS = 32 it moves 11 codes before fail cause 5; from a common code
// 11 or more codes from the range's end (the duty loop's code at 50 % in, 13 at tt
// on the model) it fails by cause 5, nearer to the end by cause 6 (both end the
// training in train_fail). A training at tt on the model (bench model) takes the duty loop
// (780 .. 860 word clocks), two passes of 40-clock judgements and the re-centre:
// train_cycles is reported by bench model against the specification's 4000.
//
// Tracking (mission mode): after a training that ends in train_done, the loops go
// on while state is StDone, CTRL.dcc_ovr is clear and CTRL.track_off is clear,
// without touching anything but the DCC codes: training_o stays low (the line keeps
// the user's words), the post code, the margin, the flags and the counts stay as
// training left them. Every TRACK_PERIOD word clocks it takes DUTY_READS readings
// DUTY_GAP apart of both duty detectors and of one slot detector, A, B and Q in
// turn (round robin, one a period), and judges each by its majority. Common mode:
// both duty detectors at 1 say down (all four codes - 1), both at 0 say up (all
// + 1); a disagreement (one 1, one 0) says nothing and ends the run. After the slot
// loop the two pairs' duties differ on purpose (their handovers moved apart), so at
// rest the two detectors read differently and the common code holds; the common
// mode moves one step only when TRACK_AGREE judgements in a row agree on the same
// direction, and each step starts a new count. Slot detectors: sd_chop_o toggles at
// every period's judgement, so with three detectors in turn each detector is judged
// alternately in chop 0 and chop 1 (its readings inverted in chop 1); each has its
// own run of judgements of the same direction, and TRACK_AGREE (at least 2) in a
// row, which then cover both chop states, step its own code by one as the slot
// loop's rule gives. Within +-offset of its zero a detector's judgement follows the
// chop state (its offset), so it alternates and never reaches TRACK_AGREE: the
// code holds where the chopped loop put it instead of following the offset. With
// CTRL.slot_track_off set, or CTRL.track_off, the slot detectors are judged but
// never counted. At most one step a period: when both are due in one period the
// common mode steps and the slot detector's count stays one short, so its next
// agreeing judgement steps. A step that would take a code past 0 or 31 holds and
// sets track_limit, sticky until the next start. Clearing CTRL.dcc_ovr or
// CTRL.track_off starts a new period with a full settle wait, counts of 0 and chop
// 0; a start (restart) ends tracking until the next train_done and clears the
// steps and track_limit. A one-bit detector read at the codes in use alone cannot
// tell a centred code from one that is a code low, so at rest the common code may
// alternate between the two codes either side of the detectors' flips, each held
// TRACK_AGREE judgements (one code step of duty, about 0.6 % at tt).
// Why TRACK_PERIOD = 64 and TRACK_AGREE = 4. After a step (or a chop toggle) the
// first reading of the next judgement comes TRACK_PERIOD - (DUTY_READS - 1) x
// DUTY_GAP = 56 word clocks later, so it carries the comparator's decision taken 52
// word clocks (416 ns) after dcc_trim took the code: 10.4 time constants at the 40
// ns the loop's waits are designed for (above), against the 5.6 of DUTY_SETTLE, so a
// one-code step (at most 43 mV of vp - vn) has settled to far under 0.01 mV before
// it is judged, and a judgement never mixes two codes (TRACK_PERIOD - (DUTY_READS -
// 1) x DUTY_GAP must exceed DUTY_SETTLE, checked at elaboration). TRACK_AGREE = 4
// asks for four judgements over 2 us: a wrong majority near the flip (the logic
// bench's noisy detector gives about one in ten) moves the code only with four in a
// row, about 1e-4. A common step takes TRACK_AGREE x TRACK_PERIOD = 256 word clocks
// (2.05 us): the six codes a change of temperature from 25 C to 0 C or 85 C asks for
// take 1536 word clocks, 8 % of 20 000, and the whole range (31 codes) 7936; a slot
// step takes three times that (768 word clocks: each detector is judged every third
// period). Temperature moves in milliseconds, so the loops follow it with a wide
// margin.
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
  parameter int unsigned SLOT_STEPS        = 32,  // slot loop: steps a pass before fail cause 5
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
  input  logic        dcc_ovr_i,        // CTRL.dcc_ovr: skip the duty and slot loops, use DCC_OVR0..3
  input  logic        post_ovr_i,       // CTRL.post_ovr: skip the post search, use POST_OVR
  input  logic        track_off_i,      // CTRL.track_off: no tracking after train_done
  input  logic        slot_track_off_i, // CTRL.slot_track_off: no slot tracking after train_done
  input  logic [19:0] dcc_ovr_code_i,   // DCC_OVR0..3 ([5q+4:5q] phase q), also the loops' first codes
  input  logic [3:0]  post_ovr_code_i,  // POST_OVR
  input  logic        dd_up_i,          // duty detector on k0, k180, synchronised to the word clock
  input  logic        dd_up90_i,        // duty detector on k90, k270, synchronised
  input  logic [2:0]  sd_up_i,          // slot detectors A, B, Q, synchronised
  input  logic        fe_new_i,         // FE_STAT was written by the clock before
  input  logic [3:0]  fe_id_i,          // FE_STAT[15:12], id of the request answered
  input  logic        fe_lock_i,        // FE_STAT[11], the far end locked on its window
  input  logic [10:0] fe_count_i,       // FE_STAT[10:0], errors of the answered window
  output logic [3:0]  fe_id_o,          // FE_CMD[15:12], incremented for each request
  output logic [7:0]  fe_offset_o,      // FE_CMD[7:0], slicer offset, mV
  output logic [19:0] dcc_code_o,       // codes in use (overrides or loops), combinational
  output logic [3:0]  post_code_o,      // code in use (override or search), combinational
  output logic [7:0]  margin_o,         // margin found at the chosen code, mV
  output logic [15:0] train_cycles_o,
  output logic        training_o,       // a training is running (forces PRBS7 on the line)
  output logic        train_done_o,
  output logic        train_fail_o,
  output logic [2:0]  fail_cause_o,     // 0 none, 1 duty, 2 post search, 3 time-out, 4 not locked,
                                        // 5 slot loop did not settle, 6 slot loop out of range
  output logic        duty_done_o,      // duty loop ended with its check passed, or skipped
  output logic        slot_done_o,      // slot loop ended (both passes, the mean, the re-centre), or skipped
  output logic        post_done_o,      // post search ended with its check passed, or skipped
  output logic [3:0]  state_o,
  output logic        track_on_o,       // tracking now: train_done, no dcc_ovr, no track_off
  output logic        slot_track_on_o,  // slot tracking now: track_on and no slot_track_off
  output logic        track_limit_o,    // tracking asked for a step past code 0 or 31 (sticky)
  output logic        track_up_o,       // direction of the last common tracking step: 1 up, 0 down
  output logic [7:0]  track_steps_o,    // common tracking steps since the last start (saturating)
  output logic [3:0]  slot_steps_o,     // slot tracking steps since the last start (saturating)
  output logic        sd_chop_o,        // the slot detectors' chop pin: 1 swaps their two sides
  output logic [14:0] slot_p1_o,        // slot loop pass 1's end codes of phases 1, 2, 3 ([5(q-1)+4:5(q-1)])
  output logic [14:0] slot_p2_o         // slot loop pass 2's end codes of phases 1, 2, 3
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
  localparam int unsigned SsW     = $clog2(SLOT_STEPS + 1);
  localparam logic [TmrW-1:0] SettleLast  = TmrW'(DUTY_SETTLE - 1);
  localparam logic [TmrW-1:0] StartLast   = TmrW'(DUTY_SETTLE_START - 1);
  localparam logic [TmrW-1:0] GapLast     = TmrW'(DUTY_GAP - 1);
  localparam logic [TmrW-1:0] ReqLast     = TmrW'(REQ_TIMEOUT - 1);
  localparam logic [TmrW-1:0] TrackLast   = TmrW'(TrackWait - 1);
  localparam logic [AgW-1:0]  AgreeLast   = AgW'(TRACK_AGREE - 1);
  localparam logic [RdW-1:0]  ReadsLast   = RdW'(DUTY_READS - 1);
  localparam logic [RdW-1:0]  ReadsHalf   = RdW'(DUTY_READS / 2);
  localparam logic [RtW-1:0]  RetriesMax  = RtW'(DUTY_RETRIES);
  localparam logic [SsW-1:0]  SlotMax     = SsW'(SLOT_STEPS);
  localparam logic [15:0]     TrainLast   = 16'(TRAIN_TIMEOUT - 1);
  localparam logic [8:0]      Step9       = 9'(STEP);
  localparam logic [7:0]      Guard8      = 8'(CHECK_GUARD);

  // a tracking judgement must see a settled code (see the header)
  if (TRACK_PERIOD < (DUTY_READS - 1) * DUTY_GAP + DUTY_SETTLE + 1) begin : g_bad_track_period
    $error("train_seq: TRACK_PERIOD %0d leaves no DUTY_SETTLE wait before a judgement",
           TRACK_PERIOD);
  end
  // the slot tracking's run must cover both chop states
  if (TRACK_AGREE < 2) begin : g_bad_track_agree
    $error("train_seq: TRACK_AGREE must be at least 2");
  end
  if (SLOT_STEPS < 1) begin : g_bad_slot_steps
    $error("train_seq: SLOT_STEPS must be at least 1");
  end

  localparam logic [2:0] CauseNone  = 3'd0;
  localparam logic [2:0] CauseDuty  = 3'd1;
  localparam logic [2:0] CausePost  = 3'd2;
  localparam logic [2:0] CauseTime  = 3'd3;
  localparam logic [2:0] CauseLock  = 3'd4;
  localparam logic [2:0] CauseSlot  = 3'd5;   // slot loop: a detector never settled
  localparam logic [2:0] CauseRange = 3'd6;   // slot loop: out of code range

  // the slot detectors, as indices of sd_up_i and of the slot loop's turn
  localparam logic [1:0] DetA = 2'd0, DetB = 2'd1, DetQ = 2'd2;

  typedef enum logic [3:0] {
    StIdle      = 4'd0,  // no training: after reset with train_en low, until a restart
    StDuty      = 4'd1,  // duty loop: judge the common code, step or stop at a flip
    StDutyPrev  = 4'd2,  // duty check: judge the code before the flip again
    StDutyFlip  = 4'd3,  // duty check: judge the flip code again and compare
    StPostReq   = 4'd4,  // post search: request (post_q, off_q) with a new id
    StPostWait  = 4'd5,  // post search: wait for the far end's answer
    StCheckReq  = 4'd6,  // final check: request (best code, its margin - CHECK_GUARD)
    StCheckWait = 4'd7,  // final check: wait for the far end's answer
    StDone      = 4'd8,  // trained: train_done held until a restart; tracking
    StFail      = 4'd9,  // failed: train_fail and the cause held until a restart
    StSlot      = 4'd10, // slot loop: judge slot detector sdet_q, step its code or end the pass
    StSlotMean  = 4'd11  // slot loop: step the codes, one code by one a clock, to the passes' mean
  } state_e;

  state_e          state_d, state_q;
  logic [TmrW-1:0] tmr_d, tmr_q;          // word clocks left in the current wait
  logic [RdW-1:0]  rdn_d, rdn_q;          // readings taken of the code under judgement
  logic [RdW-1:0]  ones_d, ones_q;        // readings of 1 among them
  logic [RdW-1:0]  sones_d, sones_q;      // tracking: readings of 1 of the slot detector judged
  logic [RdW-1:0]  dones_d, dones_q;      // tracking: readings of 1 of dd_up90 (ones_q: dd_up)
  logic [RtW-1:0]  retry_d, retry_q;      // failed checks of this training
  logic [15:0]     cyc_d, cyc_q;          // train_cycles
  logic            boot_d, boot_q;        // first clock after reset release
  logic [19:0]     code_d, code_q;        // the four codes, [5q+4:5q] phase q
  logic            first_d, first_q;      // first reading of the duty loop
  logic            first_vld_d, first_vld_q;
  logic            prev_rd_d, prev_rd_q;  // check: the judgement of the code before the flip
  logic [1:0]      sdet_d, sdet_q;        // slot loop / slot tracking: the detector of this turn
  logic            chop_d, chop_q;        // the slot detectors' chop state (sd_chop_o)
  logic            recen_d, recen_q;      // the duty loop re-centres after the slot loop
  logic [2:0]      sprev_d, sprev_q;      // slot loop: each detector's last step, 1 a reading of 1
  logic [2:0]      sseen_d, sseen_q;      // slot loop: each detector stepped once in this pass
  logic [2:0]      slrev_d, slrev_q;      // slot loop: each detector's latest step reversed
  logic [2:0]      slrev2_d, slrev2_q;    // slot loop: each detector's step before it reversed
  logic [1:0]      sround_d, sround_q;    // slot loop: settled rounds in a row before this one (to 2)
  logic [SsW-1:0]  ssteps_d, ssteps_q;    // slot loop: steps made in this pass
  logic [14:0]     sp1_d, sp1_q;          // pass 1's end codes of phases 1..3, then the mean
  logic [14:0]     sp2_d, sp2_q;          // pass 2's end codes of phases 1..3
  logic [14:0]     smean_d, smean_q;      // the passes' mean codes of phases 1..3 (StSlotMean)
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
  logic            slot_done_d, slot_done_q;
  logic            post_done_d, post_done_q;
  logic [AgW-1:0]  agree_d, agree_q;      // tracking: judgements in a row of direction tup_q
  logic            tup_d, tup_q;          // tracking: direction of that run, 1 up
  logic [3*AgW-1:0] sagree_d, sagree_q;   // slot tracking: each detector's run, [AgW*i +: AgW]
  logic [2:0]      sdir_d, sdir_q;        // slot tracking: each run's judgement
  logic            last_up_d, last_up_q;  // tracking: direction of the last common step
  logic [7:0]      steps_d, steps_q;      // tracking: common steps since the last start
  logic [3:0]      tsteps_d, tsteps_q;    // tracking: slot steps since the last start
  logic            limit_d, limit_q;      // tracking: a step past the range was asked for

  // decisions of this clock, resolved after the state case
  logic            start, active, answered, passed;
  logic            duty_st;               // a duty state: readings of the duty detectors
  // the reading's states as registers of their own, set from state_d (the same as
  // state_q's decode, a_state_flags): the reading's mux, the majority and the steps
  // behind it start at a flop, not at the state's decode (the slow corner's setup)
  logic            duty_st_q;             // state_q is StDuty, StDutyPrev or StDutyFlip
  logic            slot_st_q;             // state_q is StSlot
  logic            rd_now;                // a reading this clock
  logic            rd_bit;                // the reading: the detector the state reads
  logic [RdW-1:0]  ones_sum;              // readings of 1 with this one
  logic [RdW-1:0]  sones_sum;             // tracking: the slot detector's, with this one
  logic [RdW-1:0]  dones_sum;             // tracking: dd_up90's, with this one
  logic            djdg;                  // tracking: dd_up90's judgement (jdg: dd_up's)
  logic            trk_rd;                // tracking: readings of both duty detectors
  logic            judged;                // the code's last reading: its judgement is ready
  logic            jdg;                   // the judgement: the majority of the readings is 1
  logic            sjdg;                  // tracking: the slot detector's judgement (as read)
  logic            chk_fail;              // the check failed (or a flip left the range)
  logic [1:0]      cm;                    // common step of the four codes: 0 none, 1 up, 2 down
  logic [1:0]      resume_cm;             // the common step to the code the walk resumes at
  logic            code_lo, code_hi;      // some code is at 0, at 31
  logic            go_post;               // the duty and slot loops are over: the post part
  logic            go_slot;               // the duty loop's check passed: the slot loop
  logic            go_next;               // leave the current post code
  logic            fin_ok, fin_fail;
  logic [2:0]      fin_cause;
  logic            nx_vld;                // best so far, as go_next must see it
  logic            nx_lock;               // lock seen so far, as go_next must see it
  logic [7:0]      nx_mgn;
  logic [8:0]      off_next9, start_off9;
  logic            trk_on;                // tracking this clock
  logic            strk_on;               // slot tracking this clock
  logic            trk_dir;               // the judgement's direction, 1 up (a reading of 0)
  logic [AgW-1:0]  trk_cnt;               // judgements in a row of trk_dir, this one with them
  logic [AgW-1:0]  strk_cnt;              // the same for the slot detector judged
  logic [AgW-1:0]  strk_cnt1, strk_cnt0;  // strk_cnt for a judgement of 1, of 0
  logic            strk_due1, strk_due0;  // that run reaches TRACK_AGREE
  logic            trk_step;              // tracking: the common mode steps this period
  // the slot step of detector sdet_q for a judgement sj (the rule of the header)
  logic            sj;                    // the judgement the step answers, chop undone
  logic            sj_raw;                // that judgement as read (chop not undone)
  logic [1:0]      s_ph;                  // the phase whose code moves (the detector's own)
  logic            s_inc1;                // a judgement of 1: + 1 (Q), - 1 (A, B)
  logic            s_oor1, s_oor0;        // that step would leave 0..31
  logic [19:0]     code_inc, code_dec;    // each code + 1 and - 1 (mod 32)
  logic [3:0]      code_at0, code_at31;   // each code at 0, at 31
  logic [19:0]     s_codes1, s_codes0;    // the four codes after the step
  logic            s_oor;                 // the step of this judgement would leave 0..31
  logic [19:0]     s_codes;               // the four codes after the step of this judgement
  logic            s_go;                  // apply the slot step this clock
  logic            s_rev;                 // slot loop: this step reverses its detector's last
  logic            s_settled;             // slot loop: a round with all three settled
  logic            s_end;                 // slot loop: the pass ends (three settled rounds in a row)
  logic [14:0]     s_mean;                // the passes' mean codes of phases 1..3, rounded up
  logic [1:0]      mn_ph;                 // StSlotMean: the phase stepped this clock
  logic            mn_any, mn_up;         // StSlotMean: a code still off its mean; its step + 1

  // readings: the duty states read dd_up and dd_up90 in turn (dd_up at the even
  // readings), the slot loop its detector of the turn; tracking reads both duty
  // detectors (dd_up into ones_q, dd_up90 into dones_q) and the slot detector of the
  // period (into sones_q) at every reading
  assign trk_rd    = done_q;              // state_q is StDone (a_state_legal)
  assign rd_bit    = slot_st_q ? sd_up_i[sdet_q]
                     : ((rdn_q[0] && !trk_rd) ? dd_up90_i : dd_up_i);
  assign ones_sum  = ones_q + RdW'(rd_bit);
  assign sones_sum = sones_q + RdW'(sd_up_i[sdet_q]);
  assign dones_sum = dones_q + RdW'(dd_up90_i);
  // the majority from the count so far and this reading (no adder behind the
  // judgement: timing, notes/logic-slot-step-timing.md); the same as ones_sum > half
  assign jdg       = rd_bit ? (ones_q >= ReadsHalf) : (ones_q > ReadsHalf);
  assign sjdg      = sd_up_i[sdet_q] ? (sones_q >= ReadsHalf) : (sones_q > ReadsHalf);
  assign djdg      = dd_up90_i ? (dones_q >= ReadsHalf) : (dones_q > ReadsHalf);
  // the slot judgement with the chop undone: in chop 1 a reading of 0 means what a 1
  // means in chop 0
  assign sj_raw    = slot_st_q ? jdg : sjdg;
  assign sj        = sj_raw ^ chop_q;
  // slot tracking: the run of agreeing judgements (chop undone) of the detector of
  // this period, with a judgement of 1 and of 0, from registers
  assign strk_cnt1 = ((sagree_q[AgW*sdet_q +: AgW] != '0) && sdir_q[sdet_q])
                     ? sagree_q[AgW*sdet_q +: AgW] + 1'b1 : AgW'(1);
  assign strk_cnt0 = ((sagree_q[AgW*sdet_q +: AgW] != '0) && !sdir_q[sdet_q])
                     ? sagree_q[AgW*sdet_q +: AgW] + 1'b1 : AgW'(1);
  assign strk_due1 = (strk_cnt1 > AgreeLast);
  assign strk_due0 = (strk_cnt0 > AgreeLast);

  for (genvar q = 0; q < 4; q++) begin : g_code_pm
    assign code_inc[5*q +: 5] = code_q[5*q +: 5] + 5'd1;
    assign code_dec[5*q +: 5] = code_q[5*q +: 5] - 5'd1;
    assign code_at0[q]        = (code_q[5*q +: 5] == 5'd0);
    assign code_at31[q]       = (code_q[5*q +: 5] == 5'd31);
  end

  // the slot step of detector sdet_q for both judgements (s_*1 for a 1, s_*0 for a
  // 0), from registers alone: the judgement of this clock then only selects one
  // (timing: the word clock's setup at the slow corner,
  // notes/logic-slot-step-timing.md). A moves c2, B c3, Q c1; a 1 lowers A's and
  // B's code and raises Q's.
  always_comb begin
    unique case (sdet_q)
      DetA:    begin s_ph = 2'd2; s_inc1 = 1'b0; end
      DetB:    begin s_ph = 2'd3; s_inc1 = 1'b0; end
      default: begin s_ph = 2'd1; s_inc1 = 1'b1; end
    endcase
    // each phase's code + 1 and - 1 are made once (code_inc, code_dec, below) and
    // chosen here: no adder behind the phase's choice
    s_codes1 = code_q;
    s_codes0 = code_q;
    s_oor1   = 1'b0;
    s_oor0   = 1'b0;
    for (int q = 1; q < 4; q++) begin
      if (s_ph == 2'(q)) begin
        s_codes1[5*q +: 5] = s_inc1 ? code_inc[5*q +: 5] : code_dec[5*q +: 5];
        s_codes0[5*q +: 5] = s_inc1 ? code_dec[5*q +: 5] : code_inc[5*q +: 5];
        s_oor1 = s_inc1 ? code_at31[q] : code_at0[q];
        s_oor0 = s_inc1 ? code_at0[q] : code_at31[q];
      end
    end
  end
  // chosen by the judgement as read (sj_raw): the chop state swaps the two sets from
  // registers, so no XOR stands behind the judgement (the slow corner's setup)
  assign s_oor   = (sj_raw ^ chop_q) ? s_oor1 : s_oor0;   // the step would leave 0..31
  assign s_codes = sj_raw ? (chop_q ? s_codes0 : s_codes1) : (chop_q ? s_codes1 : s_codes0);

  // the passes' mean per phase, from pass 1's register and pass 2's codes (taken into
  // smean_q at pass 2's end: no adder behind StSlotMean's steps, the slow corner's
  // setup): (p1 + p2) / 2 for phase 90 (Q's
  // code: half a code rounds down), (p1 + p2 + 1) / 2 for phases 180 and 270 (half
  // rounds up): c1 and c3 move Q's quantity the same way, so their ties round
  // opposite ways and do not add up in it
  for (genvar q = 1; q < 4; q++) begin : g_mean
    /* verilator lint_off UNUSEDSIGNAL */
    logic [5:0] sum6;   // [0] is dropped: the halving
    /* verilator lint_on UNUSEDSIGNAL */
    assign sum6 = 6'(sp1_q[5*(q-1) +: 5]) + 6'(code_q[5*q +: 5]) + ((q == 1) ? 6'd0 : 6'd1);
    assign s_mean[5*(q-1) +: 5] = sum6[5:1];
  end
  // StSlotMean: the lowest phase (1, 2, 3) whose code is not yet at its mean and the
  // way it steps
  always_comb begin
    mn_ph  = 2'd1;
    mn_any = 1'b0;
    mn_up  = 1'b0;
    for (int q = 3; q >= 1; q--) begin
      if (code_q[5*q +: 5] != smean_q[5*(q-1) +: 5]) begin
        mn_ph  = 2'(q);
        mn_any = 1'b1;
        mn_up  = (code_q[5*q +: 5] < smean_q[5*(q-1) +: 5]);
      end
    end
  end

  always_comb begin
    // defaults: hold every register, no decision
    state_d     = state_q;
    tmr_d       = tmr_q;
    rdn_d       = rdn_q;
    ones_d      = ones_q;
    sones_d     = sones_q;
    dones_d     = dones_q;
    retry_d     = retry_q;
    cyc_d       = cyc_q;
    boot_d      = 1'b0;
    code_d      = code_q;
    first_d     = first_q;
    first_vld_d = first_vld_q;
    prev_rd_d   = prev_rd_q;
    sdet_d      = sdet_q;
    chop_d      = chop_q;
    recen_d     = recen_q;
    sprev_d     = sprev_q;
    sseen_d     = sseen_q;
    slrev_d     = slrev_q;
    slrev2_d    = slrev2_q;
    sround_d    = sround_q;
    ssteps_d    = ssteps_q;
    sp1_d       = sp1_q;
    sp2_d       = sp2_q;
    smean_d     = smean_q;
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
    slot_done_d = slot_done_q;
    post_done_d = post_done_q;
    agree_d     = agree_q;
    tup_d       = tup_q;
    sagree_d    = sagree_q;
    sdir_d      = sdir_q;
    last_up_d   = last_up_q;
    steps_d     = steps_q;
    tsteps_d    = tsteps_q;
    limit_d     = limit_q;
    trk_dir     = 1'b0;
    trk_cnt     = '0;
    strk_cnt    = '0;
    trk_step    = 1'b0;
    cm          = 2'd0;
    resume_cm   = 2'd0;
    s_go        = 1'b0;
    s_rev       = 1'b0;
    s_settled   = 1'b0;
    s_end       = 1'b0;
    go_post     = 1'b0;
    go_slot     = 1'b0;
    chk_fail    = 1'b0;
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

    // some code at an end of the range (a common step there would leave it)
    code_lo = |code_at0;
    code_hi = |code_at31;

    // tracking: trained, and neither CTRL.dcc_ovr nor CTRL.track_off; the slot
    // detectors' part not with CTRL.slot_track_off either
    trk_on   = (state_q == StDone) && !dcc_ovr_i && !track_off_i;
    strk_on  = trk_on && !slot_track_off_i;

    if (active) begin
      if (tmr_q != '0) tmr_d = tmr_q - 1'b1;
      cyc_d = (cyc_q == 16'hFFFF) ? cyc_q : cyc_q + 16'd1;
    end
    if (trk_on && (tmr_q != '0)) tmr_d = tmr_q - 1'b1;

    // readings: when the wait is over, one reading every DUTY_GAP clocks; the last
    // of DUTY_READS gives the judgement (a majority) and clears the counts
    duty_st  = duty_st_q;
    rd_now   = (duty_st || slot_st_q || trk_on) && (tmr_q == '0);
    judged   = rd_now && (rdn_q == ReadsLast);
    if (rd_now) begin
      if (judged) begin
        rdn_d   = '0;
        ones_d  = '0;
        sones_d = '0;
        dones_d = '0;
      end else begin
        rdn_d   = rdn_q + 1'b1;
        ones_d  = ones_sum;
        sones_d = sones_sum;
        dones_d = dones_sum;
        tmr_d   = GapLast;
      end
    end

    unique case (state_q)
      StIdle, StFail: ;  // wait for a start

      StDone: begin
        if (!trk_on) begin
          // no tracking: hold a fresh period, so that tracking, when it resumes,
          // waits a whole settle for the codes it finds, in chop 0
          tmr_d    = TrackLast;
          rdn_d    = '0;
          ones_d   = '0;
          sones_d  = '0;
          dones_d  = '0;
          agree_d  = '0;
          sagree_d = '0;
          chop_d   = 1'b0;
        end else if (judged) begin
          tmr_d   = TrackLast;
          // common mode: both duty detectors at 1, the phases high too long: all four
          // codes - 1; both at 0: + 1; a disagreement ends the run and holds
          trk_dir = !jdg;
          if (jdg != djdg) begin
            agree_d = '0;
          end else begin
            trk_cnt = ((agree_q != '0) && (tup_q == trk_dir)) ? agree_q + 1'b1 : AgW'(1);
            tup_d   = trk_dir;
            agree_d = trk_cnt;
            if (trk_cnt > AgreeLast) begin
              agree_d = '0;  // TRACK_AGREE in a row: one step, or the end of the range
              if (trk_dir ? code_hi : code_lo) begin
                limit_d = 1'b1;
              end else begin
                trk_step  = 1'b1;
                cm        = trk_dir ? 2'd1 : 2'd2;
                last_up_d = trk_dir;
                steps_d   = (steps_q == 8'hFF) ? steps_q : steps_q + 8'd1;
              end
            end
          end
          // the slot detector of this period (chop undone): its own run of agreeing
          // judgements, alternately in chop 0 and chop 1
          if (strk_on) begin
            strk_cnt = sj ? strk_cnt1 : strk_cnt0;
            sdir_d[sdet_q] = sj;
            sagree_d[AgW*sdet_q +: AgW] = strk_cnt;
            if (sj ? strk_due1 : strk_due0) begin
              if (trk_step) begin
                // one step a period: the common mode's goes first, this one's run
                // stays one short, so its next agreeing judgement steps
                sagree_d[AgW*sdet_q +: AgW] = AgreeLast;
              end else if (s_oor) begin
                sagree_d[AgW*sdet_q +: AgW] = '0;
                limit_d = 1'b1;        // the step would leave 0..31: hold
              end else begin
                sagree_d[AgW*sdet_q +: AgW] = '0;
                s_go     = 1'b1;
                tsteps_d = (tsteps_q == 4'hF) ? tsteps_q : tsteps_q + 4'd1;
              end
            end
          end else begin
            sagree_d = '0;
          end
          sdet_d = (sdet_q == DetQ) ? DetA : sdet_q + 2'd1;   // round robin
          chop_d = !chop_q;    // the next detector is judged in the other chop state
        end
      end

      StDuty: begin
        if (judged) begin
          tmr_d = SettleLast;
          if (first_vld_q && (jdg != first_q)) begin
            if (first_q ? code_hi : code_lo) begin
              chk_fail = 1'b1;  // a flip whose code before it lies outside the range
            end else begin
              // flip at these codes: check at the codes before them first
              cm      = first_q ? 2'd1 : 2'd2;
              state_d = StDutyPrev;
            end
          end else if (jdg ? code_lo : code_hi) begin
            fin_fail  = 1'b1;  // end of the range without a flip
            fin_cause = CauseDuty;
          end else begin
            first_d     = first_vld_q ? first_q : jdg;
            first_vld_d = 1'b1;
            cm          = jdg ? 2'd2 : 2'd1;
          end
        end
      end

      StDutyPrev: begin
        if (judged) begin
          tmr_d     = SettleLast;
          prev_rd_d = jdg;
          cm        = first_q ? 2'd2 : 2'd1;  // back to the flip codes
          state_d   = StDutyFlip;
        end
      end

      StDutyFlip: begin
        if (judged) begin
          tmr_d = SettleLast;
          if ((prev_rd_q == first_q) && (jdg != first_q)) begin
            // of the two codes either side of the flip, keep the one that reads 0:
            // the detector's threshold sits above 50 % (its systematic offset is
            // positive at every corner), so ending on its low side centres the duty;
            // from below (first reading 0) that is the code before the flip, from
            // above the flip code itself
            if (jdg) cm = first_q ? 2'd1 : 2'd2;
            duty_done_d = 1'b1;
            if (recen_q) begin
              // the re-centre after the slot loop: the loops are done
              slot_done_d = 1'b1;
              go_post     = 1'b1;
            end else begin
              go_slot = 1'b1;
            end
          end else begin
            chk_fail  = 1'b1;  // the check does not show the flip between the two codes
            resume_cm = first_q ? 2'd1 : 2'd2;  // the codes before the flip
          end
        end
      end

      StSlot: begin
        if (judged) begin
          tmr_d = SettleLast;
          // settled: this step goes the other way from the detector's step before
          s_rev = sseen_q[sdet_q] && (sprev_q[sdet_q] != sj);
          slrev_d[sdet_q]  = s_rev;
          slrev2_d[sdet_q] = slrev_q[sdet_q];
          // the end of a round (Q): a settled round when each of the three reversed
          // at its step of this round or of the round before
          s_settled = (sdet_q == DetQ) && (s_rev || slrev_q[DetQ])
                      && (slrev_q[DetA] || slrev2_q[DetA]) && (slrev_q[DetB] || slrev2_q[DetB]);
          s_end     = s_settled && (sround_q == 2'd2);
          if (sdet_q == DetQ)
            sround_d = !s_settled ? 2'd0 : (sround_q == 2'd2) ? 2'd2 : sround_q + 2'd1;
          sdet_d = (sdet_q == DetQ) ? DetA : sdet_q + 2'd1;   // round robin
          if (s_end) begin
            // the pass is over (no step): pass 1 -> pass 2 in chop 1 from these
            // codes; pass 2 -> the mean of the two passes' codes
            sdet_d   = DetA;
            sprev_d  = '0;
            sseen_d  = '0;
            slrev_d  = '0;
            slrev2_d = '0;
            sround_d = '0;
            ssteps_d = '0;
            if (!chop_q) begin
              sp1_d  = code_q[19:5];
              chop_d = 1'b1;
              tmr_d  = StartLast;  // the filters start from the other side of zero
            end else begin
              sp2_d   = code_q[19:5];
              smean_d = s_mean;
              state_d = StSlotMean;
            end
          end else if (ssteps_q == SlotMax) begin
            fin_fail  = 1'b1;       // SLOT_STEPS steps and a detector still not settled
            fin_cause = CauseSlot;
          end else if (s_oor) begin
            fin_fail  = 1'b1;       // the step would take its code past 0 or 31
            fin_cause = CauseRange;
          end else begin
            s_go             = 1'b1;
            ssteps_d         = ssteps_q + 1'b1;
            sprev_d[sdet_q]  = sj;
            sseen_d[sdet_q]  = 1'b1;
          end
        end
      end

      StSlotMean: begin
        // one code by one a clock to the mean, then the common re-centre: the duty
        // loop from these codes (its walk, check and retries), then the post part
        if (mn_any) begin
          for (int q = 1; q < 4; q++)
            if (mn_ph == 2'(q))
              code_d[5*q +: 5] = mn_up ? code_inc[5*q +: 5] : code_dec[5*q +: 5];
        end else begin
          recen_d     = 1'b1;
          first_vld_d = 1'b0;
          first_d     = 1'b0;
          prev_rd_d   = 1'b0;
          retry_d     = '0;
          rdn_d       = '0;
          ones_d      = '0;
          tmr_d       = SettleLast;
          state_d     = StDuty;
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

    // a failed check: the walk resumes at the codes before the flip with fresh
    // readings, DUTY_RETRIES times; then fail cause 1
    if (chk_fail) begin
      if (retry_q == RetriesMax) begin
        fin_fail  = 1'b1;
        fin_cause = CauseDuty;
      end else begin
        retry_d = retry_q + 1'b1;
        cm      = resume_cm;
        state_d = StDuty;
      end
    end

    // the common step: all four codes by one (within range by the checks above)
    if (cm == 2'd1) code_d = code_inc;
    if (cm == 2'd2) code_d = code_dec;

    // the slot step: the detector's own code by one
    if (s_go) code_d = s_codes;

    // the duty loop's check passed: the slot loop, from A, with fresh counts
    if (go_slot) begin
      sdet_d   = DetA;
      sprev_d  = '0;
      sseen_d  = '0;
      slrev_d  = '0;
      slrev2_d = '0;
      sround_d = '0;
      ssteps_d = '0;
      chop_d   = 1'b0;
      state_d  = StSlot;
    end

    // the duty and slot loops are over (or skipped): the post search, or the end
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
      done_d   = 1'b1;
      state_d  = StDone;
      tmr_d    = TrackLast;  // tracking's first judgement comes a whole period later
      rdn_d    = '0;
      ones_d   = '0;
      sones_d  = '0;
      dones_d  = '0;
      agree_d  = '0;
      sagree_d = '0;
      sdet_d   = DetA;
      chop_d   = 1'b0;
    end
    if (fin_fail) begin
      fail_d  = 1'b1;
      cause_d = fin_cause;
      state_d = StFail;
    end

    // a start wins over everything: the duty loop from the override codes, or the
    // post part
    if (start) begin
      tmr_d       = StartLast;
      rdn_d       = '0;
      ones_d      = '0;
      sones_d     = '0;
      dones_d     = '0;
      retry_d     = '0;
      cyc_d       = 16'd1;
      code_d      = dcc_ovr_code_i;
      first_vld_d = 1'b0;
      first_d     = 1'b0;
      prev_rd_d   = 1'b0;
      sdet_d      = DetA;
      chop_d      = 1'b0;
      recen_d     = 1'b0;
      sprev_d     = '0;
      sseen_d     = '0;
      slrev_d     = '0;
      slrev2_d    = '0;
      sround_d    = '0;
      ssteps_d    = '0;
      sp1_d       = '0;
      sp2_d       = '0;
      smean_d     = '0;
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
      slot_done_d = 1'b0;
      post_done_d = 1'b0;
      agree_d     = '0;
      tup_d       = 1'b0;
      sagree_d    = '0;
      sdir_d      = '0;
      last_up_d   = 1'b0;
      steps_d     = 8'd0;
      tsteps_d    = 4'd0;
      limit_d     = 1'b0;
      state_d     = StDuty;
      if (dcc_ovr_i) begin
        duty_done_d = 1'b1;
        slot_done_d = 1'b1;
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
      duty_st_q   <= 1'b0;
      slot_st_q   <= 1'b0;
      tmr_q       <= '0;
      rdn_q       <= '0;
      ones_q      <= '0;
      sones_q     <= '0;
      dones_q     <= '0;
      retry_q     <= '0;
      cyc_q       <= '0;
      boot_q      <= 1'b1;
      code_q      <= {4{5'd16}};
      first_q     <= 1'b0;
      first_vld_q <= 1'b0;
      prev_rd_q   <= 1'b0;
      sdet_q      <= DetA;
      chop_q      <= 1'b0;
      recen_q     <= 1'b0;
      sprev_q     <= '0;
      sseen_q     <= '0;
      slrev_q     <= '0;
      slrev2_q    <= '0;
      sround_q    <= '0;
      ssteps_q    <= '0;
      sp1_q       <= '0;
      sp2_q       <= '0;
      smean_q     <= '0;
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
      slot_done_q <= 1'b0;
      post_done_q <= 1'b0;
      agree_q     <= '0;
      tup_q       <= 1'b0;
      sagree_q    <= '0;
      sdir_q      <= '0;
      last_up_q   <= 1'b0;
      steps_q     <= 8'd0;
      tsteps_q    <= 4'd0;
      limit_q     <= 1'b0;
    end else begin
      state_q     <= state_d;
      duty_st_q   <= (state_d == StDuty) || (state_d == StDutyPrev) || (state_d == StDutyFlip);
      slot_st_q   <= (state_d == StSlot);
      tmr_q       <= tmr_d;
      rdn_q       <= rdn_d;
      ones_q      <= ones_d;
      sones_q     <= sones_d;
      dones_q     <= dones_d;
      retry_q     <= retry_d;
      cyc_q       <= cyc_d;
      boot_q      <= boot_d;
      code_q      <= code_d;
      first_q     <= first_d;
      first_vld_q <= first_vld_d;
      prev_rd_q   <= prev_rd_d;
      sdet_q      <= sdet_d;
      chop_q      <= chop_d;
      recen_q     <= recen_d;
      sprev_q     <= sprev_d;
      sseen_q     <= sseen_d;
      slrev_q     <= slrev_d;
      slrev2_q    <= slrev2_d;
      sround_q    <= sround_d;
      ssteps_q    <= ssteps_d;
      sp1_q       <= sp1_d;
      sp2_q       <= sp2_d;
      smean_q     <= smean_d;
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
      slot_done_q <= slot_done_d;
      post_done_q <= post_done_d;
      agree_q     <= agree_d;
      tup_q       <= tup_d;
      sagree_q    <= sagree_d;
      sdir_q      <= sdir_d;
      last_up_q   <= last_up_d;
      steps_q     <= steps_d;
      tsteps_q    <= tsteps_d;
      limit_q     <= limit_d;
    end
  end

  assign fe_id_o         = req_id_q;
  assign fe_offset_o     = off_q;
  assign dcc_code_o      = dcc_ovr_i ? dcc_ovr_code_i : code_q;
  assign post_code_o     = post_ovr_i ? post_ovr_code_i : post_q;
  assign margin_o        = best_mgn_q;
  assign train_cycles_o  = cyc_q;
  assign training_o      = active;
  assign train_done_o    = done_q;
  assign train_fail_o    = fail_q;
  assign fail_cause_o    = cause_q;
  assign duty_done_o     = duty_done_q;
  assign slot_done_o     = slot_done_q;
  assign post_done_o     = post_done_q;
  assign state_o         = state_q;
  assign track_on_o      = trk_on;
  assign slot_track_on_o = strk_on;
  assign track_limit_o   = limit_q;
  assign track_up_o      = last_up_q;
  assign track_steps_o   = steps_q;
  assign slot_steps_o    = tsteps_q;
  assign sd_chop_o       = chop_q;
  assign slot_p1_o       = sp1_q;
  assign slot_p2_o       = sp2_q;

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
  int unsigned sva_trk_gap_min;   // shortest gap seen between two common tracking steps
  int unsigned sva_slt_steps_n;   // slot tracking steps checked
  int unsigned sva_any_gap;       // word clocks since the last tracking step of either kind
  int unsigned sva_any_gap_min;   // shortest gap seen between two tracking steps of any kind
  int unsigned sva_code_n;        // edges with a code change checked (a_code_step, a_code_range)
  int unsigned sva_slot_steps_n;  // slot loop steps checked (a_code_count, a_slot_bound)
  int unsigned sva_slot_max;      // most slot loop steps seen in one training (a_slot_bound)
  initial begin
    sva_fail_n = 0; sva_taken_n = 0; sva_refused_n = 0; sva_state_n = 0;
    sva_wait_n = 0; sva_wait_max = 0; sva_req_tmo_n = 0; sva_train_max = 0;
    sva_trk_judged_n = 0; sva_trk_steps_n = 0; sva_trk_held_n = 0;
    sva_trk_gap = TRACK_PERIOD; sva_trk_gap_min = 32'hFFFF_FFFF;
    sva_slt_steps_n = 0; sva_any_gap = TRACK_PERIOD; sva_any_gap_min = 32'hFFFF_FFFF;
    sva_code_n = 0; sva_slot_steps_n = 0; sva_slot_max = 0;
  end
  logic        sva_trk_step;   // a tracking step at this edge, of either kind
  logic        sva_trk_cm;     // a common tracking step (all four codes) at this edge
  logic        sva_trk_moved;  // the codes or the post part changed in StDone (no start)
  logic [2:0]  sva_nchg;       // codes that change at this edge
  logic        sva_far;        // some code changes by more than one (or wraps 0 <-> 31)
  logic        sva_wrap;       // some code goes from 0 to 31 or from 31 to 0
  logic        sva_all_up, sva_all_dn;  // all four codes + 1, all four - 1
  always_comb begin
    sva_nchg   = '0;
    sva_far    = 1'b0;
    sva_wrap   = 1'b0;
    sva_all_up = 1'b1;
    sva_all_dn = 1'b1;
    for (int q = 0; q < 4; q++) begin
      if (code_d[5*q +: 5] != code_q[5*q +: 5]) sva_nchg = sva_nchg + 3'd1;
      if (!((32'(code_d[5*q +: 5]) == 32'(code_q[5*q +: 5]))
            || (32'(code_d[5*q +: 5]) == 32'(code_q[5*q +: 5]) + 1)
            || (32'(code_d[5*q +: 5]) + 1 == 32'(code_q[5*q +: 5])))) sva_far = 1'b1;
      if (((code_q[5*q +: 5] == 5'd0) && (code_d[5*q +: 5] == 5'd31))
          || ((code_q[5*q +: 5] == 5'd31) && (code_d[5*q +: 5] == 5'd0))) sva_wrap = 1'b1;
      if (32'(code_d[5*q +: 5]) != 32'(code_q[5*q +: 5]) + 1) sva_all_up = 1'b0;
      if (32'(code_d[5*q +: 5]) + 1 != 32'(code_q[5*q +: 5])) sva_all_dn = 1'b0;
    end
  end
  assign sva_trk_moved = (state_q == StDone) && !start
                         && ((code_d != code_q) || (post_d != post_q) || (off_d != off_q)
                             || (best_mgn_d != best_mgn_q) || (state_d != StDone));
  assign sva_trk_step  = (state_q == StDone) && !start && (code_d != code_q);
  assign sva_trk_cm    = sva_trk_step && (sva_nchg == 3'd4);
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
                                 || (state_d == StSlot) || (state_d == StPostReq)
                                 || (state_d == StDone) || (state_d == StFail);
      StSlot:      sva_step_ok = (state_d == StSlot) || (state_d == StSlotMean)
                                 || (state_d == StFail);
      StSlotMean:  sva_step_ok = (state_d == StSlotMean) || (state_d == StDuty)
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
      // a_state_legal: the state is one of the twelve, and done / fail agree with it
      a_state_legal: assert ((state_q <= StSlotMean) && (done_q == (state_q == StDone))
                             && (fail_q == (state_q == StFail)))
        else begin
          $error("train_seq: state %0d with done %0d fail %0d", state_q, done_q, fail_q);
          sva_fail_n <= sva_fail_n + 1;
        end
      // a_state_flags: the reading's state registers agree with the state
      a_state_flags: assert ((duty_st_q == ((state_q == StDuty) || (state_q == StDutyPrev)
                                            || (state_q == StDutyFlip)))
                             && (slot_st_q == (state_q == StSlot)))
        else begin
          $error("train_seq: state %0d with duty_st_q %0d slot_st_q %0d", state_q, duty_st_q,
                 slot_st_q);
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
      // the codes: a_code_step, every code moves by at most one a clock (a start
      // loads the override codes); a_code_range, no code leaves 0..31 (a wrap from 0
      // to 31 or back); a_code_count, a clock changes no code, one (the slot loop, a
      // slot tracking step) or all four by one the same way (the duty loop, a common
      // tracking step), never two or three
      if (!start && (code_d != code_q)) sva_code_n <= sva_code_n + 1;
      a_code_step: assert (start || !sva_far)
        else begin
          $error("train_seq: codes 0x%05h to 0x%05h: a code moved by more than one", code_q, code_d);
          sva_fail_n <= sva_fail_n + 1;
        end
      a_code_range: assert (start || !sva_wrap)
        else begin
          $error("train_seq: codes 0x%05h to 0x%05h: a code left 0..31", code_q, code_d);
          sva_fail_n <= sva_fail_n + 1;
        end
      a_code_count: assert (start || (sva_nchg == 3'd0)
                            || ((sva_nchg == 3'd1) && ((state_q == StSlot) || (state_q == StSlotMean)
                                                       || (state_q == StDone)))
                            || ((sva_all_up || sva_all_dn) && (duty_st || (state_q == StDone))))
        else begin
          $error("train_seq: %0d codes changed in state %0d (0x%05h to 0x%05h)",
                 sva_nchg, state_q, code_q, code_d);
          sva_fail_n <= sva_fail_n + 1;
        end
      // a_slot_bound: the slot loop makes at most SLOT_STEPS steps
      if ((state_q == StSlot) && !start && (sva_nchg == 3'd1)) begin
        sva_slot_steps_n <= sva_slot_steps_n + 1;
        if (32'(ssteps_q) + 1 > sva_slot_max) sva_slot_max <= 32'(ssteps_q) + 1;
      end
      a_slot_bound: assert ((32'(ssteps_q) <= SLOT_STEPS)
                            && !((state_q == StSlot) && !start && (sva_nchg != 3'd0)
                                 && (32'(ssteps_q) >= SLOT_STEPS)))
        else begin
          $error("train_seq: slot loop step %0d, above SLOT_STEPS %0d", ssteps_q + 1'b1, SLOT_STEPS);
          sva_fail_n <= sva_fail_n + 1;
        end
      // tracking (mission mode): a_track_rate, at most one step a TRACK_PERIOD (of
      // either kind); a_track_step, a step moves all four codes by one the same way
      // (common) or one code by one (slot, only with slot tracking on), within 0..31,
      // and touches nothing of the post part; a_track_quiet, no step and no change of
      // the codes while training runs (the loops' own steps aside), after a
      // train_fail, or in StDone with CTRL.dcc_ovr or CTRL.track_off set, and
      // tracking never sets training_o
      if (trk_on && judged) sva_trk_judged_n <= sva_trk_judged_n + 1;
      if (start) sva_trk_gap <= TRACK_PERIOD;
      else if (sva_trk_cm) sva_trk_gap <= 1;
      else if (sva_trk_gap < 32'hFFFF_FFFF) sva_trk_gap <= sva_trk_gap + 1;
      if (start) sva_any_gap <= TRACK_PERIOD;
      else if (sva_trk_step) sva_any_gap <= 1;
      else if (sva_any_gap < 32'hFFFF_FFFF) sva_any_gap <= sva_any_gap + 1;
      if (sva_trk_cm) begin
        sva_trk_steps_n <= sva_trk_steps_n + 1;
        if (sva_trk_gap < sva_trk_gap_min) sva_trk_gap_min <= sva_trk_gap;
      end
      if (sva_trk_step && !sva_trk_cm) sva_slt_steps_n <= sva_slt_steps_n + 1;
      if (sva_trk_step && (sva_any_gap < sva_any_gap_min)) sva_any_gap_min <= sva_any_gap;
      a_track_rate: assert (!sva_trk_step || (sva_any_gap >= TRACK_PERIOD))
        else begin
          $error("train_seq: tracking step %0d word clocks after the last one", sva_any_gap);
          sva_fail_n <= sva_fail_n + 1;
        end
      a_track_step: assert (!sva_trk_step
                            || (trk_on && !sva_far && !sva_wrap
                                && (sva_all_up || sva_all_dn || ((sva_nchg == 3'd1) && strk_on))
                                && (post_d == post_q) && (off_d == off_q)
                                && (state_d == StDone) && !training_o))
        else begin
          $error("train_seq: tracking step from codes 0x%05h to 0x%05h (post %0d to %0d)",
                 code_q, code_d, post_q, post_d);
          sva_fail_n <= sva_fail_n + 1;
        end
      if ((state_q == StDone) && !trk_on && !start) sva_trk_held_n <= sva_trk_held_n + 1;
      a_track_quiet: assert (start || !((state_q == StDone) && !trk_on && sva_trk_moved)
                             && !((state_q == StFail) && (code_d != code_q))
                             && !(trk_on && training_o))
        else begin
          $error("train_seq: codes 0x%05h to 0x%05h in state %0d without tracking (dcc_ovr %0d, track_off %0d)",
                 code_q, code_d, state_q, dcc_ovr_i, track_off_i);
          sva_fail_n <= sva_fail_n + 1;
        end
    end
  end
`endif

endmodule
