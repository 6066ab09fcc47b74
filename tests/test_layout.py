"""Layout generator tests: a clean build and sizes that can't be drawn"""

import shutil
import tomllib
from pathlib import Path

import pytest

from sweep_sizer import magic, render, sizes

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizes"


def test_magic_is_installed():
    assert shutil.which("magic"), "Magic is needed to draw the layouts"


def draw(sizes_file, cell, tmp_path):
    # Write the Tcl sizes without the reader's bounds, so that the generator's own checks are reached
    values = sizes.flatten(tomllib.loads(sizes_file.read_text()))
    sizes_tcl = tmp_path / "sizes.tcl"
    render.write_atomic(sizes_tcl, render.tcl_text(values, sizes_file))
    print(f"drawing {cell} from {sizes_file.name}")
    result, gds = magic.draw(sizes_tcl, cell, tmp_path)
    return result, gds


def assert_clean(result, gds, cell):
    assert result.returncode == 0, result.stdout[-2000:]
    assert f"DRC {cell}: clean" in result.stdout
    assert gds.stat().st_size > 1000


@pytest.mark.parametrize("case, cell", [
    ("good.toml", "pixel"),
    ("good.toml", "column"),
    ("pixel_bounds.toml", "pixel_tile"),
])
def test_sizes_draw_clean(tmp_path, case, cell):
    result, gds = draw(CASES / case, cell, tmp_path)
    assert_clean(result, gds, cell)


@pytest.mark.parametrize("case, cell, old, new, messages", [
    ("good.toml", "column", "trim_unit_l = 1.68", "trim_unit_l = 9.0", ["does not fit the column pitch"]),
    ("pixel_bounds.toml", "pixel", "follower_w = 0.96", "follower_w = 12.0", ["follower width 12.0 does not fit the hole"]),
    ("pixel_bounds.toml", "pixel", "select_w = 0.84", "select_w = 2.0", ["DRC pixel:", "errors"]),
    ("pixel_bounds.toml", "pixel", "follower_w = 0.96", "follower_w = 0.965",
     ["follower width 0.965 does not fit the hole", "at most 0.96 um"]),
    ("pixel_bounds.toml", "pixel", "follower_l = 3.16", "follower_l = 3.165",
     ["follower length 3.165 does not fit the hole", "at most 3.16 um"]),
    ("pixel_bounds.toml", "pixel", "photodiode_width = 4.82", "photodiode_width = 4.825",
     ["photodiode width 4.825 does not fit between the n-wells", "at most 4.82 um"]),
    ("pixel_bounds.toml", "pixel", "photodiode_height = 8.9", "photodiode_height = 8.905",
     ["photodiode height 8.905 does not fit the pixel height", "at most 8.9 um"]),
])
def test_size_that_does_not_fit_fails(tmp_path, case, cell, old, new, messages):
    text = (CASES / case).read_text()
    assert old in text
    sizes_file = tmp_path / "misfit.toml"
    sizes_file.write_text(text.replace(old, new))
    result, gds = draw(sizes_file, cell, tmp_path)
    assert result.returncode != 0
    for message in messages:
        assert message in result.stdout
    assert not gds.exists()


def test_project_sizes_draw_a_clean_pixel(tmp_path):
    result, gds = draw(ROOT / "sizes" / "pixel_tile.toml", "pixel", tmp_path)
    assert_clean(result, gds, "pixel")
