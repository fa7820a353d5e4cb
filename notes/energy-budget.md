# energy budget (model/energy.py): run time of the slices, and the serialiser pin charge

## 1. A serialiser slice took the whole CPU budget on its own
- Seen: the first cut ran the lane in two slices. The serialiser slice held the
  eight ser4 on the PRBS7 bus, their five ckbuf and the eight retimers as loads
  on bench 1 GHz phases, for 16 ns. That one run took 184 s of CPU at
  tt_1v80_25C, and the budget is meant to take about 3 minutes at one corner.
  A second try, the five ckbuf driving eight ser4 as loads with the bus held,
  still took 100 s for 12 ns.
- Cause: the eight ser4 instances cost most of the time, even with their data
  held. The 1 GHz quadrature clocks of the retimers add eight edges a
  nanosecond, and every edge shortens the step for every device in the deck.
- Fix: five slices, one a group of block kinds, each kept short (4 to 16 ns):
  `clock`, `dutydet`, `ser4` (two of the eight serialisers, MSB and LSB stream 0,
  each loaded by its retimer), `ck250`, `output`. In `ck250` the ser4 clock pins
  on each buffered net are one capacitor that draws the charge
  n_pins x Q_pin a cycle, where Q_pin is the charge a ser4 pin drew from its
  bench source on a rising edge in slice `ser4` at the same corner. The whole
  budget now takes 43 s of CPU at tt_1v80_25C
  (`python3 model/energy.py --corner tt_1v80_25C`). Compared at tt: ckbuf on
  the 250 MHz phases 0.589 mA for four with the capacitor, against 0.572 mA
  with eight ser4 instances as the load (bus held) and 0.582 mA in the first
  full slice; ckbuf on ld 0.1038 mA against 0.1037 mA.

## 2. The pin charge at first also held the wire
- Seen: with the capacitor load, the four 250 MHz ckbuf drew 0.811 mA, 40 %
  above the 0.572 mA they drew into eight real ser4.
- Cause: in slice `ser4` the buffered clock nets still carried the lane's
  30 fF `cw_*` wire loads, so the charge read from each source held the wire's
  54 fC as well as the two ser4 pins. Slice `ck250` then added the wire again.
- Fix: slice `ser4` leaves out the `cw_*` load on the nets whose charge it
  reads (`Slice.no_wire`), so Q_pin holds the pins alone; slice `ck250` keeps
  the wire once. 0.589 mA afterwards.
