import pathlib
import re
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


def stage_widths(text):
    """W of MPS, MNS, MPW and MNW in the text of a csinv schematic."""
    found = re.findall(r"\{name=(MPS|MNS|MPW|MNW)\n(?:[^}]*\n)*?W=([\d.]+)\n", text)
    return {name: float(width) for name, width in found}


def test_half_stage_follows_the_product_sizes():
    # The fault's schematic is a copy, so a resize of csinv must be carried into the patch by hand.
    patch = (FAULTS / "half_width_stage.patch").read_text()
    half = re.search(r"(?ms)^\+\+\+ b/blocks/ring13/csinv_half\.sch\n@@[^\n]*\n(.*?)(?=^diff |\Z)", patch).group(1)
    half = "\n".join(line[1:] for line in half.splitlines()) + "\n"
    full = stage_widths((ROOT / "blocks/ring13/csinv.sch").read_text())
    assert sorted(full) == ["MNS", "MNW", "MPS", "MPW"]
    assert stage_widths(half) == {name: width / 2 for name, width in full.items()}
