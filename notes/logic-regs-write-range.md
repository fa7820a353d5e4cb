# regs: writes out of a field's range were cut silently

- Seen: on the signed-off tree, POST_OVR <- 16 read back 0 and turned the post tap
  off; DCC_OVR <- 40 drove code 8 on `dcc_trim`; a CTRL write with bits [15:6] set
  took its low bits (a restart among them). Nothing said so.
- Cause: each RW register kept the low bits of the 16-bit write (`reg_wdata[3:0]`,
  `[4:0]`, `[5:0]`) whatever the bits above were.
- Fix (`rtl/regs.sv`, `docs/registers.md` register map): a write with a bit set
  outside the field's bits (CTRL [5:0], DCC_OVR 0 .. 31, POST_OVR 0 .. 15) is
  refused whole, the same for every field, and sets that field's sticky bit in
  REG_ERR (0x0C; a write of any value clears it). Refused rather than saturated:
  a saturated code is one nobody asked for (DCC_OVR 40 would drive 31), and CTRL,
  a set of bits, has nothing to saturate to; a refused write leaves the lane as it
  was. FE_STAT uses all 16 bits and takes any value.
- Checked: unit bench case `regs` (each field at both ends of its range and past
  it, REG_ERR set, sticky and cleared, the pins unchanged, no restart from a
  refused CTRL write), bench logic's case 15, the RTL's assertions `a_refused`,
  `a_taken` and `a_reg_err`; the planted fault `tests/faults/logic_post_ovr_range.patch`
  (POST_OVR checked against DCC_OVR's bits) made bench logic fail under `signoff
  sim signoff/lane.toml logic` on a patched copy: logic.failures 5 (three checks of
  case 15, two failed assertion checks, `a_refused` and `a_reg_err`).
