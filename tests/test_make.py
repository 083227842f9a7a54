import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = sorted(name[:-3] for name in os.listdir(os.path.join(ROOT, "layout"))
                if name.endswith(".py") and os.path.exists(os.path.join(ROOT, "spice", name[:-3] + ".spice")))


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    path = tmp_path_factory.mktemp("clone") / "main"
    subprocess.run(["git", "clone", "-q", ROOT, str(path)], check=True)
    return path


def test_blocks_found():
    assert "ngcc_amp" in BLOCKS


@pytest.mark.parametrize("target", [["cal", "CORNER=tt"], ["sim", "CORNER=tt"]])
def test_bench_target_draws_layouts_on_fresh_clone(clone, target):
    run = subprocess.run(["make", "-n", *target], cwd=clone, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for block in BLOCKS:
        assert f"layout/{block}.py" in run.stdout, f"make -n {' '.join(target)} does not draw {block}"
