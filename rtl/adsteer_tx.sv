// adsteer_tx: the logic of the Adsteer PAM4 transmitter lane (top). The port names
// are the pin names of the whole project (listed in docs/registers.md).
//
// Clocks: clk_word 125 MHz; clk_load 250 MHz from the same source, rising edges
// aligned with clk_word's. Reset: rst_n asserts asynchronously and is released
// through two clk_word flops (rst_word_q); the load domain gets its reset through one
// clk_load register (rst_load_q) of a twin of that synchronised reset (rst_copy_q), so
// rst_n reaches only word-domain flops. The load domain enters reset at the first
// clk_load edge after rst_n falls and leaves it one clk_load period after the word
// domain.
// Data path: word -> word_q -> line word (word_q, or PRBS7 while CTRL.prbs_en or a
// training runs) -> pam4_map (Gray map, drv_q on clk_word, 2:1 on clk_load) -> tx_data.
// The PRBS7 checker watches word_q when CTRL.chk_en is set.
// Training: the duty loop (the four codes together, on dd_up and dd_up90), the slot
// loop (one code a step, on sd_up[2:0]) and the post search (rtl/train_seq.sv).
// Tracking: after train_done, train_seq goes on judging the duty detectors (all four
// codes by one, at most every TRACK_PERIOD x TRACK_AGREE word clocks) and the slot
// detectors in turn (one code by one); off with CTRL.dcc_ovr or CTRL.track_off, the
// slot part also with CTRL.slot_track_off; it never sets training, so the line word
// stays the user's (docs/registers.md, "Duty tracking").
// dd_up, dd_up90 and sd_up[2:0] (the duty and slot detectors) are asynchronous: two
// clk_word flops each. sd_chop (the slot detectors' input swap) is a register output,
// set with dcc_trim's register (the chopped slot loop and tracking, rtl/train_seq.sv). dcc_trim[5q+4:5q] is the DCC code of phase q (0/90/180/270). Every output but reg_rdata is a
// register output; reg_rdata is the combinational read of reg_addr.
module adsteer_tx #(
  parameter int unsigned DUTY_SETTLE   = 32,    // word clocks after a DCC code change
  parameter int unsigned SLOT_STEPS    = 32,    // slot loop: steps a pass before fail cause 5
  parameter int unsigned STEP          = 4,     // post search offset step, mV
  parameter int unsigned REQ_TIMEOUT   = 64,    // word clocks for one far-end answer
  parameter int unsigned TRAIN_TIMEOUT = 8000,  // word clocks for the whole training
  parameter int unsigned TRACK_PERIOD  = 64,    // tracking: word clocks between judgements
  parameter int unsigned TRACK_AGREE   = 4      // tracking: judgements in a row for a step
) (
  input  logic        clk_word,     // 125 MHz word clock
  input  logic        clk_load,     // 250 MHz load clock, aligned rising edges
  input  logic        rst_n,        // reset, active low: asynchronous assert, synchronous release
  input  logic [63:0] word,         // data word, clk_word; bit 0 first on the line
  input  logic [5:0]  reg_addr,     // register bus, clk_word
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,    // combinational read of reg_addr
  output logic [31:0] tx_data,      // clk_load: [s] MSB drive, [16+s] LSB drive of symbol s
  output logic [19:0] dcc_trim,     // DCC trim codes, clk_word: [5q+4:5q] the code of phase q
                                    // (q = 0..3 for the 0/90/180/270 degree phases)
  output logic [14:0] post_therm,   // post-tap thermometer: post_therm[i] = (i < code), clk_word
  input  logic        dd_up,        // duty detector on k0, k180, asynchronous
  input  logic        dd_up90,      // duty detector on k90, k270, asynchronous
  input  logic [2:0]  sd_up,        // slot detectors A, B, Q, asynchronous
  output logic        sd_chop,      // clk_word: the three slot detectors' chop pin (1: sides swapped)
  output logic        train_done,   // clk_word, held until restart
  output logic        train_fail    // clk_word, held until restart
);

  // ---------------------------------------------------------------- resets
  logic [1:0] rst_word_q;   // word-domain synchroniser; rst_word_q[1] is the reset
  logic       rst_word_n;
  logic       rst_copy_q;   // twin of rst_word_q[1], the data of the load-domain register
  logic       rst_load_q;   // load-domain reset register
  logic       rst_load_n;

  // The twin keeps the word domain's reset net a reset only (never flop data).
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      rst_word_q <= 2'b00;
      rst_copy_q <= 1'b0;
    end else begin
      rst_word_q <= {rst_word_q[0], 1'b1};
      rst_copy_q <= rst_word_q[0];
    end
  end
  assign rst_word_n = rst_word_q[1];

  always_ff @(posedge clk_load) begin
    rst_load_q <= rst_copy_q;
  end
  assign rst_load_n = rst_load_q;

  // ---------------------------------------------------------------- control and status wires
  logic        train_en, restart, dcc_ovr, post_ovr, prbs_en, chk_en, chk_clr, track_off;
  logic        slot_track_off, slot_track_on;
  logic        track_on, track_limit, track_up;
  logic [7:0]  track_steps;
  logic [3:0]  slot_steps;
  logic [14:0] slot_p1, slot_p2;
  logic        sd_chop_d, sd_chop_q;
  logic [19:0] dcc_ovr_code, dcc_code;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]  dcc_sum;          // c0 + c1 + c2 + c3 + 2 of the codes on dcc_trim ([1:0] unused)
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0]  post_ovr_code, post_code;
  logic        fe_new, fe_lock;
  logic [3:0]  fe_id, fe_req_id;
  logic [10:0] fe_count;
  logic [7:0]  fe_offset, margin;
  logic [15:0] train_cycles, chk_err;
  logic        chk_lock;
  logic        training, seq_done, seq_fail, duty_done, slot_done, post_done;
  logic [2:0]  fail_cause;
  logic [3:0]  state;

  // ---------------------------------------------------------------- word-domain registers
  logic [63:0] word_q;
  logic [1:0]  dd_up_q;            // synchroniser: dd_up_q[1] is dd_up on clk_word
  logic [1:0]  dd_up90_q;          // synchroniser of dd_up90
  logic [2:0]  sd_meta_q, sd_up_q; // synchroniser of sd_up: sd_up_q is sd_up on clk_word
  logic [19:0] dcc_trim_q;
  logic [4:0]  dcc_mean_q;         // DCC_CODE: the rounded mean of the codes on dcc_trim, a
                                   // clock after them (its adder after the pins' register:
                                   // slow-corner setup, notes/logic-slot-step-timing.md)
  logic [14:0] post_therm_d, post_therm_q;
  logic [3:0]  post_code_q;

  assign dcc_sum = 7'd2 + 7'(dcc_trim_q[4:0]) + 7'(dcc_trim_q[9:5]) + 7'(dcc_trim_q[14:10])
                   + 7'(dcc_trim_q[19:15]);

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      post_therm_d[i] = (4'(i) < post_code);
    end
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_q       <= '0;
      dd_up_q      <= 2'b00;
      dd_up90_q    <= 2'b00;
      sd_meta_q    <= 3'b000;
      sd_up_q      <= 3'b000;
      dcc_trim_q   <= {4{5'd16}};
      sd_chop_q    <= 1'b0;
      dcc_mean_q   <= 5'd16;
      post_therm_q <= '0;
      post_code_q  <= 4'd0;
    end else begin
      word_q       <= word;
      dd_up_q      <= {dd_up_q[0], dd_up};
      dd_up90_q    <= {dd_up90_q[0], dd_up90};
      sd_meta_q    <= sd_up;
      sd_up_q      <= sd_meta_q;
      dcc_trim_q   <= dcc_code;
      sd_chop_q    <= sd_chop_d;
      dcc_mean_q   <= dcc_sum[6:2];
      post_therm_q <= post_therm_d;
      post_code_q  <= post_code;
    end
  end

  // ---------------------------------------------------------------- blocks
  logic [63:0] prbs_word, line_word;
  assign line_word = (prbs_en || training) ? prbs_word : word_q;

  prbs7 u_prbs7 (
    .clk_i      (clk_word),
    .rst_ni     (rst_word_n),
    .gen_word_o (prbs_word),
    .chk_word_i (word_q),
    .chk_en_i   (chk_en),
    .chk_clr_i  (chk_clr),
    .chk_err_o  (chk_err),
    .chk_lock_o (chk_lock)
  );

  pam4_map u_pam4_map (
    .clk_word_i  (clk_word),
    .clk_load_i  (clk_load),
    .rst_word_ni (rst_word_n),
    .rst_load_ni (rst_load_n),
    .word_i      (line_word),
    .tx_data_o   (tx_data)
  );

  train_seq #(
    .DUTY_SETTLE   (DUTY_SETTLE),
    .SLOT_STEPS    (SLOT_STEPS),
    .STEP          (STEP),
    .REQ_TIMEOUT   (REQ_TIMEOUT),
    .TRAIN_TIMEOUT (TRAIN_TIMEOUT),
    .TRACK_PERIOD  (TRACK_PERIOD),
    .TRACK_AGREE   (TRACK_AGREE)
  ) u_train_seq (
    .clk_i           (clk_word),
    .rst_ni          (rst_word_n),
    .train_en_i      (train_en),
    .restart_i       (restart),
    .dcc_ovr_i       (dcc_ovr),
    .post_ovr_i      (post_ovr),
    .track_off_i     (track_off),
    .slot_track_off_i (slot_track_off),
    .dcc_ovr_code_i  (dcc_ovr_code),
    .post_ovr_code_i (post_ovr_code),
    .dd_up_i         (dd_up_q[1]),
    .dd_up90_i       (dd_up90_q[1]),
    .sd_up_i         (sd_up_q),
    .fe_new_i        (fe_new),
    .fe_id_i         (fe_id),
    .fe_lock_i       (fe_lock),
    .fe_count_i      (fe_count),
    .fe_id_o         (fe_req_id),
    .fe_offset_o     (fe_offset),
    .dcc_code_o      (dcc_code),
    .post_code_o     (post_code),
    .margin_o        (margin),
    .train_cycles_o  (train_cycles),
    .training_o      (training),
    .train_done_o    (seq_done),
    .train_fail_o    (seq_fail),
    .fail_cause_o    (fail_cause),
    .duty_done_o     (duty_done),
    .slot_done_o     (slot_done),
    .post_done_o     (post_done),
    .state_o         (state),
    .track_on_o      (track_on),
    .slot_track_on_o (slot_track_on),
    .track_limit_o   (track_limit),
    .track_up_o      (track_up),
    .track_steps_o   (track_steps),
    .slot_steps_o    (slot_steps),
    .sd_chop_o       (sd_chop_d),
    .slot_p1_o       (slot_p1),
    .slot_p2_o       (slot_p2)
  );

  regs u_regs (
    .clk_i           (clk_word),
    .rst_ni          (rst_word_n),
    .reg_addr_i      (reg_addr),
    .reg_wdata_i     (reg_wdata),
    .reg_we_i        (reg_we),
    .reg_rdata_o     (reg_rdata),
    .train_en_o      (train_en),
    .restart_o       (restart),
    .dcc_ovr_o       (dcc_ovr),
    .post_ovr_o      (post_ovr),
    .prbs_en_o       (prbs_en),
    .chk_en_o        (chk_en),
    .track_off_o     (track_off),
    .slot_track_off_o (slot_track_off),
    .dcc_ovr_code_o  (dcc_ovr_code),
    .post_ovr_code_o (post_ovr_code),
    .fe_new_o        (fe_new),
    .fe_id_o         (fe_id),
    .fe_lock_o       (fe_lock),
    .fe_count_o      (fe_count),
    .chk_clr_o       (chk_clr),
    .train_done_i    (seq_done),
    .train_fail_i    (seq_fail),
    .fail_cause_i    (fail_cause),
    .duty_done_i     (duty_done),
    .slot_done_i     (slot_done),
    .post_done_i     (post_done),
    .state_i         (state),
    .dcc_code_i      (dcc_trim_q),
    .dcc_mean_i      (dcc_mean_q),
    .post_code_i     (post_code_q),
    .chk_lock_i      (chk_lock),
    .track_on_i      (track_on),
    .track_limit_i   (track_limit),
    .track_up_i      (track_up),
    .track_steps_i   (track_steps),
    .slot_track_on_i (slot_track_on),
    .slot_steps_i    (slot_steps),
    .slot_p1_i       (slot_p1),
    .slot_p2_i       (slot_p2),
    .fe_req_id_i     (fe_req_id),
    .fe_offset_i     (fe_offset),
    .margin_i        (margin),
    .train_cycles_i  (train_cycles),
    .chk_err_i       (chk_err)
  );

  assign dcc_trim   = dcc_trim_q;
  assign sd_chop    = sd_chop_q;
  assign post_therm = post_therm_q;
  assign train_done = seq_done;
  assign train_fail = seq_fail;

`ifndef SYNTHESIS
  // ---------------------------------------------------------------- assertions
  // Not synthesised (the flow's Yosys defines SYNTHESIS). Checked at the rising edges
  // of each domain out of its reset; a_*_hits counts the checks that passed (a bench
  // reads them to see that each was reached and compiled in), a_*_fails those that
  // failed (assert_fails: their sum). The checks of unknown bits see X and Z in a
  // four-state simulator (Icarus: tb/reset_tb.sv, tb/rtl_unit_tb.sv); in a two-state
  // one (Verilator) they always hold.
  int unsigned a_therm_hits, a_known_word_hits, a_known_load_hits;
  int unsigned a_therm_fails, a_known_word_fails, a_known_load_fails;
  /* verilator lint_off UNUSEDSIGNAL */
  int unsigned assert_fails;  // read by the benches
  /* verilator lint_on UNUSEDSIGNAL */
  initial begin
    a_therm_hits = 0; a_known_word_hits = 0; a_known_load_hits = 0;
    a_therm_fails = 0; a_known_word_fails = 0; a_known_load_fails = 0;
  end
  assign assert_fails = a_therm_fails + a_known_word_fails + a_known_load_fails;

  always @(posedge clk_word or negedge rst_word_n) begin
    if (rst_word_n) begin  // an unknown reset (before the first one) checks nothing
      // post_therm is the thermometer of POST_CODE: ones from bit 0, as many as the code
      a_therm: assert (post_therm_q == 15'((16'd1 << post_code_q) - 16'd1))
        a_therm_hits <= a_therm_hits + 1;
      else begin
        a_therm_fails <= a_therm_fails + 1;
        $error("adsteer_tx: post_therm 0x%04h is not the thermometer of POST_CODE %0d",
               post_therm_q, post_code_q);
      end
      // no output of the word domain is unknown (reg_rdata: the read of a known address)
      // (one $isunknown a signal: Icarus 13 gave 1 for a known concatenation of them)
      a_known_word: assert (!($isunknown(dcc_trim) || $isunknown(post_therm) || $isunknown(train_done)
                              || $isunknown(train_fail) || $isunknown(reg_rdata)))
        a_known_word_hits <= a_known_word_hits + 1;
      else begin
        a_known_word_fails <= a_known_word_fails + 1;
        $error("adsteer_tx: an unknown bit on dcc_trim %b, post_therm %b, train_done %b, train_fail %b or reg_rdata %b",
               dcc_trim, post_therm, train_done, train_fail, reg_rdata);
      end
    end
  end

  always @(posedge clk_load or negedge rst_load_n) begin
    if (rst_load_n) begin
      a_known_load: assert (!$isunknown(tx_data)) a_known_load_hits <= a_known_load_hits + 1;
      else begin
        a_known_load_fails <= a_known_load_fails + 1;
        $error("adsteer_tx: an unknown bit on tx_data %b", tx_data);
      end
    end
  end
`endif

endmodule
