# Model agreement: the model's replay window started before its run

Seen: bench lane at tt_1v80_25C (first whole run through the new pipeline)
simulated the transistor lane, then stopped in the model's replay of the same
bits with "play: the window starts before the run".

Cause: benches/model.py play_symbols() measured the model's far-end eye over the
lane's compared symbols by asking eye.measure() to search the full 64-symbol
latency range back from the window's start. The lane compares from symbol
64 - 41 = 23 (its latency at tt is 41 UI past the search start), and the model's
own latency is shorter than 64 symbols, so a full search would have needed sent
symbols before symbol 0.

Fix: the first pass (a window late enough for the whole search) gives the
model's latency k; the second pass measures from far-end slot first_symbol + k
and searches back only as far as that slot allows, which still reaches k. It
then checks that the compared symbols are exactly the lane's. Rerun on the same
wave: model eye 74.2 mV against the lane's 77.6 mV (4.4 %).
