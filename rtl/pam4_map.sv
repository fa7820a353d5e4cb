// pam4_map: Gray PAM4 map of a 64-bit word and its 2:1 to the 32-bit bus on clk_load.
//
// Symbol j of a word (j = 0..31, 0 first on the line) is (g1, g0) =
// (word[2j], word[2j+1]). Gray code (g1 g0) 00 01 11 10 = levels -3 -1 +1 +3; the
// current cells are driven in binary: MSB = g1, LSB = g1 xor g0.
// Word domain: drv_q[s] = MSB drive and drv_q[32+s] = LSB drive of symbol s, and
// tog_q, which flips at every word clock.
// Load domain (clk_load = 2 x clk_word, same source, rising edges aligned): the load
// edge in the middle of a word period, 4 ns after drv_q changed, launches symbols
// 0..15; the next one (aligned with the next word edge, when drv_q has not changed
// yet) launches symbols 16..31. Which edge is which comes from tog_q against its
// load-domain sample tog_load_q, one load edge ahead (first_q). In one load period
// tx_data[s] is the MSB drive and tx_data[16+s] the LSB drive of symbol s of that
// half, symbol 0 of the half first.
// Crossing: drv_q and tog_q are launched by clk_word and captured by clk_load 4 ns
// later (setup) or at the aligned edge (hold), through a 2:1 (drv_q) or an XOR
// (tog_q) only; both clocks come from one source.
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
  // first_q says which half the next load edge takes. At an aligned edge tog_q has
  // not changed yet and equals tog_load_q: the next edge is the middle one (first
  // half). At a middle edge tog_q differs from tog_load_q: the next edge is an
  // aligned one (second half). Registering the choice keeps the select's fan-out
  // inside the load domain; only tog_q, drv_q and a 2:1 cross the domains.
  logic        tog_load_q;
  logic        first_d, first_q;
  logic [31:0] tx_data_d, tx_data_q;

  always_comb begin
    first_d = ~(tog_q ^ tog_load_q);
    if (first_q) begin
      tx_data_d = {drv_q[47:32], drv_q[15:0]};   // symbols 0..15
    end else begin
      tx_data_d = {drv_q[63:48], drv_q[31:16]};  // symbols 16..31
    end
  end

  always_ff @(posedge clk_load_i or negedge rst_load_ni) begin
    if (!rst_load_ni) begin
      tog_load_q <= 1'b0;
      first_q    <= 1'b1;
      tx_data_q  <= '0;
    end else begin
      tog_load_q <= tog_q;
      first_q    <= first_d;
      tx_data_q  <= tx_data_d;
    end
  end

  assign tx_data_o = tx_data_q;

endmodule
