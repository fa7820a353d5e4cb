# supply: the lane had no decoupling, and its benches an ideal supply

## What was wrong
Every lane bench fed the lane's `vdd` from an ideal 1.8 V source, and the lane
carried no decoupling of its own. On a real package the bond wire and the
plane put about 1 nH and 0.1 ohm between the board's supply and the pin; the
lane's current edges (clock path, serialisers, retimers) then move `vdd`, and
with it every CMOS delay in the clock path, so the four symbol slots that the
pulses set drift apart.

Measured: bench lane's deck at tt_1v80_25C, DCC 13, post 11 (the codes the
logic finds at tt), output stage extracted (C only), other blocks schematic,
`vdd` fed through 1 nH and 0.1 ohm, the lane without a decap (a copy of
spice/lane.sp without `Xdecap`, run folder build/nodecap, not committed):

| | no decap | with spice/decap.sp |
|---|---|---|
| ripple on the lane's vdd pin, compared window, p-p / rms | 164.95 / 31.71 mV | 18.88 / 4.29 mV |
| slot_skew (row: at most 6 ps) | 11.09 ps (255.71 / 249.82 / 249.85 / 244.62) | 1.56 ps (249.23 / 250.20 / 250.78 / 249.79) |
| far-end eye, smallest, height / width | 70.0 mV / 0.40 UI | 70.9 mV / 0.40 UI |
| errors in 256 bits | 0 | 0 |

(The "with" column is `signoff sim signoff/lane.toml lane --corner
tt_1v80_25C`, the codes found there, the same DCC 13 / post 11.) Without the
decap the slot row fails; the eye hides it because the far end samples once a
UI at its best phase.

## Fix (applied)
- spice/decap.sp: the lane's own decoupling, 1000 nfet fingers (w 5 um, a
  3 um gate drawn as two 1.5 um halves in series) from vdd to vss: 121 pF at tt,
  ESR 0.14 ohm from the fingers' own channels (the two-half netlist lets the
  kit's quasi-static model show it), about 0.021 mm2, no DC current. Sized
  from C = L (2 dI / dV)^2 with an effective dI of 3.5 mA for dV = 20 mV; the
  header gives the equations and the runs.
- spice/lane.sp instantiates it on `vdd`; signoff/lane.toml lists it and
  benches lane, lane12 and dutylane carry it.
- benches/lane.py: one constant pair, PACKAGE_L_H = 1 nH and PACKAGE_R_OHM =
  0.1 ohm; every deck that holds the lane feeds `vdd` through them. Each run
  prints `# supply ripple` (p-p and rms on the lane's vdd pin over the compared
  window), `# supply current steps` and `# MSB / LSB skew`.
- benches/ber.py takes its supply noise from bench lane's ripple at each
  corner (`--lane-figures`, by default the last whole signoff run), in place of
  an assumed 20 mV; a corner with no such run stops it.

## With the fix, other runs (each `signoff sim signoff/lane.toml ... --corner C`)
| bench, corner | ripple p-p / rms | slot_skew | eye height / width | errors |
|---|---|---|---|---|
| lane, ss_1v71_85C (DCC 17, post 12) | 17.57 / 3.96 mV | 0.74 ps | 72.4 mV / 0.38 UI | 0 / 256 |
| lane, ff_1v89_0C (DCC 15, post 11) | 20.31 / 4.58 mV | 1.27 ps | 69.3 mV / 0.44 UI | 0 / 256 |
| dutylane, ss_1v71_85C, 45 % injected (`--at duty_in_pct=45`; DCC 27, post 13) | 16.93 / 3.90 mV | 0.49 ps | 71.1 mV / 0.38 UI | 0 / 256 |
| dutylane, ss_1v71_85C, 55 % injected (DCC 8, post 13) | 17.87 / 3.99 mV | 0.72 ps | 70.5 mV / 0.38 UI | 0 / 256 |
| lane12, tt_1v80_25C (DCC 13, post 15; model_agreement_12db 0.95 %) | 18.81 / 4.29 mV | 1.58 ps | 31.7 mV / 0.30 UI | 0 / 256 |

Every lane row these runs judge is met (signoff sim's lines: prbs, eye,
energy, model_agreement, slot_skew at tt, ss, ff; duty_lane at ss 45 % and
55 %; lane12 and model_agreement_12db at tt). Not run with the decap: lane12 at
the other corners, the pulse bench, a whole `signoff run`.

## What is left
- The ripple is a ring at the package's resonance (f0 = 458 MHz with 121 pF,
  Q about 12): more inductance than 1 nH moves f0 down and raises Z0; it was not
  simulated. (Since done: the decap is now damped and bench pdn measures the
  network, note "decap: the lane's decoupling rang with the package".)
- The decap is not drawn: its area is the header's estimate.
