"""Every planted fault still applies to the tree as it is, without fuzz, and says that it is a test bug."""

import subprocess
import tomllib
from pathlib import Path

import pytest

FAULTS = tomllib.loads(Path("signoff/pamet.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_the_patch_applies_without_fuzz(fault):
    patch = Path(fault["patch"])
    assert patch.read_text().startswith("Deliberate test bug:")
    process = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], capture_output=True,
                             text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "offset" not in process.stdout
