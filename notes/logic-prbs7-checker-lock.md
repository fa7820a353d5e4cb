# prbs7: the checker had no lock, read 0 on all-zero input, counted a bit three times

- Seen: on the signed-off tree, 100 all-zero words on `word` with `CTRL.chk_en`
  set left CHK_ERR at 0, and a single flipped bit of a PRBS7 word read CHK_ERR = 3.
- Cause: the checker was self-synchronising only: it tested each received bit
  against the received bits 7 and 6 before it. All zeros keep b[n] = b[n-7] xor
  b[n-6], so a dead input passed as clean; and a wrong bit takes part in three
  relations (its own and those of the bits 6 and 7 after it), so it counted three.
- Fix (`rtl/prbs7.sv`; the definitions in `docs/registers.md`, PRBS7): a lock. A
  non-zero word that keeps the recurrence across its previous word's last seven
  bits locks the checker, which then runs its own expected word on by itself and
  counts the bits that differ from it (a flipped bit counts 1). A word checked
  without lock counts all 64 bits, so an unlocked checker never reads 0 errors. A
  word compared under lock with 16 errors or more drops the lock once its count is
  known, three words later; clearing `chk_en` drops it too. The lock reads in
  CHK_STAT[0] (0x0D).
- The expected word is a 64-bit register (64 flops more), not the expansion of a
  seven-bit state in the first stage: that would have put up to three XOR levels
  before the compare and the ones count, deeper than the recurrence's three-input
  XOR that the first stage had (`notes/logic-prbs7-checker-depth.md`). The
  acquisition test (a 64-input NOR of the recurrence's breaks) goes to flops only
  (the lock and the first stage's valid bit), not into the count. A generic Yosys
  synthesis (`synth`, slang, SYNTHESIS defined) grew from 2072 to 2538 cells.
- Checked: unit bench cases `checker` and `checker_rand` (zero words, one flipped
  bit, loss and regain of the lock, 600 mixed and 2600 random words) against
  `benches/lanemeas/prbs.lock_check_prbs7`, and bench logic's case 6.
