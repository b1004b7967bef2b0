# ----------------------------------------------------------------------------
# test_faults.py    planted faults apply and are marked as test bugs
# ----------------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "gumlock.toml"
PATCHES = sorted(FAULTS.glob("*.patch")) + sorted((FAULTS / "tried").glob("*.patch"))


def configured():
    with open(CONFIG, "rb") as handle:
        return [entry for entry in tomllib.load(handle).get("fault", [])]


def applies(patch):
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode == 0 and "offset" not in done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_without_offset(patch):
    assert applies(patch)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


def test_every_fault_patch_is_configured():
    named = {ROOT / entry["patch"] for entry in configured() if "patch" in entry}
    assert named == set(FAULTS.glob("*.patch"))
    assert all(entry.get("fails", "").startswith("spec:") for entry in configured())


def test_patch_at_an_offset_is_refused(tmp_path):
    good = (FAULTS / "search_farther_band.patch").read_text()
    moved = tmp_path / "moved.patch"
    moved.write_text(good.replace("@@ -74,7 +74,7 @@", "@@ -77,7 +77,7 @@"))
    assert not applies(moved)


def test_garbled_patch_does_not_apply(tmp_path):
    good = (FAULTS / "search_farther_band.patch").read_text()
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(good.replace("distance(count) < distance(base_count)", "distance(count) < distance(count)"))
    assert not applies(garbled)
