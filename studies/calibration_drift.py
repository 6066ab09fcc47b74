# Calibration drift: offsets with the codes held from -20 C to 85 C
import argparse
import concurrent.futures
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import calibrate, decks, measures, offset, sizes, study  # noqa: E402

TEMPS = [-20, 0, 27, 50, 85]
REFERENCE = 27
LIMIT = 1.0


def sample(cells, base, seed, work, target, half, bits):
    """One sample calibrated at the reference temperature, then read with its codes held at every temperature."""
    reference = dataclasses.replace(base, name=f"{base.name}_{REFERENCE}", temp=REFERENCE)
    found = offset.run_sample(offset.header_lines(reference, seed), cells, reference.vdd, target, half,
                              work / f"calibrate_{seed}", bits=bits)
    codes = tuple(choice.code for choice in found.choices)
    offsets = {}
    for temp in TEMPS:
        corner = dataclasses.replace(base, name=f"{base.name}_{temp}", temp=temp)
        _, reads, _, _ = offset.run_reads(offset.header_lines(corner, seed), cells, corner.vdd, [codes], bits,
                                          work / f"held_{seed}_{temp}")
        mean = sum(reads[0]) / len(reads[0])
        offsets[temp] = [(level - mean) * 1e3 for level in reads[0]]
    return codes, offsets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", nargs="+", default=[str(study.ROOT / "build" / "extracted" / "pixel_tile.spice")])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=20)
    arguments = parser.parse_args()
    target, half = sizes.calibration(sizes.load(study.SIZES))
    cells = [Path(cell).resolve() for cell in arguments.cells]
    bits = offset.cell_bits(cells)
    base = decks.corners()[arguments.corner]
    work = study.workdir("calibration_drift")
    seeds = list(range(1, arguments.seeds + 1))
    print(f"{len(seeds)} samples at {base.process}, {base.vdd} V, calibrated at {REFERENCE} C and read with the codes "
          f"held at {', '.join(str(temp) for temp in TEMPS)} C, {decks.workers()} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks.workers()) as pool:
        results = list(pool.map(lambda seed: sample(cells, base, seed, work, target, half, bits), seeds))

    rows, worst = [], []
    for temp in TEMPS:
        columns = [[offsets[temp][column] for _, offsets in results] for column in range(calibrate.COLUMNS)]
        figure = max(calibrate.three_sigma(values)[2] for values in columns)
        moved = max(abs(offsets[temp][column] - offsets[REFERENCE][column])
                    for _, offsets in results for column in range(calibrate.COLUMNS))
        worst.append(figure)
        rows.append([temp, f"{figure:.3f}", f"{moved:.3f}"])
    print("\nWorst column's |mean| + 3 sigma with the codes held, and the largest move of one column from 27 C (mV)")
    print(study.table(["temperature (C)", "worst 3 sigma (mV)", "largest move (mV)"], rows))
    crossing = measures.drift_crossing(TEMPS, worst, LIMIT, REFERENCE)
    if crossing is None:
        print(f"\nThe worst column stays within {LIMIT:g} mV from {TEMPS[0]} C to {TEMPS[-1]} C with the codes held.")
    else:
        print(f"\nThe worst column reaches {LIMIT:g} mV at {crossing[1]:.1f} C, {crossing[0]:.1f} C from {REFERENCE} C.")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
