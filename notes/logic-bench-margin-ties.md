# logic bench: a code's margin depends on the window it is read in

Bench `logic`, case 1 (nominal), model/params_tt.txt, nominal channel.

## What was seen
The bench measures every post code's margin with a second far end (`u_fe_chk`,
offsets 0, 4, 8, ... mV until errors): codes 12 to 15 all gave 36 mV. The
sequencer's own counts at one code and offset differed between trainings (code 14
at 40 mV: 8 errors in one training, 4 in another), and the model harness picked
post code 13 where the bench's first training picked 12, both at 36 mV.

## Cause
A count covers 256 symbols. The waveform repeats only every 508 symbols (the 127
symbols of PRBS7 against the four mux slots of 1 ns, whose pulses differ when the
duty is off), so two windows see different worst cases and a code near a STEP
boundary passes in one and fails in the other. It is a property of the far end's
window, not of the logic.

## What the bench does with it
Its resolution is one STEP (4 mV): the chosen code must have a margin within one
STEP of the largest the bench measured, and MARGIN must lie within one STEP of the
bench's margin at that code. The restart case asks for the same codes, and accepts
another post code only when the bench measured both codes at the largest margin and
MARGIN is unchanged (reported as a tie).

## Since then
The far end's window is 508 symbols, one whole period (notes/model-farend-small-eye.md,
docs/registers.md "The far end over the bus"), so two windows of one code hold the
same patterns and count alike on the noiseless model. Case 1 now asks for equality:
the chosen code is the first of the largest margin the bench measured and MARGIN is
its margin (bench logic on params_tt.txt: post 13, 36 mV; the bench's margins of
codes 13, 14, 15 are 36, 36, 36 mV). A count that varies from window to window, as
a receiver's noise makes it, is case 11's (up to 6 mV).
