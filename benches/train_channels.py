"""Training across the channel family at each corner: the real RTL on the real-number model.

    python3 benches/train_channels.py --corner tt_1v80_25C [--extracted build/extracted/txout.spice]
    python3 benches/train_channels.py table [--corners C ...]    # table.md from the corners' rows
    python3 benches/train_channels.py plot                       # docs/training_channels_tt.png

`make train-channels` runs the three corners one after another, then the table and the plot.

One corner (mode run, the default), in build/train_channels/CORNER:
  1. the model's block simulations at the corner (benches/model.py all_params(): the
     output stage, from spice/txout.sp or with --extracted from that extracted netlist,
     with bias, the pad's ac run, the clock path, the nominal and the closed channel's
     responses), as bench model does;
  2. the response of each other member of the family (benches/channel/channel_gen.py
     FAMILY: 4db, 12db, step60), written by the generator into channels/ and run through
     the same step-response deck (model.add_channel());
  3. the model and the logic built once (Verilator), then for each channel the logic
     trains on the model on that channel (+channel=NAME): train_done / train_fail and
     its cause, the codes it left (DCC, post), the word clocks from reset release to
     the end, the margin the post search found at the chosen code (MARGIN register);
  4. where training ended with train_done, PRBS7 played through the model at the codes
     found on the same channel (508 symbols compared, benches/model.py play_prbs()):
     the model's far-end eye (lanemeas/eye.py) and its bit errors; beside it the
     worst-case eye by peak distortion of the model's own single-symbol response at
     those codes (a play run of the SystemVerilog model, model.pd_eye_sv()).
It writes rows.json (one object a channel) and the training traces under train_NAME/.

Mode table reads each corner's rows.json (a missing or garbled file, or a row without
one of ROW_KEYS, fails) and writes build/train_channels/table.md, which it also prints.
Mode plot draws the post-tap code against word clocks for each channel at tt from the
traces of the tt run.

The model is noiseless: its eye and its error count prove no error rate. The closed
channel must end in train_fail at every corner (the exit status says whether it did);
any other channel that does not train is reported in the table as it came.
"""
import argparse
import json
import math
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "channel"))

import channel_gen  # noqa: E402

CHANNELS = ("4db", "nominal", "12db", "step60", "closed")
CORNERS = ("tt_1v80_25C", "ss_1v71_85C", "ff_1v89_0C")
BASE = os.path.join(ROOT, "build", "train_channels")
PLOT = os.path.join(ROOT, "docs", "training_channels_tt.png")
CAUSES = {0: "none", 1: "duty loop", 2: "no post code opens the eye", 3: "time-out",
          4: "far end not locked"}
ROW_KEYS = ("channel", "corner", "loss_line_2g_db", "loss_pads_2g_db", "train_done",
            "train_fail", "fail_cause", "train_timed_out", "train_cycles", "dcc_code",
            "post_code", "margin_mv", "model_eye_mv", "model_errors", "model_bits",
            "pd_eye_mv", "txout")


class TableError(RuntimeError):
    """A rows file is missing, garbled or incomplete."""


# ---- one corner ----------------------------------------------------------------------
def channel_losses(name):
    """(line alone, with its 200 fF pads) loss at 2 GHz from the generator's ABCD cascade."""
    d, _ = channel_gen.member(name)
    return channel_gen.member_loss_db(d), channel_gen.member_loss_db(d, channel_gen.CPAD_F)


def run_corner(corner, extracted, base=BASE, channels=CHANNELS):
    import model as rnm
    work = os.path.join(base, corner)
    mdir = os.path.join(work, "model")
    t0 = time.time()
    header, netlist, vdd, txout = rnm.corner_setup(corner, work, extracted)
    print(f"# txout netlist: {txout}", flush=True)
    p = rnm.all_params(header, netlist, vdd, mdir)
    chdir = os.path.join(work, "channels")
    os.makedirs(chdir, exist_ok=True)
    for name in channels:
        if f"resp_{name}_file" in p:
            continue          # nominal and closed: characterise()'s own (closed = FAMILY's)
        sp = os.path.join(chdir, f"{name}.sp")
        rnm.family_channel_sp(name, sp)
        rnm.add_channel(p, name, sp, os.path.join(mdir, "char"))
    params_path = os.path.join(mdir, "params.txt")
    rnm.write_params(p, params_path, f"model parameters of {corner} with the channel family, "
                     "written by benches/train_channels.py")
    t_char = time.time() - t0
    exe = rnm.build()
    rows = []
    for name in channels:
        r = rnm.train_channel(exe, params_path, os.path.join(work, f"train_{name}"), name)
        lo, lp = channel_losses(name)
        row = dict(channel=name, corner=corner, loss_line_2g_db=lo, loss_pads_2g_db=lp,
                   txout=txout)
        for k in ("train_done", "train_fail", "fail_cause", "train_timed_out", "train_cycles",
                  "dcc_code", "post_code", "margin_mv"):
            row[k] = int(r[k])
        row.update(model_eye_mv=None, model_errors=None, model_bits=None, pd_eye_mv=None)
        if row["train_done"] and not row["train_fail"]:
            m = rnm.play_prbs(exe, params_path, os.path.join(work, f"play_{name}"),
                              row["post_code"], row["dcc_code"], name)
            row.update(model_eye_mv=round(float(m["eye_height_mv"]), 2),
                       model_errors=int(m["prbs_errors"]), model_bits=int(m["prbs_bits"]))
            e_pd = rnm.pd_eye_sv(exe, params_path, os.path.join(work, f"pulse_{name}"),
                                 row["post_code"], row["dcc_code"], name)
            row["pd_eye_mv"] = round(1e3 * e_pd, 2)
        rows.append(row)
        print(f"# {corner} {name}: " + ", ".join(f"{k} {row[k]}" for k in ROW_KEYS[4:16]),
              flush=True)
    with open(os.path.join(work, "rows.json"), "w") as f:
        json.dump(rows, f, indent=1)
    print(f"# {corner}: block simulations and channel responses {t_char:.0f} s, "
          f"all {time.time() - t0:.0f} s wall; rows in {work}/rows.json")
    return rows


# ---- the table -------------------------------------------------------------------------
def read_rows(path):
    """The rows of one corner's rows.json; TableError when missing, garbled or incomplete."""
    try:
        with open(path) as f:
            rows = json.load(f)
    except OSError as e:
        raise TableError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise TableError(f"{path}: garbled: {e}") from e
    if not isinstance(rows, list) or not rows:
        raise TableError(f"{path}: no rows")
    for i, r in enumerate(rows):
        if not isinstance(r, dict):
            raise TableError(f"{path}: row {i} is not an object")
        miss = [k for k in ROW_KEYS if k not in r]
        if miss:
            raise TableError(f"{path}: row {i} lacks {', '.join(miss)}")
        for k in ROW_KEYS:
            v = r[k]
            if k in ("channel", "corner", "txout"):
                if not isinstance(v, str) or not v:
                    raise TableError(f"{path}: row {i}: {k} is not a name")
            elif v is None:
                if k not in ("model_eye_mv", "model_errors", "model_bits", "pd_eye_mv"):
                    raise TableError(f"{path}: row {i}: {k} is empty")
            elif not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                raise TableError(f"{path}: row {i}: {k} is not a number: {v!r}")
        if r["train_done"] + r["train_fail"] > 1:
            raise TableError(f"{path}: row {i}: both train_done and train_fail")
    return rows


def outcome(r):
    if r["train_done"]:
        return "train_done"
    if r["train_fail"]:
        return f"train_fail, cause {r['fail_cause']} ({CAUSES.get(r['fail_cause'], '?')})"
    return "neither (time-out)" if r["train_timed_out"] else "neither"


def table(rows):
    """The markdown table of rows (channel by channel, the corners in the order given)."""
    order = {c: i for i, c in enumerate(CHANNELS)}
    corder = {c: i for i, c in enumerate(CORNERS)}
    rows = sorted(rows, key=lambda r: (order.get(r["channel"], 99), corder.get(r["corner"], 99)))
    out = ["| channel | loss at 2 GHz, line / with pads (dB) | corner | training ends | "
           "word clocks | DCC | post | search margin (mV) | model eye at the code, PRBS7 "
           "(mV, errors / bits) | peak-distortion eye (mV) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        eye = ("-" if r["model_eye_mv"] is None else
               f"{r['model_eye_mv']:.1f}, {r['model_errors']} / {r['model_bits']}")
        pd = "-" if r["pd_eye_mv"] is None else f"{r['pd_eye_mv']:.1f}"
        out.append(f"| {r['channel']} | {r['loss_line_2g_db']:.2f} / {r['loss_pads_2g_db']:.2f} | "
                   f"{r['corner']} | {outcome(r)} | {r['train_cycles']} | {r['dcc_code']} | "
                   f"{r['post_code']} | {r['margin_mv']} | {eye} | {pd} |")
    kinds = sorted({r["txout"] for r in rows})
    out += ["", "Training on the real-number model (benches/train_channels.py); output stage: "
            + "; ".join(kinds) + ". Search margin: the MARGIN register, the slicer offset the "
            "post search reached with 0 errors at the chosen code. Model eye: PRBS7 played "
            "through the model at the codes found, 508 symbols compared (noiseless: no error "
            "rate). Codes on a failed training are those the logic left (post 15, the last tried)."]
    return "\n".join(out) + "\n"


def write_table(corners, base=BASE, out=None):
    rows = []
    for c in corners:
        rows += read_rows(os.path.join(base, c, "rows.json"))
    text = table(rows)
    out = out or os.path.join(base, "table.md")
    with open(out, "w") as f:
        f.write(text)
    return text, rows


def closed_flagged(rows):
    """Every closed-channel row ends in train_fail, cause 2, before the time-out."""
    closed = [r for r in rows if r["channel"] == "closed"]
    return bool(closed) and all(r["train_fail"] == 1 and r["fail_cause"] == 2
                                and not r["train_timed_out"] for r in closed)


# ---- the plot --------------------------------------------------------------------------
def plot(base=BASE, corner="tt_1v80_25C", out=PLOT, channels=CHANNELS):
    import matplotlib
    matplotlib.use("Agg")
    import io
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    from PIL import Image
    import model as rnm
    rows = {r["channel"]: r for r in read_rows(os.path.join(base, corner, "rows.json"))}
    fig, ax = plt.subplots(figsize=(7.2, 3.6), dpi=90)
    colours = ("tab:blue", "tab:green", "tab:orange", "tab:purple", "tab:red")
    for name, col in zip(channels, colours):
        tr = rnm.read_trace(os.path.join(base, corner, f"train_{name}", "trace.txt"))
        r = rows[name]
        end = r["train_cycles"]
        xs = [t[0] for t in tr if t[0] <= end] + [end]
        ys = [t[2] for t in tr if t[0] <= end]
        ys.append(ys[-1])
        lo, _ = channel_losses(name)
        lab = (f"{name} ({lo:.1f} dB): " + (f"done, post {r['post_code']}, margin {r['margin_mv']} mV"
               if r["train_done"] else f"train_fail cause {r['fail_cause']}"))
        ax.step(xs, ys, where="post", color=col, lw=1.2, label=lab)
        ax.plot([end], [ys[-1]], "o" if r["train_done"] else "x", color=col, ms=6)
    ax.set_xlabel("word clocks (125 MHz) from reset release")
    ax.set_ylabel("post-tap code")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.set_ylim(-0.5, 15.5)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title(f"training on the model across the channel family, {corner} "
                 "(o train_done, x train_fail)", fontsize=9)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(64).save(out, optimize=True)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", nargs="?", default="run", choices=["run", "table", "plot"])
    ap.add_argument("--corner", default="tt_1v80_25C")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="this extracted txout netlist in place of spice/txout.sp")
    ap.add_argument("--dir", default=BASE)
    ap.add_argument("--out", default=None, help="plot: the PNG (default docs/training_channels_tt.png)")
    a = ap.parse_args(argv)
    import model as rnm
    from lanemeas import eye, spicedata
    from spicerun import SpiceError
    try:
        if a.mode == "run":
            rows = run_corner(a.corner, a.extracted, a.dir)
            print(table(rows), end="")
            if not closed_flagged(rows):
                print("train channels: the closed channel did not end in train_fail (cause 2)",
                      file=sys.stderr)
                return 1
        elif a.mode == "table":
            text, rows = write_table(a.corners, a.dir)
            print(text, end="")
            print(f"# wrote {os.path.join(a.dir, 'table.md')}")
            if not closed_flagged(rows):
                print("train channels: the closed channel did not end in train_fail (cause 2) "
                      "at every corner", file=sys.stderr)
                return 1
        else:
            print(f"wrote {plot(a.dir, out=a.out or PLOT)}")
    except (TableError, rnm.ModelError, SpiceError, eye.EyeError, spicedata.DataError,
            OSError, KeyError) as e:
        print(f"train channels: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
