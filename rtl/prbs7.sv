// prbs7: PRBS7 generator and self-synchronising checker, polynomial x^7 + x^6 + 1,
// 64 bits a word clock in line order (bit 0 first on the line).
//
// Recurrence: b[n] = b[n-7] xor b[n-6], the same as benches/lanemeas/prbs.py.
// Generator: gen_q holds the next seven bits to send, gen_q[k] = b[n+k]. From reset
// it holds the seed with seed bit 6 as b[0], so the first word after reset is
// b[0..63] of prbs7(seed) and each word clock sends the next 64 bits.
// Checker: tail_q holds the last seven bits of the previous word, tail_q[k] =
// b[n-7+k]; a bit breaks the recurrence when b[i] != b[i-7] xor b[i-6]. A single
// flipped bit inside the sequence breaks three relations (its own and those of the
// two bits that use it 6 and 7 bits later). The count of one word is made in three
// registered stages (eight groups of 8, two sums of four, their sum), added to the
// running count in the fourth and shown, saturated at 0xFFFF, in the fifth: the
// errors of the word that chk_word_i holds at edge k are in chk_err_o after edge
// k+4.
module prbs7 #(
  parameter logic [6:0] SEED = 7'h7F  // non-zero; bit 6 is the first bit out
) (
  input  logic        clk_i,       // word clock, 125 MHz
  input  logic        rst_ni,      // word-domain reset, active low
  output logic [63:0] gen_word_o,  // generator word, bit 0 first on the line
  input  logic [63:0] chk_word_i,  // word checked, bit 0 first on the line (registered input)
  input  logic        chk_en_i,    // count errors of chk_word_i
  input  logic        chk_clr_i,   // clear the error count (wins over a count)
  output logic [15:0] chk_err_o    // errors counted, saturating at 0xFFFF
);

  // Seed in generator order: gen_q[k] = SEED[6-k].
  function automatic logic [6:0] line_order(input logic [6:0] s);
    for (int k = 0; k < 7; k++) begin
      line_order[k] = s[6-k];
    end
  endfunction

  // ---------------------------------------------------------------- generator
  logic [6:0]  gen_d, gen_q;
  logic [70:0] gen_ext;  // gen_ext[k] = b[n+k], k = 0..70

  always_comb begin
    gen_ext        = '0;
    gen_ext[6:0]   = gen_q;
    for (int k = 7; k < 71; k++) begin
      gen_ext[k] = gen_ext[k-7] ^ gen_ext[k-6];
    end
    gen_word_o = gen_ext[63:0];
    gen_d      = gen_ext[70:64];
  end

  // ---------------------------------------------------------------- checker
  // Five stages, each short enough for 8 ns at the slow corner: the bits that break
  // the recurrence, counted in eight groups of 8 (grp_q); two sums of four groups
  // (half_q); their sum (sum_q); the add to the running count, split in a low byte
  // and a high byte with the carry between them registered (lo_q, cy_q, hi_q); the
  // saturated count (chk_err_q), which is the running count of one clock before. The counts are balanced trees of adds (a loop of running adds is
  // synthesised as one chain of full adders, too slow at the slow corner); see
  // notes/logic-prbs7-checker-depth.md.
  logic [6:0]  tail_d, tail_q;
  logic [70:0] chk_ext;      // chk_ext[k] = b[n-7+k]: the previous tail, then the word
  logic [63:0] chk_bad;      // chk_bad[i] = 1 when word bit i breaks the recurrence
  logic [31:0] grp_d, grp_q; // grp_q[4g +: 4]: ones of chk_bad[8g +: 8], 0..8
  logic        grp_vld_d, grp_vld_q;
  logic [11:0] half_d, half_q; // half_q[6h +: 6]: ones of chk_bad[32h +: 32], 0..32
  logic        half_vld_d, half_vld_q;
  logic [6:0]  sum_d, sum_q; // ones of chk_bad, 0..64
  logic        sum_vld_d, sum_vld_q;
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
    chk_ext = {chk_word_i, tail_q};
    for (int i = 0; i < 64; i++) begin
      chk_bad[i] = chk_ext[i+7] ^ chk_ext[i] ^ chk_ext[i+1];
    end
    for (int g = 0; g < 8; g++) begin
      grp_d[4*g +: 4] = ones8(chk_bad[8*g +: 8]);
    end
    tail_d     = chk_word_i[63:57];
    grp_vld_d  = chk_en_i;
    half_d     = {sum4(grp_q[31:16]), sum4(grp_q[15:0])};
    half_vld_d = grp_vld_q;
    sum_d      = {1'b0, half_q[5:0]} + {1'b0, half_q[11:6]};
    sum_vld_d  = half_vld_q;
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
      grp_q      <= '0;
      grp_vld_q  <= 1'b0;
      half_q     <= '0;
      half_vld_q <= 1'b0;
      sum_q      <= '0;
      sum_vld_q  <= 1'b0;
      lo_q       <= '0;
      cy_q       <= 1'b0;
      hi_q       <= '0;
      sat_q      <= 1'b0;
      chk_err_q  <= '0;
    end else begin
      gen_q      <= gen_d;
      tail_q     <= tail_d;
      grp_q      <= grp_d;
      grp_vld_q  <= grp_vld_d;
      half_q     <= half_d;
      half_vld_q <= half_vld_d;
      sum_q      <= sum_d;
      sum_vld_q  <= sum_vld_d;
      lo_q       <= lo_d;
      cy_q       <= cy_d;
      hi_q       <= hi_d;
      sat_q      <= sat_d;
      chk_err_q  <= chk_err_d;
    end
  end

  assign chk_err_o = chk_err_q;

endmodule
