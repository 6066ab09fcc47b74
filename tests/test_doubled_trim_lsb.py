"""Doubled trim unit fault tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sweep_sizer import decks, geometry, render, sizes

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "doubled_trim_lsb.patch"
SIZES = Path("sizes") / "pixel_tile.toml"
COLUMN_VOLTAGE = 1.0
CORNERS = ("tt", "ss_cold", "ff_hot")


def copy_tracked(target):
    """The project's tracked files, as they stand in the working tree, copied into target."""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert listing.returncode == 0, f"git ls-files failed in {ROOT}: {listing.stderr}"
    for name in filter(None, listing.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = copy_tracked(tmp_path_factory.mktemp("patched"))
    print(f"applying {PATCH.name} to a copy in {folder}")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
    return folder, result


@pytest.fixture(scope="module")
def builds(patched, tmp_path_factory):
    folder, result = patched
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for label, project in (("design", ROOT), ("patched", folder)):
        values = sizes.flatten(sizes.load(project / SIZES))
        build = tmp_path_factory.mktemp(f"build_{label}")
        print(f"rendering the {label} netlists into {build}")
        render.render_values(values, project / "cells", build, str(project / SIZES))
        found[label] = (values, build)
    return found


def test_patch_raises_only_the_unit_instances(patched):
    folder, result = patched
    text = PATCH.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout, result.stdout
    assert re.findall(r"(?m)^\+\+\+ (\S+)", text) == [f"b/{SIZES}"]

    # Compare the patched sizes with the original, key by key
    original = sizes.load(ROOT / SIZES)
    doubled = sizes.load(folder / SIZES)
    print(f"trim_unit_instances: {original['column']['trim_unit_instances']} -> "
          f"{doubled['column']['trim_unit_instances']}")
    assert original["column"]["trim_unit_instances"] == 1
    assert doubled["column"]["trim_unit_instances"] == 2
    doubled["column"]["trim_unit_instances"] = 1
    assert doubled == original


def unit_names(build):
    text = (build / "cells" / "column.spice").read_text()
    return re.findall(r"(?m)^(XU\d+_\d+)\s", text)


def test_patched_column_has_twice_the_units(builds):
    counts = {label: len(unit_names(build)) for label, (_, build) in builds.items()}
    names = {label: set(unit_names(build)) for label, (_, build) in builds.items()}
    bits = builds["design"][0]["trim_bits"]
    print(f"trim units: design {counts['design']}, patched {counts['patched']}")
    assert counts["design"] == sum(geometry.bit_units(bit) for bit in range(bits)) == 2 ** (bits - 1)
    assert counts["patched"] == 2 * counts["design"]
    assert len(names["patched"]) == counts["patched"]
    assert names["design"] < names["patched"]


def dac_deck(values, build, corner):
    """One column with every trim pin high and one with every pin low, each fed a quarter of
    the tile's reference current into its own diode-connected reference."""
    bits = values["trim_bits"]
    column_current = f"{values['ibias'] / 4:.12g}u"
    lines = [f"* trim DAC current of one column at {corner.name}"]
    lines += decks.model_lines(corner)
    lines.append(f".temp {corner.temp}")
    lines.append(f".include {(build / 'cells' / 'column.spice').resolve()}")
    lines.append(f".param vdd={corner.vdd}")
    lines.append(".option reltol=1e-6 abstol=1e-15")
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vpre pre 0 0"]
    for label, trim in (("top", "vdd"), ("zero", "vss")):
        lines.append(f"Ibias_{label} vdd ibias_{label} {column_current}")
        lines.append(f"Vcol_{label} col_{label} 0 {COLUMN_VOLTAGE}")
        lines.append(f"X{label} vss ibias_{label} col_{label} pre {' '.join([trim] * bits)} column")
    lines += [".control", "op", "print i(vcol_top) i(vcol_zero)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_currents(output):
    """Current that each column sinks from its held col line, by trim setting."""
    found = {}
    for label in ("top", "zero"):
        match = re.search(rf"(?mi)^\s*i\(vcol_{label}\)\s*=\s*(\S+)\s*$", output)
        assert match, f"no current of vcol_{label} in ngspice's output"
        found[label] = -float(match.group(1))
    return found


@pytest.mark.parametrize("name", CORNERS)
def test_doubled_units_double_the_dac_current(builds, name, tmp_path):
    corner = decks.corners()[name]
    currents = {}
    for label, (values, build) in builds.items():
        print(f"running the {label} column at {name}", flush=True)
        output = decks.run(dac_deck(values, build, corner), tmp_path / label, "dac", timeout=120)
        sunk = column_currents(output)
        currents[label] = sunk["top"] - sunk["zero"]
        assert currents[label] > 0, f"{label} at {name}: the top code sinks no more than code 0 ({sunk})"
    ratio = currents["patched"] / currents["design"]
    print(f"{name}: DAC current at the top code less code 0, design {currents['design'] * 1e9:.3f} nA, "
          f"patched {currents['patched'] * 1e9:.3f} nA, ratio {ratio:.4f}")
    assert ratio == pytest.approx(2.0, rel=0.05)
