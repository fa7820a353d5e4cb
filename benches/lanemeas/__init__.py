"""Measurements of the Adsteer lane benches: PRBS7, the Gray PAM4 map and bus
order, ngspice waveform reading, the far-end slicer, eye and compare, and the
energy per bit. Each is product code with tests in tests/."""
