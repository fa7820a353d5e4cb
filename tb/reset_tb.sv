// reset_tb: Icarus reset test of adsteer_tx. It holds rst_n low for 10 word clocks
// with both clocks running and every input at a known value, releases it, and then
// looks at every output bit of adsteer_tx: at the end of the reset and at each
// clk_word edge of the 64 word clocks after the release, while reg_addr walks
// through every register address (so each register's read is looked at). An output
// bit that is X or Z at any of these looks counts once. The test prints
// `reset_unknowns = N` and ends with $fatal (non-zero exit) when N > 0.
// The RTL's own checks of unknown outputs (adsteer_tx's a_known_word, a_known_load,
// compiled in: Icarus does not define SYNTHESIS) run beside it: the test prints
// `reset_known_checks = C` (their passed checks) and `reset_assert_fails = F` (every
// failed assertion of the RTL) and ends with $fatal when C = 0 (not compiled in, or
// never reached) or F > 0.
`timescale 1ns / 1ps
module reset_tb;

  localparam int OutBits = 16 + 32 + 5 + 15 + 2;  // reg_rdata tx_data dcc_trim post_therm done fail

  logic        clk_word = 1'b0;
  logic        clk_load = 1'b1;   // starts high so that its rising edges fall on clk_word's
  logic        rst_n    = 1'b0;
  logic [63:0] word     = 64'h0123_4567_89AB_CDEF;
  logic [5:0]  reg_addr = 6'h00;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we   = 1'b0;
  logic        dd_up    = 1'b0;
  logic [15:0] reg_rdata;
  logic [31:0] tx_data;
  logic [4:0]  dcc_trim;
  logic [14:0] post_therm;
  logic        train_done, train_fail;

  // clk_load 250 MHz (rising at 4, 8, 12 ns), clk_word 125 MHz (rising at 4, 12, 20 ns)
  always #2 clk_load = ~clk_load;
  always #4 clk_word = ~clk_word;

  adsteer_tx dut (
    .clk_word, .clk_load, .rst_n, .word, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tx_data, .dcc_trim, .post_therm, .dd_up, .train_done, .train_fail
  );

  logic [OutBits-1:0] outs, bad;
  assign outs = {reg_rdata, tx_data, dcc_trim, post_therm, train_done, train_fail};

  // mark every output bit that is X or Z now
  task automatic look();
    for (int i = 0; i < OutBits; i++) begin
      if ((outs[i] !== 1'b0) && (outs[i] !== 1'b1)) begin
        bad[i] = 1'b1;
      end
    end
  endtask

  int n;
  initial begin
    bad = '0;
    repeat (10) @(posedge clk_word);
    #3 look();                      // in reset, both clocks running
    rst_n = 1'b0;
    @(negedge clk_word) rst_n = 1'b1;  // release away from a clock edge
    for (int a = 0; a < 64; a++) begin
      @(negedge clk_word) reg_addr = 6'(a);
      #1 look();
    end
    n = 0;
    for (int i = 0; i < OutBits; i++) begin
      n += int'(bad[i]);
    end
    $display("reset_unknowns = %0d", n);
    $display("reset_known_checks = %0d", dut.a_known_word_hits + dut.a_known_load_hits);
    $display("reset_assert_fails = %0d", dut.assert_fails + dut.u_regs.assert_fails
                                         + dut.u_prbs7.assert_fails
                                         + dut.u_train_seq.sva_fail_n + dut.u_regs.sva_fail_n);
    if (n != 0) begin
      $fatal(1, "reset_tb: %0d output bits of adsteer_tx were X or Z after reset", n);
    end
    if (dut.a_known_word_hits == 0 || dut.a_known_load_hits == 0) begin
      $fatal(1, "reset_tb: the RTL's checks of unknown outputs did not run");
    end
    if (dut.assert_fails + dut.u_regs.assert_fails + dut.u_prbs7.assert_fails
        + dut.u_train_seq.sva_fail_n + dut.u_regs.sva_fail_n != 0) begin
      $fatal(1, "reset_tb: an assertion of the RTL failed");
    end
    $finish;
  end

endmodule
