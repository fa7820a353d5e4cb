// prbs7: PRBS7 generator and checker with a lock, polynomial x^7 + x^6 + 1, 64 bits
// a word clock in line order (bit 0 first on the line).
//
// Recurrence: b[n] = b[n-7] xor b[n-6], the same as benches/lanemeas/prbs.py.
// Generator: gen_q holds the next seven bits to send, gen_q[k] = b[n+k]. From reset
// it holds the seed with seed bit 6 as b[0], so the first word after reset is
// b[0..63] of prbs7(seed) and each word clock sends the next 64 bits.
// Checker (docs/registers.md, PRBS7): without lock, a word that is not all zero and
// whose 64 bits all keep the recurrence (each bit against the two bits 7 and 6 before
// it, the previous word's last seven bits, tail_q, included) locks the checker: the
// next word is expected to be the next 64 bits of that sequence (exp_q), and from then
// on the expected word runs on by itself, 64 bits a clock, whatever comes in. Locked,
// each bit that differs from the expected word counts one error (a flipped bit counts
// once). A word checked without lock counts all of its 64 bits, so an all-zero or a
// non-PRBS7 input never reads zero errors; the word that locks counts none. A word
// compared under lock with LossErrs or more errors drops the lock at the clock its
// count is known, three words later; the three words compared in between count their
// differences from the expected word. chk_en_i low drops the lock too.
// The count of one word is made in three registered stages (eight groups of 8, two
// sums of four, their sum), added to the running count in the fourth and shown,
// saturated at 0xFFFF, in the fifth: the errors of the word that chk_word_i holds at
// edge k are in chk_err_o after edge k+4.
module prbs7 #(
  parameter logic [6:0] SEED = 7'h7F  // non-zero; bit 6 is the first bit out
) (
  input  logic        clk_i,       // word clock, 125 MHz
  input  logic        rst_ni,      // word-domain reset, active low
  output logic [63:0] gen_word_o,  // generator word, bit 0 first on the line
  input  logic [63:0] chk_word_i,  // word checked, bit 0 first on the line (registered input)
  input  logic        chk_en_i,    // check chk_word_i and count its errors
  input  logic        chk_clr_i,   // clear the error count (wins over a count)
  output logic [15:0] chk_err_o,   // errors counted, saturating at 0xFFFF
  output logic        chk_lock_o   // the checker is locked
);

  // A word compared under lock with this many errors or more (of 64) drops the lock:
  // a quarter of its bits, where a word of random bits has 32 on average (fewer than
  // 16 once in about 10^5 words) and a link worth checking has none or a few.
  localparam int unsigned LossErrs = 16;

  // Seed in generator order: gen_q[k] = SEED[6-k].
  function automatic logic [6:0] line_order(input logic [6:0] s);
    for (int k = 0; k < 7; k++) begin
      line_order[k] = s[6-k];
    end
  endfunction

  // The 71 bits of the sequence from seven of its bits: s[k] = b[n+k] gives
  // ext71[k] = b[n+k], k = 0..70.
  function automatic logic [70:0] ext71(input logic [6:0] s);
    ext71      = '0;
    ext71[6:0] = s;
    for (int k = 7; k < 71; k++) begin
      ext71[k] = ext71[k-7] ^ ext71[k-6];
    end
  endfunction

  // ---------------------------------------------------------------- generator
  logic [6:0]  gen_d, gen_q;
  logic [70:0] gen_ext;  // gen_ext[k] = b[n+k], k = 0..70

  always_comb begin
    gen_ext    = ext71(gen_q);
    gen_word_o = gen_ext[63:0];
    gen_d      = gen_ext[70:64];
  end

  // ---------------------------------------------------------------- checker
  // Five stages, each short enough for 8 ns at the slow corner: the bits counted (the
  // differences from the expected word, or all 64 without lock), counted in eight
  // groups of 8 (grp_q); two sums of four groups (half_q); their sum (sum_q); the add
  // to the running count, split in a low byte and a high byte with the carry between
  // them registered (lo_q, cy_q, hi_q); the saturated count (chk_err_q), which is the
  // running count of one clock before. The counts are balanced trees of adds (a loop
  // of running adds is synthesised as one chain of full adders, too slow at the slow
  // corner); see notes/logic-prbs7-checker-depth.md. The expected word is a register
  // of its own (exp_q), so that the first stage is one XOR and one OR deep before the
  // count, as the recurrence's three-input XOR was. Along the stages, *_vld_q says
  // the entry is counted and *_cmp_q that it was compared under lock (its count may
  // drop the lock).
  logic [6:0]  tail_d, tail_q;
  logic [70:0] chk_ext;      // chk_ext[k] = b[n-7+k]: the previous tail, then the word
  logic [63:0] chk_bad;      // chk_bad[i] = 1 when word bit i breaks the recurrence
  logic        acq;          // the word locks the checker
  logic        lock_d, lock_q;
  logic [6:0]  exp_src;      // the seven bits the next expected word follows
  /* verilator lint_off UNUSEDSIGNAL */
  logic [70:0] exp_ext;      // [70:7]: the 64 bits after exp_src
  /* verilator lint_on UNUSEDSIGNAL */
  logic [63:0] exp_d, exp_q; // the word expected at chk_word_i, once locked
  logic [63:0] cnt_bits;     // the bits of chk_word_i counted as errors
  logic        loss;         // the word in sum_q drops the lock
  logic [31:0] grp_d, grp_q; // grp_q[4g +: 4]: ones of cnt_bits[8g +: 8], 0..8
  logic        grp_vld_d, grp_vld_q, grp_cmp_d, grp_cmp_q;
  logic [11:0] half_d, half_q; // half_q[6h +: 6]: ones of cnt_bits[32h +: 32], 0..32
  logic        half_vld_d, half_vld_q, half_cmp_d, half_cmp_q;
  logic [6:0]  sum_d, sum_q; // ones of cnt_bits, 0..64
  logic        sum_vld_d, sum_vld_q, sum_cmp_d, sum_cmp_q;
  logic [7:0]  lo_d, lo_q;     // low byte of the running count
  logic        cy_d, cy_q;     // carry of lo_q not yet in hi_q
  logic [7:0]  hi_d, hi_q;     // high byte: count = 256 * (hi_q + cy_q) + lo_q
  logic [8:0]  lo_sum;
  logic        ovf;            // the count passes 0xFFFF
  logic        sat_d, sat_q;
  logic [15:0] chk_err_d, chk_err_q;  // the count one clock ago, saturated

  // ones of 8 bits, as a carry-save tree of full and half adders (three levels)
  function automatic logic [3:0] ones8(input logic [7:0] v);
    logic s0, c0, s1, c1, s2, c2, s3, c3, s4, c4, s5, c5;
    // weight 1: three adders take the eight bits
    s0 = v[0] ^ v[1] ^ v[2];  c0 = (v[0] & v[1]) | (v[0] & v[2]) | (v[1] & v[2]);
    s1 = v[3] ^ v[4] ^ v[5];  c1 = (v[3] & v[4]) | (v[3] & v[5]) | (v[4] & v[5]);
    s2 = v[6] ^ v[7];         c2 = v[6] & v[7];
    s3 = s0 ^ s1 ^ s2;        c3 = (s0 & s1) | (s0 & s2) | (s1 & s2);
    // weight 2: c0 c1 c2 c3
    s4 = c0 ^ c1 ^ c2;        c4 = (c0 & c1) | (c0 & c2) | (c1 & c2);
    s5 = s4 ^ c3;             c5 = s4 & c3;
    // weight 4: c4 c5; weight 8 their carry
    ones8 = {c4 & c5, c4 ^ c5, s5, s3};
  endfunction

  // sum of four counts of 0..8, as a tree
  function automatic logic [5:0] sum4(input logic [15:0] g);
    logic [4:0] a0, a1;
    a0 = {1'b0, g[3:0]}  + {1'b0, g[7:4]};
    a1 = {1'b0, g[11:8]} + {1'b0, g[15:12]};
    sum4 = {1'b0, a0} + {1'b0, a1};
  endfunction

  always_comb begin
    // lock: acquired on a non-zero word that keeps the recurrence, dropped by a
    // compared word with LossErrs errors or more, or with chk_en_i low
    chk_ext = {chk_word_i, tail_q};
    for (int i = 0; i < 64; i++) begin
      chk_bad[i] = chk_ext[i+7] ^ chk_ext[i] ^ chk_ext[i+1];
    end
    acq     = !lock_q && (chk_bad == '0) && (chk_word_i != '0);
    loss    = sum_cmp_q && (sum_q >= 7'(LossErrs));
    lock_d  = chk_en_i && (lock_q ? !loss : acq);
    // the expected word: the next 64 bits after the expected word (locked) or after
    // the word checked (the word that locks)
    exp_src = lock_q ? exp_q[63:57] : chk_word_i[63:57];
    exp_ext = ext71(exp_src);
    exp_d   = exp_ext[70:7];
    tail_d  = chk_word_i[63:57];
    // the bits counted, and the first stage
    cnt_bits = (chk_word_i ^ exp_q) | {64{!lock_q}};
    for (int g = 0; g < 8; g++) begin
      grp_d[4*g +: 4] = ones8(cnt_bits[8*g +: 8]);
    end
    grp_vld_d  = chk_en_i && !acq;
    grp_cmp_d  = chk_en_i && lock_q && !loss;
    half_d     = {sum4(grp_q[31:16]), sum4(grp_q[15:0])};
    half_vld_d = grp_vld_q;
    half_cmp_d = grp_cmp_q && !loss && chk_en_i;
    sum_d      = {1'b0, half_q[5:0]} + {1'b0, half_q[11:6]};
    sum_vld_d  = half_vld_q;
    sum_cmp_d  = half_cmp_q && !loss && chk_en_i;
    // the add, split in two bytes so that no carry runs through 16 bits in a clock
    lo_sum    = {1'b0, lo_q} + {2'b00, sum_q};
    ovf       = cy_q && (hi_q == 8'hFF);
    sat_d     = sat_q || ovf;
    hi_d      = hi_q + {7'd0, cy_q};
    lo_d      = lo_q;
    cy_d      = 1'b0;
    if (sum_vld_q) begin
      lo_d = lo_sum[7:0];
      cy_d = lo_sum[8];
    end
    chk_err_d = sat_d ? 16'hFFFF : {hi_d, lo_q};
    if (chk_clr_i) begin
      lo_d       = '0;
      cy_d       = 1'b0;
      hi_d       = '0;
      sat_d      = 1'b0;
      chk_err_d  = '0;
      grp_vld_d  = 1'b0;
      half_vld_d = 1'b0;
      sum_vld_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_q      <= line_order(SEED);
      tail_q     <= '0;
      lock_q     <= 1'b0;
      exp_q      <= '0;
      grp_q      <= '0;
      grp_vld_q  <= 1'b0;
      grp_cmp_q  <= 1'b0;
      half_q     <= '0;
      half_vld_q <= 1'b0;
      half_cmp_q <= 1'b0;
      sum_q      <= '0;
      sum_vld_q  <= 1'b0;
      sum_cmp_q  <= 1'b0;
      lo_q       <= '0;
      cy_q       <= 1'b0;
      hi_q       <= '0;
      sat_q      <= 1'b0;
      chk_err_q  <= '0;
    end else begin
      gen_q      <= gen_d;
      tail_q     <= tail_d;
      lock_q     <= lock_d;
      exp_q      <= exp_d;
      grp_q      <= grp_d;
      grp_vld_q  <= grp_vld_d;
      grp_cmp_q  <= grp_cmp_d;
      half_q     <= half_d;
      half_vld_q <= half_vld_d;
      half_cmp_q <= half_cmp_d;
      sum_q      <= sum_d;
      sum_vld_q  <= sum_vld_d;
      sum_cmp_q  <= sum_cmp_d;
      lo_q       <= lo_d;
      cy_q       <= cy_d;
      hi_q       <= hi_d;
      sat_q      <= sat_d;
      chk_err_q  <= chk_err_d;
    end
  end

  assign chk_err_o  = chk_err_q;
  assign chk_lock_o = lock_q;

`ifndef SYNTHESIS
  // ---------------------------------------------------------------- assertions
  // Not synthesised (the flow's Yosys defines SYNTHESIS). Each assertion is checked at
  // the rising edges out of reset where its condition holds; its a_*_hits counts the
  // checks that passed (a bench reads them to see that each was reached and compiled
  // in), a_*_fails those that failed (assert_fails: their sum).
  int unsigned a_lock_seq_hits, a_zero_word_hits, a_lock_acq_hits;
  int unsigned a_lock_seq_fails, a_zero_word_fails, a_lock_acq_fails;
  /* verilator lint_off UNUSEDSIGNAL */
  int unsigned assert_fails;  // read by the benches
  /* verilator lint_on UNUSEDSIGNAL */
  initial begin
    a_lock_seq_hits = 0; a_zero_word_hits = 0; a_lock_acq_hits = 0;
    a_lock_seq_fails = 0; a_zero_word_fails = 0; a_lock_acq_fails = 0;
  end
  assign assert_fails = a_lock_seq_fails + a_zero_word_fails + a_lock_acq_fails;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [70:0] a_tail_ext;  // the 64 bits after tail_q in [70:7]
  /* verilator lint_on UNUSEDSIGNAL */
  assign a_tail_ext = ext71(tail_q);

  always @(posedge clk_i or negedge rst_ni) begin
    if (rst_ni) begin
      // a locked checker runs a sequence that is not all zero
      if (lock_q) begin
        a_lock_seq: assert (exp_q != '0) a_lock_seq_hits <= a_lock_seq_hits + 1;
        else begin
          a_lock_seq_fails <= a_lock_seq_fails + 1;
          $error("prbs7: locked with an all-zero expected word");
        end
      end
      // an all-zero word checked counts errors, with lock or without
      if (chk_en_i && chk_word_i == '0) begin
        a_zero_word: assert (grp_vld_d && cnt_bits != '0) a_zero_word_hits <= a_zero_word_hits + 1;
        else begin
          a_zero_word_fails <= a_zero_word_fails + 1;
          $error("prbs7: an all-zero word checked counts no error");
        end
      end
      // the lock is taken only on a word that continues PRBS7 from the previous
      // word's last seven bits and is not all zero
      if (!lock_q && lock_d) begin
        a_lock_acq: assert (chk_word_i == a_tail_ext[70:7] && chk_word_i != '0)
          a_lock_acq_hits <= a_lock_acq_hits + 1;
        else begin
          a_lock_acq_fails <= a_lock_acq_fails + 1;
          $error("prbs7: locked on a word that does not continue PRBS7: %h", chk_word_i);
        end
      end
    end
  end
`endif

endmodule
