# =============================================================================
# test_faults.py
# Planted fault patches apply to the tree as it stands
# =============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES, "tests/faults holds no patch"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_applies_to_the_tree(patch):
    # signoff applies each patch to a copy; one that no longer applies is a
    # fault that is never planted, which signoff reports only when it runs
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_says_it_is_a_deliberate_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug"), f"{patch.name} opens with {first!r}"


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("deliberate test bug: a hunk whose context is gone\n\n"
                     "--- a/stasync/cli.py\n+++ b/stasync/cli.py\n@@ -1,1 +1,1 @@\n"
                     "-this line is not in the file\n+nor is this one\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(stale)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
