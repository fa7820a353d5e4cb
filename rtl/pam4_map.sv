// pam4_map: Gray PAM4 map of a 64-bit word and its 2:1 to the 32-bit bus on clk_load.
//
// Symbol j of a word (j = 0..31, 0 first on the line) is (g1, g0) =
// (word[2j], word[2j+1]). Gray code (g1 g0) 00 01 11 10 = levels -3 -1 +1 +3; the
// current cells are driven in binary: MSB = g1, LSB = g1 xor g0.
// Word domain: drv_q[s] = MSB drive and drv_q[32+s] = LSB drive of symbol s, and
// tog_q, which flips at every word clock.
// Load domain (clk_load = 2 x clk_word, same source, rising edges aligned): the load
// edge in the middle of a word period, 4 ns after drv_q changed, takes the whole
// word: symbols 0..15 into tx_data_q and symbols 16..31 into second_q; the next
// load edge (aligned with the next word edge) puts second_q on tx_data_q. In one
// load period tx_data[s] is the MSB drive and tx_data[16+s] the LSB drive of
// symbol s of that half, symbol 0 of the half first.
// Which edge is the middle one comes from tog_q, taken on clk_load's falling edges
// (tog_fall_q), against its sample at the load edge before (tog_load_q): they
// differ at a middle edge. first_q holds the answer for the next load edge.
// Crossing: drv_q is used by the load domain only at a middle edge, 4 ns after it
// changed and 4 ns before it changes again; tog_q only at a falling edge of
// clk_load, 2 ns after it changed and 2 ns before it changes again. No word-domain
// output is used at an aligned edge, where both clocks rise together, so no path
// between the two clock trees needs a zero-cycle hold to work. (The timer still
// checks drv_q into tx_data_q and second_q at the aligned edge: there the 2:1
// passes second_q, not drv_q, and second_q's own sample is never used.)
// tx_data_q is launched on clk_load's rising edge, 2 ns before the serialisers
// load the bus on the rising edge of ld = not clk_load.
module pam4_map (
  input  logic        clk_word_i,   // word clock, 125 MHz
  input  logic        clk_load_i,   // load clock, 250 MHz, rising edges aligned with clk_word_i
  input  logic        rst_word_ni,  // word-domain reset, active low
  input  logic        rst_load_ni,  // load-domain reset (a clk_load register), active low
  input  logic [63:0] word_i,       // line word, bit 0 first on the line
  output logic [31:0] tx_data_o     // bus on clk_load: [s] MSB, [16+s] LSB drive of symbol s
);

  // ---------------------------------------------------------------- word domain
  logic [63:0] drv_d, drv_q;
  logic        tog_q;

  always_comb begin
    drv_d = '0;
    for (int s = 0; s < 32; s++) begin
      drv_d[s]    = word_i[2*s];                    // MSB = g1
      drv_d[32+s] = word_i[2*s] ^ word_i[2*s+1];    // LSB = g1 xor g0
    end
  end

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      drv_q <= '0;
      tog_q <= 1'b0;
    end else begin
      drv_q <= drv_d;
      tog_q <= ~tog_q;
    end
  end

  // ---------------------------------------------------------------- load domain
  // tog_fall_q: tog_q on the falling edges of clk_load, midway between word edges.
  // first_q says which half the next load edge takes. At an aligned edge
  // tog_fall_q equals tog_load_q (both took tog_q of the same word period): the
  // next edge is the middle one (first half). At a middle edge tog_fall_q holds
  // the new tog_q and tog_load_q the one of the word before: the next edge is an
  // aligned one (second half). Registering the choice keeps the select's fan-out
  // inside the load domain.
  logic        tog_fall_q, tog_load_q;
  logic        first_d, first_q;
  logic [31:0] second_q;
  logic [31:0] tx_data_d, tx_data_q;

  // tog_fall_q and second_q have no reset: with the clocks running during reset
  // they take the word domain's reset values, and the registers that read them
  // (first_q, tx_data_q) are held in reset until the load domain leaves it. A
  // flop without a reset has the shorter setup time, on the half-period path
  // from tog_q.
  always_ff @(negedge clk_load_i) begin
    tog_fall_q <= tog_q;
  end

  always_comb begin
    first_d = ~(tog_fall_q ^ tog_load_q);
    if (first_q) begin
      tx_data_d = {drv_q[47:32], drv_q[15:0]};   // symbols 0..15, at a middle edge
    end else begin
      tx_data_d = second_q;                      // symbols 16..31, at an aligned edge
    end
  end

  // second_q takes symbols 16..31 at every load edge; only its sample at a middle
  // edge is used (by tx_data_q at the aligned edge after it).
  always_ff @(posedge clk_load_i) begin
    second_q <= {drv_q[63:48], drv_q[31:16]};
  end

  // first_q leaves reset at 0: the load domain leaves reset after a middle edge,
  // so its first edge is an aligned one and takes second_q, not drv_q.
  always_ff @(posedge clk_load_i or negedge rst_load_ni) begin
    if (!rst_load_ni) begin
      tog_load_q <= 1'b0;
      first_q    <= 1'b0;
      tx_data_q  <= '0;
    end else begin
      tog_load_q <= tog_fall_q;
      first_q    <= first_d;
      tx_data_q  <= tx_data_d;
    end
  end

  assign tx_data_o = tx_data_q;

endmodule
