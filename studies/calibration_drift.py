# Calibration drift: offsets with the codes held from -20 C to 85 C, at the calibration's supply or others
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


def sample(cells, base, seed, work, target, half, bits, supplies):
    """One sample calibrated at the reference temperature and the corner's supply, then read with its codes held
    at every temperature and supply: {(temperature, supply): offsets of the four columns in mV}."""
    reference = dataclasses.replace(base, name=f"{base.name}_{REFERENCE}", temp=REFERENCE)
    found = offset.run_sample(offset.header_lines(reference, seed), cells, reference.vdd, target, half,
                              work / f"calibrate_{seed}", bits=bits)
    codes = tuple(choice.code for choice in found.choices)
    offsets = {}
    for vdd in supplies:
        for temp in TEMPS:
            corner = dataclasses.replace(base, name=f"{base.name}_{temp}", temp=temp, vdd=vdd)
            _, reads, _, _ = offset.run_reads(offset.header_lines(corner, seed), cells, corner.vdd, [codes], bits,
                                              work / f"held_{seed}_{temp}_{vdd:g}")
            mean = sum(reads[0]) / len(reads[0])
            offsets[temp, vdd] = [(level - mean) * 1e3 for level in reads[0]]
    return codes, offsets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", nargs="+", default=[str(study.ROOT / "build" / "extracted" / "pixel_tile.spice")])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--supplies", type=float, nargs="+", default=[],
                        help="supplies (V) of the held reads beside the corner's own, which is always read")
    arguments = parser.parse_args()
    target, half = sizes.calibration(sizes.load(study.SIZES))
    cells = [Path(cell).resolve() for cell in arguments.cells]
    bits = offset.cell_bits(cells)
    base = decks.corners()[arguments.corner]
    supplies = [base.vdd] + [vdd for vdd in dict.fromkeys(arguments.supplies) if vdd != base.vdd]
    work = study.workdir("calibration_drift")
    seeds = list(range(1, arguments.seeds + 1))
    print(f"{len(seeds)} samples at {base.process}, calibrated at {base.vdd} V and {REFERENCE} C and read with the "
          f"codes held at {', '.join(str(temp) for temp in TEMPS)} C and {', '.join(f'{vdd:g}' for vdd in supplies)} V, "
          f"{decks.workers()} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks.workers()) as pool:
        results = list(pool.map(lambda seed: sample(cells, base, seed, work, target, half, bits, supplies), seeds))

    rows, crossings = [], []
    calibrated = (REFERENCE, base.vdd)
    for vdd in supplies:
        worst = []
        for temp in TEMPS:
            columns = [[offsets[temp, vdd][column] for _, offsets in results] for column in range(calibrate.COLUMNS)]
            figure = max(calibrate.three_sigma(values)[2] for values in columns)
            moved = max(abs(offsets[temp, vdd][column] - offsets[calibrated][column])
                        for _, offsets in results for column in range(calibrate.COLUMNS))
            worst.append(figure)
            rows.append([temp, f"{vdd:g}", f"{figure:.3f}", f"{moved:.3f}"])
        if worst[TEMPS.index(REFERENCE)] >= LIMIT:
            crossings.append(f"At {vdd:g} V the worst column is {worst[TEMPS.index(REFERENCE)]:.3f} mV, "
                             f"past {LIMIT:g} mV, already at {REFERENCE} C.")
            continue
        crossing = measures.drift_crossing(TEMPS, worst, LIMIT, REFERENCE)
        if crossing is None:
            crossings.append(f"At {vdd:g} V the worst column stays within {LIMIT:g} mV from {TEMPS[0]} C to "
                             f"{TEMPS[-1]} C with the codes held.")
        else:
            crossings.append(f"At {vdd:g} V the worst column reaches {LIMIT:g} mV at {crossing[1]:.1f} C, "
                             f"{crossing[0]:.1f} C from {REFERENCE} C.")
    print(f"\nWorst column's |mean| + 3 sigma with the codes held, and the largest move of one column from "
          f"{REFERENCE} C and {base.vdd:g} V (mV)")
    print(study.table(["temperature (C)", "supply (V)", "worst 3 sigma (mV)", "largest move (mV)"], rows))
    print("\n" + "\n".join(crossings))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
