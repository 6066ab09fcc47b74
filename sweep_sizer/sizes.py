"""Sizes file reader"""

import math
import tomllib
from pathlib import Path

from . import calibrate, geometry

# Each key with its least value; None means any positive number
PIXEL_KEYS = {
    "photodiode_width": 1.0,
    "photodiode_height": 1.0,
    "reset_w": 0.42,
    "reset_l": 0.5,
    "select_w": 0.42,
    "select_l": 0.15,
    "follower_w": 0.42,
    "follower_l": 0.15,
}

# Greatest values that the pixel's layout holds at its 10 um pitch: the follower's width across
# the p-well hole and its length under the row select, and the photodiode in the substrate
# p-well between two columns' n-wells
PIXEL_MOST = {
    "follower_w": 0.96,
    "follower_l": 3.16,
    "photodiode_width": 4.82,
    "photodiode_height": 8.9,
}
COLUMN_KEYS = {
    "bias_w": 0.42,
    "bias_l": 0.15,
    "reference_w": 0.42,
    "reference_l": 0.15,
    "decap_w": 0.42,
    "decap_l": 0.15,
    "precharge_w": 0.42,
    "precharge_l": 0.15,
    "trim_bits": 7,
    "trim_unit_instances": 1,
    "trim_unit_w": 0.42,
    "trim_unit_l": 0.15,
    "trim_lsb_l": 0.15,
    "trim_switch_w": 0.42,
    "trim_switch_l": 0.15,
}
OPERATING_KEYS = {
    "ibias": None,
}
SECTIONS = {"pixel": PIXEL_KEYS, "column": COLUMN_KEYS, "operating": OPERATING_KEYS}

# Calibration target: its kind, the fixed step below the code-0 mean in mV, and the half width of
# the reset-read window around each column's predicted code
CALIBRATION_KEYS = ("target", "step_mv", "window", "reads")

# Largest width that the layout draws and largest length that the kit's 1.8 V models bin
MOS_MAX_UM = 100.0
MOS_MAX_L_UM = 20.2
TRIM_BITS_MAX = 10
GRID_UM = 0.005


class SizesError(ValueError):
    """A sizes file that can't be used."""


def _on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def check(sizes, source="sizes"):
    """Hold every value against its least value, the model bins and the layout grid."""
    for section, keys in SECTIONS.items():
        if section not in sizes:
            raise SizesError(f"{source}: section [{section}] is missing")
        table = sizes[section]
        unknown = sorted(set(table) - set(keys))
        if unknown:
            raise SizesError(f"{source}: unknown key {section}.{unknown[0]}")
        for key, least in keys.items():
            if key not in table:
                raise SizesError(f"{source}: {section}.{key} is missing")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{source}: {section}.{key} is not a number: {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise SizesError(f"{source}: {section}.{key} must be a positive number, not {value}")
            if least is not None and value < least - 1e-9:
                raise SizesError(f"{source}: {section}.{key} = {value} is below its least value {least}")
            most = PIXEL_MOST.get(key) if section == "pixel" else None
            if most is not None and value > most + 1e-9:
                raise SizesError(f"{source}: {section}.{key} = {value} is beyond what the pixel's layout holds ({most})")
            if key == "trim_bits":
                if not isinstance(value, int) or value > TRIM_BITS_MAX:
                    raise SizesError(f"{source}: column.trim_bits must be a whole number from 7 to {TRIM_BITS_MAX}")
            elif key == "trim_unit_instances":
                if not isinstance(value, int):
                    raise SizesError(f"{source}: column.trim_unit_instances must be a whole number of at least 1")
            elif section != "operating":
                most = MOS_MAX_L_UM if key.endswith("_l") else MOS_MAX_UM
                if value > most + 1e-9:
                    raise SizesError(f"{source}: {section}.{key} = {value} is beyond the model bins ({most} um)")
                if not _on_grid(value):
                    raise SizesError(f"{source}: {section}.{key} = {value} is off the {GRID_UM} um grid")
    calibration(sizes, source)
    for key in ("trim_unit_l", "trim_lsb_l"):
        length = sizes["column"][key]
        if geometry.CONTACT_REGION + length > geometry.UNIT_ROOM + 1e-9:
            raise SizesError(f"{source}: column.{key} = {length} is longer than a row of the column holds "
                             f"({geometry.UNIT_ROOM - geometry.CONTACT_REGION:g} um)")
    try:
        geometry.folds(flatten(sizes))
    except ValueError as error:
        raise SizesError(f"{source}: {error}") from None
    return sizes


def calibration(sizes, source="sizes"):
    """The calibration target and the half width of the reset-read window."""
    table = sizes.get("calibration")
    if not isinstance(table, dict):
        raise SizesError(f"{source}: section [calibration] is missing")
    unknown = sorted(set(table) - set(CALIBRATION_KEYS))
    if unknown:
        raise SizesError(f"{source}: unknown key calibration.{unknown[0]}")
    kind = table.get("target")
    if kind not in calibrate.KINDS:
        raise SizesError(f"{source}: calibration.target must be one of {', '.join(calibrate.KINDS)}, not {kind!r}")
    step = table.get("step_mv")
    if kind == "step" and step is None:
        raise SizesError(f"{source}: calibration.step_mv is missing for a fixed-step target")
    if kind == "mid" and step is not None:
        raise SizesError(f"{source}: calibration.step_mv is given for a mid-code target, which takes none")
    half = table.get("window")
    if isinstance(half, bool) or not isinstance(half, int) or half < 1:
        raise SizesError(f"{source}: calibration.window must be a whole number of at least 1, not {half!r}")
    if step is not None and (isinstance(step, bool) or not isinstance(step, (int, float))):
        raise SizesError(f"{source}: calibration.step_mv is not a number: {step!r}")
    reads = table.get("reads")
    if isinstance(reads, bool) or not isinstance(reads, int) or reads < 1:
        raise SizesError(f"{source}: calibration.reads must be a whole number of at least 1, not {reads!r}")
    try:
        target = calibrate.Target(kind, None if step is None else step * 1e-3)
    except calibrate.CalibrationError as error:
        raise SizesError(f"{source}: calibration: {error}") from None
    return target, half


def reads_per_code(sizes):
    """How many reset reads the routine averages at each code."""
    return sizes["calibration"]["reads"]


def load(path):
    """Read and check a sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: sizes file not found")
    try:
        sizes = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not a readable TOML file: {error}") from error
    return check(sizes, str(path))


def flatten(sizes):
    """One dictionary of every value, with the derived photodiode area and perimeter."""
    values = {}
    for section in SECTIONS:
        values.update(sizes[section])
    width = sizes["pixel"]["photodiode_width"]
    height = sizes["pixel"]["photodiode_height"]
    values["photodiode_area"] = round(width * height, 6)
    values["photodiode_perim"] = round(2 * (width + height), 6)
    return values
