"""Layout generator tests: a clean build and sizes that can't be drawn"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sweep_sizer import render

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizes"


def test_magic_is_installed():
    assert shutil.which("magic"), "Magic is needed to draw the layouts"


def draw(sizes_file, cell, tmp_path):
    render.render_all(sizes_file, ROOT / "cells", tmp_path)
    gds = tmp_path / f"{cell}.gds"
    environment = dict(os.environ, SIZES_TCL=str(tmp_path / "sizes.tcl"), CELL=cell, GDS_OUT=str(gds))
    print(f"drawing {cell} from {sizes_file.name}")
    result = subprocess.run(
        [str(ROOT / "layout" / "run_magic.sh"), str(ROOT / "layout" / "build.tcl")],
        cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=300,
    )
    return result, gds


@pytest.mark.parametrize("cell", ["pixel", "column"])
def test_good_sizes_draw_clean(cell, tmp_path):
    result, gds = draw(CASES / "good.toml", cell, tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert f"DRC {cell}: clean" in result.stdout
    assert gds.stat().st_size > 1000


@pytest.mark.parametrize("cell, old, new, messages", [
    ("pixel", "follower_l = 0.5", "follower_l = 30.0", ["DRC pixel:", "errors"]),
    ("column", "trim_unit_l = 1.68", "trim_unit_l = 9.0", ["does not fit the column pitch"]),
    ("pixel", "follower_w = 1.0", "follower_w = 12.0", ["needs 3 fingers"]),
])
def test_size_that_does_not_fit_fails(tmp_path, cell, old, new, messages):
    text = (CASES / "good.toml").read_text()
    assert old in text
    sizes_file = tmp_path / "misfit.toml"
    sizes_file.write_text(text.replace(old, new))
    result, gds = draw(sizes_file, cell, tmp_path)
    assert result.returncode != 0
    for message in messages:
        assert message in result.stdout
    assert not gds.exists()


def test_project_sizes_draw_a_folded_follower(tmp_path):
    result, gds = draw(ROOT / "sizes" / "pixel_tile.toml", "pixel", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "DRC pixel: clean" in result.stdout
