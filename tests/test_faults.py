"""The planted faults of tests/faults/: each patch names its purpose in its
first line and still applies cleanly to the tree as it is (patch -p1
--dry-run on a copy of the files it touches), so a changed source can't leave
a fault that signoff would report as a crash instead of a catch."""
import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_says_what_it_is_and_applies(path, tmp_path):
    with open(path) as f:
        text = f.read()
    assert text.startswith("Deliberate test bug"), "its first line must say it is a test bug"
    files = sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M)))
    assert files, "the patch touches no file"
    for rel in files:
        dst = tmp_path / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(os.path.join(ROOT, rel), dst)
    r = subprocess.run(["patch", "-p1", "--dry-run", "-i", path], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "fuzz" not in r.stdout.lower(), r.stdout
