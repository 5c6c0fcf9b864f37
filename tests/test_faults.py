"""Planted fault patches"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))
FAULTS = tomllib.loads((ROOT / "signoff/ember.toml").read_text()).get("fault", [])


def touched(text):
    return sorted(set(re.findall(r"^diff --git a/(\S+) b/\S+$", text, re.M)))


def test_patches_exist():
    assert PATCHES, "no patch in tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_deliberate(patch):
    text = patch.read_text()
    head = text.split("diff --git", 1)[0]

    # signoff reads only the first ten lines for this
    assert re.search(r"deliberate test bug", head, re.I), f"{patch.name} has no deliberate-test-bug lines"
    assert re.search(r"deliberate test bug", "\n".join(text.splitlines()[:10]), re.I)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch, tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    files = touched(patch.read_text())
    assert files, f"{patch.name} touches no file"

    # copy the files it touches
    for name in files:
        source = ROOT / name
        assert source.is_file(), f"{patch.name} touches {name}, which is not in the tree"
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, tmp_path / name)

    # dry run, as signoff applies it
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                          cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout, end="")
    assert done.returncode == 0, f"{patch.name} no longer applies:\n{done.stdout}{done.stderr}"
    assert "fuzz" not in done.stdout, f"{patch.name} applies only with fuzz:\n{done.stdout}"


def test_faults_listed():
    assert FAULTS, "signoff/ember.toml lists no [[fault]]"


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.get("name") or Path(fault.get("patch", "")).stem)
def test_fault_names_patch(fault):
    assert "patch" in fault, f"a [[fault]] names no patch: {fault}"
    assert (ROOT / fault["patch"]).is_file(), f"{fault['patch']} does not exist"
    assert (ROOT / fault["patch"]) in PATCHES
