# ----------------------------------------------------------------------------
# test_faults.py  planted faults apply to the present tree
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_present():
    assert PATCHES, "tests/faults holds no patch"


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_fault_says_it_is_deliberate(path):
    first = path.read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower(), f"{path.name} starts with {first!r}"


# Fuzz is refused so a patch whose context has drifted fails here, not inside
# the sign-off's fault run.
@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_fault_applies_cleanly(path):
    assert shutil.which("patch"), "patch is not installed"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "--batch", "--fuzz=0", "-i", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{path.name} does not apply:\n{result.stdout}{result.stderr}"
