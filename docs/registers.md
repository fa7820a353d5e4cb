# Adsteer logic: pins, register map, training sequence and bit order

This page is the interface of the logic (`rtl/`) for everything around it: the
real-number models and the far-end model, the logic bench, the lane benches and the
flow. The RTL is `rtl/adsteer_tx.sv` (top) with `rtl/pam4_map.sv`, `rtl/prbs7.sv`,
`rtl/regs.sv` and `rtl/train_seq.sv`. Every timing below is in rising edges of the
named clock and was checked in Icarus on the unit bench `tb/rtl_unit_tb.sv` (run by
`tests/test_rtl.py`) unless it says otherwise.

## Pins of `adsteer_tx`

| pin | dir | width | clock | what |
|---|---|---|---|---|
| `clk_word` | in | 1 | | 125 MHz word clock |
| `clk_load` | in | 1 | | 250 MHz load clock, same source as `clk_word`, rising edges aligned with `clk_word`'s |
| `rst_n` | in | 1 | async | reset, active low: asynchronous assert, released through two `clk_word` flops |
| `word` | in | 64 | `clk_word` | data word; bit 0 first on the line |
| `reg_addr` | in | 6 | `clk_word` | register address |
| `reg_wdata` | in | 16 | `clk_word` | write data |
| `reg_we` | in | 1 | `clk_word` | write strobe: the write lands at the rising edge where it is high |
| `reg_rdata` | out | 16 | comb. | read data of `reg_addr`, combinational (the one output that is not a flop) |
| `tx_data` | out | 32 | `clk_load` | bus to the serialisers: `tx_data[s]` MSB drive, `tx_data[16+s]` LSB drive of symbol s; launched on `clk_load`'s rising edge, loaded by the serialisers on the rising edge of `ld` = not `clk_load` |
| `dcc_trim` | out | 20 | `clk_word` | DCC trim codes, one a phase: `dcc_trim[5q+4:5q]` is the code of phase q (q = 0..3 for 0/90/180/270; `tq0_0..tq0_4` .. `tq3_0..tq3_4` of the lane); code 16, the reset code, is the middle of the range |
| `post_therm` | out | 15 | `clk_word` | post-tap thermometer (`t0..t14`): `post_therm[i] = 1` for i < post code |
| `dd_up` | in | 1 | async | duty detector on k0, k180: 1 when their mean duty is above 50 %; two `clk_word` flops synchronise it |
| `dd_up90` | in | 1 | async | duty detector on k90, k270 (as `dd_up`); two `clk_word` flops |
| `sd_up` | in | 3 | async | slot detectors: [0] A (slots 1 + 2 wider than half the period), [1] B (slots 2 + 3), [2] Q (slots 0 + 2 wider than slots 1 + 3); two `clk_word` flops each (`sd_a`, `sd_b`, `sd_q` of the lane) |
| `sd_chop` | out | 1 | `clk_word` | the three slot detectors' chop pin (`chop` of slotdet): 1 exchanges each detector's two sides; a register output (the slot loop's pass 2 and the slot tracking's alternate judgements) |
| `train_done` | out | 1 | `clk_word` | training ended with success; held until a restart |
| `train_fail` | out | 1 | `clk_word` | training ended with a failure; held until a restart |

Parameters of `adsteer_tx` (and `train_seq`), with their defaults. They keep the
names of the interface (not the UpperCamelCase of the style habits) so that models
and benches name them the same way:

| parameter | default | unit | what |
|---|---|---|---|
| `DUTY_SETTLE` | 32 | word clocks | from each DCC code change to the first reading of `dd_up` at that code |
| `STEP` | 4 | mV (1 mV/LSB) | step of the slicer offset in the post search |
| `REQ_TIMEOUT` | 64 | word clocks | time-out of one far-end request |
| `TRAIN_TIMEOUT` | 8000 | word clocks | time-out of the whole training (at most 65535) |
| `TRACK_PERIOD` | 64 | word clocks | duty tracking: from one judgement of the code in use to the next |
| `TRACK_AGREE` | 4 | judgements | duty tracking: judgements in a row of one direction for one step |

Parameters of `train_seq` alone (`adsteer_tx` does not pass them on, so the lane
always has these defaults):

| parameter | default | unit | what |
|---|---|---|---|
| `DUTY_SETTLE_START` | 54 | word clocks | from the start edge to the first reading of the start code |
| `DUTY_READS` | 9 | readings | readings of `dd_up` a code; odd; their majority is the code's reading |
| `DUTY_GAP` | 1 | word clocks | between two readings of one code (at least 1) |
| `DUTY_RETRIES` | 7 | checks | failed duty checks retried before fail cause 1 |
| `CHECK_GUARD` | 8 | mV | guard band: the post search checks its chosen code at its margin less this |

How the duty loop's waits follow from the detector (spice/dutydet.sp, an RC
filter of 44 kohm and 0.5 pF a phase, RC = 22 ns). Its measured time constant of
vp - vn is 25 .. 28 ns at tt_1v80_25C and about 34 ns at ss_1v71_85C on its block
bench (benches/blocks/dutydet_tb.sp, schematic, the detector's header), and
25 .. 27 ns (tt), 27 .. 30 ns (ss), 24 .. 30 ns (ff_1v89_0C) in the lane's clock path
(benches/clockpath.py, schematic, the detector's header). The 134 ns that the ss
model run once gave came from a three-point fit of a nearly straight wave, not from
the filter. The waits are designed for 40 ns, a margin over the slowest of these
that also covers a slower filter once the comparator is buffered from it (not yet
measured):
- a reading carries the comparator's decision taken `DUTY_SETTLE` - 4 word clocks
  after `dcc_trim` took the code (one clock to the `dcc_trim` register, the decision
  at the detector's clock edge, two clocks of the synchroniser);
- at least 5 time constants at 40 ns, 200 ns = 25 word clocks, needs `DUTY_SETTLE`
  >= 29; the default 32 gives 28 word clocks, 224 ns, 5.6 time constants at 40 ns
  (7.5 at 30 ns): a one-code step (at most 43 mV of vp - vn, 1.2 % of duty, the
  detector's header) has settled to 0.16 mV, under 0.005 % of duty;
- the start code may follow a change of up to 16 codes (a restart) or the filters'
  power-up state (vp = 0, vn = vdd): `DUTY_SETTLE_START` = 54 gives 50 word clocks,
  400 ns, 10 time constants at 40 ns (1.8 V down to 0.08 mV);
- the readings of one code are separate evaluations of the clocked comparator, one
  a word clock, so the comparator's noise is independent from one reading to the
  next at any `DUTY_GAP`; the filters' thermal noise (kT/C of 0.5 pF a node,
  0.13 .. 0.14 mV rms on vp - vn at 25 .. 85 C), which is correlated over the time
  constant, is about 1 % of the smallest one-code step (12 mV).
A code takes `DUTY_SETTLE` + (`DUTY_READS` - 1) x `DUTY_GAP` = 40 word clocks at the
defaults (the start code 62).

The far end's own constants (not RTL parameters): `FE_SETTLE` = 64 symbols and
`FE_WINDOW` = 508 symbols (one period of PRBS7's 127 symbols against the four mux
slots), 572 symbols together, 17.9 word clocks; with the far end's poll and its
write the sequencer waits 21 word clocks for an answer on the model (a request every
22), well inside `REQ_TIMEOUT`.

## Reset and clocks
- `rst_n` low clears every word-domain flop at once. The word domain leaves reset
  at the second `clk_word` rising edge after `rst_n` rises; a bus write before that
  edge is lost (found on the unit bench, see `notes/logic-regs-bus-after-reset.md`).
- The load domain is reset by one `clk_load` register of the synchronised reset, so
  `rst_n` reaches word-domain flops only: `tx_data` goes to 0 at the first
  `clk_load` edge after `rst_n` falls and leaves reset one `clk_load` period after
  the word domain. For timing, `rst_n` is an asynchronous input (its only arcs are
  the reset pins of the word-domain synchroniser and its twin).
- With the clocks running during reset, no output bit is X or Z at the end of
  reset or in the 64 word clocks after it (`tb/reset_tb.sh`: `reset_unknowns = 0`).

## Bit order and the 2:1
- Word bit i is bit i on the line: `word[0]` first. Symbol j (j = 0..31, 0 first)
  is (g1, g0) = (`word[2j]`, `word[2j+1]`).
- Gray code: (g1 g0) 00, 01, 11, 10 = levels -3, -1, +1, +3. The cells are driven
  in binary: MSB = g1, LSB = g1 xor g0.
- Symbols 0..15 go out in the first `clk_load` period, 16..31 in the second. In one
  `clk_load` period `tx_data[s]` is the MSB drive and `tx_data[16+s]` the LSB drive
  of symbol s of that half, s = 0 first. MSB serialiser q takes the MSB drives of
  symbols q, q+4, q+8, q+12 (`docs/architecture.md`).
- Latency: number the `clk_load` rising edges so that edge 2k is the one aligned
  with `clk_word` edge k. The word sampled at `clk_word` edge k is on `tx_data`
  from `clk_load` edge 2k+3 (symbols 0..15) and 2k+4 (symbols 16..31), that is 12
  and 16 ns after edge k (`word` -> `word_q` -> `drv_q` -> `tx_data`).
- How the 2:1 finds its half: `drv_q` and a toggle `tog_q` change at each
  `clk_word` edge. A load-domain register takes `tog_q` at each falling edge of
  `clk_load` (`tog_fall_q`), midway between word edges, and at each `clk_load`
  rising edge a register `first_q` is set for the next load edge: to 1 (symbols
  0..15) when `tog_fall_q` equals its own sample at the load edge before (an
  aligned edge, so the next is the middle one), to 0 (symbols 16..31) when they
  differ (a middle edge). The middle edge takes the whole word, 4 ns after `drv_q`
  changed: symbols 0..15 onto `tx_data`, symbols 16..31 into a load-domain register
  (`second_q`); the next (aligned) edge puts `second_q` on `tx_data`.
- The crossing from the word domain: `drv_q` is used only at a middle edge, 4 ns
  after it changed and 4 ns before it changes again (through the 2:1 into
  `tx_data`, and into `second_q`); `tog_q` only at a falling edge of `clk_load`,
  2 ns either side. No word-domain output is used at an aligned edge, where both
  clocks rise together, so the logic does not rest on a zero-cycle hold between
  the two clock trees. The timer still checks `drv_q` into `tx_data` and
  `second_q` at the aligned edge (a hold check of a value that is not used
  there), so its hold figures stay on the safe side.
- `tx_data` is launched on the rising edge of `clk_load`; the serialisers load it
  on the rising edge of `ld` = not `clk_load`, half a load period later
  (`spice/ser4.sp`; the model harness `model/tb_rnm.sv` and the logic bench
  `tb/logic_tb.sv` drive `ld = ~clk_load`, bench lane applies its bus 2 ns after
  `ld` rises). The flow times `tx_data` against the falling edge of `clk_load`
  (`flow/adsteer_tx.sdc`).

## PRBS7
- Polynomial x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6]; seed 0x7F with seed bit 6
  the first bit out, exactly `benches/lanemeas/prbs.py` (`prbs7(n, 0x7F)`).
- Generator: 64 bits a word clock in line order, free running from reset release:
  the first word after reset is bits 0..63 of `prbs7`, the next 64..127, and so on.
  The line carries it instead of `word` while `CTRL.prbs_en` is set or a training
  runs (the far end checks PRBS7 and synchronises itself).
- Checker: on the registered `word` input (`word_q`), with a lock. Words are
  checked while `CTRL.chk_en` is set: the word on the `word` pins at edge k is
  checked at edge k+1 (edge numbers as in the rest of this section).
  - Lock: a checker without lock locks on a word that is not all zero and whose
    64 bits all keep the recurrence, each bit against the two bits 7 and 6 before
    it, the previous word's last seven bits included (that word need not have been
    checked). Those 71 bits are then a stretch of PRBS7, and nothing else keeps
    the recurrence but all zeros. The word that locks counts no error; the next
    word is expected to be the next 64 bits of that sequence, and the expected word
    runs on by itself from then on, 64 bits a word clock, whatever comes in.
    `CHK_STAT[0]` reads 1 after the edge where the word that locks is checked.
  - Errors: locked, each bit that differs from the expected word counts one
    error, so a single flipped bit counts 1. A word checked without lock counts
    all 64 of its bits: an all-zero input, a non-PRBS7 input, or PRBS7 with
    errors in every word never reads 0 errors, however long it lasts.
  - Loss of lock: a word compared with the expected word with 16 errors or more
    (a quarter of its bits; `LossErrs` in `rtl/prbs7.sv`) drops the lock when its
    count is known: for the word on the pins at edge k, `CHK_STAT[0]` reads 0 after
    edge k+4. The three words on the pins at edges k+1 .. k+3 are still compared
    with the expected word (they count their differences and cannot drop the lock
    again); from the word at edge k+4 on the checker runs without lock until a
    word locks it again. A word of random bits has 32 errors on average (fewer
    than 16 once in about 10^5 words), a link worth checking none or a few.
    Clearing `CTRL.chk_en` drops the lock too (after the edge after the write), so
    setting it again always starts without lock; clearing CHK_ERR does not.
  - The error count: the errors of the word on the pins at edge k are in
    `CHK_ERR` after edge k+5 (the pin register, a count in eight groups of 8, two
    sums of four groups, their sum, the add to a running count split in two bytes,
    the saturated copy that CHK_ERR reads); the count saturates at 0xFFFF. A write
    of any value to `CHK_ERR` at edge m clears it after edge m+1 and drops the
    counts of the words still in the pipeline then.
  - The expected word is a 64-bit register of its own, so that the first stage is
    one XOR and one OR deep before the count, as the recurrence's three-input XOR
    of the first cut was (`notes/logic-prbs7-checker-depth.md`,
    `notes/logic-prbs7-checker-lock.md`).
- The reference: `benches/lanemeas/prbs.lock_check_prbs7(words, loss_errs, prev)`
  gives the errors each word adds and the lock after it, for words checked at
  consecutive word clocks; the unit bench's checker cases are compared with it
  read against the bench's log of the checker's inputs at every edge
  (`tests/test_rtl.py`, `checker_reference`, with `LossErrs` read from the RTL).
  `check_prbs7` stays the plain self-synchronising count of broken relations (a
  flipped bit breaks up to three), used where a stream is checked whole.
- From outside: feed PRBS7 words on `word`, set `CTRL.chk_en` (write 0x0031 or
  0x003D), read `CHK_STAT` = 1, flip one bit of one word, read `CHK_ERR` = 1.
- Unit bench figures (`tb/rtl_unit_tb.sv` in Icarus, `tests/test_rtl.py`):
  - case `checker` (120 PRBS7 words, a flipped bit in words 20, 40 and 55, zero
    words 70 .. 81): CHK_ERR 0 and lock 1 on clean words, 1 after the flipped bit
    in word 20, 0 after the clearing write, 1 after the flipped bit next to the
    word edge (word 40, bit 62), lock 0 with `chk_en` cleared and the flip of word
    55 not counted (still 1), lock 1 again and CHK_ERR still 1 after `chk_en` is set
    again, lock 0 at the end of the zero words, CHK_ERR 705 after them (1, plus 128
    for the four zero words compared with the expected words, 8 x 64 for the zero
    words checked without lock and 64 for the first PRBS7 word after them, whose
    previous word is zero) and lock 1 again;
  - case `checker_rand` on 20 zero words: 30 words checked (the zero words before
    and after them included), CHK_ERR 1920 = 30 x 64, lock 0; on 600 seeded mixed
    words (PRBS7 stretches with flipped bits, random words, zero runs): the
    checker locked 16 times, CHK_ERR 3326 as the reference gives; on 2600 random
    words: CHK_ERR 0xFFFF, lock 0.

## Register map (16-bit registers, 6-bit addresses)
Unused bits read 0; writes to read-only or unused addresses are ignored; unused
addresses read 0. A write to a RW field with a bit set outside the field's range is
refused (below) and flagged in REG_ERR.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x0011 | [0] `train_en` (training starts at reset release when 1), [1] `restart` (write 1: start training again; reads 0), [2] `dcc_ovr` (DCC_OVR0..3 on the four phases' codes of `dcc_trim`, skip the duty and slot loops; no tracking while set), [3] `post_ovr` (POST_OVR on `post_therm`, skip the post search), [4] `prbs_en` (line carries PRBS7; the sequencer forces PRBS7 while training), [5] `chk_en` (PRBS7 checker on the word input), [6] `track_off` (no tracking after train_done, neither common nor slot; 0, the reset value: tracking on), [7] `slot_track_off` (no slot tracking; the common tracking goes on) |
| 0x01 | STATUS | RO | 0x0000 | [0] train_done, [1] train_fail, [4:2] fail cause (0 none, 1 duty loop: end of range reached or its check failed, 2 no post-tap code opens the eye or the chosen code failed its check, the far end locked, 3 time-out, 4 far end not locked: no answer of the post search came locked, or the check's answer did not, 5 slot loop: a detector never settled (`SLOT_STEPS` steps of a pass without all three settled in three rounds in a row; a stuck detector ends here, or in 6 near an end of the range), 6 slot loop: out of code range (a step would take a code past 0 or 31)), [5] duty loop done, [6] post search done, [7] slot loop done, [11:8] state |
| 0x02 | DCC_CODE | RO | 16 | [4:0] the common code: the rounded mean of the four codes on `dcc_trim`, (c0 + c1 + c2 + c3 + 2) / 4; after the slot loop the common mode is re-centred by the duty loop on both duty detectors, so it is near the duty loop's code, not the codes' exact mean |
| 0x03 | DCC_OVR | RW | 16 | [4:0] the common override: a write writes DCC_OVR0..3 all four (range-checked, REG_ERR [1]); reads DCC_OVR0. Kept so that software of the one-code DCC keeps working |
| 0x04 | POST_CODE | RO | 0 | [3:0] code in use (the code decoded on `post_therm`) |
| 0x05 | POST_OVR | RW | 0 | [3:0] override code |
| 0x06 | FE_CMD | RO | 0x0000 | set by train_seq: [15:12] request id, one more (mod 16) for each new request and never reset by a start, [7:0] slicer offset, 1 mV/LSB |
| 0x07 | FE_STAT | RW | 0x0000 | written by the far end over the bus: [15:12] id of the request answered, [11] lock (1: the far end locked on the window it counted), [10:0] error count of that window (saturating at 2047; every symbol of the window when not locked) |
| 0x08 | MARGIN | RO | 0 | [7:0] margin (mV) found at the chosen code |
| 0x09 | TRAIN_CYCLES | RO | 0 | word clocks from reset release (or restart) to train_done/train_fail, saturating; definition below |
| 0x0A | CHK_ERR | RO, write clears | 0 | errors of the PRBS7 checker on the word input, saturating |
| 0x0B | ID | RO | 0xAD57 | identification |
| 0x0C | REG_ERR | RO, write clears | 0x0000 | sticky, one bit a field: [0] a write to CTRL refused, [1] a write to DCC_OVR refused, [2] a write to POST_OVR refused, [3] .. [6] a write to DCC_OVR0 .. DCC_OVR3 refused; a write of any value clears all of them |
| 0x0D | CHK_STAT | RO | 0x0000 | [0] `chk_lock`: the PRBS7 checker is locked (definition in PRBS7 above) |
| 0x0E | TRACK | RO | 0x0000 | duty tracking (below): [0] `track_on` (tracking now: train_done, `dcc_ovr` and `track_off` clear), [1] `track_limit` (sticky until the next start: tracking asked for a step below code 0 or above 31 and held), [2] direction of the last common step (1 up, 0 down; 0 before any), [3] slot tracking on (`track_on` and `slot_track_off` clear), [7:4] slot tracking steps since the last start, saturating at 15, [15:8] common steps since the last start, saturating at 255 |
| 0x10 .. 0x13 | DCC_CODE0 .. DCC_CODE3 | RO | 16 | [4:0] the code of phase 0 / 90 / 180 / 270 on `dcc_trim` (`dcc_trim[5q+4:5q]`) |
| 0x14 .. 0x17 | DCC_OVR0 .. DCC_OVR3 | RW | 16 | [4:0] phase q's override code (on `dcc_trim` with CTRL.dcc_ovr) and the loops' first code for phase q |
| 0x18 | SLOT_P1 | RO | 0x0000 | the slot loop's pass 1 (chop 0) end codes: [4:0] phase 90, [9:5] phase 180, [14:10] phase 270 (0 until the pass ends; cleared by a start) |
| 0x19 | SLOT_P2 | RO | 0x0000 | the same for pass 2 (chop 1); SLOT_P1 - SLOT_P2 of a phase is about twice its detector's offset in codes (Q: phase 90, A: 180, B: 270), for bring-up |

- A write of CTRL with bit 1 set at edge m starts training at edge m+1 (whatever
  `train_en` is); the other CTRL bits take the written value at edge m.
- Writes out of range are refused, the same for every RW field: the range of
  CTRL is bits [7:0] (any of bits [15:8] set), of DCC_OVR and DCC_OVR0..3 0 .. 31 (bits [4:0]), of
  POST_OVR 0 .. 15 (bits [3:0]). A write at edge m with a bit outside them leaves
  the whole register as it was (a refused CTRL write does not restart either) and
  sets the field's REG_ERR bit after edge m. Refused, not saturated: a saturated
  code is one the writer did not ask for (DCC_OVR 40 would drive code 31, the end
  of the range, and CTRL has no order to saturate in), while a refused write leaves
  the lane as it was and says so; before the refusal the bits above were cut
  silently (POST_OVR <- 16 read 0 and turned the post tap off, DCC_OVR <- 40 drove
  code 8; `notes/logic-regs-write-range.md`). FE_STAT (16 bits, all used) and the
  clearing writes of CHK_ERR and REG_ERR take any value; writes to read-only or
  unused addresses are ignored and set no bit.
- STATUS[5] and [6] are also set when the part is skipped by its override.
- DCC_CODE and POST_CODE show the registered codes on the pins: one word clock
  after the sequencer or an override changes them. DCC_CODE follows tracking's
  steps too: it is always the code in use.
- Why `track_off` (reset 0) and not a `track_en` with reset 1: CTRL's reset value
  stays 0x0011, and the writes that software and the benches already make (0x0011
  to leave the overrides, 0x0013 to restart, 0x0031 for the checker) keep tracking
  on; a `track_en` bit would be cleared by every one of them, silently.

### States (STATUS[11:8])

| value | state | what |
|---|---|---|
| 0 | idle | no training: after reset with `train_en` = 0, until a restart |
| 1 | duty | duty loop: judge the code (settle, `DUTY_READS` readings, their majority), step or stop at a flip |
| 2 | duty check, previous | judge the code before the flip again |
| 3 | duty check, flip | judge the flip code again, compare; a failed check goes back to 1 (retry) or to 9 |
| 4 | post request | a new FE_CMD id for (post code, offset) |
| 5 | post wait | wait for the far end's answer |
| 6 | check request | a new FE_CMD id for (best code, its margin less `CHECK_GUARD`) |
| 7 | check wait | wait for the far end's answer |
| 8 | done | `train_done` held until a restart |
| 9 | fail | `train_fail` and the cause held until a restart |
| 10 | slot loop | judge the slot detector of the turn (A, B, Q), step its code or end the pass (pass 1 chop 0, pass 2 chop 1) |
| 11 | slot mean | set the two passes' mean codes, one code a clock; then 1 (the common re-centre) |

## The far end over the bus
The far end is a bus master (`model/farend_rnm.sv` in the model; a receiver's
sideband in a system). It polls FE_CMD; when the request id [15:12] changes it waits
`FE_SETTLE` = 64 symbols, records `FE_WINDOW` = 508 symbols (25 samples a UI, every
phase), judges the window, counts the symbols whose sample at the window's phase,
sliced with every threshold moved by +offset and by -offset, does not give the
expected level both times, and writes FE_STAT = {id, lock, count}. Zero errors at
offset X means every sample is at least X mV from every threshold.

How it judges a window (each window on its own, nothing carried from the one
before):
1. Each of the 25 phases on its own decisions: thresholds first at 0 and +-mean|v|
   of that phase's samples (the middle of four equal levels and the mean magnitude),
   then three decision-directed passes, each threshold midway between the means of
   the samples decided at the two levels beside it.
2. The phase's decisions are aligned with PRBS7 (x^7 + x^6 + 1): every one of the
   pattern's 127 symbol shifts is tried and the one that agrees with the most
   decisions kept. The expected level of each symbol is that of the aligned pattern,
   so a wrong decision does not spoil the labels of the symbols after it, as the
   earlier self-synchronising checker's did (`notes/model-farend-small-eye.md`).
3. A phase is locked when at least half of its decisions agree with the aligned
   pattern (a wrong alignment agrees on about a quarter) and its level means, taken
   by expected level, are in order. Its thresholds are then midway between those
   means and its eye the smallest of the three (lowest sample of the upper level
   minus highest of the lower).
4. The window's phase is the locked phase of the largest eye; the window is locked
   when any phase is. A window that did not lock answers lock = 0 with every symbol
   counted.
`FE_WINDOW` holds one whole period of what the far end sees (PRBS7's 127 symbols
against the four mux slots of 1 ns, whose pulses differ: 508 symbols), so two
windows of one code hold the same patterns and count alike on the noiseless model;
the earlier 256-symbol window read a code's margin a STEP apart in two windows
(`notes/logic-bench-margin-ties.md`). Between requests the windows run on and only
set the far end's reading of phase, eye and lock (the model's `farend_eye_mv`,
`farend_phase`, `farend_lock`).

The handshake. A request sets the offset and a new id on FE_CMD (one more, mod 16;
the first after reset is 1, since FE_STAT resets to id 0). The sequencer takes an
answer only from a write of FE_STAT (the register block flags it for the clock after
the write) whose id is that of its current request. The id is not reset by a start,
so the answer to a request of an earlier training (a restart while it was
outstanding, with or without `dcc_ovr`) carries an older id and is refused; the far
end then sees the new id and answers it. On the signed-off tree, whose answer was
only "ack equals req" with a toggle that a restart did not resynchronise, a restart
with `dcc_ovr` set while a request was outstanding took the old FE_STAT within 4
clocks (`notes/logic-handshake-late-answer.md`).

## Training sequence (`train_seq`)
It starts at the first word clock after reset release when `CTRL.train_en` = 1
(the reset value), or after a write of CTRL.restart. While it runs the line
carries PRBS7.

1. Duty loop (skipped with `CTRL.dcc_ovr`): start at the codes of DCC_OVR0..3 (16;
   all DCC_OVR's after a write of it) and move the four together, one common step a
   code. A code is judged by `DUTY_READS` (9) readings, `dd_up` and `dd_up90` in turn
   (`dd_up` first: five of one, four of the other), both synchronised, `DUTY_GAP` (1)
   word clock apart, the first `DUTY_SETTLE` (32) word clocks after the code changed
   (`DUTY_SETTLE_START`, 54, after the start edge for the start code); the code reads
   1 when more than half of the readings are 1. A code that reads 1 (phase high
   longer than half) -> code - 1, 0 -> code + 1. Stop at the first code F whose
   reading differs from the first code's. Check: judge the code before F again, then
   F again; the check passes when the code before F reads as the first code did and
   F does not. Reaching code 0 reading 1 or code 31 reading 0 without a flip: fail
   cause 1. A failed check (and a flip at code 0 from below or 31 from above, whose
   code before it lies outside the range) is retried: the walk resumes at the code
   before F with fresh readings, so it finds the flip again where the new readings
   put it (one code further on when F's reading was wrong, one code back when the
   code before F's was), at most `DUTY_RETRIES` (7) times; the next failed check is
   fail cause 1. Of F and the code before it, the one that reads `dd_up` = 0 stays
   in use (F when the loop came down from above, the code before F when it came up
   from below): the detector's threshold sits above 50 % by its systematic offset
   at every corner, so ending on its low side centres the duty
   (`notes/logic-duty-loop-end.md`). The first `dd_up` reading of a code was
   sampled at the pin 29 word clocks (232 ns at the default `DUTY_SETTLE`) after
   `dcc_trim` took that code (one clock for the registered pin, two for the
   synchroniser); it carries the comparator's decision of the clock before, 28 word
   clocks (224 ns) after the change. The readings, the settle and the retry are
   from `notes/logic-duty-loop-noisy-detector.md`. A walk ends at the end of the
   range when any of the four codes is at 0 (stepping down) or 31 (up).
1b. Slot loop (skipped with `CTRL.dcc_ovr`), after the duty check passed: the slot
   detectors A (`sd_up[0]`: slots 1 + 2 wider than half the period), B (`sd_up[1]`:
   slots 2 + 3) and Q (`sd_up[2]`: slots 0 + 2 wider than 1 + 3) are judged in turn,
   A, B, Q, A, ... (a round: A, B, Q), each as a duty code (`DUTY_SETTLE` after the
   last change, nine readings, a majority). One code a detector, phase 0's the
   reference that never moves: A 1 -> c2 - 1, 0 -> c2 + 1; B 1 -> c3 - 1, 0 -> c3 + 1;
   Q 1 -> c1 + 1, 0 -> c1 - 1; each judgement steps its own code by one. A detector
   has settled in a round when its step of that round or of the round before went
   the other way from the step before it; a pass ends at the end of a round when
   all three have settled in that round and in the two rounds before (no step
   then). Why a reversal in two steps: a detector whose reading at its zero
   follows its filters' history walks up, up, down, down about it and reverses
   only every other round. Why three rounds: Q's steps of c1 move B's quantity
   too, so one reversal of B can be Q's doing. After `SLOT_STEPS` (32) steps of a pass a
   judgement that does not end it is fail cause 5; a step that would take a code
   past 0 or 31 is fail cause 6 (the codes hold). A stuck detector walks its own
   code one step a round and ends in cause 5, or in cause 6 when its code is within
   11 codes of an end.
   Chopping: `sd_chop` (the detectors' chop pin) swaps each detector's two sides,
   so the signal's sign flips and the comparator's offset keeps its own. Pass 1
   runs with `sd_chop` = 0, pass 2 with `sd_chop` = 1 from pass 1's codes with the
   readings inverted (its first judgement after `DUTY_SETTLE_START`). The codes kept
   are the two passes' mean per phase (phase 90: half a code rounds down; phases 180
   and 270: up), which cancels each detector's offset to first order; they are set
   one code by one, a clock each (state 11). Then the common mode is re-centred: the
   duty loop (1) again from these codes, with its check and retries, so the mean
   duty is where the duty loop put it (a common step moves the four handovers alike
   and leaves the slots). STATUS[7] (slot loop done) is set when the re-centre's
   check has passed. SLOT_P1 and SLOT_P2 read the two passes' end codes: P1 - P2
   of a phase is about twice its detector's offset in codes. The reasons for the
   waits and the bound are in `rtl/train_seq.sv`'s header.
2. Post search (skipped with `CTRL.post_ovr`): best = none; for code c = 0..15:
   set c, request a count at offset = best margin + `STEP` (0 while no code has
   passed). While it returns 0 errors with lock = 1: best = (c, offset), request
   again at offset + `STEP`; on errors, or an answer that is not locked, go to the
   next code. A code never beats the best by equalling it: of two codes with the
   same margin the first is kept. An offset that would pass 255 mV ends that code
   (and the search, when the next start would). No code with 0 errors at offset 0:
   fail cause 2 when some answer of the search came locked (the eye is closed), else
   fail cause 4 (the far end never locked: its counts say nothing of the eye). Then
   set the best code and check it at its margin less `CHECK_GUARD` = 8 mV (at 0 when
   the margin is smaller): 0 errors and locked, or fail cause 2 (cause 4 when the
   check's answer is not locked). MARGIN holds the best margin.
   The guard band. The margin found is the largest multiple of `STEP` that passed,
   so the eye's edge lies anywhere from it to one `STEP` above; a check at the
   margin itself has no slack, and a count a fraction of a mV worse fails it: with
   256-symbol windows the check at the margin failed at ff
   (`notes/logic-train-check-margin.md`), and the check one STEP below it failed on
   an easy channel at ff (`notes/logic-train-check-guard.md`). One STEP below leaves
   0 .. 4 mV of slack; the second STEP covers a count that varies from window to
   window by up to a STEP (a receiver's noise; the logic bench's case 11 varies it
   by up to 6 mV and trains). On the model every window is a whole period, so the
   check's count equals the search's at the same offset; the band costs nothing on
   an eye that opens (MARGIN keeps the margin found) and fails the check only on a
   code whose eye shrank by more than 8 mV less its slack (unit bench case recount
   at 10 mV). The post code reaches `post_therm` at the same edge as the request's
   new id; the far end's `FE_SETTLE` covers the change.
3. Time-outs: each far-end request fails with cause 3 when no answer came within
   `REQ_TIMEOUT` word clocks of its request; the whole training fails with cause 3
   on its `TRAIN_TIMEOUT`-th word clock (TRAIN_CYCLES then reads `TRAIN_TIMEOUT`).

On success `train_done` = 1, on failure `train_fail` = 1 and STATUS holds the
cause; exactly one of them is set once training ends, both stay until a restart
clears them (at the restart's start edge). After a failure the codes last set stay
in use (for cause 2 that is post code 15, the last one tried).

### Duty tracking (mission mode)
After a training that ends in `train_done`, the duty loop goes on while the line
carries the user's words: tracking runs while the state is 8 (done), `CTRL.dcc_ovr`
is clear and `CTRL.track_off` is clear (TRACK[0]). It changes the DCC code only: it
never starts a training, never sets the sequencer's training flag (so the line keeps
`word`, or PRBS7 when `CTRL.prbs_en` is set, as before), and leaves the post code,
MARGIN, STATUS and TRAIN_CYCLES as training left them.
- Judgement: every `TRACK_PERIOD` (64) word clocks the code in use is judged as the
  duty loop judges a code: `DUTY_READS` (9) readings of `dd_up`, `DUTY_GAP` (1)
  apart, their majority. The last reading of a judgement is `TRACK_PERIOD` word
  clocks after the last reading of the one before; the first judgement after
  train_done (or after `dcc_ovr` or `track_off` is cleared) ends `TRACK_PERIOD`
  word clocks after that edge.
- Step: a judgement of 1 says down (code - 1), of 0 says up (code + 1). The code
  moves one step, at the edge of the judgement, only when `TRACK_AGREE` (4)
  judgements in a row say the same direction; one contrary judgement starts the
  count again at 1, and every step starts a new count (`TRACK_AGREE` is at least
  2, checked at elaboration). So steps are at least
  `TRACK_PERIOD` x `TRACK_AGREE` = 256 word clocks (2.05 us) apart and one code
  each; `dcc_trim` takes the new code at the next edge.
- Four codes: each reading takes both `dd_up` and `dd_up90`, each judged by its own
  majority; both at 1 say down, both at 0 say up (a common step moves all four
  codes by one), and a disagreement says nothing and ends the run (holds). After
  the slot loop the two pairs' duties differ on purpose, so at rest the two
  detectors read differently and the common code holds instead of drifting.
- Slot tracking: at the same readings each period also judges one slot detector,
  A, B and Q in turn; `sd_chop` toggles at every period's judgement, so each
  detector is judged alternately in chop 0 and chop 1 (readings inverted in chop
  1). Each has its own count of `TRACK_AGREE` agreeing judgements (every third
  period; four in a row cover both chop states), and its step is one code, its
  own, by the slot loop's rule. Within +-offset of its zero a detector's reading
  follows the chop state, so it never agrees four times in a row: the code holds
  where the chopped loop left it instead of following the offset. At most
  one step a period: when both are due the common step is taken and the slot
  detector's count stays one short. A slot step takes at least 3 x 4 x 64 = 768
  word clocks. Off with `CTRL.slot_track_off` (TRACK[3] clear) or with the common
  tracking; the slot steps are counted in TRACK[7:4].
- Ends: a step that would take a code below 0 or above 31 is not taken: the codes
  hold and TRACK[1] (`track_limit`) is set, sticky until the next start.
- Off: with `CTRL.dcc_ovr` set DCC_OVR is on `dcc_trim` and tracking waits (the
  loop's code stays as it was); with `CTRL.track_off` set the code holds. Clearing
  either starts a fresh period (a whole settle before the first reading, the count
  at 0). A start (restart) ends tracking until the next train_done and clears the
  steps and `track_limit`; after a train_fail there is no tracking.
- At rest: a one-bit detector judged only at the code in use cannot tell a centred
  code from one a code low, so the code alternates between the two codes either
  side of the detector's flip, each held for `TRACK_AGREE` judgements (512 word
  clocks a cycle); they are one code step apart (about 0.6 % of duty at tt on the
  model's tables).
- Why these values. After a step the next judgement's first reading is sampled
  `TRACK_PERIOD` - (`DUTY_READS` - 1) x `DUTY_GAP` = 56 word clocks later and
  carries the comparator's decision taken 52 word clocks (416 ns) after `dcc_trim`
  took the code: 10.4 time constants at the 40 ns that the duty loop's waits are
  designed for (above), against the loop's own 5.6 (`DUTY_SETTLE`), so a one-code
  step has settled and a judgement never mixes two codes (`train_seq` refuses at
  elaboration a `TRACK_PERIOD` that leaves less than `DUTY_SETTLE`). `TRACK_AGREE` =
  4: a wrong majority near the flip (about one judgement in ten with the logic
  bench's noisy detector of case 8) moves the code only with four in a row. The
  six codes that a change from 25 C to 0 C or 85 C asks for take 6 x 256 = 1536
  word clocks, 8 % of the 20 000 of row duty_retemp; the whole range (31 codes)
  7936.
- Figures: unit bench (`tests/test_rtl.py`, the flip plant moved from code 12 to
  16 after training): steps 13, 14, 15, 16, 17 each 256 word clocks apart, then
  16 / 17 alternating; `dd_up` stuck at 1: 12 steps down to 0, then `track_limit`;
  `track_off`: no step. Logic bench cases 16 to 19 (below).

### Timing of train_done, train_fail and TRAIN_CYCLES
- Start edge: the third `clk_word` rising edge after `rst_n` rises (the word domain
  leaves reset at the second), or the edge after the one where a restart write
  lands.
- TRAIN_CYCLES counts the word clock edges from the start edge to the edge where
  `train_done` or `train_fail` rises, both included. So `train_done` rises at the
  (TRAIN_CYCLES + 2)-th `clk_word` rising edge after `rst_n` rises (counting the
  first edge after the rise as 1). The counter saturates at 0xFFFF.
- With both overrides set, a start ends at once: `train_done` at the start edge,
  TRAIN_CYCLES = 1.
- Figures from the unit bench (`tb/rtl_unit_tb.sv`, a duty plant `dd_up` =
  (code > 12) and a bench far end answering 10 word clocks after each new request id, with
  fixed margins per code; not the model): nominal case trained in 681 word clocks
  with DCC code 12, post code 8, margin 36 mV in 27 requests; a channel that no code
  opens failed with cause 2 after 16 requests and 527 word clocks; a far end that
  never answers failed with cause 3 after 368; a far end that counts a code
  visited again (the final check) with 2 or 6 mV less margin still trained in 681
  word clocks, 27 requests (case `recount`: the check at 36 - 8 = 28 mV, the code's
  margin 37 mV; a check one STEP below, at 32 mV, would fail at 6 mV less), with
  10 mV less it failed its check, cause 2; a far end whose every answer says not
  locked failed with cause 4 after 16 requests and 527 word clocks (`nolock`); with `dcc_ovr` set, a far
  end answering 20 word clocks after each request and a restart while the third
  request was outstanding, the late answer was refused and the training ended at
  the post code and margin of the same training without the restart (post 8,
  36 mV; `stale_at`); a detector stuck at 1 failed with
  cause 1 at code 0 after 703 (the start edge, 62 clocks at the start code 16, 40 at
  each of codes 15 .. 0). Duty plants with deliberate errors: four wrong readings in
  every nine at the two codes either side of the flip give the nominal training
  clock for clock (the majority); `dd_up` wrong until the code has been on
  `dcc_trim` for 32 rising edges still does, for 33 it does not (the first
  reading sampled 28 edges after the change, the majority's fifth at 32); a false
  flip on the first visit of code 14 costs one retry and 160 word clocks (four codes
  judged again) and ends at code 12; a flip code that reads 0 and 1 on alternate
  visits fails every check and ends in cause 1 after seven retries, 1423 word
  clocks.
- Figures from the logic bench (`tb/logic_tb.sv` on the typical model,
  model/params_tt.txt; `python3 benches/logic.py`): see its case lines; case 8 (a
  detector deciding wrong with probability 0.3 within 1 % of duty of its threshold,
  fixed seed, 200 trainings) prints `noisy_duty_trials` and `noisy_duty_successes`.
  The run of this page's post search (bench logic in the CI run of this tree,
  params_tt.txt, the RTL and model of this tree): case 1 nominal train_done in 857
  word clocks, DCC 13, post 11, margin 36 mV (the bench's own far end: 36 mV at
  codes 11 to 15, so the chosen code is the first of the largest, MARGIN its
  margin); case 14 a far end that never gets the bus: cause 3 after 66 word clocks
  (the start, the request, `REQ_TIMEOUT`); case 10 restart with `dcc_ovr` and
  request 5 outstanding: 1 late answer refused, train_done at post 11, 36 mV; case
  9 a far end that never locks: cause 4 after 353 word clocks (the post search
  alone); case 11 counts up to 6 mV worse, seeded: train_done at post 11, 36 mV;
  case 12 the 12 dB channel: train_done in 747 word clocks, post 15, margin 16 mV,
  check at 8 mV, far-end eye 33.1 mV; case 4 closed channel: cause 2 after 615
  word clocks.
  Tracking (`make logic` on this tree, params_tt.txt; each case from a training of
  the duty loop alone, DCC 13): case 16, the four DCC tables shifted by +2 %:
  corrected duty 51.67 % -> 50.00 % at code 10 in 3000 word clocks; then by -2 %
  from the trained tables: 46.19 % -> 49.60 % at code 16, every step one code and
  256 word clocks or more apart; case 17, the line carrying the bench's PRBS7 words
  while the tables drift by -2 %: code 13 -> 17 in 6 steps, the bench's far end 0
  errors at offset 0 in 77 windows, CHK_ERR 0, no word clock with a training; case
  18, `dd_up` held at 1: code 0 after 13 steps, `track_limit` set (TRACK 0x0d03),
  then held at 0: code 31 after 31 steps (TRACK 0x2c07), STATUS 0x0861 (train_done)
  kept, a restart trains again at 13 and clears TRACK; case 19, `track_off` held
  code 13 and `dcc_ovr` held DCC_OVR's 20 for 1500 word clocks each with the tables
  shifted by +2 %, and with both clear tracking went on from 13 down to 10.

### Assertions
`rtl/train_seq.sv` and `rtl/regs.sv` carry immediate assertions in clocked blocks
inside `ifndef SYNTHESIS` (Yosys's readers and the flow define SYNTHESIS and never
see them; Verilator with `--assert` and Icarus run them), checked at every rising
edge while the reset is released:
- `a_answer_id` (train_seq): an answer is taken only from a write of FE_STAT made
  after the request and carrying the current request's id;
- `a_fe_new` (regs): the answer flag is set exactly the clock after a write of
  FE_STAT, FE_STAT then holds the written value and changes only by a write;
- `a_state_legal` (train_seq): the state is one of the ten above, and train_done /
  train_fail agree with states 8 / 9;
- `a_state_flags` (train_seq): the reading's state flags (a duty state: 1, 2, 3;
  the slot loop: 10), registers of their own, agree with the state;
- `a_state_step` (train_seq): every step is one the sequence allows (a start leads
  to states 1, 4 or 8 only);
- `a_req_bound`, `a_train_bound` (train_seq): no wait for an answer lasts more than
  `REQ_TIMEOUT` word clocks, no training more than `TRAIN_TIMEOUT`;
- `a_track_rate` (train_seq): at most one tracking step a `TRACK_PERIOD` (steps
  counted from the last one or the start);
- `a_track_step` (train_seq): a tracking step moves all four codes by one the same
  way (common) or one code by one (slot, only with slot tracking on), within 0 .. 31
  (never a wrap), only while tracking is on, and touches no part of the post search;
- `a_code_step`, `a_code_range`, `a_code_count` (train_seq): every code moves by at
  most one a clock, never from 0 to 31 or back, and a clock changes no code, one
  (slot loop, slot tracking) or all four the same way (duty loop, common tracking);
- `a_slot_bound` (train_seq): each pass of the slot loop makes at most `SLOT_STEPS` steps;
- `a_track_quiet` (train_seq): in state 8 with `dcc_ovr` or `track_off` set the
  codes, the margin and the state do not change (but by a start), nor the code in
  state 9 (failed), and tracking never runs with a training.
Each failure prints an error and adds to a count that the benches read (the logic
bench's case 13 adds it to `failures`; it runs with `+verilator+error+limit`, since
Verilator stops at the first `$error` otherwise); counts of answers taken, late
answers refused, FE_STAT writes, edges checked, the longest wait and the longest
training show that each was reached. Bench logic of this tree: 0 failed; nominal
run 288 answers taken, 1 late answer refused (case 10), 290 FE_STAT writes,
110386 edges, longest wait 64 of 64 (case 14's time-out), longest training 1217 of
8000, 380 tracking judgements and 84 tracking steps checked (the shortest gap 256
word clocks), 5781 edges of state 8 without tracking checked; the unit bench reaches the training's bound (`TRAIN_TIMEOUT` = 300: the
longest training 300 of 300, cause 3) and the request's (64 of 64). Yosys's generic
synthesis of `adsteer_tx` gives the same netlist with the assertion blocks as with
them cut out (`tests/test_rtl.py`, below).

  Case 6 (the checker on the bench's PRBS7 words): lock 1, CHK_ERR 0 clean and 1
  after one flipped bit; 8 zero words: lock 0, CHK_ERR 448 (the CI run), lock 1 again on the
  PRBS7 words after them. Case 15: DCC_OVR <- 40 and 32, POST_OVR <- 16 and CTRL <-
  0x0093 refused (0x0053 before bit 6 became `track_off`) (REG_ERR 0x2, 0x2, 0x6, 0x7, pins and STATUS unchanged), 31, 15
  and 0x003D taken. Case 13: every a_* assertion of the RTL passed checks in the
  nominal run (`make logic`, this tree: `a_refused` 4, `a_lock_acq` 4, `a_zero_word`
  8, the others hundreds or more), none failed in either run.

## Assertions in the RTL
Beside the sequencer's and the handshake's (`a_answer_id`, `a_fe_new`, `a_state_*`,
`a_*_bound`, `a_track_*`, in "Assertions" above), immediate assertions in clocked blocks at the end of `rtl/adsteer_tx.sv`,
`rtl/regs.sv` and `rtl/prbs7.sv`, inside `` `ifndef SYNTHESIS ``. Each is checked at
the rising edges of its domain out of reset where its condition holds; it counts its
passed checks in `a_NAME_hits` and its failed ones in `a_NAME_fails` (each module's
`assert_fails` is their sum), and a failed one calls `$error`. Immediate rather than
concurrent assertions because Icarus 13 takes no concurrent ones
(`notes/logic-rtl-assertions.md`); so both simulators run every one of them.

| assertion | module | checks |
|---|---|---|
| `a_therm` | adsteer_tx | `post_therm` is the thermometer of POST_CODE (`post_code_q`): bits 0 .. code-1 set, the others clear |
| `a_known_word` | adsteer_tx | no bit of `dcc_trim`, `post_therm`, `train_done`, `train_fail`, `reg_rdata` is X or Z at a `clk_word` edge out of reset (four-state simulators only: in Verilator it always holds) |
| `a_known_load` | adsteer_tx | no bit of `tx_data` is X or Z at a `clk_load` edge out of the load domain's reset (idem) |
| `a_refused` | regs | after a write out of a field's range, the field (and CTRL's restart) is as before the write |
| `a_taken` | regs | after a write within range, the field holds the written value |
| `a_reg_err` | regs | REG_ERR, at every edge, equals the register map's rule: the bits before, the refused write's bit added, all clear after a write of REG_ERR |
| `a_lock_seq` | prbs7 | a locked checker's expected word is not all zero |
| `a_zero_word` | prbs7 | an all-zero word checked counts errors, with lock or without |
| `a_lock_acq` | prbs7 | the lock is taken only on a word that continues PRBS7 from the previous word's last seven bits and is not all zero |

Where they run:
- Unit bench (Icarus, `tests/test_rtl.py`): every case prints `assert_fails` and
  each `a_NAME_hits`; a case fails when `assert_fails` is not 0 or `a_known_word`
  never ran. The register case reaches `a_refused` 5 times; case `checker`
  `a_lock_acq` 3 times.
- Reset test (Icarus, `tb/reset_tb.sh`): prints `reset_known_checks` (the passed
  checks of `a_known_word` and `a_known_load`, 186) and `reset_assert_fails`, and
  exits non-zero when either check of unknown bits never ran or any assertion
  failed.
- Logic bench (Verilator with `--assert`): case 13 of each run adds every failed
  check to `failures` and, in the nominal run, fails when an assertion never
  passed a check (compiled out or not reached); the run starts with
  `+verilator+error+limit+100000` so that `$error` does not stop it first.
- Synthesis never sees them: the stock flow reads the RTL with slang and `-D
  SYNTHESIS --ignore-assertions` (`synth_preamble.tcl` of the flow,
  `SYNTH_HDL_FRONTEND = slang` in `flow/config.mk`); `read_slang` also defines
  SYNTHESIS by itself unless given `--no-synthesis-define`, and so does Yosys's
  `read_verilog`. `tests/test_rtl.py` checks that the flow's slang arguments give
  the same generic netlist (`synth`, every cell type counted) from the RTL as from
  the RTL with the `` `ifndef SYNTHESIS `` blocks cut out, and that the flow's
  script still passes `-D SYNTHESIS`. Bench flow on this RTL (`make flow`,
  `notes/flow.md` run 10): route_violations 0, setup slack +0.0433 ns at the slow
  corner (the word-to-load crossing), 2639 cells.

## Running the checks
- `build/venv/bin/python3 -m pytest -q tests/test_rtl.py`: Verilator lint of
  `rtl/` (`verilator --lint-only -Wall`, clean, the assertions included), and the
  unit bench in Icarus: the generator against `prbs7(254)`, the map of 60 words
  against `benches/lanemeas/pam4.py` with the latency above, PRBS7 on `tx_data` in
  line order, register reads and writes, writes out of range (refused, REG_ERR),
  the checker's lock and counts against its reference, the training cases
  above, and tracking after training (`+track=N`: the flip moved, the detector
  stuck, `track_off`); every case with the RTL's assertions. Each check fails when its tool is
  missing.
- `tb/reset_tb.sh`: the Icarus reset test (`iverilog -g2012`, then `vvp`), prints
  `reset_unknowns = N`, `reset_known_checks` and `reset_assert_fails`, exits
  non-zero on any X or Z output bit, a failed assertion, or checks of unknown
  bits that never ran.
- `tests/faults/logic_duty_step_reversed.patch`: a planted slip in the duty loop's
  step direction; `tests/faults/logic_handshake_id_ignored.patch`: any write of FE_STAT taken as the
  answer, the id not compared (bench logic's case 10 and the assertions, case 13, 28
  failures of `a_answer_id`, fail it: `failures = 31` in a run with the patch before
  the checker and range changes); `tests/faults/logic_post_ovr_range.patch`: POST_OVR's range
  check takes DCC_OVR's bits (16 is taken as 0, REG_ERR silent); each for `patch
  -p1` on a copy, each a `[[fault]]` of `signoff/lane.toml` that bench logic must
  catch.
- Yosys reads the RTL with `read_slang` (as it is, and with the flow's arguments)
  and with `read_verilog -sv` (`hierarchy -top adsteer_tx; synth -top
  adsteer_tx`).
