import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies_to_the_tree(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_there_are_faults_to_plant():
    assert len(PATCHES) >= 3
