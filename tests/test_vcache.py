"""The Verilator builds' compile cache: used when ccache is on PATH, its folder
kept when the environment names one, nothing changed without ccache."""
import os

import vcache


def test_no_ccache_no_arguments_environment_unchanged():
    env = {"PATH": "/bin", "HOME": "/nowhere"}
    args, out = vcache.verilator_cache(env, which=lambda name: None)
    assert args == []
    assert out == env and "CCACHE_DIR" not in out


def test_ccache_found_default_folder_in_the_users_cache(tmp_path):
    # outside the project, so that every copy of it on the machine (signoff's fault
    # copies among them) shares the entries
    home = str(tmp_path / "home")
    args, out = vcache.verilator_cache({"PATH": "/bin", "HOME": home},
                                       which=lambda name: "/usr/bin/ccache")
    assert args == ["-MAKEFLAGS", "OBJCACHE=ccache"]
    assert out["CCACHE_DIR"] == os.path.join(home, ".cache", "adsteer-ccache")
    assert os.path.isdir(out["CCACHE_DIR"])
    assert out["PATH"] == "/bin"
    xdg = str(tmp_path / "xdg")
    out = vcache.verilator_cache({"HOME": home, "XDG_CACHE_HOME": xdg},
                                 which=lambda name: "/usr/bin/ccache")[1]
    assert out["CCACHE_DIR"] == os.path.join(xdg, "adsteer-ccache")
    assert not out["CCACHE_DIR"].startswith(vcache.ROOT)


def test_ccache_folder_that_cannot_be_made_falls_back_under_build(monkeypatch, tmp_path):
    def refuse(path, exist_ok=False):
        raise PermissionError(path)
    monkeypatch.setattr(vcache.os, "makedirs", refuse)
    out = vcache.verilator_cache({"HOME": str(tmp_path)}, which=lambda name: "/usr/bin/ccache")[1]
    assert out["CCACHE_DIR"] == os.path.join(vcache.ROOT, "build", "ccache")


def test_sources_named_from_the_root(tmp_path):
    root = str(tmp_path / "proj")
    srcs = [os.path.join(root, "rtl", "a.sv"), os.path.join(root, "model", "b.sv"),
            "/opt/elsewhere/c.sv", str(tmp_path / "projx" / "d.sv")]
    assert vcache.sources_from(root, srcs) == [
        os.path.join("rtl", "a.sv"), os.path.join("model", "b.sv"), "/opt/elsewhere/c.sv",
        str(tmp_path / "projx" / "d.sv")]


def test_ccache_folder_from_the_environment_is_kept():
    args, out = vcache.verilator_cache({"CCACHE_DIR": "/tmp/cc"}, which=lambda n: "/x/ccache")
    assert out["CCACHE_DIR"] == "/tmp/cc" and args[1] == "OBJCACHE=ccache"


def test_the_callers_environment_is_not_modified():
    env = {"PATH": "/bin"}
    vcache.verilator_cache(env, which=lambda n: "/x/ccache")
    assert env == {"PATH": "/bin"}


def test_which_is_asked_for_ccache_itself():
    asked = []
    vcache.verilator_cache({}, which=lambda n: asked.append(n))
    assert asked == ["ccache"]
