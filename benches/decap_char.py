"""The decap's own figures at a corner: one finger's channel resistance and
capacitance, and the bank's (spice/decap.sp) capacitance and ESR.

    python3 benches/decap_char.py [--corner tt_1v80_25C] [--dir build/decap/CORNER]

Three short ngspice runs on the kit model at the corner:
- DC: one half finger (w = 5 um, l = 1.5 um), vgs = vdd, vds = 10 mV: Rch of the
  half, and of the whole 3 um gate (the two halves in series).
- AC at 100 MHz on the bank subcircuit decap (vdd at the corner's vdd, 1 V of AC
  on it): C = Im(Y) / w, ESR = Re(Z).
- The same at the package's resonance with that C (f0 = 1 / (2 pi sqrt(L C)),
  L the package's 1 nH): the ESR the resonance sees.
Prints `name = value` lines (decap_c_pf, decap_esr_ohm, decap_esr_f0_ohm,
finger_rch_ohm, f0_mhz) and writes them to figures.txt in the run folder.
"""
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import corners  # noqa: E402
import spicerun  # noqa: E402

PKG_L_H = 1e-9   # the package's series inductance (benches/lane.py PACKAGE_L_H)


def deck(header, vdd, f_hz):
    return f"""* decap: finger DC and bank AC at {f_hz:.4g} Hz
.include {header}
.include {os.path.join(ROOT, "spice", "decap.sp")}
Vg g 0 {vdd}
Vd d 0 0.01
Xh d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vac a 0 dc {vdd} ac 1
Xdec a 0 decap
.control
set num_threads=1
op
let rhalf = 0.01 / (-i(vd))
print rhalf
ac lin 1 {f_hz:.6e} {f_hz:.6e}
let y = -i(vac)
let cbank = imag(y) / (2 * 3.141592653589793 * {f_hz:.6e})
let esr = real(1 / y)
print cbank esr
.endc
.end
"""


def value(log, name):
    for line in log.splitlines():
        w = line.replace("=", " ").split()
        if len(w) >= 2 and w[0] == name:
            return float(w[1])
    raise SystemExit(f"decap_char: no {name} in the log")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_1v80_25C")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    work = os.path.abspath(a.dir or os.path.join(ROOT, "build", "decap", a.corner))
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as f:
        f.write(corners.header(a.corner))
    vdd = corners.CORNERS[a.corner][1]
    log = spicerun.run(deck(header, vdd, 100e6), work, name="decap100m.sp", timeout_s=300)
    rhalf, c, esr = value(log, "rhalf"), value(log, "cbank"), value(log, "esr")
    f0 = 1 / (2 * math.pi * math.sqrt(PKG_L_H * c))
    log0 = spicerun.run(deck(header, vdd, f0), work, name="decapf0.sp", timeout_s=300)
    out = [f"finger_rch_ohm = {2 * rhalf:.1f}",
           f"decap_c_pf = {c * 1e12:.2f}",
           f"decap_esr_ohm = {esr:.4f}",
           f"f0_mhz = {f0 / 1e6:.1f}",
           f"decap_esr_f0_ohm = {value(log0, 'esr'):.4f}",
           f"# decap_char at {a.corner}: finger w = 5 um, two halves of 1.5 um; Rch of the "
           f"whole gate at vgs = {vdd:g} V, vds = 10 mV; bank C and ESR at 100 MHz and at "
           f"the package's resonance f0 (L = {PKG_L_H * 1e9:g} nH)"]
    print("\n".join(out))
    with open(os.path.join(work, "figures.txt"), "w") as f:
        f.write("# written by benches/decap_char.py\n" + "\n".join(out) + "\n")


if __name__ == "__main__":
    main()
