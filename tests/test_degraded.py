# ------------------------------------------------------------------------------
# test_degraded.py : degraded copies still apply to the tree
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "degraded").glob("*.patch"))


def test_there_are_degraded_copies():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    if shutil.which("git") is None:
        pytest.fail("git not found")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
