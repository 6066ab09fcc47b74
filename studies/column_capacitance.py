# Column-line capacitance of the tile and of a full column
# Run after `make tile` and `signoff run signoff/pixel_tile.toml`, whose extracted netlists it reads.
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicebench as sb  # noqa: E402

from sweep_sizer import decks, geometry  # noqa: E402

BENCH = sb.ROOT / "benches" / "col_node.sp"
EXTRACTED = sb.ROOT / "build" / "signoff" / "pixel_tile" / "netlists"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
PD_LEVELS = [1.8, 0.9]
VCOL = 1.0
ROWS = [1, 480, 1000]


def magic_hole_rule():
    """Magic's capacitance per um2 of p-well over deep n-well, in fF."""
    if not TECH.is_file():
        raise sb.StudyError(f"no Magic tech file at {TECH}")
    match = re.search(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+(\S+)", TECH.read_text(), re.M)
    if not match:
        raise sb.StudyError(f"{TECH}: no p-well over deep n-well overlap capacitance")
    return float(match.group(1)) * 1e-3


def run(cells, build, vpd, label):
    text = decks.deck_text(BENCH, decks.corners()["tt"], cells, {"vpd": vpd, "vcol": VCOL}, build)
    out = decks.run(text, build / f"col_node_{label}_{vpd}", "col_node")
    return sb.values(out, ["col_capacitance_ff", "column_capacitance_ff", "hole_junction_ff"])


def main():
    build = sb.ROOT / "build"
    extracted = [EXTRACTED / f"{cell}.spice" for cell in decks.CELLS]
    missing = [str(path) for path in extracted if not path.is_file()]
    if missing:
        raise sb.StudyError(f"no extracted netlist {missing[0]}; run make tile and signoff run first")
    length = sb.sizes_value("follower_l")
    area, perimeter = geometry.hole(length)
    magic_hole = magic_hole_rule() * area

    # Run the bench on the schematic and the extracted cells
    rows = []
    for vpd in PD_LEVELS:
        print(f"running the col node bench at pd = {vpd} V, col = {VCOL} V (tt)", flush=True)
        schematic = run(decks.schematic_cells(build), build, vpd, "schematic")
        magic = run(extracted, build, vpd, "extracted")
        pixel = magic["col_capacitance_ff"] - magic_hole + schematic["hole_junction_ff"]
        line = [f"{vpd:g}", f"{schematic['col_capacitance_ff']:.2f}", f"{magic['col_capacitance_ff']:.2f}",
                f"{magic_hole:.2f}", f"{schematic['hole_junction_ff']:.2f}", f"{pixel:.2f}",
                f"{magic['column_capacitance_ff']:.1f}"]
        line += [f"{(magic['column_capacitance_ff'] + n * pixel) / 1000:.3f}" for n in ROWS]
        rows.append(line)
    print(f"hole {area:.3f} um2 and {perimeter:.3f} um (follower L {length:g} um), Magic's rule "
          f"{magic_hole_rule() * 1e3:g} aF/um2")
    print(sb.table(["pd V", "pixel, schematic fF", "pixel, extracted fF", "hole in Magic fF", "hole, kit model fF",
                    "pixel with kit hole fF", "column circuit, extracted fF"] + [f"{n} rows pF" for n in ROWS], rows))


if __name__ == "__main__":
    sb.run_study(main)
