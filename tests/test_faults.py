import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def test_half_width_stage_is_there():
    assert FAULTS / "half_width_stage.patch" in PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_first_line_says_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_applies_cleanly(patch):
    # --forward fails on a patch that is already applied instead of offering to reverse it
    result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(patch)],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "fuzz" not in output and "FAILED" not in output, output
