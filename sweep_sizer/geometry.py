"""Junction geometry of the drawn devices"""

import math
import re

# Source and drain contact columns, and the layout grid, in um
CONTACT_REGION = 0.29
GRID_UM = 0.005

# Room for trim unit fingers in one row of the column
UNIT_ROOM = 9.5 - 0.365 - 1.0 - CONTACT_REGION

# Widest finger of each folded device
FOLD_MAX = {"bias": 2.0, "reference": 2.0, "decap": 2.0}

# P-well hole in the pixel's deep n-well: its width, and its height less the follower's length
HOLE_WIDTH = 1.64
HOLE_HEIGHT_BESIDE_GATE = 1.73

# Single-finger devices: their width is drawn as one finger
SINGLE = ("follower", "reset", "select", "precharge", "trim_switch")


def fold(width, widest, even=False):
    """Fingers and finger width, as the layout folds a device onto the grid: the fewest fingers (an even
    count when asked) of at most the widest width each, each on the grid."""
    fingers = int(math.ceil(width / widest - 1e-9))
    if even and fingers % 2:
        fingers += 1
    while abs(round(width / fingers / GRID_UM) * GRID_UM * fingers - width) > 1e-6:
        fingers += 2 if even else 1
        if width / fingers < GRID_UM:
            raise ValueError(f"width {width:g} um folds into no {'even ' if even else ''}count of fingers on the "
                             f"{GRID_UM} um grid")
    return fingers, width / fingers


def columns(fingers):
    """Source and drain contact columns of a row of fingers, sources first and last."""
    total = fingers + 1
    return (total + 1) // 2, total // 2


def junctions(finger_width, fingers, units=1):
    """Drain and source area (um2) and perimeter (um) a device, for a row shared by units."""
    sources, drains = columns(fingers)
    area = finger_width * CONTACT_REGION
    perimeter = 2 * (finger_width + CONTACT_REGION)
    return {
        "ad": drains * area / units, "as": sources * area / units,
        "pd": drains * perimeter / units, "ps": sources * perimeter / units,
    }


def bit_units(bit, instances=1):
    """Transistors behind one trim bit: instances half units on bit 0, instances * 2**(bit - 1) units above it."""
    return instances if bit == 0 else instances * 2 ** (bit - 1)


def bit_length(bit, values):
    """Length of the transistors behind one trim bit."""
    return values["trim_lsb_l"] if bit == 0 else values["trim_unit_l"]


def unit_rows(units, length):
    """Fingers in each row of the given count of trim transistors of one length."""
    per_row = int(math.floor(UNIT_ROOM / (CONTACT_REGION + length) + 1e-9))
    if per_row < 1:
        raise ValueError(f"trim unit length {length} does not fit the column pitch")
    rows = []
    while units > 0:
        rows.append(min(units, per_row))
        units -= rows[-1]
    return rows


def unit_junctions(units, width, length):
    """Mean junctions of one trim transistor over the rows of its bit."""
    rows = unit_rows(units, length)
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for fingers in rows:
        for key, value in junctions(width, fingers).items():
            total[key] += value
    return {key: value / sum(rows) for key, value in total.items()}


def text(junction):
    return " ".join(f"{key}={junction[key]:.6g}" for key in ("ad", "as", "pd", "ps"))


def folds(values):
    """Fingers and finger width of each folded device, as the column generator draws it."""
    found = {}
    for device, widest in FOLD_MAX.items():
        found[device] = fold(values[f"{device}_w"], widest, even=device == "bias")
    return found


def device_geometry(values):
    """Junctions of every drawn transistor, the folded devices' fingers and finger widths, and the
    mean junctions of one trim transistor for each bit."""
    found = {device: {"fingers": 1, "width": values[f"{device}_w"],
                      "junctions": junctions(values[f"{device}_w"], 1)} for device in SINGLE}
    for device, (fingers, width) in folds(values).items():
        width = round(width, 4)
        found[device] = {"fingers": fingers, "width": width,
                         "junctions": junctions(values[f"{device}_w"] / fingers, fingers, units=fingers)}
    found["trim_unit"] = [unit_junctions(bit_units(bit, values["trim_unit_instances"]), values["trim_unit_w"],
                                         bit_length(bit, values))
                          for bit in range(values["trim_bits"])]
    return found


def device_junctions(values):
    """Template values: the junction parameters of every drawn transistor, and the folded
    devices' fingers, which the netlists give as one instance each so that the kit's models
    are binned on the drawn finger width as in the extracted netlist."""
    out = {}
    for device, drawn in device_geometry(values).items():
        if device == "trim_unit":
            out["trim_unit_junctions"] = [text(junction) for junction in drawn]
            continue
        out[f"{device}_junctions"] = text(drawn["junctions"])
        if device in FOLD_MAX:
            out[f"{device}_fingers"] = drawn["fingers"]
            out[f"{device}_finger_w"] = f"{drawn['width']:g}"
    return out


def hole(follower_length):
    """Area (um2) and perimeter (um) of the isolated p-well under the follower, which is the node col."""
    height = HOLE_HEIGHT_BESIDE_GATE + follower_length
    return HOLE_WIDTH * height, 2 * (HOLE_WIDTH + height)


# Magic's resistance classes that carry wiring, in the order of the sky130A tech file's resist lines
WIRING_CLASSES = {"allli": 17, "allm1": 18, "allm2": 19}


def magic_node_layers(ext_text, node):
    """Area (um2) and perimeter (um) of one node of a Magic .ext file on the p-well and wiring classes."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)\s*$", ext_text, re.M)
    record = re.search(rf'^node "{re.escape(node)}" (.*)$', ext_text, re.M)
    if not scale or not record:
        raise ValueError(f"no scale line or no node {node!r} in the .ext text")
    unit = float(scale.group(1)) / 1e8
    words = record.group(1).split()
    pairs = words[5:]
    if len(pairs) < 2 * (max(WIRING_CLASSES.values()) + 1):
        raise ValueError(f"node {node!r} holds {len(pairs) // 2} resistance classes, fewer than the wiring needs")
    try:
        numbers = [float(word) for word in pairs]
    except ValueError:
        raise ValueError(f"node {node!r} has a value that is not a number") from None
    layers = {"pwell": (numbers[0] * unit**2, numbers[1] * unit)}
    for name, index in WIRING_CLASSES.items():
        layers[name] = (numbers[2 * index] * unit**2, numbers[2 * index + 1] * unit)
    return layers


def tech_wiring_coefficients(tech_text):
    """Magic's area (aF/um2) and perimeter (aF/um) capacitance to substrate of li, m1 and m2,
    from the first extraction style of a tech file, and its p-well over deep n-well overlap."""
    found = {}
    for name in WIRING_CLASSES:
        area = re.search(rf"^\s*defaultareacap\s+{name}\s+\S+\s+(\S+)", tech_text, re.M)
        perimeter = re.search(rf"^\s*defaultperimeter\s+{name}\s+\S+\s+(\S+)", tech_text, re.M)
        if not area or not perimeter:
            raise ValueError(f"no default area or perimeter capacitance for {name} in the tech file")
        found[name] = (float(area.group(1)), float(perimeter.group(1)))
    overlap = re.search(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+(\S+)", tech_text, re.M)
    if not overlap:
        raise ValueError("no p-well over deep n-well overlap capacitance in the tech file")
    found["pwell"] = (float(overlap.group(1)), 0.0)
    return found


def wiring_capacitance(layers, coefficients):
    """Capacitance to the planes below of a node's wiring, in fF, each layer by area and perimeter."""
    return sum(layers[name][0] * coefficients[name][0] + layers[name][1] * coefficients[name][1]
               for name in WIRING_CLASSES) * 1e-3
