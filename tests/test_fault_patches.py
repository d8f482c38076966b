"""Every planted fault's patch (tests/faults/*.patch, the [[fault]] entries of
signoff/bosring.toml) still applies to the tree: a patch whose context lines a later change
rewrote fails signoff's faults check only after a whole sign-off run (Design failures, Simulator
and benches: the run of ffdef2d). Applied with --dry-run, so nothing is changed; needs no simulation."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies(patch):
    r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
