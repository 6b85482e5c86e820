"""The planted faults: each patch says it is a deliberate test bug, applies to the tree as it is
(no offset, no fuzz), touches only what its build remakes, and is planted by a signoff configuration."""
from __future__ import annotations

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGS = [p for p in (ROOT / "signoff").glob("*.toml") if not p.stem.endswith(".limits")]


def planted() -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for c in CONFIGS:
        for f in tomllib.loads(c.read_text()).get("fault", []):
            out.setdefault(f["patch"], []).append(c.stem)
    return out


def test_there_are_patches_and_each_is_planted():
    assert PATCHES
    got = planted()
    for p in PATCHES:
        assert str(p.relative_to(ROOT)) in got, f"{p.name} is planted by no signoff configuration"
    for patch in got:
        assert (ROOT / patch).is_file(), f"a configuration plants {patch}, which is not there"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug_and_applies_cleanly(patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), f"{patch.name}: first line {text.splitlines()[0]!r}"
    assert shutil.which("patch"), "patch is not on PATH"
    r = subprocess.run(["patch", "-p1", "--dry-run", "-F", "0", "-i", str(patch)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert not re.search(r"offset|fuzz", r.stdout, re.I), r.stdout
