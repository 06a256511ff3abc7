"""Every planted fault of tests/faults/ applies to the tree as it is, with no fuzz, and says first
that it is a deliberate test bug (signoff refuses a patch that does not apply, at the end of a
long run; this finds it in a second)."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert len(PATCHES) >= 7


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_applies_without_fuzz(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug:")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-d", str(ROOT), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "fuzz" not in run.stdout, run.stdout + run.stderr
