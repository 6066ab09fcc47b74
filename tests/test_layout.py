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


def test_follower_too_long_for_the_pixel_fails(tmp_path):
    sizes_file = tmp_path / "long_follower.toml"
    sizes_file.write_text((CASES / "good.toml").read_text().replace("follower_l = 0.5", "follower_l = 30.0"))
    result, gds = draw(sizes_file, "pixel", tmp_path)
    assert result.returncode != 0
    assert "DRC pixel:" in result.stdout and "errors" in result.stdout
    assert not gds.exists()


def test_unit_too_long_for_the_column_fails(tmp_path):
    sizes_file = tmp_path / "long_unit.toml"
    sizes_file.write_text((CASES / "good.toml").read_text().replace("trim_unit_l = 1.68", "trim_unit_l = 9.0"))
    result, gds = draw(sizes_file, "column", tmp_path)
    assert result.returncode != 0
    assert "does not fit the column pitch" in result.stdout
    assert not gds.exists()


def test_follower_needing_three_fingers_fails(tmp_path):
    sizes_file = tmp_path / "wide_follower.toml"
    sizes_file.write_text((CASES / "good.toml").read_text().replace("follower_w = 1.0", "follower_w = 12.0"))
    result, gds = draw(sizes_file, "pixel", tmp_path)
    assert result.returncode != 0
    assert "needs 3 fingers" in result.stdout
    assert not gds.exists()


def test_project_sizes_draw_a_folded_follower(tmp_path):
    result, gds = draw(ROOT / "sizes" / "pixel_tile.toml", "pixel", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "DRC pixel: clean" in result.stdout
