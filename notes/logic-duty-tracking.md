# Duty tracking in mission mode: what it does at rest, and the CTRL bit

Seen: the DCC's step and centre move with temperature; the code that the duty loop
trained at 25 C (tt) left the corrected duty of the transistor clock path at
50.77 % at 0 C and 47.82 % at 85 C (the clock path's runs at those temperatures,
schematic; they were not run on this change). The loop trained once and held.

Fix: rtl/train_seq.sv goes on judging the code in use after train_done (tracking,
docs/registers.md "Duty tracking"): a judgement every TRACK_PERIOD = 64 word clocks
(the loop's DUTY_READS majority), one code step after TRACK_AGREE = 4 judgements in
a row of one direction, never past 0 .. 31 (sticky TRACK.track_limit), off with
CTRL.dcc_ovr or CTRL.track_off, never a training.

Three things met on the way:
1. At rest the code alternates between the two codes either side of the detector's
   flip, each for TRACK_AGREE judgements (512 word clocks a cycle). A one-bit
   detector judged only at the code in use cannot tell a centred code from one a
   code low, so a sign-only loop has this one-code limit cycle. It costs one code
   step of duty (0.5 .. 0.6 % on the tt tables) on the high side of the detector's
   threshold half of the time: the duty loop's own end (the code that reads 0,
   notes/logic-duty-loop-end.md) is on the low side, tracking is on either. The code
   held at the end of a run is either of the two. Not done: an up step after a down
   step (a reversal) asking for more judgements would keep the low side most of the
   time; it was left out to keep the rule one count.
2. CTRL's range was [5:0], and the refused-write checks of the unit bench and the
   logic bench (case 15) wrote 0x0053, bit 6 set, as the out-of-range write. With
   bit 6 now track_off, 0x0053 is taken (it restarted a training with tracking
   off: case 15 failed in the first run). Fix: the checks write 0x0093 (bit 7).
3. The tracking bit is track_off, reset 0, not a track_en with reset 1: CTRL's reset
   value stays 0x0011, and every CTRL write the benches and software already make
   (0x0011, 0x0013, 0x0031 ...) keeps tracking on; a track_en would be cleared by
   each of them without a word.
