"""What the benches read from the sign-off configuration, so that no list is
restated: the leaf cells (signoff/lane.toml, [library] cells) and the corners
(signoff/lane.limits.toml, the locked copy of the specification's limits).

    import config
    config.cells()        # ['ckbuf', 'dcc', ...] in the configuration's order
    config.corners()      # {'tt_1v80_25C': ('tt', 1.8, 25, 'typical', 'typical'), ...}
"""
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANE_TOML = os.path.join(ROOT, "signoff", "lane.toml")
LIMITS_TOML = os.path.join(ROOT, "signoff", "lane.limits.toml")


def _load(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def cells(path=LANE_TOML):
    """The leaf cells of the lane, as [library] cells lists them."""
    lib = _load(path).get("library", {})
    c = lib.get("cells")
    if not c:
        raise KeyError(f"{path} lists no [library] cells")
    return list(c)


def corners(path=LIMITS_TOML):
    """name -> (process, vdd_v, temp_c, res, cap); res and cap 'typical' where
    the corner names none."""
    out = {}
    for c in _load(path).get("corner", []):
        out[c["name"]] = (c["process"], float(c["vdd"]), float(c["temp"]),
                          c.get("res", "typical"), c.get("cap", "typical"))
    if not out:
        raise KeyError(f"{path} holds no [[corner]]")
    return out
