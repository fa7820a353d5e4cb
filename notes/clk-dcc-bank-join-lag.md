# dcc, attempt 2: a saturated pull-up with the rising path kept; the bank's join lag still makes the step follow temperature

## Status
Attempt 2 at the DCC's rows (duty_hot_fast, the step, the node rating, the
rising edge's delay). spice/dcc.sp holds it; spice/dccbias.sp is unchanged
(its header has the bias figures with this dcc). Met in the runs below: the
rising edge's delay (within 2.5 ps of the previous dcc at five corner /
temperature points), bench duty's clock-path deck at ff devices, 1.89 V, 85 C
with 45 % and 55 % injected (48.93 .. 48.96 % at code 31, 50.04 .. 50.07 % at
code 2), the supply current (329 against 360 uA a dcc at tt). Not met: the
step at ss devices, 1.71 V, 0 C (0.61 .. 0.69 % a code), the codes to spare at
ff devices, 1.89 V, 85 C (45 % needs code 31 of 31: none to spare), node a
above 1.95 V at ff (2.046 V), the falling edge's mismatch (standard deviation
2.81 against 2.46 ps over 15 seeds at tt; the rising edge's 3.19 against 3.21
ps). Not run: bench lane, signoff, any layout.

## The previous dcc, measured first
`benches/blocks/dcc_tb.sp`, schematic, 32 codes (the bench now also prints
vnode_max_v / vnode_min_v, the extremes of every dcc node and pin). The two
cross points are the corner's devices, supply and resistors / capacitors at the
other temperature (as `make duty-cross`), run through a local wrapper of
`benches/run_block.py` whose model header is `benches/corners.py` header_of().

| point | rise c16 | rise spread | step a code | code 16 | 45 %: code, duty | 55 %: code, duty | largest node | supply a dcc |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 249.5 ps | 1.91 ps | 0.41 .. 0.61 % | +1.80 % | 21, 49.78 % | 4, 49.75 % | 1.951 V (a) | 360 uA |
| ss_1v71_85C | 311.1 ps | 2.93 ps | 0.37 .. 0.57 % | -0.16 % | 27, 49.98 % | 8, 49.90 % | 1.851 V (d) | 334 uA |
| ff_1v89_0C | 204.8 ps | 0.78 ps | 0.32 .. 0.43 % | -0.06 % | 27, 50.02 % | 3, 49.81 % | 2.039 V (a) | 370 uA |
| ss devices, 1.71 V, 0 C | 316.5 ps | 46.5 ps | 0.61 .. 1.20 % | +6.60 % | 15, 50.51 % | 5, 50.29 % | 1.871 V (d) | 355 uA |
| ff devices, 1.89 V, 85 C | 206.6 ps | 0.58 ps | 0.23 .. 0.29 % | -1.37 % | 31, 47.18 % | 3, 50.11 % | 2.035 V (a) | 368 uA |

## What attempt 2 changed (and why from the previous dcc, not from attempt 1)
Attempt 1 changed the pull-down and the first inverter, and its rising edge
moved by about 50 ps at ss. Here the rising path is the previous dcc's device
for device (pull-down, core nfet, first inverter, restoring chain) and so are
the loads on a and b. Changed: the pull-up (60 mirror units of 1 / 0.5 um on
the unchanged vbp, straight onto sp, without the always-on series pfets: 0.25 V
across the mirror at tt, 0.09 V before), the bank unit (MIM 1.12 x 1.12 um in
parallel with a pfet gate capacitor 1 / 0.33 um, about 5 fF, was a 2.6 um MIM),
the join (both switches lvt, the gate-b switch on the a side), the reset 2 um.

## Result (dcc_tb, schematic, 32 codes; the previous dcc's figure above)
| point | rise c16 | rise spread | step a code | code 16 | 45 %: code, duty | 55 %: code, duty | largest node | supply a dcc |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 250.5 ps | 1.07 ps | 0.42 .. 0.47 % | +0.51 % | 26, 50.17 % | 4, 49.80 % | 1.956 V (a) | 329 uA |
| ss_1v71_85C | 312.4 ps | 2.10 ps | 0.40 .. 0.49 % | -0.60 % | 30, 49.85 % | 8, 49.93 % | 1.858 V (a) | 314 uA |
| ff_1v89_0C | 205.1 ps | 0.49 ps | 0.32 .. 0.37 % | -0.68 % | 30, 50.09 % | 4, 50.16 % | 2.046 V (a) | 339 uA |
| ss devices, 1.71 V, 0 C | 319.0 ps | 5.22 ps | 0.61 .. 0.69 % | +2.44 % | 20, 50.20 % | 5, 49.88 % | 1.872 V (a) | 316 uA |
| ff devices, 1.89 V, 85 C | 206.8 ps | 0.53 ps | 0.27 .. 0.29 % | -0.98 % | 31, 48.79 % | 2, 49.99 % | 2.036 V (a) | 349 uA |

Bench duty's clock-path deck outside signoff (`benches/clockpath.py`:
characterise, search, check; cross points through a local wrapper that adds
the point to corners.py's table for that process, so the header is
header_of(), as above):

| point | injected | code found | corrected k0 / k90 / k180 / k270 |
|---|---|---|---|
| ff devices, 1.89 V, 85 C | 45 % | 31 | 48.956 / 48.953 / 48.934 / 48.928 % |
| ff devices, 1.89 V, 85 C | 55 % | 2 | 50.068 / 50.069 / 50.045 / 50.044 % |
| ss devices, 1.71 V, 0 C | 45 % | 20 | 50.213 / 50.216 / 50.201 / 50.203 % |
| ss devices, 1.71 V, 0 C | 55 % | 5 | 49.950 / 49.951 / 49.941 / 49.940 % |
| tt_1v80_25C | 45 % | 26 | 50.252 / 50.251 / 50.233 / 50.227 % |

Mismatch (the kit's mismatch on, tt; a seed's draws differ between the two
netlists, which hold other devices in another order):

| run | this dcc | the previous dcc |
|---|---|---|
| dcc_tb at code 16, seeds 1 .. 15: rising delay, 45 copies | 244.1 .. 256.5 ps, sd 3.19 ps | 242.3 .. 256.6 ps, sd 3.21 ps |
| the same: falling delay, 50 % copy, 15 | 250.9 .. 259.0 ps, sd 2.81 ps | 262.4 .. 270.1 ps, sd 2.46 ps |
| seeds 1 .. 5 only: rising / falling sd | 4.11 / 2.88 ps | 3.48 / 2.29 ps |
| bench duty's deck, 45 % in, seeds 1 .. 5: codes | 25, 25, 24, 25, 25 | 21, 23, 22, 22, 22 |
| the same: corrected, all phases | 48.867 .. 50.460 % | 48.623 .. 51.085 % |
| the same: the four phases apart, per seed | 1.41, 0.89, 0.93, 0.44, 1.20 % | 1.61, 1.11, 0.89, 0.44, 1.34 % |

(seed 1: 50.276 / 49.577 / 49.618 / 48.867 %, k0 / k90 / k180 / k270; the
others in spice/dcc.sp's header.) The falling edge's spread is 14 % larger over
15 seeds; the rising edge's is the same. The dcc_tb runs are a local copy of the
bench over code 16 only, through `benches/run_block.py --seed N`.

## Tried on the way (exploration decks: dcc_tb over codes 0, 1, 8, 15, 16, 17, 24, 30, 31, or fewer; not kept)
- MOS units only (pfet 1 / 0.55 um), 40 mirror units, the join as before: the
  rising edge within 0.9 ps of the previous dcc at tt, ss, ff; steps 0.46 ..
  0.40 % at tt (falling with the code), 0.38 .. 0.33 % at ss_1v71_85C, 0.49 ..
  0.43 % at ff_1v89_0C.
- Both join switches 8 um: rising edge +30 ps at tt (4 um more gate on b, whose
  rise on a's slow ramp sets the edge). One more d inverter on c: +6.6 ps.
  The gate-b switch 10 um on the a side (the sp keeper moved to gate d, so b's
  gate load stayed): +29 ps, through its gate-drain capacitance between b
  rising and a falling. The gate-d switch 8 um on the a side (the gate-b one
  8 um on the bank side, the sp keeper on gate d): +10 ps.
- Both join switches 16 um (rising edge +75 ps, so not usable): steps flat over
  the codes and 0.48 .. 0.51 % at ff 85 C, 0.53 .. 0.57 % at ff_1v89_0C. This is
  the cause below.
- nfet units with the gate on vdd (inversion) instead of MIM + pfet, join 8 / 8
  um: step at ff 85 C 0.77 of tt (0.66 with MIM + pfet and the same join).
- Mirror units 3 / 0.5 um (dccbias's too): the step at ff 85 C fell to 0.60 of
  tt. A MOS capacitor of 3 x 1.2 um on sp as a charge reservoir: code 0's
  falling delay -4 ps only.
- Pull-up into the bank node and a through the join (a keeper stack on a):
  steps 0.77 .. 0.91 %, code 16 +19.6 % at ff 85 C. One join switch and no
  reset: the top codes' steps fell to 0.26 % (the bank does not empty).
- Node a's overshoot at ff_1v89_0C: 2.044 V with xcp 6 um, 2.012 V with 4 um,
  1.995 V with 3 um (code 0's falling delay then 224 against 168 ps: the core
  pfet limits the pull-up again), 2.011 V with an lvt core nfet (xcp 6 um):
  in's rising edge reaches a through xcp's and xcn's gate
  capacitance while xcp turns off and a is held by nothing but the starting
  pull-down.

## Cause (of what is not met)
- The step follows temperature: the bank takes its charge through the two
  series join switches, and what it holds at the cut is a's voltage less the
  switches' drop. Their on-resistance grows with temperature, and at 85 C the
  step is about 0.8 (ff: 0.27 .. 0.29 against 0.32 .. 0.37 %) and 0.7 (ss: 0.40
  .. 0.49 against 0.61 .. 0.69 %) of its 0 C value. With 16 um join switches the
  steps were flat and the ff 85 C step 0.48 .. 0.51 % (0.9 of ff 0 C), so the
  join is most of it; but those switches load a and
  b, which set the rising edge. The 31 codes then just cover ff 85 C (45 %
  injected needs code 31) while ss 0 C has steps above 0.6 %.
- Node a: as above; the previous dcc has the same overshoot (2.039 V at ff).

## Not done
- A join with a low on-resistance that loads neither a nor b (e.g. a wide
  bank-side switch driven from its own inverter, with a small a-side one); the
  overshoot of node a; bench lane and signoff with this dcc; mismatch seeds of
  the cross corners.
