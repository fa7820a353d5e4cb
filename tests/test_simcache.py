"""benches/simcache.py: the key follows every input, an entry is computed once and
read back, a bad entry is computed again, a failed computation leaves none."""
import multiprocessing
import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import simcache  # noqa: E402


def files(tmp_path, header="* corner\n.lib x tt\n", cells="* The cells of bench a\nX1 a b c\n"):
    h, c = tmp_path / "header.spice", tmp_path / "cells.spice"
    h.write_text(header)
    c.write_text(cells)
    return str(h), str(c)


def test_key_follows_each_input(tmp_path):
    h, c = files(tmp_path)
    k = simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    assert k == simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    assert len(k) == 64
    assert k != simcache.key("t", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    assert k != simcache.key("s", files=[h], cells=[c], args=[1.8, 55.0], modules=["simcache.py"])
    assert k != simcache.key("s", files=[h], cells=[c], args=[45.0, 1.8], modules=["simcache.py"])
    assert k != simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["vcache.py"])
    # the cells' comment lines (signoff writes the bench's name there) do not count ...
    (tmp_path / "cells.spice").write_text("* The cells of bench b\nX1 a b c\n")
    assert k == simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    # ... a device line does
    (tmp_path / "cells.spice").write_text("* The cells of bench b\nX1 a b d\n")
    assert k != simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    (tmp_path / "cells.spice").write_text("* The cells of bench a\nX1 a b c\n")
    # nor do the header's (signoff writes the run's corner, parameters and sample
    # there), but each of its other lines does, an unread .param among them
    (tmp_path / "header.spice").write_text("* tt duty_in_pct=50.0\n.lib x tt\n")
    assert k == simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    (tmp_path / "header.spice").write_text("* corner\n.lib x tt\n.param duty_in_pct=50.0\n")
    assert k != simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    (tmp_path / "header.spice").write_text("* corner\n.lib x ss\n")
    assert k != simcache.key("s", files=[h], cells=[c], args=[1.8, 45.0], modules=["simcache.py"])
    (tmp_path / "header.spice").write_text("* corner\n.lib x tt\n")
    # a file and the same text given as cells are different inputs
    assert simcache.key("s", files=[h]) != simcache.key("s", cells=[h])


def test_key_of_a_missing_file_fails(tmp_path):
    with pytest.raises(simcache.CacheError):
        simcache.key("s", files=[str(tmp_path / "none.spice")])


def test_computed_once_then_read_back(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"shift": [0.5, -0.25], "n": 3}
    r1 = simcache.cached("ab" * 32, compute, origin="/run/a", where=str(tmp_path))
    r2 = simcache.cached("ab" * 32, compute, origin="/run/b", where=str(tmp_path))
    assert r1 == ({"shift": [0.5, -0.25], "n": 3}, "/run/a", False)
    assert r2 == ({"shift": [0.5, -0.25], "n": 3}, "/run/a", True)   # the first run's origin
    assert calls == [1]
    r3 = simcache.cached("cd" * 32, lambda: 7, origin="/run/c", where=str(tmp_path))
    assert r3 == (7, "/run/c", False)


def test_a_bad_entry_is_computed_again(tmp_path):
    (tmp_path / ("ef" * 32 + ".pkl")).write_bytes(b"not a pickle")
    assert simcache.cached("ef" * 32, lambda: 5, origin="o", where=str(tmp_path)) == (5, "o", False)
    assert simcache.cached("ef" * 32, lambda: 6, origin="p", where=str(tmp_path)) == (5, "o", True)


def test_a_failed_computation_leaves_no_entry(tmp_path):
    def boom():
        raise ValueError("ngspice failed")
    with pytest.raises(ValueError):
        simcache.cached("01" * 32, boom, origin="o", where=str(tmp_path))
    assert not (tmp_path / ("01" * 32 + ".pkl")).exists()
    assert simcache.cached("01" * 32, lambda: 1, origin="o", where=str(tmp_path))[2] is False


def _slow(where, out):
    def compute():
        with open(out, "a") as f:
            f.write("x")
        time.sleep(0.5)
        return 42
    r = simcache.cached("99" * 32, compute, origin=str(os.getpid()), where=where)
    with open(out + ".res", "a") as f:
        f.write(f"{r[0]} {int(r[2])}\n")


def test_two_processes_compute_once(tmp_path):
    out = str(tmp_path / "computed")
    ps = [multiprocessing.Process(target=_slow, args=(str(tmp_path), out)) for _ in range(2)]
    for p in ps:
        p.start()
    for p in ps:
        p.join(30)
    assert open(out).read() == "x"
    assert sorted(open(out + ".res").read().split("\n")[:2]) == ["42 0", "42 1"]


def test_folder_from_the_environment(monkeypatch, tmp_path):
    monkeypatch.setenv(simcache.ENV, str(tmp_path))
    assert simcache.folder() == str(tmp_path)
    monkeypatch.delenv(simcache.ENV)
    assert simcache.folder() == os.path.join(simcache.ROOT, "build", "simcache")


def test_model_characterise_cached_rewrites_its_files_into_each_run(monkeypatch, tmp_path):
    import model
    monkeypatch.setenv(simcache.ENV, str(tmp_path / "store"))
    h, c = files(tmp_path)
    calls = []

    def characterise(header, netlist, vdd, workdir):
        calls.append(workdir)
        os.makedirs(workdir, exist_ok=True)
        path = os.path.join(workdir, "response_nominal.txt")
        with open(path, "w") as f:
            f.write("0 1e-3\n1 2e-3\n")
        return {"vdd_v": vdd, "resp_nominal_file": path, "r_term_ohm": 50.1}
    monkeypatch.setattr(model, "characterise", characterise)
    a, origin_a, hit_a = model.characterise_cached(h, c, 1.8, str(tmp_path / "a"))
    b, origin_b, hit_b = model.characterise_cached(h, c, 1.8, str(tmp_path / "b"))
    assert calls == [str(tmp_path / "a")] and (hit_a, hit_b) == (False, True)
    assert origin_a == origin_b == str(tmp_path / "a")
    # the second run's params name its own copy of the file, with the same text
    assert a["resp_nominal_file"] == str(tmp_path / "a" / "response_nominal.txt")
    assert b["resp_nominal_file"] == str(tmp_path / "b" / "response_nominal.txt")
    assert open(b["resp_nominal_file"]).read() == "0 1e-3\n1 2e-3\n"
    assert b["r_term_ohm"] == a["r_term_ohm"] == 50.1
    # another supply is another key
    model.characterise_cached(h, c, 1.71, str(tmp_path / "c"))
    assert len(calls) == 2


def test_model_clock_path_cached_once_per_duty(monkeypatch, tmp_path):
    import clockpath
    import model
    monkeypatch.setenv(simcache.ENV, str(tmp_path / "store"))
    h, c = files(tmp_path)
    calls = []

    def characterise(header, netlist, vdd, duty_in_pct, workdir):
        calls.append(duty_in_pct)
        return {"duty": duty_in_pct}
    monkeypatch.setattr(clockpath, "characterise", characterise)
    for d in (45.0, 45.0, 55.0, 45.0):
        r, origin, hit = model.characterise_clock_path(h, c, 1.8, d, str(tmp_path / f"w{d}"))
        assert r == {"duty": d}
    assert calls == [45.0, 55.0]
