import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATING = ["main", "sim", "recorded", "crossings", "psrr_floor", "psrr_seeds", "drift", "sweep", "model_spread", "gm5_cut", "signoff"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The tracked files alone, as a fresh clone has them."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    tree = tmp_path_factory.mktemp("clone")
    for name in filter(None, files.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    return tree


def dry_run(tree, target):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    result = subprocess.run(["make", "--dry-run", target, "BENCH=chop"], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, *words):
    for index, line in enumerate(lines):
        if all(word in line for word in words):
            return index
    return None


@pytest.mark.parametrize("target", SIMULATING)
def test_layout_and_logic_are_built_before_any_simulation(clean_tree, target):
    lines = dry_run(clean_tree, target)
    simulation = first(lines, "signoff ")
    drawing = first(lines, "magic", "transconductor.tcl")
    compiling = first(lines, "iverilog", "novrip_control.sv")
    assert simulation is not None, f"{target} runs no signoff command"
    assert drawing is not None and drawing < simulation, f"{target} simulates before drawing the layout"
    assert compiling is not None and compiling < simulation, f"{target} simulates before compiling the logic"


def test_an_existing_drawing_is_drawn_again(clean_tree):
    # an edited layout script must never leave a stale GDS in front of the benches
    gds = clean_tree / "build" / "layout" / "transconductor.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"stale")
    try:
        lines = dry_run(clean_tree, "main")
    finally:
        shutil.rmtree(clean_tree / "build")
    assert first(lines, "magic", "transconductor.tcl") is not None
