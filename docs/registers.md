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
| `dcc_trim` | out | 5 | `clk_word` | DCC trim code (`t0..t4` of the lane), code 16 = no correction |
| `post_therm` | out | 15 | `clk_word` | post-tap thermometer (`t0..t14`): `post_therm[i] = 1` for i < post code |
| `dd_up` | in | 1 | async | duty detector output; two `clk_word` flops synchronise it |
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

Parameters of `train_seq` alone (`adsteer_tx` does not pass them on, so the lane
always has these defaults):

| parameter | default | unit | what |
|---|---|---|---|
| `DUTY_SETTLE_START` | 54 | word clocks | from the start edge to the first reading of the start code |
| `DUTY_READS` | 9 | readings | readings of `dd_up` a code; odd; their majority is the code's reading |
| `DUTY_GAP` | 1 | word clocks | between two readings of one code (at least 1) |
| `DUTY_RETRIES` | 7 | checks | failed duty checks retried before fail cause 1 |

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
`FE_WINDOW` = 256 symbols, 10 word clocks together.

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
- Checker: on the registered `word` input, self-synchronising (each bit against the
  two bits 7 and 6 before it, across word edges too). A single flipped bit counts
  3 errors. With `CTRL.chk_en` set, the errors of the word sampled on the `word`
  pins at edge k are in `CHK_ERR` after edge k+5 (the pin register, a count in
  eight groups of 8, two sums of four groups, their sum, the add to a running
  count split in two bytes, the saturated copy that CHK_ERR reads); the count
  saturates at 0xFFFF. A write of any value to `CHK_ERR` at edge m clears it after
  edge m+1 and drops the counts of the words still in the pipeline then.
- From outside: feed PRBS7 words on `word`, set `CTRL.chk_en` (write 0x0031 or
  0x003D), flip one bit of one word, read `CHK_ERR` = 3 (unit bench case `checker`;
  case `checker_rand` compares the count of random words, and its saturation,
  with `check_prbs7`).

## Register map (16-bit registers, 6-bit addresses)
Unused bits read 0; writes to read-only or unused addresses are ignored; unused
addresses read 0.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x0011 | [0] `train_en` (training starts at reset release when 1), [1] `restart` (write 1: start training again; reads 0), [2] `dcc_ovr` (DCC_OVR on `dcc_trim`, skip the duty loop), [3] `post_ovr` (POST_OVR on `post_therm`, skip the post search), [4] `prbs_en` (line carries PRBS7; the sequencer forces PRBS7 while training), [5] `chk_en` (PRBS7 checker on the word input) |
| 0x01 | STATUS | RO | 0x0000 | [0] train_done, [1] train_fail, [3:2] fail cause (0 none, 1 duty loop: end of range reached or its check failed, 2 no post-tap code opens the eye or the chosen code failed its check, 3 time-out), [4] duty loop done, [5] post search done, [11:8] state |
| 0x02 | DCC_CODE | RO | 16 | [4:0] code in use (the value on `dcc_trim`) |
| 0x03 | DCC_OVR | RW | 16 | [4:0] override code, and the duty loop's first code |
| 0x04 | POST_CODE | RO | 0 | [3:0] code in use (the code decoded on `post_therm`) |
| 0x05 | POST_OVR | RW | 0 | [3:0] override code |
| 0x06 | FE_CMD | RO | 0x0000 | set by train_seq: [15] req, toggled for each new request, [7:0] slicer offset, 1 mV/LSB |
| 0x07 | FE_STAT | RW | 0x0000 | written by the far end over the bus: [15] ack (= req of the request answered), [14:0] error count of that window (saturating) |
| 0x08 | MARGIN | RO | 0 | [7:0] margin (mV) found at the chosen code |
| 0x09 | TRAIN_CYCLES | RO | 0 | word clocks from reset release (or restart) to train_done/train_fail, saturating; definition below |
| 0x0A | CHK_ERR | RO, write clears | 0 | errors of the PRBS7 checker on the word input, saturating |
| 0x0B | ID | RO | 0xAD57 | identification |

- A write of CTRL with bit 1 set at edge m starts training at edge m+1 (whatever
  `train_en` is); the other CTRL bits take the written value at edge m.
- STATUS[4] and [5] are also set when the part is skipped by its override.
- DCC_CODE and POST_CODE show the registered codes on the pins: one word clock
  after the sequencer or an override changes them.

### States (STATUS[11:8])

| value | state | what |
|---|---|---|
| 0 | idle | no training: after reset with `train_en` = 0, until a restart |
| 1 | duty | duty loop: judge the code (settle, `DUTY_READS` readings, their majority), step or stop at a flip |
| 2 | duty check, previous | judge the code before the flip again |
| 3 | duty check, flip | judge the flip code again, compare; a failed check goes back to 1 (retry) or to 9 |
| 4 | post request | toggle FE_CMD.req for (post code, offset) |
| 5 | post wait | wait for the far end's answer |
| 6 | check request | toggle FE_CMD.req for (best code, its margin) |
| 7 | check wait | wait for the far end's answer |
| 8 | done | `train_done` held until a restart |
| 9 | fail | `train_fail` and the cause held until a restart |

## The far end over the bus
The far end is a bus master (`model/farend_rnm.sv` in the model; a receiver's
sideband in a system). It polls FE_CMD; when `req` toggles it waits `FE_SETTLE` = 64
symbols, counts over `FE_WINDOW` = 256 symbols the symbols whose far-end sample,
sliced with every threshold moved by +offset and by -offset, does not give the
expected level both times, and writes FE_STAT = {req, count}. Zero errors at offset
X means every sample is at least X mV from every threshold. Expected levels come
from its own self-synchronising PRBS7 checker on the zero-offset decisions. For a
request's count it samples once a UI at the phase that maximises the smallest eye
over the counted window itself, thresholds midway between the level means of that
window (the samples are recorded and sliced after the window); between requests
it follows the previous window. With the previous window's phase and thresholds
the sequencer's check of its chosen code at the margin it found failed by a few
errors, since the margin has less than one STEP of slack
(`notes/model-farend.md`).

A request is answered when FE_STAT.ack equals FE_CMD.req; the sequencer reads the
count of that answer. A late answer to an older request never matches, since req
has toggled since.

## Training sequence (`train_seq`)
It starts at the first word clock after reset release when `CTRL.train_en` = 1
(the reset value), or after a write of CTRL.restart. While it runs the line
carries PRBS7.

1. Duty loop (skipped with `CTRL.dcc_ovr`): start at DCC_OVR's value (16). A code
   is judged by `DUTY_READS` (9) readings of `dd_up` (synchronised), `DUTY_GAP` (1)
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
   from `notes/logic-duty-loop-noisy-detector.md`.
2. Post search (skipped with `CTRL.post_ovr`): best = none; for code c = 0..15:
   set c, request a count at offset = best margin + `STEP` (0 while no code has
   passed). While it returns 0 errors: best = (c, offset), request again at
   offset + `STEP`; on errors go to the next code. A code never beats the best by
   equalling it: of two codes with the same margin the first is kept. An offset
   that would pass 255 mV ends that code (and the search, when the next start
   would). No code with 0 errors at offset 0: fail cause 2. Then set the best code
   and check it at its margin less one `STEP` (at 0 when the margin is 0): 0
   errors, or fail cause 2. MARGIN holds the best margin. The margin found has
   under one `STEP` of slack in the window that found it, and another window's
   worst case may lie a mV or two lower (`notes/logic-bench-margin-ties.md`), so a
   check at the margin itself failed by a few errors on a code that opens the eye
   (`notes/logic-train-check-margin.md`). The post code reaches `post_therm` at the same edge as the request's
   toggle of FE_CMD.req; the far end's `FE_SETTLE` covers the change.
3. Time-outs: each far-end request fails with cause 3 when no answer came within
   `REQ_TIMEOUT` word clocks of its toggle; the whole training fails with cause 3
   on its `TRAIN_TIMEOUT`-th word clock (TRAIN_CYCLES then reads `TRAIN_TIMEOUT`).

On success `train_done` = 1, on failure `train_fail` = 1 and STATUS holds the
cause; exactly one of them is set once training ends, both stay until a restart
clears them (at the restart's start edge). After a failure the codes last set stay
in use (for cause 2 that is post code 15, the last one tried).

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
  (code > 12) and a bench far end answering 10 word clocks after each toggle, with
  fixed margins per code; not the model): nominal case trained in 681 word clocks
  with DCC code 12, post code 8, margin 36 mV in 27 requests; a channel that no code
  opens failed with cause 2 after 16 requests and 527 word clocks; a far end that
  never answers failed with cause 3 after 368; a far end that counts a code
  visited again (the final check) with 2 mV less margin still trained in 681
  word clocks, 27 requests (case `recount`); a detector stuck at 1 failed with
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

## Running the checks
- `build/venv/bin/python3 -m pytest -q tests/test_rtl.py`: Verilator lint of
  `rtl/` (`verilator --lint-only -Wall`, clean), and the unit bench in Icarus: the
  generator against `prbs7(254)`, the map of 60 words against
  `benches/lanemeas/pam4.py` with the latency above, PRBS7 on `tx_data` in line
  order, register reads and writes, an injected checker error, and the training
  cases above. Each check fails when its tool is missing.
- `tb/reset_tb.sh`: the Icarus reset test (`iverilog -g2012`, then `vvp`), prints
  `reset_unknowns = N`, exits non-zero on any X or Z output bit.
- `tests/faults/logic_duty_step_reversed.patch`: a planted slip in the duty loop's
  step direction, for `patch -p1` on a copy.
- Yosys reads the RTL with `read_slang` and with `read_verilog -sv`
  (`hierarchy -top adsteer_tx; synth -top adsteer_tx`).
