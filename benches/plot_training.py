"""The training-trace plot: the logic trains on the real-number model, and the
DCC code, the post-tap code and the far end's error counts are drawn against
word clocks.

    python3 benches/plot_training.py                       # model/params_tt.txt -> docs/training_tt.png
    python3 benches/plot_training.py --params P --out F    # another params file

It builds the model with the real RTL (Verilator, benches/model.py), trains once
on the nominal channel with the given params (the committed typical-corner file
by default, which benches/model.py --write-typical generates from block
simulations at tt_1v80_25C), and draws the two traces that run writes. It
exits non-zero when the build, the run or a trace line fails.
"""
import argparse
import io
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import model as rnm  # noqa: E402


def steps(rows, col, end):
    """x, y of a step plot of column col, held to word clock end."""
    xs, ys = [], []
    for r in rows:
        xs.append(r[0])
        ys.append(r[col])
    xs.append(end)
    ys.append(ys[-1])
    return xs, ys


def plot(trace, fe, figs, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
    end = int(figs["train_cycles"])
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), dpi=90, sharex=True)
    x, y = steps(trace, 1, end)
    ax[0].step(x, y, where="post", color="tab:blue")
    ax[0].set_ylabel("DCC code")
    ax[0].axhline(16, color="k", lw=0.5, ls=":")
    x, y = steps(trace, 2, end)
    ax[1].step(x, y, where="post", color="tab:green")
    ax[1].set_ylabel("post-tap code")
    w = [r[0] for r in fe]
    ax[2].plot(w, [r[2] for r in fe], "o", ms=3, color="tab:red", label="errors in a window of 508 symbols")
    ax2 = ax[2].twinx()
    ax2.plot(w, [r[1] for r in fe], "s", ms=3, color="tab:purple", label="slicer offset (mV)")
    ax[2].set_ylabel("far-end errors", color="tab:red")
    ax2.set_ylabel("slicer offset (mV)", color="tab:purple")
    ax[2].set_xlabel("word clocks (125 MHz) from reset release")
    from matplotlib.ticker import MaxNLocator
    for a in ax:
        a.axvline(end, color="k", lw=0.6, ls="--")
        a.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(64).save(path, optimize=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=os.path.join(ROOT, "model", "params_tt.txt"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "training_tt.png"))
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "plot_training"))
    a = ap.parse_args()
    try:
        exe = rnm.build()
        figs, lines = rnm.train_nominal(exe, a.params, os.path.join(a.dir, "train"), "tt_1v80_25C")
        trace = rnm.read_trace(os.path.join(a.dir, "train", "trace.txt"))
        fe = rnm.read_fe_trace(os.path.join(a.dir, "train", "fe_trace.txt"))
    except (rnm.ModelError, OSError) as e:
        sys.exit(f"plot_training: {e}")
    print("\n".join(lines))
    title = (f"training on the model ({os.path.basename(a.params)}, nominal channel): "
             f"DCC {figs['dcc_code']}, post {figs['post_code']}, margin {figs['margin_mv']} mV, "
             f"{figs['train_cycles']} word clocks")
    plot(trace, fe, figs, a.out, title)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
