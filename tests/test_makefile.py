import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTION = ("signoff extract signoff/csf_core.toml csf_core", "-m beige.merge build/extracted/csf_core.spice")


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The tracked and new files of the project without build/, as a fresh clone has them."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    tree = tmp_path_factory.mktemp("clone")
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not (tree / "build").exists()
    return tree


def planned(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first_line(lines, text):
    for index, line in enumerate(lines):
        if text in line:
            return index
    raise AssertionError(f"no line with {text!r} in the plan")


@pytest.mark.parametrize("target", ["typ", "corners"])
def test_simulating_targets_extract_the_core_first(clean_tree, target):
    lines = planned(clean_tree, target)
    simulation = first_line(lines, "signoff sim")
    for step in EXTRACTION:
        assert first_line(lines, step) < simulation


def test_plan_reader_fails_on_a_missing_step(clean_tree):
    with pytest.raises(AssertionError):
        first_line(planned(clean_tree, "layout"), "signoff sim")
