"""The benches' Verilator builds (benches/verilator.mk through benches/verilated.py):
in a tree of stand-in sources with a stand-in verilator on PATH (it writes the
executable and logs each call), a build is made once, not again while its sources
are unchanged, again when one of them (or the rule file) is newer, and in a copy
of the tree made as signoff makes its fault copies (times kept) only where a
source was patched; a missing source and a failed compile fail with one line and
leave no executable; two benches asking at once build once. The real builds run
in tests/test_model_sv.py and tests/test_duty_bench.py."""
import concurrent.futures
import os
import shutil
import subprocess
import time

import pytest

import verilated

ROOT = verilated.ROOT

FAKE_VERILATOR = r"""#!/bin/sh
# stand-in verilator: -Mdir D -o NAME; writes D/NAME, logs the call
all="$*"; mdir=; out=; top=
while [ $# -gt 0 ]; do
  case "$1" in
    -Mdir) mdir=$2; shift;;
    -o) out=$2; shift;;
    --top-module) top=$2; shift;;
  esac
  shift
done
[ -n "$FAKE_SLEEP" ] && sleep "$FAKE_SLEEP"
echo "$top $mdir OBJCACHE=[$OBJCACHE] TMPDIR=$TMPDIR ARGS=[$all]" >> "$FAKE_LOG"
# as Verilator does when the sources and arguments are those it recorded
case " $all " in *" --no-skip-identical "*) ;; *)
  if [ -n "$FAKE_SKIP" ]; then echo "Built from 0.000 MB sources in 0 modules"; exit 0; fi;;
esac
if [ -n "$FAKE_FAIL" ]; then echo "%Error: rtl/regs.sv:3:1: syntax error"; exit 1; fi
printf '#!/bin/sh\necho built\n' > "$mdir/$out"
chmod +x "$mdir/$out"
"""


def sources(name):
    p = subprocess.run(["make", "-s", "-C", ROOT, f"vl-sources-{name}"], capture_output=True,
                       text=True, check=True)
    return p.stdout.split()


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project tree of stand-in sources with the real Makefile and rule file."""
    root = tmp_path / "proj"
    (root / "benches").mkdir(parents=True)
    shutil.copy2(os.path.join(ROOT, "Makefile"), root / "Makefile")
    shutil.copy2(os.path.join(ROOT, "benches", "verilator.mk"), root / "benches" / "verilator.mk")
    old = time.time() - 100
    for s in set(sources("tb_rnm") + sources("logic_tb")):
        (root / s).parent.mkdir(parents=True, exist_ok=True)
        (root / s).write_text(f"// {s}\n")
    for dirpath, _, files in os.walk(root):
        for f in files:
            os.utime(os.path.join(dirpath, f), (old, old))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "verilator").write_text(FAKE_VERILATOR)
    (bin_dir / "verilator").chmod(0o755)
    log = tmp_path / "calls.log"
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", str(log))
    monkeypatch.setenv("OBJCACHE", "objcache")     # a compiler wrapper: must not reach the build
    return root, log


def calls(log):
    return log.read_text().splitlines() if log.exists() else []


def newer(path):
    """path changed after the builds: every build output of its tree made older
    (100 s ago the sources, 50 s the outputs, 10 s this one)."""
    root = path
    while not (root / "Makefile").exists():
        root = root.parent
    t = time.time()
    for dirpath, _, files in os.walk(root):
        age = 50 if os.path.relpath(dirpath, root).split(os.sep)[0] == "build" else 100
        for f in files:
            os.utime(os.path.join(dirpath, f), (t - age, t - age))
    os.utime(path, (t - 10, t - 10))


def test_built_once_then_current_then_again_when_a_source_changes(tree):
    root, log = tree
    exe = verilated.build("logic_tb", str(root))
    assert exe == str(root / "build" / "verilator" / "logic_tb" / "logic_tb")
    assert os.access(exe, os.X_OK)
    assert len(calls(log)) == 1
    assert calls(log)[0].startswith("logic_tb build/verilator/logic_tb ")
    # no compiler cache, the compiler's temporary files in the build's own folder
    assert "OBJCACHE=[]" in calls(log)[0]
    assert f"TMPDIR={root}/build/verilator/logic_tb" in calls(log)[0]
    assert verilated.build("logic_tb", str(root)) == exe          # unchanged: not rebuilt
    assert len(calls(log)) == 1
    newer(root / "rtl" / "train_seq.sv")
    verilated.build("logic_tb", str(root))
    assert len(calls(log)) == 2
    newer(root / "benches" / "verilator.mk")                      # the options changed
    verilated.build("logic_tb", str(root))
    assert len(calls(log)) == 3


def test_each_build_follows_its_own_sources(tree):
    root, log = tree
    for name in ("tb_rnm", "tb_rnm_play", "tb_rnm_clock", "logic_tb"):
        verilated.build(name, str(root))
    assert len(calls(log)) == 4
    # the harness is not bench logic's source, the bench not the harness's
    newer(root / "model" / "tb_rnm.sv")
    for name in ("tb_rnm", "tb_rnm_play", "tb_rnm_clock", "logic_tb"):
        verilated.build(name, str(root))
    assert [c.split()[1] for c in calls(log)[4:]] == [
        "build/verilator/tb_rnm", "build/verilator/tb_rnm_play", "build/verilator/tb_rnm_clock"]
    newer(root / "tb" / "logic_tb.sv")
    for name in ("tb_rnm", "tb_rnm_clock", "logic_tb"):
        verilated.build(name, str(root))
    assert [c.split()[1] for c in calls(log)[7:]] == ["build/verilator/logic_tb"]
    # the play build has no RTL in it
    newer(root / "rtl" / "regs.sv")
    verilated.build("tb_rnm_play", str(root))
    assert len(calls(log)) == 8


def test_a_patched_copy_rebuilds_there_and_a_clean_copy_does_not(tree, tmp_path):
    root, log = tree
    verilated.build("logic_tb", str(root))
    # signoff's fault copy: every file copied with its times (shutil.copy2), then patched
    clean = tmp_path / "clean" / "proj"
    shutil.copytree(root, clean, copy_function=shutil.copy2)
    patched = tmp_path / "patched" / "proj"
    shutil.copytree(root, patched, copy_function=shutil.copy2)
    with open(patched / "rtl" / "train_seq.sv", "a") as f:
        f.write("// deliberate test bug\n")
    verilated.build("logic_tb", str(clean))
    assert len(calls(log)) == 1
    verilated.build("logic_tb", str(patched))
    assert len(calls(log)) == 2 and calls(log)[1].split()[0] == "logic_tb"
    assert f"TMPDIR={patched}/build/verilator/logic_tb" in calls(log)[1]
    verilated.build("logic_tb", str(root))                        # the original: untouched
    assert len(calls(log)) == 2


def test_a_change_of_the_rule_file_alone_that_verilator_skips_keeps_the_build(tree,
                                                                               monkeypatch):
    # only the rule file changed, not the options: Verilator finds its record
    # unchanged and writes nothing; the executable stays and is current again
    root, log = tree
    exe = verilated.build("tb_rnm", str(root))
    newer(root / "benches" / "verilator.mk")
    monkeypatch.setenv("FAKE_SKIP", "1")
    assert verilated.build("tb_rnm", str(root)) == exe
    assert os.access(exe, os.X_OK) and len(calls(log)) == 2
    assert verilated.build("tb_rnm", str(root)) == exe               # current: no third call
    assert len(calls(log)) == 2


def test_a_missing_executable_is_built_whole_where_verilator_would_skip(tree, monkeypatch):
    # the executable alone is gone (a copy of a large project lacks it): Verilator's
    # record of the sources is unchanged, so the rule tells it not to skip
    root, log = tree
    exe = verilated.build("logic_tb", str(root))
    assert "--no-skip-identical" in calls(log)[0]                 # nothing built yet
    newer(root / "rtl" / "regs.sv")
    verilated.build("logic_tb", str(root))
    assert "--no-skip-identical" not in calls(log)[1]             # a rebuild over the old one
    os.remove(exe)
    monkeypatch.setenv("FAKE_SKIP", "1")
    assert verilated.build("logic_tb", str(root)) == exe and os.access(exe, os.X_OK)
    assert len(calls(log)) == 3 and "--no-skip-identical" in calls(log)[2]


def test_a_missing_source_fails_with_one_line_naming_it(tree):
    root, log = tree
    os.remove(root / "rtl" / "regs.sv")
    with pytest.raises(verilated.BuildError) as e:
        verilated.build("tb_rnm", str(root))
    msg = str(e.value)
    assert "\n" not in msg and "rtl/regs.sv" in msg
    assert calls(log) == []
    assert not (root / "build" / "verilator" / "tb_rnm" / "tb_rnm").exists()


def test_a_failed_compile_fails_with_one_line_and_leaves_no_executable(tree, monkeypatch):
    root, log = tree
    verilated.build("tb_rnm", str(root))
    newer(root / "model" / "dcc_rnm.sv")
    monkeypatch.setenv("FAKE_FAIL", "1")
    with pytest.raises(verilated.BuildError) as e:
        verilated.build("tb_rnm", str(root))
    msg = str(e.value)
    assert "\n" not in msg and "%Error: rtl/regs.sv:3:1: syntax error" in msg
    assert not (root / "build" / "verilator" / "tb_rnm" / "tb_rnm").exists()
    # the next request builds again (no stale executable is taken for current)
    monkeypatch.delenv("FAKE_FAIL")
    verilated.build("tb_rnm", str(root))
    assert len(calls(log)) == 3


def test_two_benches_at_once_build_once(tree, monkeypatch):
    root, log = tree
    monkeypatch.setenv("FAKE_SLEEP", "1")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        exes = list(pool.map(lambda _: verilated.build("tb_rnm_clock", str(root)), range(3)))
    assert len(set(exes)) == 1
    assert len(calls(log)) == 1


def test_unknown_build_and_missing_make_fail(tree):
    root, _ = tree
    with pytest.raises(verilated.BuildError):
        verilated.build("tb_rnm_fast", str(root))
    with pytest.raises(verilated.BuildError) as e:
        verilated.build("tb_rnm", str(root), make=str(root / "no-make"))
    assert "not on PATH" in str(e.value)


def test_the_source_lists_of_the_real_tree():
    logic = sources("logic_tb")
    harness = sources("tb_rnm")
    models = sorted(f"model/{f}" for f in os.listdir(os.path.join(ROOT, "model"))
                    if f.endswith(".sv"))
    # bench logic: the RTL, every model but the harness with the package first, the bench
    assert [s for s in logic if s.startswith("model/")][0] == "model/rnm_pkg.sv"
    assert sorted(s for s in logic if s.startswith("model/")) == [
        m for m in models if m != "model/tb_rnm.sv"]
    assert logic[-1] == "tb/logic_tb.sv"
    assert "rtl/adsteer_tx.sv" in logic and "rtl/adsteer_tx.sv" in harness
    # the harness's: the package first, the harness last
    assert [s for s in harness if s.startswith("model/")][0] == "model/rnm_pkg.sv"
    assert harness[-1] == "model/tb_rnm.sv"
    for s in logic + harness:
        assert os.path.isfile(os.path.join(ROOT, s)), s
