# retime: why the flip-flop is a sense-amplifier flop

The retimer has to give clock-to-q <= 150 ps into 20 fF, a setup + hold window
<= 80 ps, and q/qb crossing near vdd/2 within ~15 ps, at 1 GHz. Four static
master-slave designs failed one of these before the sense-amplifier flop met
them. Figures are from `benches/blocks/retime_tb.sp`, tt_1v80_25C, schematic, with
setup and hold taken at a 10 % clock-to-q push-out.

| attempt | what failed | cause |
|---|---|---|
| TG master, slave = x/xb cross pair written by NMOS stacks (ck on top) | q falling 204 ps, q/qb skew 80 ps, crossing at 1.41 V | only the pulled-down side of x/xb is driven; the other side rises through the cross pair's small PMOS, one regeneration later |
| TG master, buffered m2/m3, slave = two TGs writing x and xb | setup 126 ps | the slave is written from m3, three stages behind d (TG, inverter, inverter), and m2 carries the slave TG and the m3 gate |
| master on d and a local db, slave = two clocked inverters | d input 14 fF | through the open master TG, d sees the slave's gates (sized to drive the output inverters) |
| sense-amplifier flop, standard sizes | hold 80 ps, window 100 ps | with d falling after the edge, the input device of the winning side turns off and sb stops halfway; q's pull-up (gate sb) is then only half on |

Fix: the sense stage decides faster with LVT NMOS (tail, pair, cross pair) and
less load on sb/rb (s/r inverters 0.6 um, output pull-up 3 um): hold 56 ps,
setup 20 ps, window 76 ps at tt (worst of d rising and d falling; the
first figures taken on this fix were 58 and 78 ps, before the bench split the
two directions). Two other fixes were tried and dropped:
- an always-on NMOS between the pair's drains (so the winning side keeps a path
  through either input device): it also lets the losing side discharge early, and
  hold got worse (86 ps);
- an always-on transmission gate in front of the true input, to delay it like the
  db inverter delays the complement: setup for a rising d grew from 15 to 52 ps
  while hold fell by only 9 ps.

The aperture left is the time the sense stage needs to decide (35 ps to vdd/2 on
sb, 38 ps on rb, at tt) plus the db inverter; at ss_1v71_85C it is 101 ps (retime_tb,
ss_1v71_85C), over the 80 ps asked for at tt only.
