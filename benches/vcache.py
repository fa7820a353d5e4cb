"""The C++ compile cache of the benches' Verilator builds.

    import vcache
    args, env = vcache.verilator_cache()   # extra verilator arguments, the environment
    srcs = vcache.sources_from(ROOT, paths)  # the sources named from the project root
    subprocess.run(["verilator", ...] + args + srcs, env=env, cwd=ROOT)

Every bench that trains on the model (lane, dutylane, duty, model) and bench logic
verilates the same sources into its own run folder, and the C++ compile of the
verilated model and Verilator's runtime takes about a CPU minute each time
(65 s, the model harness with the RTL, measured on this machine; about 150 CPU s
for bench logic's build, 140 s for the duty-loop build, on a loaded machine). When ccache is on PATH, verilator's make compiles through
it (OBJCACHE=ccache), with its cache in CCACHE_DIR, or default_dir() when that is
not set: a second build of the same sources took 3.5 s and gave a
byte-identical executable. ccache only caches the compiler's output; without it
the build is the same, only slower. `.ci/run` installs it.

Two things make a build in another copy of the project (signoff plants each
fault in a copy under another folder, and runs each fault's command there and on
a clean copy) find the same cache entries:
- the cache is not under the project: default_dir() is in the user's cache folder
  ($XDG_CACHE_HOME, else ~/.cache), so every copy on the machine shares it (a
  copy's build folder holds no cache entry of over 1 MB when the build folder is
  large, and the largest entries are about 11 MB);
- the sources are named relative to the project root (sources_from(), verilator
  run there): Verilator writes each source's name as given into the C++ it
  generates (for $error and assertion messages), so absolute names made every
  copy's C++ differ and its two largest compiles miss the cache (bench logic's
  build in a copy under another folder: 6 of 8 compiles hit and it took 121 CPU s,
  against 151 s uncached; with the sources named from the root, 8 of 8 and 7 s).
`make clean` leaves that folder alone (ccache bounds its size itself).
"""
import os
import shutil

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FALLBACK_DIR = os.path.join(ROOT, "build", "ccache")


def default_dir(environ=None):
    """The cache folder when CCACHE_DIR is not set: adsteer-ccache in
    $XDG_CACHE_HOME, else in ~/.cache."""
    env = os.environ if environ is None else environ
    base = env.get("XDG_CACHE_HOME") or os.path.join(
        env.get("HOME") or os.path.expanduser("~"), ".cache")
    return os.path.join(base, "adsteer-ccache")


def verilator_cache(environ=None, which=shutil.which):
    """(extra verilator arguments, environment for the build): OBJCACHE=ccache and
    CCACHE_DIR (kept when set, else default_dir(), or build/ccache under the
    project root when that folder cannot be made) when ccache is on PATH, else no
    arguments and the environment unchanged."""
    env = dict(os.environ if environ is None else environ)
    if not which("ccache"):
        return [], env
    if "CCACHE_DIR" not in env:
        d = default_dir(env)
        try:
            os.makedirs(d, exist_ok=True)
        except OSError:
            d = FALLBACK_DIR
        env["CCACHE_DIR"] = d
    return ["-MAKEFLAGS", "OBJCACHE=ccache"], env


def sources_from(root, paths):
    """paths (absolute, or relative to the current folder) named relative to root,
    for a verilator run in root; a path outside root stays absolute."""
    out = []
    for p in paths:
        a = os.path.abspath(p)
        r = os.path.relpath(a, root)
        out.append(a if r == os.pardir or r.startswith(os.pardir + os.sep) else r)
    return out
