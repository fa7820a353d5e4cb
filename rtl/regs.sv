// regs: the register block of adsteer_tx, 16-bit registers at 6-bit addresses, on
// the word clock. Writes land at the rising edge when reg_we_i is high; reads are
// combinational from reg_addr_i. The map is in docs/registers.md.
//   0x00 CTRL  RW reset 0x0011: [0] train_en [1] restart (write 1, reads 0)
//              [2] dcc_ovr (DCC_OVR0..3 on the four phases' codes) [3] post_ovr
//              [4] prbs_en [5] chk_en [6] track_off (no tracking at all)
//              [7] slot_track_off (no slot tracking; the common tracking goes on)
//   0x01 STATUS RO: [0] train_done [1] train_fail [4:2] fail cause (1 duty loop,
//              2 post search, 3 time-out, 4 far end not locked, 5 slot loop: a
//              detector never settled, 6 slot loop: out of code range) [5] duty
//              loop done [6] post search done [7] slot loop done [11:8] state
//   0x02 DCC_CODE RO: [4:0] the common code, the rounded mean of the four codes on
//              dcc_trim, (c0 + c1 + c2 + c3 + 2) / 4 (after the slot loop the
//              common mode is re-centred by the duty loop, rtl/train_seq.sv)
//   0x03 DCC_OVR RW [4:0]: the common override: a write of it writes DCC_OVR0..3
//              all four (range-checked as they are, REG_ERR [1]); it reads DCC_OVR0
//   0x04 POST_CODE RO   0x05 POST_OVR RW [3:0] reset 0
//   0x06 FE_CMD RO [15:12] request id [7:0] offset
//   0x07 FE_STAT RW [15:12] id answered [11] lock [10:0] count
//   0x08 MARGIN RO   0x09 TRAIN_CYCLES RO
//   0x0A CHK_ERR RO, a write clears it   0x0B ID RO 0xAD57
//   0x0C REG_ERR RO, a write clears it: [0] CTRL [1] DCC_OVR [2] POST_OVR
//              [3] .. [6] DCC_OVR0 .. DCC_OVR3, sticky
//   0x0D CHK_STAT RO: [0] lock of the PRBS7 checker
//   0x0E TRACK RO: [0] track_on [1] track_limit (sticky) [2] last common step up
//              [3] slot tracking on [7:4] slot tracking steps since the last start
//              (saturating at 15) [15:8] common tracking steps since the last start
//   0x10 .. 0x13 DCC_CODE0 .. DCC_CODE3 RO: [4:0] the code of phase 0 / 90 / 180 /
//              270 on dcc_trim ([5q+4:5q])
//   0x14 .. 0x17 DCC_OVR0 .. DCC_OVR3 RW [4:0] reset 16: phase q's override (on
//              dcc_trim with CTRL.dcc_ovr) and the loops' start code for phase q
//   0x18 SLOT_P1, 0x19 SLOT_P2 RO: the slot loop's end codes of its pass 1 (chop 0)
//              and pass 2 (chop 1), [4:0] phase 90, [9:5] phase 180, [14:10] phase
//              270 (0 until the pass ends); P1 - P2 of a phase is twice its
//              detector's offset in codes (bring-up)
//   other addresses read 0
// A write to CTRL, DCC_OVR, POST_OVR or DCC_OVR0..3 with a bit set outside the
// field's bits (its range: CTRL [7:0], DCC_OVR and DCC_OVR0..3 0..31, POST_OVR
// 0..15) is refused whole: the register keeps its value (a CTRL write does not
// restart either; a DCC_OVR write changes none of the four) and the field's REG_ERR
// bit is set.
// Why 0x02 and 0x03 stay: software of the one-code DCC reads DCC_CODE and writes
// DCC_OVR; with the four codes equal (all overrides written through DCC_OVR) both
// mean what they meant, and the per-phase registers sit beside them.
module regs #(
  parameter logic [15:0] ID = 16'hAD57
) (
  input  logic        clk_i,            // word clock
  input  logic        rst_ni,           // word-domain reset, active low
  // bus
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,      // combinational read of reg_addr_i
  // control to the lane logic
  output logic        train_en_o,
  output logic        restart_o,        // one word clock after a write of CTRL with bit 1 set
  output logic        dcc_ovr_o,
  output logic        post_ovr_o,
  output logic        prbs_en_o,
  output logic        chk_en_o,
  output logic        track_off_o,      // CTRL.track_off: no tracking after train_done
  output logic        slot_track_off_o, // CTRL.slot_track_off: no slot tracking
  output logic [19:0] dcc_ovr_code_o,   // DCC_OVR0..3, [5q+4:5q] phase q
  output logic [3:0]  post_ovr_code_o,
  output logic        fe_new_o,         // FE_STAT was written at the last rising edge
  output logic [3:0]  fe_id_o,          // FE_STAT[15:12]
  output logic        fe_lock_o,        // FE_STAT[11]
  output logic [10:0] fe_count_o,       // FE_STAT[10:0]
  output logic        chk_clr_o,        // one word clock after a write of CHK_ERR
  // status from the lane logic
  input  logic        train_done_i,
  input  logic        train_fail_i,
  input  logic [2:0]  fail_cause_i,
  input  logic        duty_done_i,
  input  logic        slot_done_i,
  input  logic        post_done_i,
  input  logic [3:0]  state_i,
  input  logic [19:0] dcc_code_i,       // codes on dcc_trim
  input  logic [4:0]  dcc_mean_i,       // their rounded mean
  input  logic [3:0]  post_code_i,      // code decoded on post_therm
  input  logic        chk_lock_i,       // lock of the PRBS7 checker
  input  logic        track_on_i,       // tracking now
  input  logic        track_limit_i,    // tracking reached an end of the range (sticky)
  input  logic        track_up_i,       // the last common tracking step was up
  input  logic [7:0]  track_steps_i,    // common tracking steps since the last start
  input  logic        slot_track_on_i,  // slot tracking now
  input  logic [3:0]  slot_steps_i,     // slot tracking steps since the last start
  input  logic [14:0] slot_p1_i,        // slot loop pass 1's end codes of phases 1..3
  input  logic [14:0] slot_p2_i,        // slot loop pass 2's end codes of phases 1..3
  input  logic [3:0]  fe_req_id_i,      // FE_CMD[15:12]
  input  logic [7:0]  fe_offset_i,
  input  logic [7:0]  margin_i,
  input  logic [15:0] train_cycles_i,
  input  logic [15:0] chk_err_i
);

  localparam logic [5:0] AddrCtrl        = 6'h00;
  localparam logic [5:0] AddrStatus      = 6'h01;
  localparam logic [5:0] AddrDccCode     = 6'h02;
  localparam logic [5:0] AddrDccOvr      = 6'h03;
  localparam logic [5:0] AddrPostCode    = 6'h04;
  localparam logic [5:0] AddrPostOvr     = 6'h05;
  localparam logic [5:0] AddrFeCmd       = 6'h06;
  localparam logic [5:0] AddrFeStat      = 6'h07;
  localparam logic [5:0] AddrMargin      = 6'h08;
  localparam logic [5:0] AddrTrainCycles = 6'h09;
  localparam logic [5:0] AddrChkErr      = 6'h0A;
  localparam logic [5:0] AddrId          = 6'h0B;
  localparam logic [5:0] AddrRegErr      = 6'h0C;
  localparam logic [5:0] AddrChkStat     = 6'h0D;
  localparam logic [5:0] AddrTrack       = 6'h0E;
  localparam logic [5:0] AddrDccCode0    = 6'h10;   // .. 0x13
  localparam logic [5:0] AddrDccOvr0     = 6'h14;   // .. 0x17
  localparam logic [5:0] AddrSlotP1      = 6'h18;
  localparam logic [5:0] AddrSlotP2      = 6'h19;

  // The bits each RW field takes, its range: a write with a bit set outside them is
  // refused. Each field takes bits [w-1:0], so its mask is also its largest value.
  // FE_STAT and the clearing writes take any value.
  localparam logic [15:0] CtrlBits    = 16'h00FF;  // CTRL [7:0]
  localparam logic [15:0] DccOvrBits  = 16'h001F;  // DCC_OVR, DCC_OVR0..3 0..31
  localparam logic [15:0] PostOvrBits = 16'h000F;  // POST_OVR 0..15
  // REG_ERR: the bit of each field (DCC_OVR0..3: ErrDccOvr0 + q)
  localparam int unsigned ErrCtrl = 0, ErrDccOvr = 1, ErrPostOvr = 2, ErrDccOvr0 = 3;
  localparam int unsigned ErrBits = 7;

  // the per-phase registers: phase q at base + q
  logic       is_code_q, is_ovr_q;     // reg_addr_i is one of DCC_CODE0..3, DCC_OVR0..3
  logic [1:0] addr_ph;                 // its phase
  assign is_code_q = (reg_addr_i[5:2] == AddrDccCode0[5:2]);
  assign is_ovr_q  = (reg_addr_i[5:2] == AddrDccOvr0[5:2]);
  assign addr_ph   = reg_addr_i[1:0];

  // CTRL bits kept in storage: [7:2] and [0]; bit 1 (restart) is a pulse
  logic [7:0]  ctrl_d, ctrl_q;
  logic [19:0] dcc_ovr_d, dcc_ovr_q;   // DCC_OVR0..3
  logic [3:0]  post_ovr_d, post_ovr_q;
  logic [15:0] fe_stat_d, fe_stat_q;
  logic        restart_d, restart_q;
  logic        chk_clr_d, chk_clr_q;
  logic        fe_new_d, fe_new_q;

  // an answer of the far end: a write of FE_STAT (train_seq takes it the clock after)
  assign fe_new_d = reg_we_i && (reg_addr_i == AddrFeStat);

  logic [ErrBits-1:0] reg_err_d, reg_err_q;  // REG_ERR, sticky

  always_comb begin
    // defaults: hold, no pulse
    ctrl_d     = ctrl_q;
    dcc_ovr_d  = dcc_ovr_q;
    post_ovr_d = post_ovr_q;
    fe_stat_d  = fe_stat_q;
    reg_err_d  = reg_err_q;
    restart_d  = 1'b0;
    chk_clr_d  = 1'b0;
    if (reg_we_i) begin
      unique case (reg_addr_i)
        AddrCtrl: begin
          ctrl_d    = {reg_wdata_i[7:2], 1'b0, reg_wdata_i[0]};
          restart_d = reg_wdata_i[1];
        end
        AddrDccOvr:  dcc_ovr_d  = {4{reg_wdata_i[4:0]}};   // all four phases
        AddrPostOvr: post_ovr_d = reg_wdata_i[3:0];
        AddrFeStat:  fe_stat_d  = reg_wdata_i;
        AddrChkErr:  chk_clr_d  = 1'b1;
        AddrRegErr:  reg_err_d  = '0;          // any value clears it
        default: begin
          // DCC_OVR0..3; any other address is read-only or unused: the write is ignored
          if (is_ovr_q) dcc_ovr_d[5*addr_ph +: 5] = reg_wdata_i[4:0];
        end
      endcase
      // a write with a bit outside its field's range is refused whole (the field
      // keeps its value, a CTRL write does not restart) and sets the field's bit
      if (reg_addr_i == AddrCtrl && (reg_wdata_i & ~CtrlBits) != '0) begin
        ctrl_d             = ctrl_q;
        restart_d          = 1'b0;
        reg_err_d[ErrCtrl] = 1'b1;
      end
      if (reg_addr_i == AddrDccOvr && (reg_wdata_i & ~DccOvrBits) != '0) begin
        dcc_ovr_d            = dcc_ovr_q;
        reg_err_d[ErrDccOvr] = 1'b1;
      end
      if (reg_addr_i == AddrPostOvr && (reg_wdata_i & ~PostOvrBits) != '0) begin
        post_ovr_d            = post_ovr_q;
        reg_err_d[ErrPostOvr] = 1'b1;
      end
      if (is_ovr_q && (reg_wdata_i & ~DccOvrBits) != '0) begin
        dcc_ovr_d                        = dcc_ovr_q;
        reg_err_d[ErrDccOvr0 + int'(addr_ph)] = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q     <= 8'h11;
      dcc_ovr_q  <= {4{5'd16}};
      post_ovr_q <= 4'd0;
      fe_stat_q  <= '0;
      reg_err_q  <= '0;
      restart_q  <= 1'b0;
      chk_clr_q  <= 1'b0;
      fe_new_q   <= 1'b0;
    end else begin
      ctrl_q     <= ctrl_d;
      dcc_ovr_q  <= dcc_ovr_d;
      post_ovr_q <= post_ovr_d;
      fe_stat_q  <= fe_stat_d;
      reg_err_q  <= reg_err_d;
      restart_q  <= restart_d;
      chk_clr_q  <= chk_clr_d;
      fe_new_q   <= fe_new_d;
    end
  end

  always_comb begin
    reg_rdata_o = '0;
    unique case (reg_addr_i)
      AddrCtrl:        reg_rdata_o = {8'd0, ctrl_q};
      AddrStatus:      reg_rdata_o = {4'd0, state_i, slot_done_i, post_done_i, duty_done_i,
                                      fail_cause_i, train_fail_i, train_done_i};
      AddrDccCode:     reg_rdata_o = {11'd0, dcc_mean_i};
      AddrDccOvr:      reg_rdata_o = {11'd0, dcc_ovr_q[4:0]};
      AddrPostCode:    reg_rdata_o = {12'd0, post_code_i};
      AddrPostOvr:     reg_rdata_o = {12'd0, post_ovr_q};
      AddrFeCmd:       reg_rdata_o = {fe_req_id_i, 4'd0, fe_offset_i};
      AddrFeStat:      reg_rdata_o = fe_stat_q;
      AddrMargin:      reg_rdata_o = {8'd0, margin_i};
      AddrTrainCycles: reg_rdata_o = train_cycles_i;
      AddrChkErr:      reg_rdata_o = chk_err_i;
      AddrId:          reg_rdata_o = ID;
      AddrRegErr:      reg_rdata_o = {{(16-ErrBits){1'b0}}, reg_err_q};
      AddrChkStat:     reg_rdata_o = {15'd0, chk_lock_i};
      AddrTrack:       reg_rdata_o = {track_steps_i, slot_steps_i, slot_track_on_i, track_up_i,
                                      track_limit_i, track_on_i};
      AddrSlotP1:      reg_rdata_o = {1'b0, slot_p1_i};
      AddrSlotP2:      reg_rdata_o = {1'b0, slot_p2_i};
      default: begin
        if (is_code_q)     reg_rdata_o = {11'd0, dcc_code_i[5*addr_ph +: 5]};
        else if (is_ovr_q) reg_rdata_o = {11'd0, dcc_ovr_q[5*addr_ph +: 5]};
        else               reg_rdata_o = '0;
      end
    endcase
  end

  assign train_en_o      = ctrl_q[0];
  assign dcc_ovr_o       = ctrl_q[2];
  assign post_ovr_o      = ctrl_q[3];
  assign prbs_en_o       = ctrl_q[4];
  assign chk_en_o        = ctrl_q[5];
  assign track_off_o     = ctrl_q[6];
  assign slot_track_off_o = ctrl_q[7];
  assign restart_o       = restart_q;
  assign chk_clr_o       = chk_clr_q;
  assign dcc_ovr_code_o  = dcc_ovr_q;
  assign post_ovr_code_o = post_ovr_q;
  assign fe_new_o        = fe_new_q;
  assign fe_id_o         = fe_stat_q[15:12];
  assign fe_lock_o       = fe_stat_q[11];
  assign fe_count_o      = fe_stat_q[10:0];

`ifndef SYNTHESIS
  // ---------------------------------------------------------------- assertions
  // a_fe_new: fe_new_o is set exactly the clock after a write of FE_STAT, FE_STAT
  // then holds the written value (the answer train_seq takes), and it changes only
  // by such a write; counts as in train_seq (sva_fail_n failures, sva_fe_new_n
  // writes checked)
  int unsigned sva_fail_n, sva_fe_new_n;
  logic        sva_we_q;
  logic [15:0] sva_wdata_q, sva_stat_q;
  initial begin
    sva_fail_n = 0; sva_fe_new_n = 0; sva_we_q = 1'b0; sva_wdata_q = '0; sva_stat_q = '0;
  end
  always @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sva_we_q <= 1'b0;
    end else if (rst_ni === 1'b1) begin   // (not while the reset is still unknown)
      if (fe_new_q) sva_fe_new_n <= sva_fe_new_n + 1;
      a_fe_new: assert ((fe_new_q == sva_we_q) && (!fe_new_q || fe_stat_q == sva_wdata_q)
                        && (fe_new_q || fe_stat_q == sva_stat_q))
        else begin
          $error("regs: fe_new %0d after a write %0d, FE_STAT 0x%04h written 0x%04h",
                 fe_new_q, sva_we_q, fe_stat_q, sva_wdata_q);
          sva_fail_n <= sva_fail_n + 1;
        end
      sva_we_q    <= reg_we_i && (reg_addr_i == AddrFeStat);
      sva_wdata_q <= reg_wdata_i;
    end
    sva_stat_q <= fe_stat_q;
  end
`endif

`ifndef SYNTHESIS
  // ---------------------------------------------------------------- assertions
  // Not synthesised (the flow's Yosys defines SYNTHESIS). At each rising edge out of
  // reset after one where a write landed, the written field and REG_ERR are compared
  // with the register map's rule: a write within the field's range is taken, one
  // outside it leaves the field as it was and sets the field's REG_ERR bit; REG_ERR
  // falls only by its own write. a_*_hits counts the checks that passed (a bench reads
  // them to see that each was reached and compiled in), a_*_fails those that
  // failed (assert_fails: their sum).
  int unsigned a_refused_hits, a_taken_hits, a_reg_err_hits;
  int unsigned a_refused_fails, a_taken_fails, a_reg_err_fails;
  /* verilator lint_off UNUSEDSIGNAL */
  int unsigned assert_fails;  // read by the benches
  /* verilator lint_on UNUSEDSIGNAL */
  initial begin
    a_refused_hits = 0; a_taken_hits = 0; a_reg_err_hits = 0;
    a_refused_fails = 0; a_taken_fails = 0; a_reg_err_fails = 0;
  end
  assign assert_fails = a_refused_fails + a_taken_fails + a_reg_err_fails;
  logic               a_we_q;         // a write landed at the previous edge
  logic [5:0]         a_addr_q;
  logic [15:0]        a_wdata_q;
  logic [7:0]         a_ctrl_q;       // the registers before that write
  logic [19:0]        a_dcc_q;
  logic [3:0]         a_post_q;
  logic [ErrBits-1:0] a_err_q;
  logic               a_field, a_out;  // the write was to a field; outside its range
  logic               a_kept, a_took;   // the field kept its value; took the written one
  logic [ErrBits-1:0] a_err_exp;

  always_comb begin
    a_field   = 1'b1;
    a_out     = 1'b0;
    a_kept    = 1'b1;
    a_took    = 1'b1;
    a_err_exp = a_err_q;
    if (!a_we_q) begin
      a_field = 1'b0;
    end else case (a_addr_q)
      AddrCtrl: begin
        a_out   = a_wdata_q > CtrlBits;
        a_kept  = ctrl_q == a_ctrl_q && !restart_q;
        a_took = ctrl_q == {a_wdata_q[7:2], 1'b0, a_wdata_q[0]} && restart_q == a_wdata_q[1];
        if (a_out) a_err_exp[ErrCtrl] = 1'b1;
      end
      AddrDccOvr: begin
        a_out   = a_wdata_q > DccOvrBits;
        a_kept  = dcc_ovr_q == a_dcc_q;
        a_took = dcc_ovr_q == {4{a_wdata_q[4:0]}};   // all four phases
        if (a_out) a_err_exp[ErrDccOvr] = 1'b1;
      end
      AddrPostOvr: begin
        a_out   = a_wdata_q > PostOvrBits;
        a_kept  = post_ovr_q == a_post_q;
        a_took = post_ovr_q == a_wdata_q[3:0];
        if (a_out) a_err_exp[ErrPostOvr] = 1'b1;
      end
      AddrRegErr: begin
        a_field   = 1'b0;
        a_err_exp = '0;
      end
      default: begin
        if (a_addr_q[5:2] == AddrDccOvr0[5:2]) begin   // DCC_OVR0..3: that phase alone
          a_out  = a_wdata_q > DccOvrBits;
          a_kept = dcc_ovr_q == a_dcc_q;
          a_took = dcc_ovr_q[5*a_addr_q[1:0] +: 5] == a_wdata_q[4:0];
          for (int q = 0; q < 4; q++)
            if (q != int'(a_addr_q[1:0]) && dcc_ovr_q[5*q +: 5] != a_dcc_q[5*q +: 5]) a_took = 1'b0;
          if (a_out) a_err_exp[ErrDccOvr0 + int'(a_addr_q[1:0])] = 1'b1;
        end else begin
          a_field = 1'b0;
        end
      end
    endcase
  end

  always @(posedge clk_i or negedge rst_ni) begin
    if (rst_ni) begin  // an unknown reset (before the first one) checks nothing
      if (a_we_q) begin
        if (a_field && a_out) begin
          a_refused: assert (a_kept) a_refused_hits <= a_refused_hits + 1;
          else begin
            a_refused_fails <= a_refused_fails + 1;
            $error("regs: a write of 0x%04h to 0x%02h, outside the field's range, was taken",
                   a_wdata_q, a_addr_q);
          end
        end
        if (a_field && !a_out) begin
          a_taken: assert (a_took) a_taken_hits <= a_taken_hits + 1;
          else begin
            a_taken_fails <= a_taken_fails + 1;
            $error("regs: a write of 0x%04h to 0x%02h, within the field's range, was not taken",
                   a_wdata_q, a_addr_q);
          end
        end
      end
      a_reg_err: assert (reg_err_q == a_err_exp) begin
        if (a_we_q) a_reg_err_hits <= a_reg_err_hits + 1;
      end else begin
        a_reg_err_fails <= a_reg_err_fails + 1;
        $error("regs: REG_ERR 0x%0h, the register map gives 0x%0h", reg_err_q, a_err_exp);
      end
      a_we_q    <= reg_we_i;
      a_addr_q  <= reg_addr_i;
      a_wdata_q <= reg_wdata_i;
      a_ctrl_q  <= ctrl_q;
      a_dcc_q   <= dcc_ovr_q;
      a_post_q  <= post_ovr_q;
      a_err_q   <= reg_err_q;
    end else begin
      a_we_q    <= 1'b0;
      a_err_q   <= reg_err_q;
    end
  end
`endif

endmodule
