"""serpath_tb at one corner: the retimers' setup and hold limits (make serpath).

    python3 benches/serpath.py --corner ss_1v71_85C    # build/serpath/ss_1v71_85C
    python3 benches/serpath.py --corner tt_1v80_25C --code 21 --dir D

The block bench benches/blocks/serpath_tb.sp (one ser4 into four retimers on the
four 1 GHz phases, the 250 MHz side placed at its balanced point, then a 4 ps
bisection of how far it may move either way before a retimer gets a bit wrong)
runs at the corner on the schematics of the cells it names, with the corner's
model header (benches/corners.py), through benches/run_block.py's deck builder
and benches/spicerun.py. Its clocks are the lane's: every bench clock into a
ckbuf, each 1 GHz phase then through a dcc at the trim code (--code, default 16,
the no-correction code; the deck's one '.param code' line), the four dcc on one
dccbias fed from the bias block, the corrected phases loaded by the pulse
generator, the detector and its dummy, the lane's wire and a second retimer's
clock gates, the 250 MHz phases by the clock gates of seven more ser4. The
bench phases carry 50 % duty: no injected duty reaches it (bench dutylane's
margins are set beside these in the README).

Figures (ps), printed and written to DIR/figures.txt:

    setup_limit_ps, hold_limit_ps   the smallest setup of retimer 0 and hold of
                                    retimer 3 at the last shift of the 250 MHz side
                                    that still gave every bit right
    setup_shift_ps, hold_shift_ps   those shifts from the balanced point
    setup_slack_ps, hold_slack_ps   the balanced point's slacks against
                                    retime_tb's tt setup and hold
    tcq_limit_ps                    retimer 0's clock-to-q at the setup limit

and a comment line with the clock paths at the balanced point (delays from the
sources to the retimer 0 ck pin and the ser4 ck0 pin, their 20-80 % edges, the
duty of corrected phase 0).

It exits non-zero when ngspice fails, a figure is missing, a retimer erred at the
balanced point, or no shift passed on a side (that limit was never measured).
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import corners  # noqa: E402
import run_block  # noqa: E402
import spicerun  # noqa: E402

SERPATH_TB = os.path.join(HERE, "blocks", "serpath_tb.sp")
# serpath_tb's figures read here (s): the functional limits and the margins of
# the 250 MHz side, and the bits the retimers got at its balanced point
SERPATH_NEED = ("setup_at_limit", "hold_at_limit", "setup_margin", "hold_margin",
                "setup_slack", "hold_slack", "tcq0_at_limit",
                "errors_0", "errors_1", "errors_2", "errors_3")


def serpath_figures(log):
    """serpath_tb's limits from its log, in ps: {setup_limit_ps, hold_limit_ps,
    setup_shift_ps, hold_shift_ps, setup_slack_ps, hold_slack_ps, tcq_limit_ps}.
    setup_limit_ps / hold_limit_ps are the smallest setup of retimer 0 and hold of
    retimer 3 at the last shift of the 250 MHz side that still gave every bit right;
    setup_shift_ps / hold_shift_ps are those shifts. Raises SpiceError when a
    figure is missing, when a retimer erred at the balanced point, or when no
    shift passed on a side (the limit there was then never measured)."""
    f = spicerun.figures(log)
    v = dict(zip(SERPATH_NEED, spicerun.need(f, *SERPATH_NEED)))
    bad = [k for k in range(4) if v[f"errors_{k}"] != 0]
    if bad:
        raise spicerun.SpiceError("serpath_tb: retimer(s) " + ", ".join(map(str, bad))
                                  + " erred at the balanced point: its limits mean nothing")
    for side in ("setup", "hold"):
        if not v[f"{side}_margin"] > 0:
            raise spicerun.SpiceError(f"serpath_tb: no shift passed on the {side} side, so "
                                      f"its {side} limit was never measured")
    return {"setup_limit_ps": 1e12 * v["setup_at_limit"],
            "hold_limit_ps": 1e12 * v["hold_at_limit"],
            "setup_shift_ps": 1e12 * v["setup_margin"], "hold_shift_ps": 1e12 * v["hold_margin"],
            "setup_slack_ps": 1e12 * v["setup_slack"], "hold_slack_ps": 1e12 * v["hold_slack"],
            "tcq_limit_ps": 1e12 * v["tcq0_at_limit"]}


# serpath_tb's clock-path figures (s, and a fraction for the duty), read when printed
CLOCK_FIGS = ("tpd_1g", "tpd_250", "tr_g0", "tf_g0", "tr_ck0", "tf_ck0", "duty_g0")
CODE_LINE = re.compile(r"^\.param code=\d+$", re.M)
NCODES = 32


def set_code(text, code):
    """The deck text with its one '.param code=N' line set to code (0..31);
    ValueError on a code out of range or a deck without exactly one such line."""
    if not (isinstance(code, int) and 0 <= code < NCODES):
        raise ValueError(f"code must be an integer 0..{NCODES - 1}, not {code!r}")
    if len(CODE_LINE.findall(text)) != 1:
        raise ValueError("serpath_tb: the deck needs exactly one '.param code=N' line")
    return CODE_LINE.sub(f".param code={code}", text)


def clock_line(log):
    """The comment line of the clock paths at the balanced point, or None when the
    log holds none of their figures."""
    f = spicerun.figures(log)
    if not all(k in f for k in CLOCK_FIGS):
        return None
    return (f"# clocks at the balanced point: 1 GHz phase 0 source to retimer 0 ck pin "
            f"{1e12 * f['tpd_1g']:.1f} ps (ckbuf and dcc), edges {1e12 * f['tr_g0']:.1f} / "
            f"{1e12 * f['tf_g0']:.1f} ps, duty {100 * f['duty_g0']:.2f} %; 250 MHz phase 0 "
            f"source to ser4 ck0 pin {1e12 * f['tpd_250']:.1f} ps (ckbuf), edges "
            f"{1e12 * f['tr_ck0']:.1f} / {1e12 * f['tf_ck0']:.1f} ps (20-80 %)")


def report_lines(sp, corner, workdir, cpu_s, code=16, clocks=None):
    """The figure lines and the comment line of one run."""
    out = [f"{k} = {sp[k]:.1f}" for k in ("setup_limit_ps", "hold_limit_ps", "setup_shift_ps",
                                           "hold_shift_ps", "setup_slack_ps", "hold_slack_ps",
                                           "tcq_limit_ps")]
    out.append(f"# serpath_tb at {corner}, dcc code {code} (schematics of ser4, retime and "
               f"the lane's clock path, {workdir}): still "
               f"right at a setup of {sp['setup_limit_ps']:.1f} ps (retimer 0) and a hold of "
               f"{sp['hold_limit_ps']:.1f} ps (retimer 3); the 250 MHz side may move "
               f"{sp['setup_shift_ps']:.0f} ps later / {sp['hold_shift_ps']:.0f} ps earlier "
               "from its balanced point (bisection, 4 ps); its ser4 output carries four "
               "retimers (one in the lane)")
    if clocks:
        out.append(clocks)
    out.append(f"# cpu {cpu_s:.0f} s (ngspice)")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    ap.add_argument("--corner", required=True, choices=sorted(corners.CORNERS))
    ap.add_argument("--code", type=int, default=16, choices=range(NCODES), metavar="0..31",
                    help="the dcc trim code of the four 1 GHz phases (default 16)")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--timeout", type=float, default=7200)
    a = ap.parse_args(argv)
    work = os.path.abspath(a.dir or os.path.join(ROOT, "build", "serpath", a.corner))
    deck = run_block.build(SERPATH_TB, a.corner, work)
    with open(deck) as f:
        text = set_code(f.read(), a.code)
    print(f"serpath: ngspice on {deck}, dcc code {a.code} (45 to 50 min)", file=sys.stderr,
          flush=True)
    try:
        log = spicerun.run(text, work, name="deck.sp", timeout_s=a.timeout, progress_s=300)
        sp = serpath_figures(log)
    except spicerun.SpiceError as e:
        print(f"serpath: {e}", file=sys.stderr)
        return 1
    lines = report_lines(sp, a.corner, work, log.cpu_s, code=a.code, clocks=clock_line(log))
    print("\n".join(lines))
    with open(os.path.join(work, "figures.txt"), "w") as f:
        f.write("# GENERATED by benches/serpath.py (make serpath)\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
