"""Write the channel family (benches/channel/channel_gen.py FAMILY) and check each member
as benches/channel/ checks the nominal channel.

    python3 benches/channel/channel_family.py [--dir build/channels] [--only NAME ...]

For each member it writes DIR/NAME.sp (subcircuits channel_leg, channel_line and
channel, as benches/channel/channel.sp), then runs, one ngspice at a time:
  - benches/channel/channel_ac.sp on a copy of the member named channel.sp
    (DIR/NAME_ac/): the insertion loss at 2 GHz of the line alone, with pads, with a
    differential drive, and with cpad=0, and the DC gain;
  - benches/channel/channel_pulse.py's two decks (DIR/NAME_pulse/): the pulse
    response from an inverse FFT of the member's ac S21, against the transient.
It prints one name = value line a figure (NAME_loss_2g_db, NAME_loss_target_db, ...)
and fails (exit 1) when a member misses the checks of tests/test_channel.py:
loss within LOSS_TOL_DB of its target (the generator's own ABCD figure for the
member with the impedance step, IL0_DB x length for the others), the peak of the
transient within 3 % of the inverse FFT's, their RMS difference over 5 ns within
2 % of the peak, the cursors summing to 1 within 0.01.
"""
import argparse
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import channel_gen  # noqa: E402
import channel_pulse as cp  # noqa: E402

LOSS_TOL_DB = 0.1         # the nominal's tolerance (tests/test_channel.py)
PEAK_TOL = 0.03
RMS_TOL = 0.02
HSUM_TOL = 0.01


def loss_target_db(name, d):
    """The loss at 2 GHz of the line alone that a member must show in ngspice."""
    if d.get("step"):
        return channel_gen.member_loss_db(d)
    return channel_gen.member_loss_target_db(name)


def check_member(name, path, d, workdir):
    """Run the ac bench and the pulse decks on one member; return its figures."""
    acdir = os.path.join(workdir, f"{name}_ac")
    os.makedirs(acdir, exist_ok=True)
    shutil.copyfile(path, os.path.join(acdir, "channel.sp"))
    with open(os.path.join(HERE, "channel_ac.sp")) as f:
        fig = cp.figures(cp.run_deck(f.read(), acdir, "channel_ac.sp"))
    r = cp.run_both(cp.dut_channel("channel", path=os.path.abspath(path)),
                    os.path.join(workdir, f"{name}_pulse"))
    out = {k: fig[k] for k in ("loss_2g_db", "loss_pads_2g_db", "loss_diff_pads_2g_db",
                               "loss_cpad0_2g_db", "loss_pads_4g_db", "gain_dc")}
    out.update(loss_target_db=loss_target_db(name, d), peak_ifft=r["peak_ifft"],
               peak_tran=r["peak_tran"], rms_diff_pct_of_peak=100 * r["rms_diff"] / r["peak_ifft"],
               h_sum=r["h_sum"], t_peak_ps=1e12 * r["t_peak"])
    for k, v in r["h"].items():
        out[f"h_m{-k}" if k < 0 else f"h{k}"] = v
    return out


def failures(name, f):
    """The checks a member's figures miss (an empty list when it passes)."""
    bad = []
    if abs(f["loss_2g_db"] - f["loss_target_db"]) > LOSS_TOL_DB:
        bad.append(f"{name}: loss {f['loss_2g_db']:.3f} dB, target {f['loss_target_db']:.3f} dB")
    if abs(f["peak_tran"] / f["peak_ifft"] - 1) > PEAK_TOL:
        bad.append(f"{name}: transient peak {f['peak_tran']:.4g} against {f['peak_ifft']:.4g}")
    if f["rms_diff_pct_of_peak"] > 100 * RMS_TOL:
        bad.append(f"{name}: RMS difference {f['rms_diff_pct_of_peak']:.2f} % of the peak")
    if abs(f["h_sum"] - 1) > HSUM_TOL:
        bad.append(f"{name}: cursors sum to {f['h_sum']:.4f}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "channels"))
    ap.add_argument("--only", nargs="*", default=None, help="these members only")
    a = ap.parse_args(argv)
    fam = channel_gen.write_family(a.dir, a.only)
    bad = []
    for name, (path, d) in fam.items():
        try:
            f = check_member(name, path, d, a.dir)
        except (cp.NgspiceError, cp.OutputError) as e:
            print(f"channel family: {name}: {e}", file=sys.stderr)
            return 1
        for k, v in f.items():
            print(f"{name}_{k} = {v:.6g}")
        bad += failures(name, f)
    for b in bad:
        print(f"channel family: FAILED {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
