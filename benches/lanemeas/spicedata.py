"""Read the tables that ngspice's wrdata writes (with wr_singlescale and
wr_vecnames set): a header line of vector names, then one row of numbers a time
point. Anything else in the file is an error, never a silent skip."""
import math

import numpy as np


class DataError(ValueError):
    pass


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def read_wrdata(path, need=()):
    """Return {name: numpy array}; the first column is the scale (time or
    frequency). Raise DataError on a missing file, a garbled or short row,
    a non-finite number, a non-increasing scale, or a missing vector in need."""
    try:
        with open(path) as f:
            lines = [l for l in f.read().splitlines() if l.strip()]
    except OSError as e:
        raise DataError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if _is_number(names[0]):
        raise DataError(f"{path}: no header of vector names (set wr_vecnames)")
    rows = []
    for i, l in enumerate(lines[1:], start=2):
        parts = l.split()
        if len(parts) != len(names):
            raise DataError(f"{path}:{i}: {len(parts)} columns, header has {len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise DataError(f"{path}:{i}: unparsed number: {l!r}") from e
        if not all(math.isfinite(v) for v in vals):
            raise DataError(f"{path}:{i}: non-finite value")
        rows.append(vals)
    arr = np.array(rows)
    scale = arr[:, 0]
    bad = np.flatnonzero(np.diff(scale) <= 0)
    if len(bad):
        k = int(bad[0])
        raise DataError(f"{path}: the scale column does not increase (data rows {k + 1} and "
                        f"{k + 2}: {scale[k]!r} then {scale[k + 1]!r})")
    out = {n: arr[:, k] for k, n in enumerate(names)}
    for n in need:
        if n not in out:
            raise DataError(f"{path}: vector {n!r} missing (have {', '.join(names)})")
    return out
