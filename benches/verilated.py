"""The benches' Verilator builds, through make (benches/verilator.mk).

    import verilated
    exe = verilated.build("tb_rnm")     # build/verilator/tb_rnm/tb_rnm, current

build(name) runs `make -s TARGET` in the project root for one of TARGETS and
returns the executable's path. make compares the build with its sources (the
RTL, the models, the bench and benches/verilator.mk) and redoes it when one of
them is newer, so a source changed in this tree, or patched in a copy of it,
is built again there; an unchanged one is not. The builds live under
build/verilator in the project's own tree and nothing is written outside it.
Benches run side by side under signoff: build() holds an exclusive lock
(fcntl.flock) on build/verilator/NAME.lock while make runs, so that two benches
that need the same build at once build it once, the second waiting and then
finding it current. A build that fails, a missing source or a missing make
raises BuildError with one line.
"""
import fcntl
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD_DIR = os.path.join("build", "verilator")
TARGETS = {
    "tb_rnm": os.path.join(BUILD_DIR, "tb_rnm", "tb_rnm"),
    "tb_rnm_play": os.path.join(BUILD_DIR, "tb_rnm_play", "tb_rnm"),
    "tb_rnm_clock": os.path.join(BUILD_DIR, "tb_rnm_clock", "tb_rnm"),
    "logic_tb": os.path.join(BUILD_DIR, "logic_tb", "logic_tb"),
}
# an outer make's settings (a bench run from a Makefile target) are not passed on
MAKE_ENV_DROP = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES")


class BuildError(RuntimeError):
    """A Verilator build could not be made."""


def build(name, root=ROOT, make="make"):
    """The path of build `name` (a key of TARGETS) under root, made current by
    `make -s TARGET` under root's lock file for it; BuildError with one line when
    make fails or leaves no executable."""
    if name not in TARGETS:
        raise BuildError(f"no Verilator build named {name!r} (benches/verilator.mk has "
                         + ", ".join(sorted(TARGETS)) + ")")
    root = os.path.abspath(root)
    target = TARGETS[name]
    lockdir = os.path.join(root, BUILD_DIR)
    env = {k: v for k, v in os.environ.items() if k not in MAKE_ENV_DROP}
    try:
        os.makedirs(lockdir, exist_ok=True)
        with open(os.path.join(lockdir, name + ".lock"), "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            p = subprocess.run([make, "-s", "-C", root, target], capture_output=True,
                               text=True, env=env)
    except FileNotFoundError:
        raise BuildError(f"{make} is not on PATH: the Verilator build {target} needs it")
    except OSError as e:
        raise BuildError(f"the Verilator build {target}: {e}") from e
    exe = os.path.join(root, target)
    if p.returncode != 0:
        said = [ln.strip() for ln in (p.stderr + p.stdout).splitlines()
                if ln.strip() and not ln.startswith(("make: Entering", "make: Leaving"))]
        raise BuildError(f"make {target} failed (exit {p.returncode}): "
                         + ("; ".join(said[:3]) or "no message"))
    if not os.access(exe, os.X_OK):
        raise BuildError(f"make {target} left no executable {exe}")
    return exe
