# Model: the channel's response cut at 8 ns left the far-end levels short

Seen in bench pulse (`benches/lane.py pulse --corner tt_1v80_25C --channel 12db
--dcc 13 --post 15 --extracted build/extracted/txout.spice`, the held run: level
-3 held 36 ns at post code 15), transistor lane against the model of the tree
before this change, far-end mean of each 1 ns:

| far end, level -3 held | 20 ns | 24 ns | 29 ns |
|---|---|---|---|
| transistor lane (extracted output stage) | -191.7 mV | -193.0 mV | -193.6 mV |
| model (`channel_rnm`, 8 ns of response) | -186.9 mV | -186.9 mV | -186.9 mV |

## What failed
The model's held level stopped moving 8 ns after the start (flat to 0.01 mV from
12 ns on) while the transistor lane's was still creeping 0.1 to 0.4 mV a ns: the
model's level sat 3.5 % short on the 12 dB line.

## Cause
`channel_rnm` convolves the pad current with the first 8 ns of the network's step
response (`RESP_LEN_S`), and nothing after. A lossy line's step response is far
from flat at 8 ns (skin loss gives it a long tail): on the 12 dB line the step
response from the pad current to the far end was 23.38 ohm at 8 ns against the
network's DC transfer of 24.24 ohm (3.5 %); on the nominal line 23.72 against
24.24 ohm (2.1 %). Every level of the model was short by that much, the outer
ones most in mV.

Beside it, the near-end response lost its first sample: the increments were
h[k] = s[k+1] - s[k], which drops s[0], the step response at the current step's
mid-edge. At the far end s[0] is 0 (the line's delay); at the pad it is 2.2 of
24.8 ohm, so the model's near-end voltage (`vnear`, the `+near` waves) was 9 % low.
Found when the transistor lane's pad pulse, through the same line in ngspice,
gave its own far-end pulse exactly (42.84 mV) but the model's pad pulse gave
37.5 mV against the model's own far end of 41.1 mV.

## Fix
- The channel deck also runs a dc analysis of the same network (`dc_far_ohm`,
  `dc_near_ohm`); `benches/model.py` `response_tail()` joins the kept response to
  that DC value with an exponential tail (its first increment the last kept one,
  its sum the remainder), written as `resp_NAME_tail_far_a_ohm`,
  `resp_NAME_tail_far_r` (and `_near_`); `channel_rnm` adds it as a one-pole
  recursion on the current that leaves the FIR. A response still swinging at its
  end (the remainder and the last slope of opposite sign) fails the
  characterisation.
- The increments are h[0] = s[0], h[k] = s[k] - s[k-1]: the FIR's step response
  is the sampled step response itself.

Check: the held run of the model (the model of this change, bench pulse's
`model/pulse/held`) now keeps moving after 8 ns as the transistor lane's does:
-193.9 mV at 10 ns, -198.9 at 20 ns, -199.5 at 29 ns, -199.6 at 34 ns. It now sits
3 % beyond the transistor lane's -193.6 mV: the cells' droop that this change fits
(`notes/model-transient-fits.md`) settles within its 0.12 ns lag to a held
current 3 % above the DC level fit, and has no slower part; not mended. The unit
test `test_channel_tail_brings_the_held_level_to_dc` (`tests/test_model_sv.py`)
holds the ratio of the model's held level with and without the tail at the
network's DC transfer over the response's value at 8 ns, within 0.3 %.
