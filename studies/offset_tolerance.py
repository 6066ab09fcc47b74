# Offset bench tolerances against a tight reference
import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import calibrate, decks, offset, sizes, study  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SEEDS = [1, 2]
TOLERANCE = 0.05e-3
REFERENCE = (".option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15", {"tmax": "2n"})
CANDIDATES = {
    "bench": None,
    "reltol 1e-3, 10 ns": (".option reltol=1e-3 vntol=1e-6 abstol=1e-12 gmin=1e-15", {"tmax": "10n"}),
    "reltol 2e-4, trtol 1, 50 ns": (".option reltol=2e-4 vntol=1e-8 abstol=1e-14 gmin=1e-15 trtol=1", {"tmax": "50n"}),
    "reltol 5e-4, trtol 1, 100 ns": (".option reltol=5e-4 vntol=1e-8 abstol=1e-14 gmin=1e-15 trtol=1", {"tmax": "100n"}),
}


def relative(reads):
    """Each read's columns less the mean of the four."""
    return [[level - sum(levels) / len(levels) for level in levels] for levels in reads]


def sample(cells, corner, seed, work, target, half, bits):
    """The plan of one sample and its reads under the reference and every candidate."""
    header = offset.header_lines(corner, seed)
    folder = work / f"{corner.name}_{seed}"
    operating = offset.run_operating(header, cells, corner.vdd, folder / "op", bits)[0]
    predicted = [choice.code for choice in calibrate.operating_point_form(operating, target, bits)]
    plan, windows = calibrate.read_plan(predicted, calibrate.half_widths(operating, target, bits, half, offset.TIE),
                                        target, bits)
    found = {}
    for name, settings in {"reference": REFERENCE, **CANDIDATES}.items():
        _, reads, seconds, _ = offset.run_reads(header, cells, corner.vdd, plan, bits, folder / name.replace(" ", "_").replace(",", ""), settings)
        found[name] = (reads, seconds)
    return plan, windows, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", nargs="+", default=[str(study.ROOT / "build" / "extracted" / "pixel_tile.spice")])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--seeds", nargs="+", type=int, default=SEEDS)
    arguments = parser.parse_args()
    target, half = sizes.calibration(sizes.load(study.SIZES))
    cells = [Path(cell).resolve() for cell in arguments.cells]
    bits = offset.cell_bits(cells)
    work = study.workdir("offset_tolerance")
    jobs = [(decks.corners()[name], seed) for name in arguments.corners for seed in arguments.seeds]
    print(f"{len(jobs)} samples, each read under the reference and {len(CANDIDATES)} settings, "
          f"{decks.workers()} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=decks.workers()) as pool:
        results = list(pool.map(lambda job: sample(cells, *job, work, target, half, bits), jobs))

    rows, seconds = [], {name: 0.0 for name in ["reference", *CANDIDATES]}
    worst = {name: 0.0 for name in CANDIDATES}
    for (corner, seed), (plan, windows, found) in zip(jobs, results):
        reference = relative(found["reference"][0])
        seconds["reference"] += found["reference"][1]
        choices = calibrate.reset_read_form(found["reference"][0][0],
                                            offset.window_reads(plan, found["reference"][0], windows),
                                            windows, target, bits)
        row = [corner.name, seed, " ".join(str(choice.code) for choice in choices)]
        for name in CANDIDATES:
            reads, used = found[name]
            seconds[name] += used
            difference = max(abs(a - b) for mine, theirs in zip(relative(reads), reference)
                             for a, b in zip(mine, theirs))
            worst[name] = max(worst[name], difference)
            row.append(f"{difference * 1e3:.4f}")
        rows.append(row)
    print("\nLargest difference of any read's column less the mean of four from the reference (mV)")
    print(study.table(["corner", "seed", "reference codes", *CANDIDATES], rows))
    print("\nCPU seconds of the transients, and the verdict against 0.05 mV")
    print(study.table(["settings", "CPU s", "to the reference", "worst (mV)", "holds"],
                      [[name, f"{seconds[name]:.1f}", f"{seconds[name] / seconds['reference']:.3f}",
                        f"{worst.get(name, 0) * 1e3:.4f}" if name in worst else "",
                        ("yes" if worst[name] <= TOLERANCE else "no") if name in worst else ""]
                       for name in seconds]))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
