import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_planted_fault_applies_to_the_design_as_it_stands(patch, tmp_path):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), "the first line must say it is a deliberate test bug"
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert targets, "no file to patch"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for target in targets:
        assert (tmp_path / target).read_text() != (ROOT / target).read_text()
