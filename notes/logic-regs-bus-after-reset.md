# regs: the first bus write after reset release was lost

- Seen: in the first run of the unit bench (`tb/rtl_unit_tb.sv`, case `checker`)
  CTRL.chk_en never came on, so CHK_ERR stayed 0 after a flipped bit; the write had
  been made at the first word clock after `rst_n` rose.
- Cause: the word domain leaves reset at the second `clk_word` edge after `rst_n`
  rises (two-flop synchroniser), so a write landing before that edge meets a
  register block still held in reset.
- Fix: the bench waits two word clocks after releasing `rst_n` before it uses the
  bus, and `docs/registers.md` states the rule for every bus master (the far-end
  model among them).
