# clock path: the slots under mismatch are the copies' rising edges, and a duty loop per phase makes them worse

## What failed
Bench duty's check run at the code found (ten mismatch samples at tt_1v80_25C,
45 % and 55 % injected, one DCC code for the four copies) gave slot skew 3.94 ..
17.07 ps against the 6 ps of row `slot_skew_mismatch`. The first plan was a duty
loop per phase (each copy's duty to 50 % through a detector that sees it) and a
timing trim of each phase (`spice/ckdly.sp`, both edges) closed from spacing
detectors.

## What the waves say
A scratch reading of those ten check runs' own waves (`check/wave.txt` of each
bench duty folder of the clean-clone CI run of tree d61f603; the four corrected
phases and the four pulses, means over the 10 periods the figure uses; the
script was not kept):
- The spacings of the four copies' rising edges lie from 243.1 to 261.8 ps
  against 250 (sample 5 at 45 %: 251.8 / 243.5 / 261.4 / 243.3 ps). One rerun
  of that sample's check deck with the ckbuf outputs saved split it: at the
  ckbuf outputs the rising edges are 0 / +0.7 / -2.4 / +2.7 ps off, at the dcc
  outputs 0 / +1.8 / -4.7 / +6.7 ps: ckbuf and dcc add about alike. The dcc
  moves only falling edges, so no DCC code moves a rising edge.
- A handover h_k is the midpoint of p_k+1 rising (the rise of phase k+2) and p_k
  falling (the fall of phase k). Moving each phase's fall to 50 % duty (each
  copy's fall shifted by its own duty error, the pulse ends following their
  phase's fall one for one) gives slot skew 5.1 .. 21.9 ps over the ten samples:
  over 6 ps in six of them and worse than with the shared code in five, because
  the falls that the shared code left uneven were partly covering the rising
  edges' errors.
- Each phase's fall moves its own handover alone. Choosing the four falls to
  make the four slots equal gives every phase's duty within 48.77 .. 51.22 %
  (the duty rows allow 48 .. 52 %). With the DCC's real step (about 6 ps of fall
  a code at tt, 5.6 .. 6.4 ps over the copies from the characterisation runs at
  codes 16 and 24), the best integer codes give slot skew 0.66 .. 2.84 ps in
  every sample, duties 48.55 .. 51.30 %.
- A rising-edge trim would move two handovers alike (phase k's rise starts
  pulse k-1, its fall ends pulse k, and h_k-2 and h_k move together): with all
  duties at 50 % it sets only the spacing of the pair (h0, h2) against (h1, h3).
  The pulse generator's own slices add a further 2 to 3 ps between h0 and h2
  in sample 5, which only the falls can take out.

## Fix
The falling edges are the handover trims: each dcc copy gets its own code, and
the logic closes them from three detectors on the pulses themselves
(`spice/slotdet.sp`: A compares slots 1 + 2 with half the period, B slots 2 + 3,
Q slots 0 + 2 with slots 1 + 3; at zero together they mean four equal slots).
The duty loop first finds the common code on both duty detectors (k0 / k180 and
k90 / k270, the second one now live); the slot loop then moves one copy's code
a step at a time. The timing trim `spice/ckdly.sp` stays a block built alone: it
is not needed for the slots, and its insertion delay (191 ps at tt) would move
the retimers' phases against the serialisers'.
