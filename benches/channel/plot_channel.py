"""Plot the channel model: writes docs/channel_loss.png.

    python3 benches/channel/plot_channel.py [--out docs/channel_loss.png]

What it plots, and from which run: this script runs ngspice itself, in a
temporary folder, on benches/channel/channel.sp through benches/channel/channel_pulse.py
(run_both: one ac sweep 0 to 40 GHz in 20 MHz steps and one transient of a one-UI
pulse, 250 ps at 50 %, 30 ps edges, 50 ohm ends), once for `channel_line` (the
line alone) and once for `channel` (with the 200 fF pads).
  - top: |S21| in dB from the ac sweeps, to 10 GHz, line alone and with pads,
    with 2 GHz marked and the loss there written beside it;
  - bottom: the pulse response with pads at the far-end 50 ohm load, as a fraction
    of the DC gain, from the inverse FFT of S21 (line) and from the transient
    (dots every 25 ps), with the cursors h(-1) .. h3 sampled at the peak.
Every figure in it is also printed as a name = value line.
"""
import argparse
import math
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import channel_pulse as cp  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "channel_loss.png"))
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = {}
    with tempfile.TemporaryDirectory() as d:
        for name in ("channel_line", "channel"):
            runs[name] = cp.run_both(cp.dut_channel(name), os.path.join(d, name))

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7.0, 7.0))
    labels = {"channel_line": "line alone (channel_line)",
              "channel": "with 200 fF pads (channel)"}
    for name, r in runs.items():
        sel = r["f"] <= 10e9
        db = 20 * np.log10(np.abs(r["s21"][sel]))
        ax1.plot(r["f"][sel] / 1e9, db, label=labels[name])
        i2 = int(np.argmin(np.abs(r["f"] - 2e9)))
        loss = -20 * math.log10(abs(r["s21"][i2]))
        print(f"{name}_loss_2g_db = {loss:.4f}")
    ax1.axvline(2.0, color="grey", ls="--", lw=0.8)
    i2 = int(np.argmin(np.abs(runs["channel"]["f"] - 2e9)))
    l_line = -20 * math.log10(abs(runs["channel_line"]["s21"][i2]))
    l_pads = -20 * math.log10(abs(runs["channel"]["s21"][i2]))
    ax1.annotate(f"2 GHz: {l_line:.2f} dB alone, {l_pads:.2f} dB with pads",
                 xy=(2.0, -l_line), xytext=(2.6, -4.0),
                 arrowprops=dict(arrowstyle="->", lw=0.8))
    ax1.set_xlim(0, 10)
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("|S21| (dB), 50 ohm ends, one leg")
    ax1.set_title("Channel model: insertion loss (ngspice ac)")
    ax1.grid(True, lw=0.4)
    ax1.legend(loc="lower left", fontsize=8)

    r = runs["channel"]
    g = r["gain_dc"]
    sel = r["t_ifft"] <= 3e-9
    ax2.plot(r["t_ifft"][sel] * 1e9, r["y_ifft"][sel] / g, label="inverse FFT of ac S21")
    tt = np.arange(0, 3e-9, 25e-12)
    ax2.plot(tt * 1e9, np.interp(tt, r["t_tran"], r["y_tran"]) / g, ".", ms=3,
             label="ngspice transient")
    for k, h in r["h"].items():
        tk = (r["t_peak"] + k * cp.UI_S) * 1e9
        ax2.plot([tk], [h], "kx", ms=6)
        name = f"h({k})" if k < 0 else f"h{k}"
        ax2.annotate(f"{name} = {h:.3f}", xy=(tk, h), xytext=(4, 6),
                     textcoords="offset points", fontsize=7)
        print(f"channel_{'h_m1' if k < 0 else 'h' + str(k)} = {h:.4f}")
    ax2.set_xlim(0, 3)
    ax2.set_ylim(-0.03, 1.15 * max(r["h"].values()))
    ax2.set_xlabel("time (ns)")
    ax2.set_ylabel("far-end voltage / DC gain")
    ax2.set_title("Pulse response with pads: 250 ps pulse, 30 ps edges, 1 V open circuit")
    ax2.grid(True, lw=0.4)
    ax2.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    fig.savefig(a.out, dpi=90)
    print(f"wrote {a.out} ({os.path.getsize(a.out)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
