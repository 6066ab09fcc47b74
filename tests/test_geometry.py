"""Junction geometry tests: hand values and Magic's extraction of the drawn cells"""

import os
import re
from collections import defaultdict
from pathlib import Path

import pytest

from sweep_sizer import geometry, magic, render, sizes

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizes"


def test_single_finger_by_hand():
    # 0.84 um wide: 0.84 x 0.29 um2 and 2 x (0.84 + 0.29) um on each side
    junction = geometry.junctions(0.84, 1)
    assert junction == pytest.approx({"ad": 0.2436, "as": 0.2436, "pd": 2.26, "ps": 2.26})


def test_two_fingers_share_the_drain():
    # Source columns at both ends, one drain column between the gates
    junction = geometry.junctions(4.0, 2)
    assert junction == pytest.approx({"ad": 1.16, "as": 2.32, "pd": 8.58, "ps": 17.16})


def test_fold_matches_the_layout_grid():
    assert geometry.fold(4.0, 2.0) == (2, 2.0)
    assert geometry.fold(14.0, 2.0) == (7, 2.0)
    fingers, width = geometry.fold(2.1, 2.0)
    assert fingers == 2 and width == pytest.approx(1.05)


def test_bits_carry_half_units_then_binary_weights():
    assert [geometry.bit_units(bit) for bit in range(7)] == [1, 1, 2, 4, 8, 16, 32]
    assert [geometry.bit_units(bit, instances=2) for bit in range(7)] == [2, 2, 4, 8, 16, 32, 64]
    values = {"trim_unit_l": 2.6, "trim_lsb_l": 5.65}
    assert [geometry.bit_length(bit, values) for bit in range(3)] == [5.65, 2.6, 2.6]


def test_unit_rows_fill_the_column():
    assert geometry.unit_rows(32, 2.25) == [3] * 10 + [2]
    assert geometry.unit_rows(1, 3.6) == [1]
    assert geometry.unit_rows(8, 3.6) == [2] * 4
    assert geometry.unit_rows(2, 5.65) == [1, 1]
    with pytest.raises(ValueError, match="does not fit"):
        geometry.unit_rows(1, 8.0)


def test_unit_mean_keeps_the_row_total():
    mean = geometry.unit_junctions(32, 0.42, 2.25)
    columns = 10 * 4 + 3
    assert (mean["ad"] + mean["as"]) * 32 == pytest.approx(columns * 0.42 * 0.29)


def test_doubled_units_share_twice_the_rows():
    assert geometry.unit_rows(2, 3.6) == [2]
    assert geometry.unit_rows(64, 2.25) == [3] * 21 + [1]

    # 21 rows of 3 fingers and one of a single finger, over 64 instances
    mean = geometry.unit_junctions(64, 0.42, 2.25)
    columns = 21 * 4 + 2
    assert (mean["ad"] + mean["as"]) * 64 == pytest.approx(columns * 0.42 * 0.29)


def test_bit_zero_takes_the_lsb_rows():
    values = {"follower_w": 0.84, "reset_w": 0.42, "select_w": 0.84, "precharge_w": 1.0, "trim_switch_w": 0.42,
              "bias_w": 14.0, "reference_w": 3.5, "decap_w": 4.0, "trim_unit_w": 0.42, "trim_unit_l": 2.25,
              "trim_lsb_l": 5.65, "trim_bits": 7, "trim_unit_instances": 2}
    found = geometry.device_geometry(values)["trim_unit"]
    print(f"bit 0: {found[0]}, bit 1: {found[1]}")
    assert len(found) == 7

    # Two half units of 5.65 um take a row each, two units of 2.25 um share one row
    assert found[0] == pytest.approx(geometry.junctions(0.42, 1))
    assert found[1] == pytest.approx(geometry.junctions(0.42, 2, units=2))


def test_even_bias_fingers():
    values = {"follower_w": 0.84, "reset_w": 0.42, "select_w": 0.84, "precharge_w": 1.0, "trim_switch_w": 0.42,
              "bias_w": 14.0, "reference_w": 3.5, "decap_w": 4.0, "trim_unit_w": 0.42, "trim_unit_l": 3.6,
              "trim_lsb_l": 7.2, "trim_bits": 7, "trim_unit_instances": 1}
    found = geometry.device_junctions(values)
    # 8 fingers of 1.75 um: 5 source columns and 4 drain columns shared out over 8 instances
    assert found["bias_fingers"] == 8 and found["bias_finger_w"] == "1.75"
    area, perimeter = 1.75 * 0.29, 2 * 2.04
    assert found["bias_junctions"] == (f"ad={4 * area / 8:.6g} as={5 * area / 8:.6g} "
                                       f"pd={4 * perimeter / 8:.6g} ps={5 * perimeter / 8:.6g}")
    assert found["reference_fingers"] == 2 and found["reference_finger_w"] == "1.75"


# Magic's extraction of the drawn cells

# Nets whose diffusion holds a well or substrate tap
TAPPED = {"pixel": {"vss", "vdd", "col"}, "column": {"vss"}}


def net_sums(text):
    """Junction area and perimeter on each net, summed over the transistors' drains and sources."""
    sums = defaultdict(lambda: [0.0, 0.0])
    text = text.replace("\n+", " ")
    for line in text.splitlines():
        if not line[:1].upper() == "X" or "fet_01v8" not in line:
            continue
        words = line.split()
        drain, source = words[1], words[3]
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        for net, side in ((drain, "d"), (source, "s")):
            sums[net][0] += float(params[f"a{side}"])
            sums[net][1] += float(params[f"p{side}"])
    return sums


def extract(cell, tmp_path):
    """Draw a cell from the committed sizes and extract it with Magic; returns the netlist's text."""
    render.render_all(ROOT / "sizes" / "pixel_tile.toml", ROOT / "cells", tmp_path)
    print(f"drawing and extracting {cell}", flush=True)
    result, gds = magic.draw(tmp_path / "sizes.tcl", cell, tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    magic.extract(gds, cell, tmp_path, netlist=tmp_path / f"{cell}.spice")
    return (tmp_path / f"{cell}.spice").read_text()


def test_extract_without_a_gds_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="no GDS"):
        magic.extract(tmp_path / "absent.gds", "pixel", tmp_path)


def test_hole_matches_magic(tmp_path):
    extract("pixel", tmp_path)
    layers = geometry.magic_node_layers((tmp_path / "pixel.ext").read_text(), "col")
    area, perimeter = layers["pwell"]
    length = sizes.load(ROOT / "sizes" / "pixel_tile.toml")["pixel"]["follower_l"]
    ours = geometry.hole(length)
    print(f"hole: {ours[0]:.4f} um2 and {ours[1]:.3f} um against Magic's {area:.4f} um2 and {perimeter:.3f} um; "
          f"col wiring {layers}")
    assert ours[0] == pytest.approx(area, rel=1e-3)
    assert ours[1] == pytest.approx(perimeter, rel=1e-3)
    assert layers["allli"][0] > 0 and layers["allm2"][0] > 0


EXT = """scale 1000 1 500000
node "col" 10 20.5 0 0 m2 400 80 {pairs}
"""


def test_node_layers_by_hand():
    # 0.005 um units: 400 units of area are 0.01 um2 and 80 of perimeter 0.4 um
    pairs = ["0"] * 48
    pairs[36:38] = ["40000", "800"]
    layers = geometry.magic_node_layers(EXT.format(pairs=" ".join(pairs)), "col")
    assert layers["pwell"] == pytest.approx((0.01, 0.4))
    assert layers["allm2"] == pytest.approx((1.0, 4.0))
    assert layers["allli"] == (0.0, 0.0)


@pytest.mark.parametrize("text, message", [
    (EXT.format(pairs=" ".join(["0"] * 48)).replace('"col"', '"pd"'), "no scale line or no node"),
    (EXT.format(pairs=" ".join(["0"] * 10)), "fewer than the wiring needs"),
    (EXT.format(pairs=" ".join(["0"] * 47 + ["x"])), "not a number"),
])
def test_node_layers_fail_on_a_bad_record(text, message):
    with pytest.raises(ValueError, match=message):
        geometry.magic_node_layers(text, "col")


def test_wiring_capacitance_by_hand():
    layers = {"allli": (0.0, 0.0), "allm1": (0.0, 0.0), "allm2": (1.0, 4.0)}
    coefficients = {"allli": (36.99, 40.70), "allm1": (25.78, 40.57), "allm2": (17.5, 37.76)}
    # 1 um2 x 17.5 aF/um2 + 4 um x 37.76 aF/um
    assert geometry.wiring_capacitance(layers, coefficients) == pytest.approx(0.16854)


def test_tech_coefficients_of_the_kit():
    tech = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert tech.is_file(), f"no Magic tech file at {tech}"
    found = geometry.tech_wiring_coefficients(tech.read_text())
    print(f"tech coefficients {found}")
    assert found["allm2"] == (17.5, 37.76)
    assert found["pwell"] == (120.0, 0.0)
    with pytest.raises(ValueError, match="allm1"):
        geometry.tech_wiring_coefficients("defaultareacap allli locali 1\ndefaultperimeter allli locali 1\n")


@pytest.mark.parametrize("cell", ["pixel", "column"])
def test_rendered_junctions_match_magic(cell, tmp_path):
    extracted = net_sums(extract(cell, tmp_path))
    rendered = net_sums((tmp_path / "cells" / f"{cell}.spice").read_text())
    assert extracted, f"no transistor in Magic's {cell}.spice"

    # Magic gives each net's whole diffusion to one of its devices, and counts a tap's diffusion on
    # its net as junction too, so the tapped nets are left out and the rest compared by net
    tapped = TAPPED[cell]
    named = [net for net in rendered if net in extracted and net not in tapped]
    assert named, f"no untapped port net of {cell} in Magic's netlist"
    rest = {}
    for label, sums in (("ours", rendered), ("magic", extracted)):
        rest[label] = [sum(value[k] for net, value in sums.items() if net not in tapped) for k in (0, 1)]
    for net in named + ["untapped nets"]:
        ours, magic = (rendered[net], extracted[net]) if net in named else (rest["ours"], rest["magic"])
        print(f"{cell} {net}: area {ours[0]:.4f} against Magic's {magic[0]:.4f} um2, "
              f"perimeter {ours[1]:.3f} against {magic[1]:.3f} um")
        assert ours[0] == pytest.approx(magic[0], rel=0.01)
        assert ours[1] == pytest.approx(magic[1], rel=0.01)


def test_the_sink_folds_into_an_even_count_of_fingers_on_the_grid():
    print("sink widths of the search grid whose first even count is off the 5 nm grid", flush=True)
    assert geometry.fold(12.0, 2.0, even=True) == (6, 2.0)
    for width, fingers in [(20.8, 16), (22.0, 16), (46.4, 32), (13.2, 8)]:
        count, finger = geometry.fold(width, 2.0, even=True)
        assert count == fingers and count % 2 == 0 and finger <= 2.0
        assert abs(finger / geometry.GRID_UM - round(finger / geometry.GRID_UM)) < 1e-6
    with pytest.raises(ValueError, match="no even count of fingers"):
        geometry.fold(12.005, 2.0, even=True)
    table = sizes.load(ROOT / "sizes" / "pixel_tile.toml")
    table["column"]["bias_w"] = 12.005
    with pytest.raises(sizes.SizesError, match="12.005 um folds into no even count"):
        sizes.check(table, "sink off the fold")


def test_bit_zero_junctions_match_magic(tmp_path):
    text = extract("column", tmp_path)
    values = sizes.flatten(sizes.load(ROOT / "sizes" / "pixel_tile.toml"))
    lines = [line.split() for line in text.replace("\n+", " ").splitlines() if line[:1].upper() == "X"]
    length = lambda words: float(dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))["l"])  # noqa: E731

    # Find bit 0's tail as the net of the half units' drains, which bit 0's switch must share
    lsb = [words for words in lines if "fet_01v8" in " ".join(words) and length(words) == values["trim_lsb_l"]]
    assert len(lsb) == values["trim_unit_instances"], f"Magic drew {len(lsb)} transistors of the LSB length"
    tails = {net for words in lsb for net in (words[1], words[3]) if net != "vss"}
    assert len(tails) == 1, f"the half units' drains lie on {sorted(tails)}"
    tail = tails.pop()
    switch = [words for words in lines if words[2] == "trim0"]
    assert len(switch) == 1 and tail in (switch[0][1], switch[0][3])

    ours = net_sums((tmp_path / "cells" / "column.spice").read_text())["tail0"]
    magic = net_sums(text)[tail]
    print(f"bit 0 ({tail}): area {ours[0]:.4f} against Magic's {magic[0]:.4f} um2, "
          f"perimeter {ours[1]:.3f} against {magic[1]:.3f} um")
    assert ours[0] == pytest.approx(magic[0], rel=0.01)
    assert ours[1] == pytest.approx(magic[1], rel=0.01)
