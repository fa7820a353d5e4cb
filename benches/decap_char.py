"""The decap's own figures at a corner: its finger, its damping segment, and the
whole block (spice/decap.sp), for the sizing in the block's header.

    python3 benches/decap_char.py [--corner tt_1v80_25C] [--dir build/decap/CORNER]

One ngspice deck on the kit model at the corner, each part on its own source:
- DC: one half finger's channel (w = 5 um, l = 1.5 um) at vgs = vdd, vds = 10 mV:
  Rch of the half, and of the whole 3 um gate (the two halves in series).
- AC at 100 MHz on one finger (subcircuit decap_bank, n = 1) biased at vdd:
  C = Im(Y) / w, ESR = Re(1 / Y).
- DC: one damping segment (subcircuit decap_damp, n = 1) at 10 mV: its R.
- AC at 10 MHz on the whole block (subcircuit decap) biased at vdd: its C.
The block's counts (n1, n2, nr: its .param lines) then give bank 1's and bank
2's C and the damping resistance R2 = R_seg / nr, and with the package's L the
lumped network's figures: sqrt(L / (C1 + C2)) and R2 against it.
Prints `name = value` lines and writes them to figures.txt in the run folder;
exits with one line when a run fails or a value is missing.
"""
import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import corners  # noqa: E402
import spicerun  # noqa: E402
from lane import PACKAGE_L_H  # noqa: E402

DECAP_SP = os.path.join(ROOT, "spice", "decap.sp")
F_FINGER = 100e6     # Hz, the finger's C and ESR
F_BLOCK = 10e6       # Hz, the block's C (bank 2's R2 C2 corner lies near 280 MHz)


def block_counts(path=DECAP_SP):
    """{n1, n2, nr} from the .param lines of subcircuit decap in path."""
    text = open(path).read()
    m = re.search(r"(?ims)^\.subckt\s+decap\s+vdd\s+vss\s*$(.*?)^\.ends\s+decap\b", text)
    if not m:
        raise SystemExit(f"decap_char: no .subckt decap vdd vss in {path}")
    got = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", m.group(1)))
    try:
        return {k: int(float(got[k])) for k in ("n1", "n2", "nr")}
    except KeyError as e:
        raise SystemExit(f"decap_char: subcircuit decap has no .param {e}") from e


def deck(header, vdd):
    w1 = 2 * math.pi * F_FINGER
    return f"""* decap: finger, damping segment and block
.include {header}
.include {DECAP_SP}
Vg g 0 {vdd}
Vd d 0 0.01
Xh d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vr r 0 0.01
Xseg r 0 decap_damp n=1
Vf f 0 dc {vdd} ac 1
Xf f 0 decap_bank n=1
.control
set num_threads=1
op
let rhalf = 0.01 / (-i(vd))
let rseg = 0.01 / (-i(vr))
print rhalf rseg
ac lin 1 {F_FINGER:.6e} {F_FINGER:.6e}
let y = -i(vf)
let cfinger = imag(y) / {w1:.9e}
let esrfinger = real(1 / y)
print cfinger esrfinger
.endc
.end
"""


def block_deck(header, vdd):
    w2 = 2 * math.pi * F_BLOCK
    return f"""* decap: the whole block at {F_BLOCK:g} Hz
.include {header}
.include {DECAP_SP}
Vb b 0 dc {vdd} ac 1
Xb b 0 decap
.control
set num_threads=1
ac lin 1 {F_BLOCK:.6e} {F_BLOCK:.6e}
let y = -i(vb)
let cblock = imag(y) / {w2:.9e}
print cblock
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
    n = block_counts()
    try:
        log = spicerun.run(deck(header, vdd), work, name="decap_parts.sp", timeout_s=300)
        logb = spicerun.run(block_deck(header, vdd), work, name="decap_block.sp", timeout_s=300)
    except spicerun.SpiceError as e:
        raise SystemExit(f"decap_char: {e}")
    rhalf, rseg = value(log, "rhalf"), value(log, "rseg")
    cf, esrf = value(log, "cfinger"), value(log, "esrfinger")
    cb = value(logb, "cblock")
    c1, c2, r2 = n["n1"] * cf, n["n2"] * cf, rseg / n["nr"]
    z0 = math.sqrt(PACKAGE_L_H / (c1 + c2))
    out = [f"finger_rch_ohm = {2 * rhalf:.1f}",
           f"finger_c_pf = {cf * 1e12:.4f}",
           f"finger_esr_ohm = {esrf:.2f}",
           f"segment_r_ohm = {rseg:.2f}",
           f"bank1_c_pf = {c1 * 1e12:.2f}",
           f"bank1_esr_ohm = {esrf / n['n1']:.4f}",
           f"bank2_c_pf = {c2 * 1e12:.2f}",
           f"damping_r_ohm = {r2:.3f}",
           f"block_c_pf = {cb * 1e12:.2f}",
           f"z0_ohm = {z0:.3f}",
           f"# decap_char at {a.corner}: n1 = {n['n1']}, n2 = {n['n2']}, nr = {n['nr']} "
           f"(spice/decap.sp); finger C and ESR at {F_FINGER / 1e6:g} MHz, vgs = {vdd:g} V; "
           f"Rch of the whole gate at vds = 10 mV; segment R at 10 mV; block C at "
           f"{F_BLOCK / 1e6:g} MHz; z0 = sqrt(L / (C1 + C2)) with L = {PACKAGE_L_H * 1e9:g} nH; "
           f"R2 / z0 = {r2 / z0:.2f}"]
    print("\n".join(out))
    with open(os.path.join(work, "figures.txt"), "w") as f:
        f.write("# written by benches/decap_char.py\n" + "\n".join(out) + "\n")


if __name__ == "__main__":
    main()
