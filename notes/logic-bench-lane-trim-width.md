# logic bench: the lane model took the 5-bit common code on its 20 trim pins

- Seen: bench logic's first run on the per-phase loops (tb/logic_tb.sv on the
  model with dcc_trim[19:0]) failed case 1: the duty loop walked up from 16 to 27
  with both duty detectors reading 0, the slot loop then stepped without any
  detector moving, and the training ended train_fail cause 6; the corrected duty
  read 57.6 % on phase 0 and 42.7 % on phase 2 (the DCC tables' codes 26 and 0).
- Cause: the bench keeps a 5-bit `dcc_trim` (the rounded mean of the four codes,
  DCC_CODE) for its checks, and the lane model's port was still connected by name
  (`.dcc_trim`): the 5-bit common code went zero-extended onto the 20 trim pins,
  so copy 0 took the common code and copies 1..3 code 0 whatever the logic drove.
  The build passes -Wno-lint (benches/logic.py), which silences the width warning.
- Fix: the lane model takes `dcc_trim_all`, the logic's 20-bit output. The case
  lines of the next run are in the report of the change.
