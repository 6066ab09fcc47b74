"""Sizes file reader tests"""

import copy
import tomllib
from pathlib import Path

import pytest

from sweep_sizer import sizes

CASES = Path(__file__).parent / "cases" / "sizes"


def good():
    return tomllib.loads((CASES / "good.toml").read_text())


def test_good_file_loads():
    loaded = sizes.load(CASES / "good.toml")
    assert loaded["pixel"]["follower_w"] == 0.84
    assert loaded["column"]["trim_bits"] == 7
    assert loaded["column"]["trim_lsb_l"] == 3.65


def test_project_sizes_file_loads():
    sizes.load(Path(__file__).parent.parent / "sizes" / "pixel_tile.toml")


def test_project_follower_leaves_a_legal_halved_twin():
    follower = sizes.load(Path(__file__).parent.parent / "sizes" / "pixel_tile.toml")["pixel"]["follower_w"]
    half = follower / 2
    print(f"committed follower width {follower} um, halved twin {half} um")
    assert half >= sizes.PIXEL_KEYS["follower_w"] - 1e-9
    assert abs(round(half / sizes.GRID_UM) * sizes.GRID_UM - half) < 1e-9


def test_missing_file_fails():
    with pytest.raises(sizes.SizesError, match="not found"):
        sizes.load(CASES / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(sizes.SizesError, match="not a readable TOML file"):
        sizes.load(CASES / "garbled.toml")


@pytest.mark.parametrize(
    "section, key, value, message",
    [
        ("pixel", "follower_w", 0.415, "below its least value 0.42"),
        ("pixel", "follower_w", sizes.PIXEL_MOST["follower_w"] + 0.005, "beyond what the pixel's layout holds"),
        ("pixel", "follower_l", sizes.PIXEL_MOST["follower_l"] + 0.005, "beyond what the pixel's layout holds"),
        ("pixel", "photodiode_width", sizes.PIXEL_MOST["photodiode_width"] + 0.005, "beyond what the pixel's layout"),
        ("pixel", "photodiode_height", sizes.PIXEL_MOST["photodiode_height"] + 0.005, "beyond what the pixel's layout"),
        ("pixel", "reset_l", 0.495, "below its least value 0.5"),
        ("column", "trim_unit_w", 0.415, "below its least value 0.42"),
        ("column", "trim_bits", 6, "below its least value 7"),
        ("column", "trim_bits", 11, "whole number from 7 to 10"),
        ("column", "trim_bits", 7.5, "whole number"),
        ("column", "bias_w", 100.005, "beyond the model bins"),
        ("column", "trim_unit_l", 20.205, "beyond the model bins"),
        ("column", "trim_unit_l", 7.56, "longer than a row of the column holds"),
        ("column", "trim_lsb_l", 7.56, "trim_lsb_l = 7.56 is longer than a row of the column holds"),
        ("column", "trim_lsb_l", 0.145, "below its least value 0.15"),
        ("column", "trim_lsb_l", 5.652, "off the 0.005 um grid"),
        ("pixel", "select_w", 0.843, "off the 0.005 um grid"),
        ("pixel", "follower_l", -1.0, "positive number"),
        ("pixel", "follower_l", float("nan"), "positive number"),
        ("pixel", "follower_l", "0.5", "not a number"),
        ("pixel", "follower_l", True, "not a number"),
        ("operating", "ibias", 0.0, "positive number"),
    ],
)
def test_bad_value_fails(section, key, value, message):
    table = good()
    table[section][key] = value
    with pytest.raises(sizes.SizesError, match=message):
        sizes.check(table)


@pytest.mark.parametrize(
    "section, key, value",
    [
        ("pixel", "follower_w", 0.42),
        ("pixel", "follower_w", sizes.PIXEL_MOST["follower_w"]),
        ("pixel", "follower_l", sizes.PIXEL_MOST["follower_l"]),
        ("pixel", "photodiode_width", sizes.PIXEL_MOST["photodiode_width"]),
        ("pixel", "photodiode_height", sizes.PIXEL_MOST["photodiode_height"]),
        ("pixel", "reset_l", 0.5),
        ("column", "trim_bits", 10),
        ("column", "bias_w", 100.0),
        ("column", "trim_unit_l", 7.555),
        ("column", "trim_lsb_l", 7.555),
    ],
)
def test_value_at_its_limit_passes(section, key, value):
    table = good()
    table[section][key] = value
    sizes.check(table)


def test_missing_key_fails():
    table = good()
    del table["pixel"]["follower_w"]
    with pytest.raises(sizes.SizesError, match="pixel.follower_w is missing"):
        sizes.check(table)


def test_missing_lsb_length_fails():
    table = good()
    del table["column"]["trim_lsb_l"]
    with pytest.raises(sizes.SizesError, match="column.trim_lsb_l is missing"):
        sizes.check(table)


def test_missing_section_fails():
    table = good()
    del table["column"]
    with pytest.raises(sizes.SizesError, match=r"section \[column\] is missing"):
        sizes.check(table)


def test_unknown_key_fails():
    table = good()
    table["pixel"]["follower_width"] = 1.0
    with pytest.raises(sizes.SizesError, match="unknown key pixel.follower_width"):
        sizes.check(table)


def test_flatten_derives_photodiode_area_and_perimeter():
    table = good()
    table["pixel"]["photodiode_width"] = 3.0
    table["pixel"]["photodiode_height"] = 2.5
    values = sizes.flatten(sizes.check(copy.deepcopy(table)))
    assert values["photodiode_area"] == pytest.approx(7.5)
    assert values["photodiode_perim"] == pytest.approx(11.0)


def test_reader_bounds_match_the_drawn_bounds_case():
    # tests/test_layout.py draws this case clean and one grid step past each of its values fails
    drawn = sizes.load(CASES / "pixel_bounds.toml")["pixel"]
    print(f"layout bounds case {[(key, drawn[key]) for key in sizes.PIXEL_MOST]}")
    for key, most in sizes.PIXEL_MOST.items():
        assert drawn[key] == pytest.approx(most, abs=1e-9)


def test_the_calibration_target_and_window_are_read():
    target, half = sizes.calibration(good())
    assert target.kind == "step" and target.step == pytest.approx(23e-3) and half == 3


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("calibration"), "section \\[calibration\\] is missing"),
    (lambda table: table["calibration"].update(target="nokind"), "must be one of step, mid"),
    (lambda table: table["calibration"].pop("step_mv"), "step_mv is missing"),
    (lambda table: table["calibration"].update(target="mid"), "takes none"),
    (lambda table: table["calibration"].update(step_mv=-1.0), "positive step"),
    (lambda table: table["calibration"].update(step_mv="23"), "not a number"),
    (lambda table: table["calibration"].update(window=0), "whole number of at least 1"),
    (lambda table: table["calibration"].update(window=2.5), "whole number of at least 1"),
    (lambda table: table["calibration"].update(tie_mv=0.6), "unknown key calibration.tie_mv"),
    (lambda table: table["column"].update(trim_unit_instances=1.5), "trim_unit_instances must be a whole number"),
    (lambda table: table["column"].update(trim_unit_instances=0), "must be a positive number"),
])
def test_a_bad_calibration_or_unit_count_fails(change, message):
    table = good()
    change(table)
    with pytest.raises(sizes.SizesError, match=message):
        sizes.check(table)


def test_a_mid_code_target_needs_no_step():
    table = good()
    table["calibration"] = {"target": "mid", "window": 2, "reads": 1}
    target, half = sizes.calibration(sizes.check(table))
    assert target.kind == "mid" and target.step is None and half == 2
