"""Far-end slicer, PAM4 eye and PRBS compare, as the lane's figures define them.

The far-end differential voltage v(t) is sampled once a UI, at t0 + n*UI + phase.
The symbols sent are known; their latency is not, and is found by correlation.

- Alignment: the integer symbol delay k (within max_delay) and the phase that
  maximise the correlation of the samples with the sent levels.
- Level means: mean of the samples of each sent level at a phase.
- Thresholds: midway between adjacent level means.
- Eye height of eye i (levels i, i+1) at a phase: the lowest sample of level i+1
  minus the highest sample of level i, over every compared symbol. The slicer's
  phase is the one that maximises the smallest of the three.
- Eye width of eye i: the span of phases around the slicer's phase over which
  every level-(i+1) sample stays above and every level-i sample below that
  eye's threshold (the thresholds of the slicer's phase); in UI, smallest of three.
- Compare: samples at the slicer's phase are sliced with the three thresholds,
  decoded from Gray and compared with the bits sent; two bits a symbol.
"""
import numpy as np

from . import pam4

LEVELS = (-3, -1, 1, 3)


class EyeError(ValueError):
    pass


def sample(t, v, t0, ui, n, phase):
    """n samples of v at t0 + k*ui + phase (linear interpolation); the sample
    times must lie within the waveform. The width search reaches one UI
    either side of the window, so the waveform must cover that too."""
    ts = t0 + phase + ui * np.arange(n)
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise EyeError("sampling window runs outside the waveform")
    return np.interp(ts, t, v)


def _phases(ui, steps):
    return ui * np.arange(steps) / steps


def align(t, v, levels_sent, t0, ui, n, max_delay, steps=50):
    """Return (delay k, phase) maximising the correlation of the n samples from
    t0 with levels_sent[j - k]; levels_sent must cover j - k for j in 0..n-1,
    so the caller passes sent levels starting max_delay symbols before t0."""
    ls = np.asarray(levels_sent, dtype=float)
    if len(ls) < n + max_delay:
        raise EyeError("sent symbols do not cover the compared window")
    best = (-np.inf, 0, 0.0)
    for ph in _phases(ui, steps):
        s = sample(t, v, t0, ui, n, ph)
        s = s - s.mean()
        for k in range(max_delay + 1):
            ref = ls[max_delay - k: max_delay - k + n]
            ref = ref - ref.mean()
            denom = np.sqrt((s * s).sum() * (ref * ref).sum())
            c = (s * ref).sum() / denom if denom > 0 else -np.inf
            if c > best[0]:
                best = (c, k, ph)
    if not np.isfinite(best[0]):
        raise EyeError("no correlation between the far-end signal and the bits sent")
    return best[1], best[2]


def eye_at(samples, ref):
    """Per-level means, thresholds and the three eye heights for samples
    labelled by sent levels ref (same length)."""
    samples = np.asarray(samples, dtype=float)
    ref = np.asarray(ref)
    means, groups = [], []
    for L in LEVELS:
        g = samples[ref == L]
        if len(g) == 0:
            raise EyeError(f"level {L} was never sent in the compared window")
        groups.append(g)
        means.append(g.mean())
    th = [(means[i] + means[i + 1]) / 2 for i in range(3)]
    heights = [groups[i + 1].min() - groups[i].max() for i in range(3)]
    return means, th, heights


def slice_levels(samples, th):
    """Decisions -3/-1/+1/+3 with thresholds th[0] < th[1] < th[2]."""
    if not th[0] < th[1] < th[2]:
        raise EyeError("thresholds are not in order: levels collapsed or swapped")
    idx = np.searchsorted(np.asarray(th), np.asarray(samples))
    return np.asarray(LEVELS)[idx]


def levels_to_bits(levels):
    bits = []
    for L in levels:
        bits.extend(pam4.level_bits(int(L)))
    return bits


def measure(t, v, levels_sent, t0, ui, n, max_delay, steps=50):
    """The lane figures from the far-end waveform. levels_sent[m] is the level
    sent as symbol m - max_delay relative to the first compared slot (see align).
    Returns a dict with delay, phase, means, thresholds, heights, widths,
    eye_height, eye_width_ui, bits, errors, and the sampled trace per phase."""
    if n < 8:
        raise EyeError("too few symbols to compare")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise EyeError("time and voltage arrays do not match")
    if t0 - ui < t[0] or t0 + (n + 2) * ui > t[-1]:
        raise EyeError("the waveform does not cover the compared window and one UI either side")
    k, _ = align(t, v, levels_sent, t0, ui, n, max_delay, steps)
    ref = np.asarray(levels_sent)[max_delay - k: max_delay - k + n]
    phases = _phases(ui, steps)
    traces = np.array([sample(t, v, t0, ui, n, ph) for ph in phases])
    per_phase = [eye_at(tr, ref) for tr in traces]
    smallest = np.array([min(h) for (_, _, h) in per_phase])
    ib = int(np.argmax(smallest))
    means, th, heights = per_phase[ib]
    # widths: the contiguous span of phases around the slicer's phase, stepping
    # one phase step at a time up to one UI either way (past the UI the samples
    # belong to the next slot with the same labels, which is what a trace does),
    # over which the eye stays open against the thresholds of the slicer's phase
    step = ui / steps
    ph_b = phases[ib]
    cache = {}

    def trace(d):
        if d not in cache:
            cache[d] = sample(t, v, t0, ui, n, ph_b + d * step)
        return cache[d]

    widths = []
    for i in range(3):
        lo_g = ref == LEVELS[i]
        hi_g = ref == LEVELS[i + 1]

        def open_at(d):
            tr = trace(d)
            return tr[hi_g].min() > th[i] and tr[lo_g].max() < th[i]

        if not open_at(0):
            widths.append(0.0)
            continue
        right = 0
        while right < steps and open_at(right + 1):
            right += 1
        left = 0
        while left < steps and open_at(-(left + 1)):
            left += 1
        # open phases right + left + 1, each one phase step of width
        widths.append(min(right + left + 1, steps) / steps)
    tx_bits = levels_to_bits(ref)
    ordered = th[0] < th[1] < th[2]
    if ordered:
        rx_bits = levels_to_bits(slice_levels(traces[ib], th))
        errors = int(sum(a != b for a, b in zip(rx_bits, tx_bits)))
    else:
        # the level means are out of order (a swapped sign or collapsed levels):
        # no slicer exists, so every bit counts as an error
        errors = len(tx_bits)
    return {
        "delay": k, "phase": float(phases[ib]), "means": means, "thresholds": th,
        "heights": heights, "widths": widths,
        "eye_height": float(min(heights)), "eye_width_ui": float(min(widths)),
        "bits": len(tx_bits), "errors": errors, "levels_ordered": ordered, "traces": traces, "ref": ref,
    }
