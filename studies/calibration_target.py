# Calibration target: the DAC's range and both kinds of target over two seed sets
import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import calibrate, decks, offset, sizes, study  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
BENCH_SEEDS = range(1, 41)
SECOND_SEEDS = range(41, 81)
MARGIN_SIGMA = 3.5


def operating_levels(cells, corner, seed, work, bits, build):
    return offset.run_operating(offset.header_lines(corner, seed), cells, corner.vdd,
                                work / f"op_{corner.name}_{seed}", bits, build)[0]


def range_stage(cells, work, bits, corners, build=study.ROOT / "build"):
    """Every code at the operating point for both seed sets, and the range and step it gives."""
    jobs = [(corner, seed) for corner in corners for seed in [*BENCH_SEEDS, *SECOND_SEEDS]]
    print(f"operating points of every code: {len(jobs)} samples, {decks.workers()} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks.workers()) as pool:
        levels = list(pool.map(lambda job: operating_levels(cells, *job, work, bits, build), jobs))
    found = {}
    for (corner, seed), table in zip(jobs, levels):
        found.setdefault(corner.name, {})[seed] = table
    return found


def range_rows(levels, bits, step):
    rows = []
    for name, samples in levels.items():
        for label, seeds in (("1-40", BENCH_SEEDS), ("41-80", SECOND_SEEDS), ("1-80", [*BENCH_SEEDS, *SECOND_SEEDS])):
            found = calibrate.dac_range([samples[seed] for seed in seeds], bits)
            below, above = found.step_margins(step)
            mid_below, mid_above = found.mid_margins()
            low, high = found.clip_free
            rows.append([name, label, f"{found.span * 1e3:.2f}", f"{found.sigma * 1e3:.2f}",
                         f"{low * 1e3:.1f} to {high * 1e3:.1f}", f"{below:.2f} / {above:.2f}",
                         f"{mid_below:.2f} / {mid_above:.2f}"])
    return rows


def operating_offsets(levels, bits, target):
    """Each corner's worst column, |mean| + 3 sigma in mV, of the operating-point form on each seed set."""
    rows = []
    for name, samples in levels.items():
        for label, seeds in (("1-40", BENCH_SEEDS), ("41-80", SECOND_SEEDS)):
            columns, clipped = [[] for _ in range(calibrate.COLUMNS)], 0
            for seed in seeds:
                choices = calibrate.operating_point_form(samples[seed], target, bits)
                clipped += sum(choice.out_of_range for choice in choices)
                for column, value in enumerate(calibrate.offsets(choices)):
                    columns[column].append(value)
            worst = max(calibrate.three_sigma(values)[2] for values in columns)
            rows.append([name, label, f"{worst:.3f}", str(clipped)])
    return rows


def read_sample(cells, corner, seed, work, target, half, bits, build):
    folder = work / f"reads_{target.kind}_{corner.name}_{seed}"
    try:
        return offset.run_sample(offset.header_lines(corner, seed), cells, corner.vdd, target, half, folder, bits=bits,
                                 build=build)
    except (calibrate.CalibrationError, offset.OffsetError) as error:
        return str(error)


def reads_stage(cells, work, bits, corners, targets, half, build):
    """The offset bench on reset reads for both kinds of target and both seed sets."""
    jobs = [(corner, seed, target) for target in targets for corner in corners
            for seed in [*BENCH_SEEDS, *SECOND_SEEDS]]
    print(f"\noffset bench on reset reads: {len(jobs)} samples, {decks.workers()} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks.workers()) as pool:
        found = list(pool.map(lambda job: read_sample(cells, job[0], job[1], work, job[2], half, bits, build), jobs))
    rows = []
    for target in targets:
        for corner in corners:
            for label, seeds in (("1-40", BENCH_SEEDS), ("41-80", SECOND_SEEDS)):
                results = [result for (where, seed, kind), result in zip(jobs, found)
                           if kind == target and where == corner and seed in seeds]
                failed = [result for result in results if isinstance(result, str)]
                good = [result for result in results if not isinstance(result, str)]
                columns = [[sample.offsets[column] for sample in good] for column in range(calibrate.COLUMNS)]
                figures = [calibrate.three_sigma(values)[2] for values in columns]
                clipped = sum(choice.out_of_range for sample in good for choice in sample.choices)
                seconds = sum(sample.seconds for sample in good) / max(1, len(good))
                rows.append([target.text(), corner.name, label, " ".join(f"{value:.3f}" for value in figures),
                             f"{max(figures):.3f}", str(clipped), str(len(failed)), f"{seconds:.1f}"])
                for message in failed[:2]:
                    print(f"failed sample at {corner.name}: {message}")
    print("\nOffset bench on reset reads: each column's |mean| + 3 sigma (mV), columns out of range, failed samples")
    print(study.table(["target", "corner", "seeds", "columns 0 to 3 (mV)", "worst (mV)", "out of range", "failed",
                       "CPU s a sample"], rows))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", nargs="+", default=[str(study.ROOT / "build" / "extracted" / "pixel_tile.spice")])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--unit-length", type=float, help="render the committed sizes at schematic level with this "
                        "trim unit length and use those cells instead")
    parser.add_argument("--reads", action="store_true", help="also run the offset bench on reset reads for both "
                        "kinds of target")
    arguments = parser.parse_args()
    target, half = sizes.calibration(sizes.load(study.SIZES))
    if target.kind != "step":
        study.fail("the sizes file's target must be a fixed step, against which the mid-code target is compared")
    corners = [decks.corners()[name] for name in arguments.corners]
    work = study.workdir("calibration_target")
    cells = [Path(cell).resolve() for cell in arguments.cells]
    build = study.ROOT / "build"
    if arguments.unit_length is not None:
        build = work / "build"
        study.render({"trim_unit_l": arguments.unit_length}, work / "build")
        cells = decks.schematic_cells(work / "build")
        print(f"schematic cells with a {arguments.unit_length} um trim unit in {work / 'build'}")
    bits = offset.cell_bits(cells)

    print("DAC span without mismatch: the fall of the four columns' mean from code 0 to the top code")
    for corner in corners:
        nominal = operating_levels(cells, corner, None, work, bits, build)
        span = (sum(nominal[0]) - sum(nominal[-1])) / calibrate.COLUMNS
        print(f"  {corner.name}: {span * 1e3:.2f} mV, half of it {span * 0.5e3:.2f} mV", flush=True)
    levels = range_stage(cells, work, bits, corners, build)
    (work / "levels.json").write_text(json.dumps(levels))
    step = target.step
    print(f"\nRange of the DAC at the operating point, margins of a {step * 1e3:g} mV step and of the mid-code mean")
    print(study.table(["corner", "seeds", "span (mV)", "sigma (mV)", "clip-free steps (mV)",
                       "step margins (sigma)", "mid-code margins (sigma)"], range_rows(levels, bits, step)))
    for kind in ("step", "mid"):
        chosen = calibrate.Target(kind, step if kind == "step" else None)
        print(f"\nOperating-point form, target {chosen.text()}: worst column |mean| + 3 sigma (mV), columns out of range")
        print(study.table(["corner", "seeds", "worst 3 sigma (mV)", "out of range"], operating_offsets(levels, bits, chosen)))
    if arguments.reads:
        reads_stage(cells, work, bits, corners, [target, calibrate.Target("mid")], half, build)
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
