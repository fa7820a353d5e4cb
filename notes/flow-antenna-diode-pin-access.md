# flow: detailed route stopped after the antenna repair inserted a diode

- Seen: bench flow on the RTL with the PRBS7 checker's lock and REG_ERR (`signoff
  sim signoff/lane.toml flow --corner tt_1v80_25C`, first cut of the write decode)
  failed in detailed route: the first `detailed_route` ended with 0 violations,
  the stock script's antenna repair after it found 1 violation and inserted 1 diode
  (GRT-0015), and the second `detailed_route` stopped with DRT-0218 ("Guide is not
  connected to design for net u_prbs7.chk_word_i[29]") after DRT-0215 ("Pin
  ANTENNA_1/DIODE not covered by guide").
- Cause: detailed route takes global route's access points (`-no_pin_access` in
  `DETAILED_ROUTE_ARGS`, flow/config.mk), and the stock detail_route.tcl calls
  `detailed_route` again with the same arguments after its antenna repair; the
  diode inserted then has no access points. The tree before had no antenna
  violation after detailed route, so that path never ran.
- Fix: a detailed-route hook (`flow/pre_detail_route.tcl`, `PRE_DETAIL_ROUTE_TCL`)
  leaves the first call as it was and makes every later one compute the access
  points again, one a pin as in global route (`-min_access_points 1`, without
  `-no_pin_access`). A flow without antenna repair costs nothing more.
- Checked: the failed run's 5_1_grt.odb through the detailed-route stage alone
  with the hook (`make ... do-5_2_route` on a copy of its work folder): the second
  call ran pin access (53 CPU s) and reached 0 violations; the stage took 220 s
  (219 CPU s) against 121 s for the first call alone. The rest of that flow was
  not run. The whole bench on the tree as committed (write decode as it stands,
  no antenna violation after detailed route there, so the hook's second path
  did not run): route_violations 0, setup / hold +0.7485 / +0.0707 ns slow,
  +2.6188 / +0.0501 ns fast (`notes/flow.md`, run 6). `tests/test_flow.py` runs
  the hook with a stand-in `detailed_route` under tclsh.
