# Column-line capacitance of the tile and of a full column
# Run after `make tile` and `signoff run signoff/pixel_tile.toml`, whose extracted netlists it reads.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, geometry, magic, measures, study  # noqa: E402

BENCH = study.ROOT / "benches" / "col_node.sp"
EXTRACTED = study.ROOT / "build" / "signoff" / "pixel_tile" / "netlists"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
PD_LEVELS = [1.8, 0.9]
VCOL = 1.0
ROWS = [1, 480, 1000]


def tech_coefficients():
    if not TECH.is_file():
        raise study.StudyError(f"no Magic tech file at {TECH}")
    return geometry.tech_wiring_coefficients(TECH.read_text())


def col_layers(work):
    """The p-well and wiring of col in Magic's extraction of the built pixel."""
    gds = study.ROOT / "build" / "gds" / "pixel.gds"
    work.mkdir(parents=True, exist_ok=True)
    try:
        ext = magic.extract(gds, "pixel", work)
    except magic.MagicError as error:
        raise study.StudyError(f"{error}; run make tile first") from None
    return geometry.magic_node_layers(ext.read_text(), "col")


def node_job(cells, build, work, vpd, label):
    """The col node bench at tt as a (text, folder, name) job."""
    text = decks.deck_text(BENCH, decks.corners()["tt"], cells, {"vpd": vpd, "vcol": VCOL}, build)
    return text, work / f"col_node_{label}_{vpd}", "col_node"


def main():
    build = study.ROOT / "build"
    extracted = [EXTRACTED / f"{cell}.spice" for cell in decks.CELLS]
    missing = [str(path) for path in extracted if not path.is_file()]
    if missing:
        raise study.StudyError(f"no extracted netlist {missing[0]}; run make tile and signoff run first")
    length = study.sizes_value("follower_l")
    area, perimeter = geometry.hole(length)

    # Hand value of the extracted capacitance on col: the hole by Magic's rule and the wiring
    coefficients = tech_coefficients()
    work = study.workdir("column_capacitance")
    layers = col_layers(work)
    magic_hole = coefficients["pwell"][0] * layers["pwell"][0] * 1e-3
    wiring = geometry.wiring_capacitance(layers, coefficients)
    extracted_col = measures.node_capacitors((EXTRACTED / "pixel.spice").read_text(), "col")
    print(f"col in the extracted pixel: {extracted_col:.3f} fF of wiring capacitors; hand {magic_hole + wiring:.3f} fF = "
          f"hole {magic_hole:.3f} fF ({layers['pwell'][0]:.3f} um2 x {coefficients['pwell'][0]:g} aF/um2) + li, m1 "
          f"and m2 to the planes below {wiring:.3f} fF ("
          + ", ".join(f"{name} {layers[name][0]:.3f} um2 {layers[name][1]:.2f} um" for name in geometry.WIRING_CLASSES)
          + ")", flush=True)

    # Run the bench on the schematic and the extracted cells
    print(f"running the col node bench at pd = {', '.join(f'{vpd:g}' for vpd in PD_LEVELS)} V, col = {VCOL} V (tt)",
          flush=True)
    jobs = []
    for vpd in PD_LEVELS:
        jobs.append(node_job(decks.schematic_cells(build), build, work, vpd, "schematic"))
        jobs.append(node_job(extracted, build, work, vpd, "extracted"))
    outs = decks.run_many(jobs)
    names = ["col_capacitance_ff", "column_capacitance_ff", "hole_junction_ff"]
    found = [measures.printed_figures(out, names) for out in outs]

    rows = []
    for n, vpd in enumerate(PD_LEVELS):
        schematic, layout = found[2 * n], found[2 * n + 1]
        pixel = layout["col_capacitance_ff"] - magic_hole + schematic["hole_junction_ff"]
        line = [f"{vpd:g}", f"{schematic['col_capacitance_ff']:.2f}", f"{layout['col_capacitance_ff']:.2f}",
                f"{magic_hole:.2f}", f"{schematic['hole_junction_ff']:.2f}", f"{pixel:.2f}",
                f"{layout['column_capacitance_ff']:.1f}"]
        line += [f"{(layout['column_capacitance_ff'] + count * pixel) / 1000:.3f}" for count in ROWS]
        rows.append(line)
    print(f"hole {area:.3f} um2 and {perimeter:.3f} um (follower L {length:g} um), Magic's rule "
          f"{coefficients['pwell'][0]:g} aF/um2")
    print(study.table(["pd V", "pixel, schematic fF", "pixel, extracted fF", "hole in Magic fF", "hole, kit model fF",
                       "pixel with kit hole fF", "column circuit, extracted fF"] + [f"{n} rows pF" for n in ROWS], rows))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
