"""Layout generator tests: a clean build and sizes that can't be drawn"""

import json
import os
import resource
import shutil
import subprocess
import sys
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
    ("least_sink.toml", "column"),
    ("greatest_sink.toml", "column"),
])
def test_sizes_draw_clean(tmp_path, case, cell):
    result, gds = draw(CASES / case, cell, tmp_path)
    assert_clean(result, gds, cell)


@pytest.mark.parametrize("case, cell, old, new, messages", [
    ("good.toml", "column", "trim_unit_l = 1.68", "trim_unit_l = 9.0", ["does not fit the column pitch"]),
    ("good.toml", "column", "trim_lsb_l = 3.65", "trim_lsb_l = 7.56",
     ["trim LSB length 7.56 does not fit the column pitch", "at most 7.555 um"]),
    ("greatest_sink.toml", "column", "bias_l = 2.0\nreference_w = 12.0\nreference_l = 2.0",
     "bias_l = 3.96\nreference_w = 12.0\nreference_l = 3.96",
     ["bias sink length 3.96 does not fit the column pitch", "at most 3.955 um"]),
    ("greatest_sink.toml", "column", "bias_w = 48.0", "bias_w = 48.005",
     ["width 48.005 folds into no count of fingers on the 5 nm grid"]),
    ("greatest_sink.toml", "column", "bias_w = 48.0", "bias_w = 0.6",
     ["bias sink of 0.6/2.0 um folds into 2 fingers of 0.3 um", "narrower than the 0.42 um of an nfet_01v8"]),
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


# Project files that the tile build and the layout sign-off read
PROJECT_PARTS = ["Makefile", "pyproject.toml", "cells", "layout", "sizes", "signoff", "sweep_sizer"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@pytest.mark.parametrize("case", ["least_sink.toml", "greatest_sink.toml"])
def test_sink_layout_matches_its_schematic(tmp_path, case):
    assert shutil.which("signoff"), "signoff is needed for LVS"
    assert shutil.which("magic"), "Magic is needed to draw the layouts"
    start = cpu_seconds()

    # Copy the project with the case's sizes
    project = tmp_path / "project"
    project.mkdir()
    for part in PROJECT_PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, project / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, project / part)
    shutil.copy(CASES / case, project / "sizes" / "pixel_tile.toml")

    # Build the tile with the running environment, which make must not install again, and apart from
    # any make that runs the tests
    venv = Path(sys.prefix)
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    print(f"building the tile of {case} in {project}", flush=True)
    build = subprocess.run(["make", "tile", f"VENV={venv}", "-o", f"{venv}/installed"], cwd=project, env=environment,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    built = cpu_seconds()

    # Match the drawn cells to their schematics
    print(f"running signoff lvs on {case}", flush=True)
    run = subprocess.run(["signoff", "run", "signoff/pixel_tile.toml", "--only", "lvs"], cwd=project,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    lines = run.stdout.strip().splitlines()
    assert run.returncode == 0 and lines and lines[-1].startswith("SIGNOFF PARTIAL"), run.stdout[-3000:]
    report = json.loads((project / "build" / "signoff" / "pixel_tile" / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"]}
    for cell in ("column", "pixel_tile"):
        print(f"lvs {cell}: {items[cell]['status']}, {items[cell]['text']}", flush=True)
        assert items[cell]["status"] == "pass", items[cell]["text"]
    print(f"{case}: {built - start:.1f} CPU s for the copy and the build, "
          f"{cpu_seconds() - built:.1f} CPU s for lvs", flush=True)
