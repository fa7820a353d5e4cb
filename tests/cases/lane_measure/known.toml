# Known answers of the synthetic lane wave that tests/test_lane_measure.py builds
# and writes, in the format of the lane deck's wrdata (benches/lane.py deck():
# a header of vector names, time first, then one row a time point), for
# benches/lane.py measure() to read. Hand-written; every signal is piecewise
# linear, with a time point at each of its corners, so that the crossings at
# vdd/2 lie at the centres of the edges given here. Times in ps.

vdd_v = 1.8

# The corrected 1 GHz phases k0, k90, k180, k270: phase q rises at
# first_rise_ps + q x 250 + n x 1000 and is high half the period.
[phases]
first_rise_ps = 130.0
edge_ps = 20.0

# The four pulses at the muxes' pulse inputs. Slot k (pulse pk's) ends at
# handover k; handover 3 (p3 -> p0) lies at handover3_ps + n x 1000. Pulse pk
# rises half of overlap (k-1) before handover k-1 and falls half of overlap k
# after handover k.
[pulses]
slot_widths_ps = [246.0, 252.0, 249.0, 253.0]
overlaps_ps = [30.0, 18.0, 40.0, 24.0]
handover3_ps = 75.0
edge_ps = 30.0
slot_skew_ps = 7.0

# Serialiser output s (benches/lane.py SER order: sm0, sl0, sm1, ...) toggles
# setup_ps[(s - j) mod 8] before and hold_ps[(s - j - hold_shift) mod 8] after
# each rising edge of its retimer's corrected phase (retimer q on phase q),
# case j = 0..7: stream j has the smallest setup, stream j + hold_shift the
# smallest hold.
[retimers]
setup_ps = [300.0, 310.0, 320.0, 330.0, 340.0, 350.0, 360.0, 370.0]
hold_ps = [150.0, 160.0, 170.0, 180.0, 190.0, 200.0, 210.0, 220.0]
hold_shift = 3
edge_ps = 20.0

# Retimed stream s (benches/lane.py RET order: m0, l0, m1, ...; stream kind + k)
# toggles setup_ps[(s - j) mod 8] before each rising edge of pulse pk (the main
# input of mux k) and hold_ps[(s - j - hold_shift) mod 8] after each falling
# edge of pulse p(k+1) (the post input of mux k+1), case j as above.
[muxes]
setup_ps = [200.0, 210.0, 220.0, 230.0, 240.0, 250.0, 260.0, 270.0]
hold_ps = [100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0, 170.0]
hold_shift = 5
edge_ps = 20.0

# The far end: v(fp) - v(fn) = level x half_step_mv of the symbol sent
# delay_ui UI earlier, symbol m held from (m + delay_ui) x 250 ps (the compared
# window's slots start at the symbols' edges, so that no other latency reads
# the whole window at any phase), 40 ps edges;
# v(fp) + v(fn) = 2 x common_v; both pads at pads_v.
[farend]
delay_ui = 37
half_step_mv = 50.0
edge_ps = 40.0
common_v = 1.2
pads_v = 1.5
eye_height_mv = 100.0

# The supply and the reference pin (constant), dd_up at the end.
[supply]
i_vdd_a = -0.02
v_iref = 0.65
dd_up_end_v = 1.8
# (1.8 V x 20 mA + 100 uA x 0.65 V) / 8 Gb/s
energy_pj_per_bit = 4.508125
# 1.5 V x (2 x 1.8 V - 2 x 1.2 V) / 50 ohm / 8 Gb/s
energy_farend_pj_per_bit = 4.5

# The lane's vdd pin: vdd_v + amplitude x sin(2 pi t / period), knots every
# period / 400 (a knot on every peak); the compared window (32 ns) holds whole
# periods, so the ripple is 2 x amplitude peak to peak and amplitude / sqrt(2)
# rms (to the knots' linear interpolation, within 1e-4 of it).
[vdd_pin]
amplitude_mv = 11.5
period_ns = 4.0
ripple_pp_mv = 23.0
ripple_rms_mv = 8.131728

# The decap's bank-2 gate node: vdd_v with one triangle of bump_mv, 200 ps wide
# at its foot, its top at peak_ns.
[decap_gate]
bump_mv = 30.0
peak_ns = 17.0

# The main MSB and main LSB mux outputs at the DAC cells' gates: each pair
# common_v +/- half_swing_v, toggling on the UI grid (grid_ps + n x 250 ps), the
# MSB on every msb_every-th slot, the LSB on every lsb_every-th, edges edge_ps;
# the MSB's crossings skew_ps later than the LSB's in even cases, earlier in odd
# ones (the LSB's half the skew before the grid, the MSB's half after it).
[muxout]
common_v = 1.45
half_swing_v = 0.2
grid_ps = 110.0
msb_every = 3
lsb_every = 2
edge_ps = 30.0
skew_ps = 7.5
