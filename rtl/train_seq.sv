// train_seq: the training sequencer of adsteer_tx, on the word clock. It closes two
// loops: the duty loop (DCC trim code from the duty detector's dd_up) and the
// post-tap search (post code from the error counts that the far end writes back
// through FE_STAT), each far-end request and the whole training under a time-out.
//
// Duty loop: start at DCC_OVR's code; after each code change wait DUTY_SETTLE word
// clocks, then read dd_up (already synchronised): 1 -> code - 1, 0 -> code + 1. Stop
// at the first code F whose reading differs from the first reading. Check: settle at
// the code before F and read, settle at F again and read; the two readings must
// differ. Reaching code 0 (reading 1) or 31 (reading 0) without a flip, or a failed
// check: fail cause 1. The code left in use is the one of F and the code before it
// that reads dd_up = 0 (F when the loop came down from above, the code before F
// when it came up from below).
// Post search: for code c = 0..15 request a far-end count at offset = best margin +
// STEP (0 while no code has passed); while it returns 0 errors, keep (c, offset) as
// the best and ask again at offset + STEP; on errors go to the next code. No code
// with 0 errors at offset 0: fail cause 2. Then set the best code and ask again at
// its margin: 0 errors, or fail cause 2.
// A request toggles fe_req_o with fe_offset_o set; it is answered when fe_ack_i
// equals fe_req_o, and fails with cause 3 after REQ_TIMEOUT word clocks. The whole
// training fails with cause 3 on its TRAIN_TIMEOUT-th word clock.
// train_done_o / train_fail_o: exactly one is set when training ends, both held
// until the next start (restart). train_cycles_o counts the word clock edges from
// the start edge to the ending edge, both included (saturating at 0xFFFF).
module train_seq #(
  parameter int unsigned DUTY_SETTLE   = 32,    // word clocks after a DCC code change
  parameter int unsigned STEP          = 4,     // slicer offset step, mV (1 mV/LSB)
  parameter int unsigned REQ_TIMEOUT   = 64,    // word clocks for one far-end answer
  parameter int unsigned TRAIN_TIMEOUT = 8000   // word clocks for the whole training, < 65536
) (
  input  logic        clk_i,            // word clock, 125 MHz
  input  logic        rst_ni,           // word-domain reset, active low
  input  logic        train_en_i,       // CTRL.train_en: start at the first clock after reset
  input  logic        restart_i,        // start again (one-clock pulse)
  input  logic        dcc_ovr_i,        // CTRL.dcc_ovr: skip the duty loop, use DCC_OVR
  input  logic        post_ovr_i,       // CTRL.post_ovr: skip the post search, use POST_OVR
  input  logic [4:0]  dcc_ovr_code_i,   // DCC_OVR, also the duty loop's first code
  input  logic [3:0]  post_ovr_code_i,  // POST_OVR
  input  logic        dd_up_i,          // duty detector, synchronised to the word clock
  input  logic        fe_ack_i,         // FE_STAT[15]
  input  logic [14:0] fe_count_i,       // FE_STAT[14:0], errors of the answered window
  output logic        fe_req_o,         // FE_CMD[15], toggled for each request
  output logic [7:0]  fe_offset_o,      // FE_CMD[7:0], slicer offset, mV
  output logic [4:0]  dcc_code_o,       // code in use (override or loop), combinational
  output logic [3:0]  post_code_o,      // code in use (override or search), combinational
  output logic [7:0]  margin_o,         // margin found at the chosen code, mV
  output logic [15:0] train_cycles_o,
  output logic        training_o,       // a training is running (forces PRBS7 on the line)
  output logic        train_done_o,
  output logic        train_fail_o,
  output logic [1:0]  fail_cause_o,     // 0 none, 1 duty loop, 2 post search, 3 time-out
  output logic        duty_done_o,      // duty loop ended with its check passed, or skipped
  output logic        post_done_o,      // post search ended with its check passed, or skipped
  output logic [3:0]  state_o
);

  localparam int unsigned TmrMax = (DUTY_SETTLE > REQ_TIMEOUT) ? DUTY_SETTLE : REQ_TIMEOUT;
  localparam int unsigned TmrW   = $clog2(TmrMax + 1);
  localparam logic [TmrW-1:0] SettleLast  = TmrW'(DUTY_SETTLE - 1);
  localparam logic [TmrW-1:0] ReqLast     = TmrW'(REQ_TIMEOUT - 1);
  localparam logic [15:0]     TrainLast   = 16'(TRAIN_TIMEOUT - 1);
  localparam logic [8:0]      Step9       = 9'(STEP);

  localparam logic [1:0] CauseNone = 2'd0;
  localparam logic [1:0] CauseDuty = 2'd1;
  localparam logic [1:0] CausePost = 2'd2;
  localparam logic [1:0] CauseTime = 2'd3;

  typedef enum logic [3:0] {
    StIdle      = 4'd0,  // no training: after reset with train_en low, until a restart
    StDuty      = 4'd1,  // duty loop: settle at dcc_q, read dd_up, step or stop at a flip
    StDutyPrev  = 4'd2,  // duty check: settle at the code before the flip, read dd_up
    StDutyFlip  = 4'd3,  // duty check: settle at the flip code again, read and compare
    StPostReq   = 4'd4,  // post search: toggle the request for (post_q, off_q)
    StPostWait  = 4'd5,  // post search: wait for the far end's answer
    StCheckReq  = 4'd6,  // final check: toggle the request for (best code, its margin)
    StCheckWait = 4'd7,  // final check: wait for the far end's answer
    StDone      = 4'd8,  // trained: train_done held until a restart
    StFail      = 4'd9   // failed: train_fail and the cause held until a restart
  } state_e;

  state_e          state_d, state_q;
  logic [TmrW-1:0] tmr_d, tmr_q;          // word clocks in the current wait
  logic [15:0]     cyc_d, cyc_q;          // train_cycles
  logic            boot_d, boot_q;        // first clock after reset release
  logic [4:0]      dcc_d, dcc_q;          // duty loop code
  logic            first_d, first_q;      // first dd_up reading of the duty loop
  logic            first_vld_d, first_vld_q;
  logic            prev_rd_d, prev_rd_q;  // check reading at the code before the flip
  logic [3:0]      post_d, post_q;        // post code under test, then the chosen one
  logic [7:0]      off_d, off_q;          // offset of the request, mV
  logic            req_d, req_q;
  logic            best_vld_d, best_vld_q;
  logic [3:0]      best_code_d, best_code_q;
  logic [7:0]      best_mgn_d, best_mgn_q;
  logic            done_d, done_q;
  logic            fail_d, fail_q;
  logic [1:0]      cause_d, cause_q;
  logic            duty_done_d, duty_done_q;
  logic            post_done_d, post_done_q;

  // decisions of this clock, resolved after the state case
  logic            start, active, answered;
  logic            go_post;               // the duty part is over: begin the post part
  logic            go_next;               // leave the current post code
  logic            fin_ok, fin_fail;
  logic [1:0]      fin_cause;
  logic            nx_vld;                // best so far, as go_next must see it
  logic [7:0]      nx_mgn;
  logic [8:0]      off_next9, start_off9;

  always_comb begin
    // defaults: hold every register, no decision
    state_d     = state_q;
    tmr_d       = tmr_q;
    cyc_d       = cyc_q;
    boot_d      = 1'b0;
    dcc_d       = dcc_q;
    first_d     = first_q;
    first_vld_d = first_vld_q;
    prev_rd_d   = prev_rd_q;
    post_d      = post_q;
    off_d       = off_q;
    req_d       = req_q;
    best_vld_d  = best_vld_q;
    best_code_d = best_code_q;
    best_mgn_d  = best_mgn_q;
    done_d      = done_q;
    fail_d      = fail_q;
    cause_d     = cause_q;
    duty_done_d = duty_done_q;
    post_done_d = post_done_q;
    go_post     = 1'b0;
    go_next     = 1'b0;
    fin_ok      = 1'b0;
    fin_fail    = 1'b0;
    fin_cause   = CauseNone;
    nx_vld      = best_vld_q;
    nx_mgn      = best_mgn_q;
    off_next9   = {1'b0, off_q} + Step9;
    start_off9  = '0;

    start    = restart_i | (boot_q & train_en_i);
    active   = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
    answered = (fe_ack_i == req_q);

    if (active) begin
      tmr_d = tmr_q + 1'b1;
      cyc_d = (cyc_q == 16'hFFFF) ? cyc_q : cyc_q + 16'd1;
    end

    unique case (state_q)
      StIdle, StDone, StFail: ;  // wait for a start

      StDuty: begin
        if (tmr_q == SettleLast) begin
          tmr_d = '0;
          if (first_vld_q && (dd_up_i != first_q)) begin
            // flip at dcc_q: check at the code before it first
            dcc_d   = first_q ? dcc_q + 5'd1 : dcc_q - 5'd1;
            state_d = StDutyPrev;
          end else if (dd_up_i ? (dcc_q == 5'd0) : (dcc_q == 5'd31)) begin
            fin_fail  = 1'b1;  // end of the range without a flip
            fin_cause = CauseDuty;
          end else begin
            first_d     = first_vld_q ? first_q : dd_up_i;
            first_vld_d = 1'b1;
            dcc_d       = dd_up_i ? dcc_q - 5'd1 : dcc_q + 5'd1;
          end
        end
      end

      StDutyPrev: begin
        if (tmr_q == SettleLast) begin
          tmr_d     = '0;
          prev_rd_d = dd_up_i;
          dcc_d     = first_q ? dcc_q - 5'd1 : dcc_q + 5'd1;  // back to the flip code
          state_d   = StDutyFlip;
        end
      end

      StDutyFlip: begin
        if (tmr_q == SettleLast) begin
          tmr_d = '0;
          if (dd_up_i != prev_rd_q) begin
            // of the two codes either side of the flip, keep the one that reads
            // dd_up = 0: the detector's threshold sits above 50 % (its systematic
            // offset is positive at every corner), so ending on its low side
            // centres the duty; from below (first reading 0) that is the code
            // before the flip, from above the flip code itself
            if (dd_up_i) dcc_d = first_q ? dcc_q + 5'd1 : dcc_q - 5'd1;
            duty_done_d = 1'b1;
            go_post     = 1'b1;
          end else begin
            fin_fail  = 1'b1;  // the two readings of the check agree
            fin_cause = CauseDuty;
          end
        end
      end

      StPostReq: begin
        req_d   = ~req_q;
        tmr_d   = '0;
        state_d = StPostWait;
      end

      StPostWait: begin
        if (answered) begin
          if (fe_count_i == 15'd0) begin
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
        end else if (tmr_q == ReqLast) begin
          fin_fail  = 1'b1;
          fin_cause = CauseTime;
        end
      end

      StCheckReq: begin
        req_d   = ~req_q;
        tmr_d   = '0;
        state_d = StCheckWait;
      end

      StCheckWait: begin
        if (answered) begin
          if (fe_count_i == 15'd0) begin
            post_done_d = 1'b1;
            fin_ok      = 1'b1;
          end else begin
            fin_fail  = 1'b1;  // the chosen code failed at its margin
            fin_cause = CausePost;
          end
        end else if (tmr_q == ReqLast) begin
          fin_fail  = 1'b1;
          fin_cause = CauseTime;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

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
        state_d     = StPostReq;
      end
    end

    // next post code, or the final check of the best one
    if (go_next) begin
      start_off9 = nx_vld ? ({1'b0, nx_mgn} + Step9) : 9'd0;
      if ((post_q == 4'd15) || start_off9[8]) begin
        if (nx_vld) begin
          post_d  = best_code_d;
          off_d   = nx_mgn;
          state_d = StCheckReq;
        end else begin
          fin_fail  = 1'b1;  // no code gives 0 errors at offset 0
          fin_cause = CausePost;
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
    end
    if (fin_fail) begin
      fail_d  = 1'b1;
      cause_d = fin_cause;
      state_d = StFail;
    end

    // a start wins over everything: the duty loop from DCC_OVR's code, or the post part
    if (start) begin
      tmr_d       = '0;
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
      done_d      = 1'b0;
      fail_d      = 1'b0;
      cause_d     = CauseNone;
      duty_done_d = 1'b0;
      post_done_d = 1'b0;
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
      cyc_q       <= '0;
      boot_q      <= 1'b1;
      dcc_q       <= 5'd16;
      first_q     <= 1'b0;
      first_vld_q <= 1'b0;
      prev_rd_q   <= 1'b0;
      post_q      <= 4'd0;
      off_q       <= 8'd0;
      req_q       <= 1'b0;
      best_vld_q  <= 1'b0;
      best_code_q <= 4'd0;
      best_mgn_q  <= 8'd0;
      done_q      <= 1'b0;
      fail_q      <= 1'b0;
      cause_q     <= CauseNone;
      duty_done_q <= 1'b0;
      post_done_q <= 1'b0;
    end else begin
      state_q     <= state_d;
      tmr_q       <= tmr_d;
      cyc_q       <= cyc_d;
      boot_q      <= boot_d;
      dcc_q       <= dcc_d;
      first_q     <= first_d;
      first_vld_q <= first_vld_d;
      prev_rd_q   <= prev_rd_d;
      post_q      <= post_d;
      off_q       <= off_d;
      req_q       <= req_d;
      best_vld_q  <= best_vld_d;
      best_code_q <= best_code_d;
      best_mgn_q  <= best_mgn_d;
      done_q      <= done_d;
      fail_q      <= fail_d;
      cause_q     <= cause_d;
      duty_done_q <= duty_done_d;
      post_done_q <= post_done_d;
    end
  end

  assign fe_req_o       = req_q;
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

endmodule
